"""reports/rowcells.md: size, device count, ring overhead and the kit's nearest cell,
plus the clock buffers' rise/fall skew, delay and energy against the kit's buffers.  Every
number from a command here: cell data, the kit's LEF, the committed Liberty and the kit's."""
from .. import cells, paths, spec, targets
from .. import template as T
from .common import write_atomic
from .liberty import lib_path
from .report import kit_sizes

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
            # rounded: 12 sites of ours are exactly twice the kit's buf_4 (29.0304 / 14.5152 um2),
            # which binary floating point makes 2.0000000000000004
            karea, r = f"{kw * kh:.2f}", round(area / (kw * kh), 9)
            ratio = f"{r:.2f}x"
            if r > LIMIT_X:
                note = ("**missed**, above target: one site of rails and rings is a larger share of a one-site cell"
                        if c.sites == 1 else "**missed**, above target")
        rows.append(f"| {c.full_name} | {c.sites} | {area:.2f} | {transistors(c)} | {over} | {kit} "
                    f"| {karea} | {ratio} | {note} |")
    return rows


def skew_table() -> list[str]:
    """Per clock buffer and Liberty corner: the worst rise/fall skew over the region (ours and
    the kit's buf_N, each from its own Liberty), and delay and energy at the kit's mid table
    point against the kit's; met or **missed** as the targets (src/jlc/targets.py) judge."""
    from . import libparse as lp
    mark = lambda ok: "met" if ok else "**missed**"
    lim = {k: targets.limit(k) for k in ("clkbuf_skew_liberty", "clkbuf_kit_delay", "clkbuf_kit_energy")}
    rows = [f"| cell | corner | worst skew, region (ours) | worst skew, region (kit) "
            f"| skew <= {lim['clkbuf_skew_liberty']:.0%} | delay at mid point, ps (ours / kit) | delay ratio "
            f"| delay <= {lim['clkbuf_kit_delay']:.2f}x | energy per transition at mid point, fJ (ours / kit) "
            f"| energy ratio | energy <= {lim['clkbuf_kit_energy']:.2f}x |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in spec.used("liberty"):
        text, kit = lib_path(corner).read_text(), lp.kit_text(corner)
        for c in targets.clkbufs():
            drive = spec.drive(c.name)
            skew = targets.Figure("clkbuf_skew_liberty", c.full_name, corner,
                                  targets.liberty_skew(text, c.full_name, drive))
            kit_skew = targets.liberty_skew(kit, c.kit_cell, drive)
            m = targets.kit_mid(text, c.full_name, kit, c.kit_cell)
            delay = targets.Figure("clkbuf_kit_delay", c.full_name, corner, m["delay"])
            energy = targets.Figure("clkbuf_kit_energy", c.full_name, corner, m["energy"])
            rows.append(
                f"| {c.full_name} | {corner} | {skew.value:.2%} | {kit_skew:.2%} ({c.kit_cell}) "
                f"| {mark(skew.met)} | {m['ours']['delay'] * 1e3:.1f} / {m['kit']['delay'] * 1e3:.1f} "
                f"| {delay.shown()} | {mark(delay.met)} "
                f"| {m['ours']['energy'] * 1e3:.2f} / {m['kit']['energy'] * 1e3:.2f} | {energy.shown()} "
                f"| {mark(energy.met)} |")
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


def write(run: str | None = None):
    """reports/rowcells.md; `run`: the commit `jlc report` ran at (cli._commit), named in it."""
    at = f" at commit {run}" if run else ""
    lines = ["# Row cells: size, ring overhead, kit comparison", "",
             f"Generated by `jlc report`{at} (part of `make`). Kit areas from the kit's sg13g2_stdcell.lef.",
             "Ring overhead = cell area / bounding box of the cell's own devices and routing (what the",
             "rings, rails, taps and template spacing add). Target: area at most 2.0x the kit's nearest cell.", "",
             *cell_table(), "",
             "## Clock buffers: rise/fall skew, delay and energy against the kit", "",
             "From the committed Liberty (what STA reads) and the kit's own, per Liberty corner. "
             f"Skew: the worst |cell_rise - cell_fall| / mean over the table entries of the region "
             f"slew index 0..{targets.SKEW_REGION[0] - 1} x load index 0..{targets.SKEW_REGION[1] - 1} "
             f"({', '.join(f'{s:g}' for s in spec.slews()[:targets.SKEW_REGION[0]])} ns x the cell's own "
             f"first {targets.SKEW_REGION[1]} loads: where a tree's buffers run, the light-load corner "
             "included); the kit's buf_N over the same region of its Liberty. Delay (mean of cell_rise and "
             "cell_fall) and internal energy per transition (mean of rise_power and fall_power of A->X) at "
             f"the kit's mid table point (slew index {targets.KIT_MID[0]}, load index {targets.KIT_MID[1]}, "
             "the same slew and load on both: our axes are the kit's). Targets: skew at most "
             f"{targets.limit('clkbuf_skew_liberty'):.0%}, delay and energy at most "
             f"{targets.limit('clkbuf_kit_delay'):.2f}x / {targets.limit('clkbuf_kit_energy'):.2f}x the kit's "
             "buf_N. Our Liberty's inputs are shaped by a pre-driver, "
             "as in STA; tests/test_05_clkbuf.py checks its tpLH - tpHL over the region against an "
             "bench apart from the characterizer (src/jlc/char/skew.py: the kit's sg13g2_inv_4 through a capacitor, the "
             "extracted cell, the Liberty read at the slew the pin got).", "",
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
