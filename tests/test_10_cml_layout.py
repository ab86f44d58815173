"""CML blocks' layout: every drawn block (bias, buf, and2, xor2, mux2,
latch, dff) is Magic- and kit-DRC clean, LVS clean in netgen and the kit's KLayout deck
against its schematic written as source; the extracted blocks (with extracted drivers, fan-out
and bias) reach the swing and show their logic function at typ and slow; damaged copies
fail."""
import re
from dataclasses import asdict

import pytest

from jlc import paths
from jlc.cml import get
from jlc.cml.layout import NAMES, extblock, flow
from jlc.cml.sim import CORNERS
from jlc.flow import klayout, netgen

from conftest import once_per_session

SWING_MIN = flow.SWING_MIN          # single-ended, the specification's target
LOGIC = [n for n in NAMES if n != "cml_bias"]


@pytest.fixture(scope="session")
def signed(testrun_uid):
    """flow.run() once per test session (blocks in parallel), shared by the xdist
    workers."""
    return once_per_session("cml_layout", testrun_uid, lambda: flow.run_all(NAMES),
                            encode=lambda r: {n: asdict(v) for n, v in r.items()},
                            decode=lambda r: {n: flow.Signoff(**v) for n, v in r.items()})


@pytest.fixture(scope="session")
def functions(signed, testrun_uid):
    """The extracted truth tables (sequences) of every logic block at typ and slow."""
    return once_per_session("cml_function", testrun_uid, lambda: flow.functions(LOGIC),
                            encode=lambda r: [asdict(f) for f in r],
                            decode=lambda r: [flow.Function(**f) for f in r])


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(signed, name):
    s = signed[name]
    assert s.magic_drc == 0 and s.kit_drc == 0, s.kit_drc_rules


@pytest.mark.parametrize("name", NAMES)
def test_lvs_netgen_and_kit(signed, name):
    s = signed[name]
    assert s.netgen_ok, s.netgen
    assert s.kit_lvs_ok, s.kit_lvs


def test_extracted_swing(signed):
    sw = flow.swings()
    assert set(sw) == {"typ_1p20V_25C", "slow_1p08V_125C"}
    for corner, v in sw.items():
        assert v >= SWING_MIN, f"{corner}: {v * 1e3:.0f} mV"


@pytest.mark.parametrize("name,corner", [(n, c) for n in LOGIC for c in CORNERS])
def test_extracted_function_and_swing(functions, name, corner):
    """Every input vector's differential output has the sign of the Verilog model's
    value (combinational: all combinations; latch: transparency and hold of both levels;
    dff: captures on rising edges only), and Z/Q swings at least 300 mV single-ended."""
    f = next(f for f in functions if f.cell == f"jlc_{name}" and f.corner == corner)
    assert f.ok, f"wrong output at vectors {f.wrong}: {f.levels} (expected {f.expected})"
    assert f.swing >= SWING_MIN, f"{corner}: {f.swing * 1e3:.0f} mV"


def test_sequences_exercise_the_function():
    """The vectors check what they claim: every combination; the latch holds both levels
    with D moving; the dff sees D change while CK is high and low without Q following."""
    for name in ("cml_and2", "cml_xor2", "cml_mux2"):
        seq = flow.sequence(name)
        assert len({tuple(sorted(v.items())) for v, _ in seq}) == 2 ** len(get(name).inputs)
    lat = flow.sequence("cml_latch")
    holds = [q for (v, q), (pv, _) in zip(lat[1:], lat) if v["CK"] == 0 and pv["CK"] == 0 and v["D"] != pv["D"]]
    assert sorted(holds) == [0, 1]
    ff = flow.sequence("cml_dff")
    assert any(v["CK"] == 1 and pv["CK"] == 1 and v["D"] != pv["D"] for (v, _), (pv, _) in zip(ff[1:], ff))
    assert any(v["CK"] == 0 and v["D"] != q for v, q in ff if q is not None)


@pytest.mark.parametrize("name", LOGIC)
def test_kit_sees_the_loads(signed, name):
    """The kit deck extracts every rppd load with the schematic's size (it does not pass
    by leaving them out)."""
    cir = (paths.cell_dir(f"jlc_{name}") / "kit_lvs" / f"jlc_{name}_extracted.cir").read_text()
    loads = re.findall(r"^R\S* .* rppd w=(\S+) l=(\S+)", cir, re.M)
    want = re.findall(r"rppd w=(\S+) l=(\S+)", flow.cdl(flow.build(name)).read_text())
    n = 4 if name == "cml_dff" else 2
    assert len(loads) == n and {l for _, l in loads} == {l for _, l in want}, loads


def _damaged_cdl(name: str, tmp_path):
    block = flow.build(name)
    text = flow.cdl(block).read_text()
    bad = re.sub(r"(rppd w=\S+ l=)(\S+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.1:g}u", text, count=1)
    assert bad != text
    path = tmp_path / f"{block.full_name}.cdl"
    path.write_text(bad)
    return block, path


@pytest.mark.parametrize("name", NAMES)
def test_damaged_rppd_length_fails_kit_lvs(signed, name, tmp_path):
    block, cdl = _damaged_cdl(name, tmp_path)
    r = klayout.lvs(paths.gds(block.full_name), cdl, block.full_name, tmp_path / "kit_lvs")
    assert not r.match, r.outcome


@pytest.mark.parametrize("name", NAMES)
def test_damaged_rppd_length_fails_netgen(signed, name, tmp_path):
    block = flow.build(name)
    text = flow.schematic(block).read_text()
    bad = tmp_path / f"{name}.spice"
    bad.write_text(re.sub(r"(XR\S* .* l=)(\S+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.1:g}u", text,
                          count=1))
    assert bad.read_text() != text
    r = netgen.lvs(paths.cell_dir(block.full_name) / f"{block.full_name}.lvs.spice", bad, block.full_name,
                   tmp_path)
    assert not r.match, r.verdict


@pytest.mark.parametrize("name", NAMES)
def test_gds_without_extblock_is_not_an_rppd(signed, name, tmp_path):
    """Without the EXTBlock we add, the kit deck sees no resistor: the kit LVS must fail."""
    import klayout.db as db
    full = f"jlc_{name}"
    ly = db.Layout()
    ly.read(str(paths.gds(full)))
    ly.top_cell().shapes(ly.layer(*extblock.EXTBLOCK)).clear()
    gds = tmp_path / f"{full}.gds"
    ly.write(str(gds))
    r = klayout.lvs(gds, flow.cdl(flow.build(name)), full, tmp_path / "kit_lvs")
    assert not r.match, r.outcome


def test_tail_nodes_named_for_the_benches(signed):
    """Every extracted block has its tail node(s) named as the benches' TAIL_NODE wants:
    T (one tail) or T1, T2 (the flat flip-flop), each the drain of VBN-gated cards."""
    from jlc.cml.benches import TAIL_NODE
    for name in LOGIC:
        text = (paths.cell_dir(f"jlc_{name}") / f"jlc_{name}.pex.spice").read_text()
        drains = {w[1] for w in (l.split() for l in text.splitlines())
                  if len(w) > 5 and w[0][0] in "Xx" and w[5].startswith("sg13_lv_nmos") and w[2] == "VBN"}
        assert drains == ({"T1", "T2"} if name == "cml_dff" else {"T"}), (name, drains)
        assert all(TAIL_NODE.match(d) for d in drains)


def _channel_area(block) -> float:
    """Sum of poly over device Activ: the drawn channels' W x L."""
    diff = [r for r in block.rects if r.layer == "ndiff"]
    area = 0.0
    for p in (r for r in block.rects if r.layer == "poly"):
        for d in diff:
            w, h = min(p.x1, d.x1) - max(p.x0, d.x0), min(p.y1, d.y1) - max(p.y0, d.y0)
            if w > 0 and h > 0:
                area += w * h
    return area


def _schematic_area(name: str) -> float:
    """Sum of W x L over the schematic's MOS cards (the dff: over its two latches)."""
    if name == "cml_dff":
        return 2 * _schematic_area("cml_latch")
    total = 0.0
    for line in get(name).schematic.read_text().splitlines():
        w = line.split()
        if w and w[0][0] == "X" and len(w) > 5 and w[5].startswith("sg13_"):
            p = dict(x.split("=") for x in w[6:])
            total += float(p["w"].rstrip("u")) * float(p["l"].rstrip("u"))
    return total


def test_sizes_follow_the_schematic(tmp_path, monkeypatch):
    """The builders read every width, length and rppd length from the schematics: the drawn
    channels add up to the schematic's W x L and the loads to its rppd length, with the
    committed sizes and with other ones (geometry only, no tools)."""
    import jlc.cml as C
    from jlc.cml.layout import build
    from jlc.cml.layout.block import devices
    scale = {"MU": 1.5, "MH": 1.2, "ML": 1.25, "MT": 4 / 3, "MP": 1.5, "RL": 1.5}
    for f in C.HERE.glob("*.spice"):
        out = []
        for line in f.read_text().splitlines():
            w = line.split()
            if w and w[0][0] == "X" and w[0][1:3] in scale:
                key = "l" if w[0][1:3] == "RL" else "w"
                line = re.sub(rf"\b{key}=([0-9.]+)u",
                              lambda m: f"{key}={float(m.group(1)) * scale[w[0][1:3]]:g}u", line)
                # a stated finger count grows with the width: fingers stay within the template
                line = re.sub(r"\bng=(\d+)", lambda m: f"ng={round(int(m.group(1)) * scale[w[0][1:3]])}", line)
            out.append(line)
        (tmp_path / f.name).write_text("\n".join(out) + "\n")
    pres = lambda blk: sorted({r.height for r in blk.rects if r.layer == "pres"})
    base = {}
    for name in LOGIC:
        b = base[name] = build(name)
        assert _channel_area(b) == pytest.approx(_schematic_area(name), abs=1e-6), name
        assert pres(b) == [devices("cml_latch" if name == "cml_dff" else name)["RL1"].l], name
    monkeypatch.setattr(C, "HERE", tmp_path)
    for name in LOGIC:
        b = build(name)
        assert _channel_area(b) == pytest.approx(_schematic_area(name), abs=1e-6), name
        assert _channel_area(b) > 1.15 * _channel_area(base[name]), name
        assert pres(b) == [round(pres(base[name])[0] * 1.5, 3)], (name, pres(b), pres(base[name]))


def test_row_cell_cdl_unchanged():
    """The rppd branch leaves the row cells' CDL as it was (the committed view)."""
    from jlc import cells
    from jlc.views.cdl import library_cdl
    assert library_cdl(cells.all_cells()) == (paths.VIEWS / "cdl" / "jlc_sg13g2.cdl").read_text()


def test_pairs_are_common_centroid():
    """Every pair is drawn ABBA: both devices have as many fingers, at the same mean
    position (common centroid); a damaged order (AABB) fails the same measure."""
    from jlc.cml.layout.cells import pair_nets

    def centroid_offset(nets):
        gates = nets[1::2]
        pos = {g: [k for k, x in enumerate(gates) if x == g] for g in set(gates) - {None}}
        a, b = pos["A"], pos["B"]
        return len(a) - len(b), sum(a) / len(a) - sum(b) / len(b)

    for k in (1, 2, 3):
        assert centroid_offset(pair_nets(k, "A", "B", "DA", "DB", "S")) == (0, 0.0)
    damaged = ["S", "A", "DA", "A", "S", "B", "DB", "B", "S"]
    assert centroid_offset(damaged) != (0, 0.0)


def test_quad_pairs_are_common_centroid_with_matched_drains():
    """quad_nets (the buffer's pair): common centroid like pair_nets, and both drains on as
    many contact columns, none at the row's ends (an end column is a whole contact of
    diffusion, an inner one is shared by two fingers).  pair_nets' two-finger ABBA, the
    damaged twin, puts A's drain on both ends and fails."""
    from jlc.cml.layout.cells import pair_nets, quad_nets

    def drains(nets):
        cols = nets[0::2]
        inner = lambda d: sum(1 for c in cols[1:-1] if c == d)
        ends = lambda d: sum(1 for c in (cols[0], cols[-1]) if c == d)
        return (inner("DA"), ends("DA")), (inner("DB"), ends("DB"))

    for k in (1, 2):
        nets = quad_nets(k, "A", "B", "DA", "DB", "S")
        gates = nets[1::2]
        pos = {g: [i for i, x in enumerate(gates) if x == g] for g in "AB"}
        assert len(pos["A"]) == len(pos["B"]) == 4 * k
        assert sum(pos["A"]) / len(pos["A"]) == sum(pos["B"]) / len(pos["B"])
        da, db = drains(nets)
        assert da == db and da[1] == 0
    da, db = drains(pair_nets(1, "A", "B", "DA", "DB", "S"))
    assert da != db


def test_errors_cross_the_process_pool():
    """A JlcError raised in a pool worker reaches the parent with its text (it broke the
    pool instead when it could not be unpickled)."""
    import pickle
    from jlc import JlcError
    e = pickle.loads(pickle.dumps(JlcError("jlc_cml_dff", "a riser misses its pad")))
    assert isinstance(e, JlcError) and str(e) == "jlc_cml_dff: a riser misses its pad" and e.cell == "jlc_cml_dff"


def test_and2_outputs_carry_the_same_devices(tmp_path, monkeypatch):
    """and2.spice hangs two upper drains on each output (its second pair tied to 0), and the
    builder refuses the usual and2 (damaged copy: the lower device straight into Z), which
    would leave Z with more devices and diffusion than ZN."""
    from jlc import JlcError
    from jlc.cml import CmlCell
    from jlc.cml.layout import block, cells
    d = block.devices("cml_and2")
    on = lambda net: sorted(v.w for v in d.values() if v.nets[0] == net and v.model.startswith("sg13_"))
    assert on("Z") == on("ZN") and len(on("Z")) == 2
    cells.build_stacked("cml_and2")
    old = ("XRL1 VDD Z VSS rppd w=0.5u l=4.84u\nXRL2 VDD ZN VSS rppd w=0.5u l=4.84u\n"
           "XMU1 ZN A X VSS sg13_lv_nmos w=2u l=0.13u\nXMU2 Z AN X VSS sg13_lv_nmos w=2u l=0.13u\n"
           "XML1 X B T VSS sg13_lv_nmos w=4u l=0.13u\nXML2 Z BN T VSS sg13_lv_nmos w=4u l=0.13u\n"
           "XMT T VBN VSS VSS sg13_lv_nmos w=15u l=0.25u ng=6\n")
    damaged = tmp_path / "and2.spice"
    damaged.write_text(f".subckt jlc_cml_and2 A AN B BN Z ZN VBN VDD VSS\n{old}.ends\n")
    real = CmlCell.schematic
    monkeypatch.setattr(CmlCell, "schematic", property(lambda c: damaged if c.name == "cml_and2" else real.fget(c)))
    with pytest.raises(JlcError, match="drains straight into an output"):
        cells.build_stacked("cml_and2")


def _swap_ports(text: str, top: str, a: str, b: str) -> str:
    """`text` with ports `a` and `b` swapped in the .subckt line of `top` only."""
    def swap(m):
        w = m.group(0).split()
        i, j = w.index(a), w.index(b)
        w[i], w[j] = w[j], w[i]
        return " ".join(w)
    out = re.sub(rf"^\.subckt {top} .*$", swap, text, count=1, flags=re.M)
    assert out != text
    return out


@pytest.mark.parametrize("name", NAMES)
def test_swapped_ports_fail_netgen(signed, name, tmp_path):
    """The block's two output ports (the bias: IREF and VBN) swapped in its .subckt line:
    netgen pairs them by name and passes, every positional instance (the benches, a block
    netlist) would invert the output; LVS fails naming both orders.  The unchanged twin is
    test_lvs_netgen_and_kit[name]: flow.run's netgen.lvs on the schematic as written."""
    block = flow.build(name)
    out = get(name).outputs
    a, b = (out[0], out[0] + "N") if out else ("IREF", "VBN")
    bad = tmp_path / f"{name}.spice"
    bad.write_text(_swap_ports(flow.schematic(block).read_text(), block.full_name, a, b))
    r = netgen.lvs(paths.cell_dir(block.full_name) / f"{block.full_name}.lvs.spice", bad, block.full_name,
                   tmp_path)
    assert netgen.read_report(tmp_path / f"{block.full_name}.netgen.out") == (True, netgen.MATCH)
    order = get(name).ports
    swapped = [{a: b, b: a}.get(p, p) for p in order]
    assert not r.match, r.verdict
    assert f"layout {' '.join(order)}, schematic {' '.join(swapped)}" in r.verdict, r.verdict


@pytest.mark.parametrize("name", NAMES)
def test_extracted_port_order_is_the_views(signed, name):
    """The reference order (the layout's, as Magic extracts it) is the order of the block's
    LEF pins, its Verilog ports and the benches' positional instances (CmlCell.ports)."""
    from jlc.cml import views
    block = flow.build(name)
    ports = netgen.subckt_ports(paths.cell_dir(block.full_name) / f"{block.full_name}.lvs.spice",
                                block.full_name)
    lef_pins = re.findall(r"^  PIN (\S+)$", views.macro(block), re.M)
    head = views.module(block).split("(", 1)[1].split(");", 1)[0]
    verilog_ports = re.findall(r"\w+", re.sub(r"`\w+( \w+)?", "", head))
    assert ports == [p.name for p in block.ports] == lef_pins == verilog_ports == get(name).ports, \
        (ports, lef_pins, verilog_ports, get(name).ports)
