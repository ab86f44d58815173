"""Planted faults and damaged copies, each run through the check that must catch it.

Every fault damages a COPY (of an extracted netlist, or of a cell's GDS) in its own folder,
never a source or a file of the build that other checks read; the check runs on the copy and
its verdict is read from its report.  A check catches a fault when it passes the undamaged
input and fails the damaged copy.  `jlc faults` runs them all and prints one table (fault, check, caught,
what the check said); it exits non-zero when one goes uncaught, and tests/test_20_faults.py
holds each one.

Netlist faults stand for the layout's wiring: the nets named are swapped (or one gate's
connection is cut) in a copy of the Magic extraction, its LVS netlist and its netlist with
parasitics alike; netgen compares the first with the schematic, the function check simulates
the second.  GDS faults damage the drawn shapes: the kit's KLayout decks read the copy.
"""
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import JlcError, cells, paths, spec

TYP = spec.used("function")[0]


@dataclass
class Outcome:
    fault: str
    check: str
    caught: bool
    said: str


# ---- netlist copies --------------------------------------------------------------------

def rewire(text: str, swap: dict[str, str], where=None) -> str:
    """`text` (one extracted subcircuit) with its device and capacitor lines' nets renamed by
    `swap` (a -> b and b -> a for a swap); the .subckt line keeps its ports.  `where(fields,
    k)`: rename only field k of a line where it says so (a single connection)."""
    out = []
    for line in text.splitlines():
        f = line.split()
        if f and f[0][0] in "XxCc" and not line.startswith("*"):
            n = 6 if f[0][0] in "Xx" else 3       # a device's d g s b (model after), a capacitor's two nets
            for k in range(1, min(n, len(f))):
                if f[k] in swap and (where is None or where(f, k)):
                    f[k] = swap[f[k]]
            line = " ".join(f)
        out.append(line)
    return "\n".join(out) + "\n"


def copies(full_name: str, work: Path, swap: dict[str, str], where=None) -> tuple[Path, Path]:
    """(LVS netlist, netlist with parasitics) of the cell as extracted now, rewired, in `work`."""
    work.mkdir(parents=True, exist_ok=True)
    src = paths.cell_dir(full_name)
    out = []
    for kind in ("lvs", "pex"):
        path = src / f"{full_name}.{kind}.spice"
        if not path.is_file():
            raise JlcError(full_name, f"no extracted netlist {path} (draw the cell first)")
        dst = work / path.name
        dst.write_text(rewire(path.read_text(), swap, where))
        if dst.read_text() == path.read_text():
            raise JlcError(full_name, f"the fault changed nothing in {path.name}: nets {sorted(swap)} not found")
        out.append(dst)
    return out[0], out[1]


def verdict(fault: str, check: str, clean_ok: bool, bad_ok: bool, clean_said: str, bad_said: str) -> Outcome:
    """Caught: the check passes the undamaged input and fails the damaged copy."""
    said = bad_said if clean_ok else f"{bad_said} (but the undamaged input failed too: {clean_said})"
    return Outcome(fault, check, clean_ok and not bad_ok, said)


def row_cell_checks(fault: str, name: str, lvs: Path, pex: Path, work: Path) -> list[Outcome]:
    """netgen against the schematic, then the post-layout function (typ): on the cell as
    extracted and on the copies."""
    from .char import function
    from .cli import view_paths
    from .flow import netgen
    c = cells.get(name)
    src = paths.cell_dir(c.full_name)
    n0 = netgen.lvs(src / f"{c.full_name}.lvs.spice", c.schematic, c.full_name, work / "netgen_clean")
    n = netgen.lvs(lvs, c.schematic, c.full_name, work / "netgen")
    verilog = view_paths()["verilog"]
    f0 = function.check(c, TYP, verilog, work / "function_clean", src / f"{c.full_name}.pex.spice")
    f = function.check(c, TYP, verilog, work / "function", pex)
    said = lambda r: r.detail or "every vector as the Verilog model"
    return [verdict(fault, "netgen LVS against the schematic", n0.match, n.match, n0.verdict, n.verdict),
            verdict(fault, f"function after extraction ({TYP})", f0.passed, f.passed, said(f0), said(f))]


def swapped_inputs(fault: str, name: str, a: str, b: str, work: Path) -> list[Outcome]:
    lvs, pex = copies(f"jlc_{name}", work, {a: b, b: a})
    return row_cell_checks(fault, name, lvs, pex, work)


def mux2i_select_swapped(work: Path) -> list[Outcome]:
    """jlc_mux2i_1 with its select S and data input A0 swapped in the wiring."""
    return swapped_inputs("mux2i_1: select S swapped with data A0", "mux2i_1", "S", "A0", work)


def a21oi_inputs_swapped(work: Path) -> list[Outcome]:
    """jlc_a21oi_1 (Y = !(A1 A2 + B1): not symmetric in A1 and B1) with A1 and B1 swapped."""
    return swapped_inputs("a21oi_1: inputs A1 and B1 swapped", "a21oi_1", "A1", "B1", work)


def xor2_inner_node_cut(work: Path) -> list[Outcome]:
    """jlc_xor2_1 with its inner node An (A inverted) cut from the gates of the PMOS it
    drives: those gates left on a net of their own."""
    from .char import upset
    node = next((n for n, shown in upset.circuit("xor2_1", "ours").nodes if shown == "An"), None)
    if node is None:
        raise JlcError("jlc_xor2_1", "no inner node An in the extraction")
    pmos_gate = lambda f, k: k == 2 and len(f) > 5 and f[5] == "sg13_lv_pmos"
    lvs, pex = copies("jlc_xor2_1", work, {node: "An_cut"}, pmos_gate)
    return row_cell_checks("xor2_1: inner node An cut from its PMOS gates", "xor2_1", lvs, pex, work)


def cml_latch_pairs_swapped(work: Path) -> list[Outcome]:
    """jlc_cml_latch with its data pair (D, DN) and clock pair (CK, CKN) swapped."""
    from .cml import get as cml_get
    from .cml.layout import flow
    from .flow import netgen
    fault = "cml_latch: data pair swapped with clock pair"
    lvs, pex = copies("jlc_cml_latch", work, {"D": "CK", "CK": "D", "DN": "CKN", "CKN": "DN"})
    sch, src = cml_get("cml_latch").schematic, paths.cell_dir("jlc_cml_latch")
    n0 = netgen.lvs(src / "jlc_cml_latch.lvs.spice", sch, "jlc_cml_latch", work / "netgen_clean")
    n = netgen.lvs(lvs, sch, "jlc_cml_latch", work / "netgen")
    pexes = flow.pex_paths(("cml_bias", "cml_buf", "cml_latch"))
    f0 = flow.extracted_function("cml_latch", TYP, pexes, work=work / "function_clean")
    f = flow.extracted_function("cml_latch", TYP, {**pexes, "cml_latch": pex}, work=work / "function")
    said = lambda r: f"wrong output at vectors {r.wrong}" if r.wrong else "every vector as expected"
    return [verdict(fault, "netgen LVS against the schematic", n0.match, n.match, n0.verdict, n.verdict),
            verdict(fault, f"function after extraction ({TYP})", f0.ok, f.ok, said(f0), said(f))]


# ---- GDS copies -------------------------------------------------------------------------

def only_contact_removed(work: Path) -> list[Outcome]:
    """jlc_inv_1 without the one contact between its input A (Metal1) and the gate (GatPoly),
    every cut of it: the kit's LVS extracts the copy and compares it with the cell's CDL."""
    import klayout.db as db
    from .flow import klayout
    from .views.cdl import cell_cdl
    fault = "inv_1: the only contact of input A removed"
    work.mkdir(parents=True, exist_ok=True)
    src = paths.gds("jlc_inv_1")
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell("jlc_inv_1")
    cont, poly, activ = (ly.find_layer(*l) for l in ((6, 0), (5, 0), (1, 0)))
    polys = db.Region(top.shapes(poly))
    act = db.Region(top.shapes(activ))
    on_gate = [s for s in top.shapes(cont).each()
               if not (db.Region(s.polygon) & polys).is_empty() and (db.Region(s.polygon) & act).is_empty()]
    if not on_gate:
        raise JlcError("jlc_inv_1", "no contact on GatPoly off Activ (its input A's gate contact)")
    for s in on_gate:           # the one gate contact of A, every cut of it
        top.shapes(cont).erase(s)
    gds = work / "jlc_inv_1.gds"
    ly.write(str(gds))
    cdl = work / "jlc_inv_1.cdl"
    cdl.write_text(cell_cdl(cells.get("inv_1")))
    r0 = klayout.lvs(src, cdl, "jlc_inv_1", work / "lvs_clean")
    r = klayout.lvs(gds, cdl, "jlc_inv_1", work / "lvs")
    return [verdict(fault, "kit LVS (KLayout's extraction of the copy)", r0.match, r.match, r0.outcome, r.outcome)]


M1_SPACE = 0.18                # um: M1.b, the kit's Metal1 space
GRID = 0.005


def array_spacing_cut(work: Path) -> list[Outcome]:
    """The abutment array's instances that lie inside a 20 x 10.08 um window (whole cells, as
    placed), with one Metal1 rectangle added one grid step closer than M1.b to a Metal1
    shape: the kit DRC of the window names M1.b, and finds the same window undamaged clean."""
    import klayout.db as db
    from .flow import klayout
    from .layout import array
    fault = "abutment array: Metal1 one grid step under M1.b"
    work.mkdir(parents=True, exist_ok=True)
    src = paths.BUILD / "array" / f"{array.TOP}.gds"
    if not src.is_file():
        raise JlcError(array.TOP, f"no abutment array at {src} (`jlc array` draws it)")
    out = []
    for tag in ("clean", "damaged"):
        ly = db.Layout()
        ly.read(str(src))
        um = lambda v: int(round(v / ly.dbu))
        top = ly.cell(array.TOP)
        b = top.bbox()
        window = db.Box(b.left, b.bottom, b.left + um(20.0), b.bottom + um(10.08))
        win = ly.create_cell("window")
        inside = lambda box: window.contains(box.p1) and window.contains(box.p2)
        kept = [i for i in top.each_inst() if inside(i.bbox())]
        if len(kept) < 4:
            raise JlcError(array.TOP, f"{len(kept)} instances inside the window, the array's layout moved")
        for i in kept:
            win.insert(i.cell_inst)
        top.prune_cell()
        if tag == "damaged":
            m1 = ly.layer(8, 0)
            spot = _m1_spot(db.Region(win.begin_shapes_rec(m1)).merged(), inside, um)
            if spot is None:
                raise JlcError(array.TOP, "no place in the window for a Metal1 box one grid step under M1.b")
            win.shapes(m1).insert(spot)
        gds = work / f"window_{tag}.gds"
        ly.write(str(gds))
        out.append(klayout.drc(gds, "window", work / f"drc_{tag}"))
    clean, bad = out
    rules = lambda r: ", ".join(f"{k} {v}" for k, v in sorted(r.by_rule.items())) or "clean"
    return [verdict(fault, "kit DRC of a 20 x 10.08 um window of the array (whole instances)",
                    clean.errors == 0, not (bad.by_rule.get("M1.b", 0) > 0), f"undamaged window: {rules(clean)}",
                    f"damaged: {rules(bad)}; undamaged window: {rules(clean)}")]


def _gds_copy(full_name: str):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(paths.gds(full_name)))
    return ly, ly.cell(full_name)


def guard_ring_segment_removed(work: Path) -> list[Outcome]:
    """jlc_inv_1 with 0.4 um of its n+ guard ring's right side cut out (Activ): our template
    check (the kit's DRC has no rule that asks for a ring)."""
    import klayout.db as db
    from . import signoff
    fault = "inv_1: a guard-ring segment removed"
    work.mkdir(parents=True, exist_ok=True)
    ly, top = _gds_copy("jlc_inv_1")
    um = lambda v: int(round(v / ly.dbu))
    li = ly.find_layer(1, 0)
    cut = db.Region(db.Box(um(1.7), um(3.0), um(2.1), um(3.5)))
    kept = db.Region(top.shapes(li)) - cut
    if (db.Region(top.shapes(li)) & cut).is_empty():
        raise JlcError("jlc_inv_1", "no Activ where the ring's right side was: the frame moved, place the cut anew")
    top.shapes(li).clear()
    top.shapes(li).insert(kept)
    gds = work / "jlc_inv_1.gds"
    ly.write(str(gds))
    r0 = signoff.template_check(paths.gds("jlc_inv_1"), "jlc_inv_1", work / "clean.txt")
    r = signoff.template_check(gds, "jlc_inv_1", work / "damaged.txt")
    said = lambda x: "; ".join(x["violations"][:3]) or "passed"
    return [verdict(fault, "template check (rings, taps, rails)", r0["passed"], r["passed"], said(r0), said(r))]


def _m1_spot(metal, inside, um):
    """A 0.16 x 0.6 um Metal1 box one grid step under M1.b to the right of a Metal1 shape,
    nothing else within M1.b of it."""
    import klayout.db as db
    for poly in metal.each():
        e = poly.bbox()
        if e.height() < um(0.6):
            continue
        x0 = e.right + um(M1_SPACE - GRID)
        cand = db.Box(x0, e.bottom, x0 + um(0.16), e.bottom + um(0.6))   # 0.096 um2: above M1.d
        halo = db.Region(cand.enlarged(um(M1_SPACE + 0.05), um(M1_SPACE + 0.05)))
        if ((halo & metal) - db.Region(poly)).is_empty() and inside(cand):
            return cand
    return None


def cell_spacing_cut(work: Path) -> list[Outcome]:
    """jlc_inv_1 with a Metal1 box one grid step under M1.b from its own Metal1: the kit DRC."""
    import klayout.db as db
    from .flow import klayout
    fault = "inv_1: Metal1 one grid step under M1.b"
    work.mkdir(parents=True, exist_ok=True)
    ly, top = _gds_copy("jlc_inv_1")
    um = lambda v: int(round(v / ly.dbu))
    bound = top.bbox()
    inside = lambda b: bound.contains(b.p1) and bound.contains(b.p2)
    m1 = ly.find_layer(8, 0)
    spot = _m1_spot(db.Region(top.shapes(m1)).merged(), inside, um)
    if spot is None:
        raise JlcError("jlc_inv_1", "no place for a Metal1 box one grid step under M1.b")
    top.shapes(m1).insert(spot)
    gds = work / "jlc_inv_1.gds"
    ly.write(str(gds))
    r0 = klayout.drc(paths.gds("jlc_inv_1"), "jlc_inv_1", work / "drc_clean")
    r = klayout.drc(gds, "jlc_inv_1", work / "drc")
    rules = lambda x: ", ".join(f"{k} {v}" for k, v in sorted(x.by_rule.items())) or "clean"
    return [verdict(fault, "kit DRC", r0.errors == 0, not (r.by_rule.get("M1.b", 0) > 0), rules(r0), rules(r))]


def lef_pin_moved(work: Path) -> list[Outcome]:
    """The library LEF with jlc_inv_1's pin A (its first RECT) one grid step to the right:
    the LEF-vs-GDS check (checks/lef_check.py)."""
    import subprocess
    import sys
    from .cli import view_paths
    fault = "LEF: jlc_inv_1 pin A one grid step off its drawn shape"
    work.mkdir(parents=True, exist_ok=True)
    lef = view_paths()["lef"].read_text()
    i = lef.index("MACRO jlc_inv_1\n")
    k = lef.index(" RECT ", lef.index("  PIN A\n", i)) + 1
    e = lef.index(";", k)
    w = lef[k:e].split()
    w[1], w[3] = f"{float(w[1]) + GRID:.3f}", f"{float(w[3]) + GRID:.3f}"
    (work / "moved.lef").write_text(lef[:k] + " ".join(w) + " " + lef[e:])
    said = []
    for tag, path in (("clean", view_paths()["lef"]), ("moved", work / "moved.lef")):
        report = work / f"lef_{tag}.txt"
        subprocess.run([sys.executable, str(paths.CHECKS / "lef_check.py"), str(path), str(paths.BUILD / "gds"),
                        str(report)], capture_output=True, text=True)
        text = report.read_text() if report.is_file() else ""
        last = text.strip().splitlines()[-1] if text.strip() else ""
        if not last.startswith("RESULT:"):
            raise JlcError(None, f"the LEF check wrote no RESULT line ({report})")
        said.append((last == "RESULT: PASS", " / ".join(text.strip().splitlines()[:1] + [last])))
    return [verdict(fault, "LEF-vs-GDS check", said[0][0], said[1][0], said[0][1], said[1][1])]


def liberty_delay_halved(work: Path) -> list[Outcome]:
    """The typ Liberty with jlc_inv_1's A->Y cell_fall halved at every point: the
    re-simulation check (the arc simulated afresh, compared table by table)."""
    import re as _re
    from .char import libcheck
    from .char import liberty as ch
    from .views import liberty as lv
    fault = "Liberty: jlc_inv_1 A->Y cell_fall halved"
    work.mkdir(parents=True, exist_ok=True)
    cell = cells.get("inv_1")
    arc = next(a for a in ch.arcs(cell) if a.pin == "A")
    lib = lv.lib_path(TYP).read_text()
    table = libcheck.edge_tables(arc, True)[0]
    g = libcheck.find_group(lib, cell, arc)
    if g is None or table not in g["tables"]:
        raise JlcError(cell.full_name, f"no {table} of A->Y in {lv.lib_path(TYP)}")
    start, end = g["span"]
    body = lib[start:end]
    m = _re.search(rf"\b{table}\s*\([^)]*\)\s*{{.*?values\s*\((.*?)\);", body, _re.S)
    halved = _re.sub(r"[-+]?\d*\.\d+(?:[eE][-+]?\d+)?", lambda x: lv.fmt(float(x.group(0)) / 2), m.group(1))
    damaged = lib[:start] + body[:m.start(1)] + halved + body[m.end(1):] + lib[end:]
    fresh = libcheck.resimulate_arc(cell, arc, True, TYP, work / "resim")
    dev0 = libcheck.compare_tables(g["tables"], fresh)
    dev = libcheck.compare_tables(libcheck.find_group(damaged, cell, arc)["tables"], fresh)
    bad0, bad = libcheck.over_limit(dev0), libcheck.over_limit(dev)
    return [verdict(fault, "re-simulation check", not bad0, not bad, "; ".join(bad0) or "within its limit",
                    "; ".join(bad) or "within its limit")]


# ---- a layout drawn the other way: the NAND4 stack reversed ---------------------------------

REVERSED = "nand4r_1"          # the copy's name: its own build folder, no file of jlc_nand4_1's
POINT = (1, 1)                 # the table point the fastest pin is read at: 0.0966 ns, 23.4 fF


def reversed_nand4(work: Path):
    """jlc_nand4_1 drawn with its series stack the other way round: A nearest VSS, D nearest
    Y (each position keeps its width: the stack stays progressive), the same columns else;
    its schematic a copy of jlc_nand4_1's with the series devices' gates swapped alike (A
    with D, B with C), in `work`."""
    from dataclasses import dataclass, fields
    from .cells.base import POWER_PINS, Cell, Pin
    from .cells.columns import C, G, V, column_cell
    from .cells.nand import WP
    cols = [C("VSS", "Y"), G("A", wn=0.78), C("~", "VDD"), G("B", wn=0.74), C("~", "Y"),
            G("C", wn=0.70), C("~", "VDD"), G("D", wn=0.66), C("Y"), V("Y")]
    pins = [Pin(p, "input") for p in "ABCD"] + [Pin("Y", "output"), *POWER_PINS]
    drawn = column_cell(REVERSED, cols, 0.74, WP, pins, {"Y": "!(A*B*C*D)"},
                        "jlc_nand4_1 with its stack reversed (a planted fault)", kit_cell="sg13g2_nand4_1")
    sch = work / f"{REVERSED}.spice"
    swap = {"A": "D", "D": "A", "B": "C", "C": "B"}
    lines = []
    for line in cells.get("nand4_1").schematic.read_text().splitlines():
        f = line.split()
        if line.lower().startswith(".subckt"):
            line = line.replace("jlc_nand4_1", f"jlc_{REVERSED}")
        elif len(f) > 5 and f[5] == "sg13_lv_nmos":
            f[2] = swap.get(f[2], f[2])
            line = " ".join(f)
        lines.append(line)
    sch.write_text("\n".join(lines) + "\n")

    @dataclass
    class Copy(Cell):
        source: Path | None = None

        @property
        def schematic(self) -> Path:
            return self.source

    return Copy(**{f.name: getattr(drawn, f.name) for f in fields(Cell)}, source=sch)


def draw_copy(cell) -> Path:
    """Draw and extract `cell` with Magic in its own build folder; its GDS stays there (not
    in the build's GDS folder the library's checks read).  Returns its netlist with parasitics."""
    from .flow import magic
    from .flow.run import run as run_tool
    work = paths.cell_dir(cell.full_name)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    tcl = work / f"{cell.full_name}.tcl"
    tcl.write_text(magic.magic_tcl(cell))
    out = run_tool(cell.full_name, ["magic", "-dnull", "-noconsole", "-rcfile", str(paths.MAGICRC), tcl.name],
                   work, work / "magic.log")
    count, why = magic.drc_of(out, work / "magic.log", cell.full_name)
    if count:
        raise JlcError(cell.full_name, f"Magic DRC: {count} ({'; '.join(why[:3])})")
    magic.canonical(work / f"{cell.full_name}.pex.spice")
    return work / f"{cell.full_name}.pex.spice"


def fastest_pins(cell, work: Path) -> dict[str, tuple[str, dict]]:
    """{output edge: (the input whose arc is fastest at POINT, {input: delay ns})}, from each
    input's arc re-simulated by the characterizer (every table point, typ)."""
    from .char import liberty as ch
    delays = {"fall": {}, "rise": {}}
    for arc in ch.arcs(cell):
        for in_rise in (True, False):
            sweep = ch.characterize_arc(cell, arc, in_rise, TYP, work=work / f"{arc.pin}_{in_rise}")
            edge = "rise" if arc.out_rise(in_rise) else "fall"
            delays[edge][arc.pin] = sweep.table("delay")[POINT[0]][POINT[1]]
    return {e: (min(d, key=d.get), d) for e, d in delays.items()}


def nand4_stack_reversed(work: Path) -> list[Outcome]:
    """jlc_nand4_1's stack reversed, drawn, extracted and re-characterized: the fastest input
    per output edge must move (the falling output's from A, nearest Y as built, to D)."""
    fault = "nand4_1: series stack order reversed (A nearest VSS)"
    work.mkdir(parents=True, exist_ok=True)
    before = fastest_pins(cells.get("nand4_1"), work / "as_built")
    rev = reversed_nand4(work)
    draw_copy(rev)
    after = fastest_pins(rev, work / "reversed")
    show = lambda f: "; ".join(f"output {e}: {p} ({', '.join(f'{k} {v * 1e3:.1f}' for k, v in d.items())} ps)"
                               for e, (p, d) in f.items())
    moved = before["fall"][0] != after["fall"][0]
    return [Outcome(fault, "fastest input per output edge, re-characterized (typ, 0.0966 ns, 23.4 fF)",
                    moved and before["fall"][0] == "A" and after["fall"][0] == "D",
                    f"as built: {show(before)} / reversed: {show(after)}")]


# ---- the kit-XOR check and its twin ------------------------------------------------------

def kit_xor(work: Path) -> list[Outcome]:
    """No cell of ours equals a kit cell (src/jlc/kitxor.py); its twin: the kit's own
    sg13g2_inv_1, read from the kit's GDS in place of one of ours, is found equal."""
    from . import kitxor
    kit = kitxor.kit_layers()
    ours = kitxor.nearest("jlc_inv_1", paths.gds("jlc_inv_1"), kit)
    twin = kitxor.nearest("sg13g2_inv_1", kitxor.KIT_GDS, kit)
    return [verdict("a kit cell in place of one of ours", "kit XOR (Activ, GatPoly, Metal1)", not ours.equal,
                    not twin.equal, f"jlc_inv_1: nearest {ours.kit_cell}, XOR {ours.area:.3f} um2",
                    f"found equal to {twin.kit_cell} ({twin.orientation}, XOR {twin.area:.3f} um2)")]


FAULTS = {
    "guard_ring_segment_removed": guard_ring_segment_removed,
    "cell_spacing_cut": cell_spacing_cut,
    "lef_pin_moved": lef_pin_moved,
    "liberty_delay_halved": liberty_delay_halved,
    "cml_latch_pairs_swapped": cml_latch_pairs_swapped,
    "nand4_stack_reversed": nand4_stack_reversed,
    "mux2i_select_swapped": mux2i_select_swapped,
    "a21oi_inputs_swapped": a21oi_inputs_swapped,
    "xor2_inner_node_cut": xor2_inner_node_cut,
    "only_contact_removed": only_contact_removed,
    "array_spacing_cut": array_spacing_cut,
    "kit_xor_twin": kit_xor,
}


def run(name: str, work: Path | None = None) -> list[Outcome]:
    work = work or paths.BUILD / "faults" / name
    if work.exists():
        shutil.rmtree(work)
    return FAULTS[name](work)


HEAD = "| fault | check | caught | what the check said |"


def table(outcomes: list[Outcome]) -> str:
    rows = [HEAD, "|---|---|---|---|"]
    rows += [f"| {o.fault} | {o.check} | {'yes' if o.caught else '**NO**'} | "
             f"{re.sub(r'[|]', '/', ' '.join(o.said.split()))[:300]} |" for o in outcomes]
    return "\n".join(rows) + "\n"
