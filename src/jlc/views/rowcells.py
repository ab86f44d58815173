"""reports/rowcells.md: size, device count, ring overhead and the kit's nearest cell,
plus the clock buffers' measured rise/fall skew.  Every number from a command here:
cell data, the stored sign-off results, the kit's LEF."""
from .. import cells, paths, spec, targets
from .. import template as T
from .common import write_atomic
from .liberty import lib_path
from ..char import skew
from .report import kit_sizes, load

LIMIT_X = targets.limit("area")   # at most this times the kit's nearest cell


def transistors(cell) -> int:
    return len(cell.mos())


def core_area(cell) -> float | None:
    """Bounding box of the cell's own devices and routing (no rings, rails, taps, well)."""
    rs = [r for r in cell.rects if r.layer != "m1" or r.net not in ("VDD", "VSS")
          or r.y0 > T.VSS_Y + T.RAIL_W / 2 - 1e-9 and r.y1 < T.VDD_Y - T.RAIL_W / 2 + 1e-9]
    if not rs:
        return None
    w = max(r.x1 for r in rs) - min(r.x0 for r in rs)
    h = max(r.y1 for r in rs) - min(r.y0 for r in rs)
    return w * h


def cell_table() -> list[str]:
    rows = ["| cell | sites | area um2 | transistors | ring overhead | kit nearest | kit area um2 | ratio | note |",
            "|---|---|---|---|---|---|---|---|---|"]
    for c in cells.all_cells():
        area = c.width * T.CELL_H
        core = core_area(c)
        over = f"{area / core:.2f}x" if core else "n/a"
        kit, karea, ratio, note = c.kit_cell or "none", "-", "-", ""
        if c.kit_cell in kit_sizes():
            kw, kh = kit_sizes()[c.kit_cell]
            karea, r = f"{kw * kh:.2f}", area / (kw * kh)
            ratio = f"{r:.2f}x"
            if r > LIMIT_X:
                note = ("**missed**, above target: one site of rails and rings is a larger share of a one-site cell"
                        if c.sites == 1 else "**missed**, above target")
        rows.append(f"| {c.full_name} | {c.sites} | {area:.2f} | {transistors(c)} | {over} | {kit} "
                    f"| {karea} | {ratio} | {note} |")
    return rows


def skew_table() -> list[str]:
    rows = ["| cell | corner | worst skew (ours) | worst skew, committed Liberty | 2 % target | worst skew (kit) "
            "| tpLH / tpHL at mid point, ps (ours) | tpLH / tpHL at mid point, ps (kit) |",
            "|---|---|---|---|---|---|---|---|"]
    libs = {}
    for c in cells.all_cells():
        r = load(c.full_name)
        if not r or "skew" not in r:
            continue
        for corner, pts in r["skew"].items():
            kit = r["kit_skew"][corner]
            mid = len(pts) // 2
            bench = max(p["skew"] for p in pts)
            text = libs.setdefault(corner, lib_path(corner).read_text())
            lib = targets.liberty_skew(text, c.full_name, spec.drive(c.name))
            ok = bench <= skew.LIMIT and lib <= targets.limit("clkbuf_skew_liberty")
            rows.append(
                f"| {c.full_name} | {corner} | {bench:.2%} | {lib:.2%} | {'met' if ok else '**missed**'} | "
                f"{max(p['skew'] for p in kit):.1%} ({c.kit_cell}) | "
                f"{pts[mid]['tplh'] * 1e12:.1f} / {pts[mid]['tphl'] * 1e12:.1f} | "
                f"{kit[mid]['tplh'] * 1e12:.1f} / {kit[mid]['tphl'] * 1e12:.1f} |")
    return rows


XOR_CELLS = ("xor2_1", "xor2tg_1", "xor2tgb_1")
CHAIN_CELLS = ("xor2tgb_1", "xor2tg_1")
CHAIN_STATES = ((0, 0, 0, 0, 0), (1, 1, 1, 1, 1))   # B of each stage
XOR_POINT = (0.0966, 0.0234)          # input slew ns (20-80 %), load pF: a mid-table point
XOR_CORNER = "typ_1p20V_25C"


def xor_table() -> list[str]:
    """The two XORs side by side: delays, pin capacitance and leakage from our typ Liberty;
    energy and the effective input capacitance from the system bench (char/xorcmp.py)."""
    from ..char import xorcmp
    from . import libparse as lp
    text = lib_path(XOR_CORNER).read_text()
    s, l = XOR_POINT
    rows = ["| cell | transistors | area um2 | pin C(A) / C(B), fF (Liberty) | effective C on a rising input, fF "
            "| tp min..max over arcs and states, ps | worst arc | energy per output transition, all supplies, fJ "
            "| leakage pW |", "|---|---|---|---|---|---|---|---|---|"]
    for name in XOR_CELLS:
        c = cells.get(name)
        d = lp.cell_data(text, c.full_name)
        if d is None:
            rows.append(f"| {c.full_name} | {transistors(c)} | {c.width * T.CELL_H:.2f} | not characterized | | | | | |")
            continue
        tps = [(lp.lookup(a[k], s, l), f"{a['pin']}->{a['out']} {k[5:]} when {a['when'] or '-'}")
               for a in d["arcs"] for k in ("cell_rise", "cell_fall") if k in a]
        sysm = xorcmp.measure(c)
        cin = ", ".join(f"{k} {v:.1f}" for k, v in sorted(sysm["cin_ff"].items()))
        worst = max(tps)
        rows.append(f"| {c.full_name} | {transistors(c)} | {c.width * T.CELL_H:.2f} | "
                    f"{d['caps']['A'] * 1e3:.2f} / {d['caps']['B'] * 1e3:.2f} | {cin} | "
                    f"{min(tps)[0] * 1e3:.1f}..{worst[0] * 1e3:.1f} | {worst[1]} | {sysm['energy_fj']:.1f} | "
                    f"{d['leakage']:.1f} |")
    return rows


def chain_table() -> list[str]:
    """Five XORs in series at transistor level against OpenSTA with our Liberty (char/chain.py)."""
    from ..char import chain
    rows = ["| cell | corner | B of the stages | input edge | transistor level ns | OpenSTA ns | STA / transistors | |",
            "|---|---|---|---|---|---|---|---|"]
    for name in CHAIN_CELLS:
        for corner in spec.used("function"):
            for b in CHAIN_STATES:
                work = paths.BUILD / "chain" / name / corner / "".join(map(str, b))
                for e in chain.compare(name, list(b), corner, lib_path(corner), work):
                    ok = "never optimistic" if not chain.optimistic([e]) else "**optimistic**"
                    rows.append(f"| jlc_{name} | {corner} | {''.join(map(str, b))} | {e.edge} | {e.spice:.4f} | "
                                f"{e.sta:.4f} | {e.ratio:.2f} | {ok} |")
    return rows


def write():
    lines = ["# Row cells: size, ring overhead, kit comparison", "",
             "Generated by `jlc report` (part of `make`). Kit areas from the kit's sg13g2_stdcell.lef.",
             "Ring overhead = cell area / bounding box of the cell's own devices and routing (what the",
             "rings, rails, taps and template spacing add). Target: area at most 2.0x the kit's nearest cell.", "",
             *cell_table(), "",
             "## Clock buffers: rise/fall skew", "",
             "|tpLH - tpHL| / mean over the middle of the Liberty table: input slews 0.0966, 0.2130, "
             "0.3294 ns (20-80 %, linear ramp), loads 0.0234, 0.0441, 0.0648 pF x drive/4; ours on the "
             "extracted netlist with parasitic capacitances, the kit's buffer on its schematic netlist "
             "(the kit ships no extracted one), same bench. The committed Liberty column: the same "
             "points read from our Liberty tables (bilinear), whose inputs a real pre-driver shapes: "
             "what STA sees. Target: 2 % on both.", "",
             *skew_table(), "",
             "## XOR: complementary static (xor2_1) vs transmission gate (xor2tg_1)", "",
             f"Delays from the committed Liberty at {XOR_CORNER}, input slew {XOR_POINT[0]} ns, load "
             f"{XOR_POINT[1]} pF (our pre-driver shapes the input). xor2tg_1 drives X from its inputs: "
             "through the gate from A when B = 0, and through the pair on A from B (and Bn) when B "
             "switches, so the load is charged by the input's driver, not by the cell's supply. "
             "Hence the system bench (`src/jlc/char/xorcmp.py`, typ, each input from its own extracted "
             "jlc_inv_4, X loaded with the same 0.0234 pF, all eight single-input steps): energy from "
             "every supply less the drivers' own, per output transition (load C V^2 included), and the "
             "extra charge the input's driver gives on its rising edge / VDD (state of the other input "
             "in brackets). Liberty's pin C: the largest over the states and the table points.", "",
             *xor_table(), "",
             "## Five XORs in series: transistor level against OpenSTA", "",
             "X of each stage into A of the next, B held (0 or 1 in every stage), driven by jlc_inv_1 "
             "(its input shaped by the pre-driver, 0.0966 ns), 5 fF at the end; ngspice on the extracted "
             "netlists, OpenSTA on the same netlist with our Liberty, B by case analysis and the measured "
             "input slew (`src/jlc/char/chain.py`). STA must never be optimistic. jlc_xor2tgb_1's output "
             "inverter keeps each stage's load off the inputs; jlc_xor2tg_1 passes X from A, so each "
             "stage is driven through the ones before it (dont_use in the Liberty).", "",
             *chain_table(), ""]
    return write_atomic(paths.REPORTS / "rowcells.md", "\n".join(lines))
