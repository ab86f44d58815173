"""Level 13: the spec in one file (src/jlc/spec.toml) and every consumer held to it; the
stated targets (src/jlc/targets.py), the deliverables (src/jlc/deliverables.py), the unmet
list of both and the release gate."""
import ast
import re
import subprocess
from pathlib import Path

import pytest

from jlc import JlcError, cells, cli, deliverables, paths, release, spec, targets
from jlc.block import pnr
from jlc.char.function import header as row_header
from jlc.cml import sim
from jlc.flow import ngspice
from jlc.views import libparse as lp
from jlc.views.liberty import axis, lib_path

from damage import edit_block

SDC = paths.ROOT / "tests" / "cases" / "jlc_block.sdc"
FLOW_TCL = paths.ROOT / "src" / "jlc" / "block" / "flow.tcl"


# ---- the consumers, each read back and compared with the spec ----------------------

def load_axes(body: str) -> set[tuple[float, ...]]:
    """Every distinct index_2 (load axis) written in a Liberty group's body."""
    return {tuple(lp.nums(a)) for a in re.findall(r'index_2\s*\("([^"]*)"\)', body)}


def liberty_mismatches(text: str, corner: str) -> list[str]:
    c = spec.corner(corner)
    bad = []

    def attr(name: str) -> float | None:
        m = re.search(rf"^\s*{name}\s*:\s*([-\d.eE+]+)\s*;", text, re.M)
        return float(m.group(1)) if m else None
    for name, want in (("nom_voltage", c.vdd), ("nom_temperature", c.temperature),
                       ("voltage", c.vdd), ("temperature", c.temperature),
                       ("default_max_transition", spec.max_transition()),
                       ("default_max_capacitance", max(spec.loads()))):
        if attr(name) != want:
            bad.append(f"{name} {attr(name)}, spec {want}")
    m = re.search(r"voltage_map \(VDD, ([\d.]+)\)", text)
    if not m or float(m.group(1)) != c.vdd:
        bad.append(f"voltage_map VDD {m and m.group(1)}, spec {c.vdd}")
    for k in ("input_threshold_pct", "output_threshold_pct"):
        for e in ("rise", "fall"):
            if attr(f"{k}_{e}") != spec.threshold("delay"):
                bad.append(f"{k}_{e} {attr(f'{k}_{e}')}")
    for k, key in (("slew_lower", "slew_lower"), ("slew_upper", "slew_upper")):
        for e in ("rise", "fall"):
            if attr(f"{k}_threshold_pct_{e}") != spec.threshold(key):
                bad.append(f"{k}_threshold_pct_{e} {attr(f'{k}_threshold_pct_{e}')}")
    for name, body in lp.groups(text, "lu_table_template") + lp.groups(text, "power_lut_template"):
        i1 = re.search(r'index_1\s*\("([^"]*)"\)', body)
        i2 = re.search(r'index_2\s*\("([^"]*)"\)', body)
        if not i1 or lp.nums(i1.group(1)) != spec.slews():
            bad.append(f"template {name}: index_1 differs from the spec's slews")
        ds = re.search(r"_ds(\d+)$", name)
        if i2 and (not ds or lp.nums(i2.group(1)) != spec.loads(int(ds.group(1)))):
            bad.append(f"template {name}: index_2 differs from the spec's loads of its drive")
    head = re.search(r"^library \([^)]*\)", text, re.M)
    cells_ = lp.groups(lp.block(text, head.group(0))[0], "cell") if head else []
    if not cells_:
        bad.append("no library group with cells")
    for name, body in cells_:
        axes = load_axes(body)
        if axes and axes != {tuple(spec.cell_loads(name))}:
            bad.append(f"{name}: load axes {sorted(axes)}, spec {spec.cell_loads(name)}")
        for pin, pbody in lp.groups(body, "pin"):
            m = re.search(r"max_capacitance\s*:\s*([\d.]+)", pbody)
            if "direction : output" in pbody and (not m or float(m.group(1)) != spec.max_capacitance(name)):
                bad.append(f"{name} {pin}: max_capacitance {m and m.group(1)}, spec {spec.max_capacitance(name)}")
    return bad


def deck_mismatches(deck: str, corner: str, res: str | None = None) -> list[str]:
    """A bench header against the spec: MOS section, temperature and, where the deck loads
    them, the resistor and capacitor sections paired with the corner."""
    c = spec.corner(corner)
    bad = []
    libs = dict(re.findall(r"^\.lib (\S+) (\S+)$", deck, re.M))
    if libs.get("cornerMOSlv.lib") != c.mos:
        bad.append(f"MOS {libs.get('cornerMOSlv.lib')}, spec {c.mos}")
    if "cornerRES.lib" in libs and libs["cornerRES.lib"] != (res or c.res):
        bad.append(f"rppd at {libs['cornerRES.lib']}, spec {res or c.res}")
    if "cornerCAP.lib" in libs and libs["cornerCAP.lib"] != c.cap:
        bad.append(f"capacitors at {libs['cornerCAP.lib']}, spec {c.cap}")
    m = re.search(r"^\.temp (\S+)$", deck, re.M)
    if not m or float(m.group(1)) != c.temperature:
        bad.append(f".temp {m and m.group(1)}, spec {c.temperature}")
    return bad


def sdc_mismatches(text: str) -> list[str]:
    b, bad = spec.block(), []

    def one(pattern: str, what: str, want: float):
        got = [float(v) for v in re.findall(pattern, text, re.M)]
        if got != [want]:
            bad.append(f"{what} {got}, spec {want}")
    port = re.escape(b["clock_port"])
    one(rf"^create_clock .*-period\s+([\d.]+)\s+\[get_ports {port}\]", "clock period", b["clock_period"])
    one(r"^set_input_delay\s+([\d.]+)", "input delay", b["input_delay"])
    one(r"^set_output_delay\s+([\d.]+)", "output delay", b["output_delay"])
    one(r"^set_input_transition\s+([\d.]+)", "input transition", b["input_transition"])
    one(r"^set_load\s+([\d.]+)", "output load", b["output_load"])
    derates = re.findall(r"^set_timing_derate\s+-(early|late)\s+([\d.]+)\s*$", text, re.M)
    lines = re.findall(r"^set_timing_derate.*$", text, re.M)
    if len(lines) != len(derates) or {k: float(v) for k, v in derates} != b["derate"] or len(derates) != 2:
        bad.append(f"set_timing_derate {lines}, spec {b['derate']}")
    return bad


def flow_mismatches(text: str) -> list[str]:
    b, bad = spec.block(), []
    for kind, key in (("signal", "wire_rc_signal"), ("clock", "wire_rc_clock")):
        got = re.findall(rf"^set_wire_rc -{kind} -layer (\S+)$", text, re.M)
        if got != [b[key]]:
            bad.append(f"set_wire_rc -{kind} {got}, spec {b[key]}")
    return bad


@pytest.mark.parametrize("corner", spec.used("liberty"))
def test_liberty_follows_the_spec(corner):
    assert not liberty_mismatches(lib_path(corner).read_text(), corner)


def test_liberty_check_catches_a_changed_limit_and_axis():
    text = lib_path("typ_1p20V_25C").read_text()
    assert any("max_capacitance" in m for m in liberty_mismatches(
        text.replace("max_capacitance : 0.3;", "max_capacitance : 0.31;", 1), "typ_1p20V_25C"))
    assert any("index_2" in m for m in liberty_mismatches(text.replace("0.0648", "0.0650", 1), "typ_1p20V_25C"))
    assert any("nom_voltage" in m for m in liberty_mismatches(text, "slow_1p08V_125C"))


def test_liberty_check_catches_a_flat_load_axis():
    """inv_8's tables on the drive-1 axis (0.3 pF), or its limit left at 0.3 pF, are caught."""
    text = lib_path("typ_1p20V_25C").read_text()
    flat = edit_block(text, "cell (jlc_inv_8)", lambda b: b.replace(axis(spec.loads(8)), axis(spec.loads(1))))
    assert flat != text and any("jlc_inv_8: load axes" in m for m in liberty_mismatches(flat, "typ_1p20V_25C"))
    limit = edit_block(text, "cell (jlc_inv_8)", lambda b: b.replace("max_capacitance : 2.4;", "max_capacitance : 0.3;"))
    assert limit != text and any("jlc_inv_8 Y: max_capacitance" in m
                                 for m in liberty_mismatches(limit, "typ_1p20V_25C"))
    assert not liberty_mismatches(text, "typ_1p20V_25C")


def kit_axis_mismatches(text: str, corner: str) -> list[str]:
    """Cells whose kit counterpart has the same drive but whose load axis is not the kit
    cell's own (the datasheets compare the two point by point)."""
    kit = lp.kit_text(corner)
    bad = []
    for c in cells.all_cells():
        if not c.inputs or not c.kit_cell or spec.drive(c.kit_cell) != spec.drive(c.name):
            continue
        axes = [load_axes(lp.block(t, f"cell ({n})")[0]) for t, n in ((text, c.full_name), (kit, c.kit_cell))]
        if not axes[0] or len(axes[1]) != 1 or axes[0] != axes[1]:
            bad.append(f"{c.full_name}: load axes {sorted(axes[0])}, {c.kit_cell}'s {sorted(axes[1])}")
    return bad


@pytest.mark.parametrize("corner", spec.used("liberty"))
def test_load_axis_is_the_kit_cells_where_the_drive_matches(corner):
    assert not kit_axis_mismatches(lib_path(corner).read_text(), corner)


def test_kit_axis_check_catches_another_drives_axis():
    """clkbuf_2's tables on the drive-4 axis: not sg13g2_buf_2's."""
    corner = "typ_1p20V_25C"
    text = lib_path(corner).read_text()
    other = edit_block(text, "cell (jlc_clkbuf_2)", lambda b: b.replace(axis(spec.loads(2)), axis(spec.loads(4))))
    assert other != text
    assert [m.split(":")[0] for m in kit_axis_mismatches(other, corner)] == ["jlc_clkbuf_2"]


def test_ngspice_corner_table_is_the_spec():
    assert ngspice.CORNERS == {n: (c.mos, c.vdd, c.temperature) for n, c in spec.corners().items()}
    for name in spec.corners():
        deck, vdd = row_header(Path("x.spice"), name)
        assert not deck_mismatches(deck, name) and vdd == spec.corner(name).vdd


@pytest.mark.parametrize("corner", spec.used("cml"))
def test_cml_benches_run_the_spec_rc_pair(corner):
    deck, vdd = sim.header(corner, "t")
    assert ".lib cornerRES.lib" in deck and ".lib cornerCAP.lib" in deck
    assert not deck_mismatches(deck, corner) and vdd == spec.corner(corner).vdd
    floor = spec.cml_swing_floor_res()
    deck, _ = sim.header(sim.with_res(corner, floor), "t")
    assert not deck_mismatches(deck, corner, res=floor)
    assert floor == "res_bcs"      # the lowest load resistance: where a CML swing is smallest


def test_rc_check_catches_slow_at_res_typ():
    deck, _ = sim.header("slow_1p08V_125C", "t")
    bad = deck.replace(".lib cornerRES.lib res_wcs", ".lib cornerRES.lib res_typ")
    assert bad != deck and any("rppd at res_typ" in m for m in deck_mismatches(bad, "slow_1p08V_125C"))


def test_committed_cml_report_states_the_spec_rc():
    rows = targets.table_with(targets.CML.read_text(), "corner", "rppd", "MOS models")
    assert {r["corner"]: (r["MOS models"], r["rppd"]) for r in rows} == \
        {c: (spec.corner(c).mos, spec.corner(c).res) for c in spec.used("cml")}


def test_block_sdc_follows_the_spec():
    assert not sdc_mismatches(SDC.read_text())


@pytest.mark.parametrize("change", [("-period 2.0", "-period 2.1"), ("-early 0.95", "-early 0.90"),
                                    ("set_load 0.01", "set_load 0.02")])
def test_sdc_check_catches_a_changed_value(change):
    text = SDC.read_text()
    assert change[0] in text
    assert sdc_mismatches(text.replace(*change))


def test_sdc_check_catches_an_extra_derate():
    assert sdc_mismatches(SDC.read_text() + "set_timing_derate -late 1.10 -cell_delay\n")


def test_sta_scripts_follow_the_spec():
    assert not flow_mismatches(FLOW_TCL.read_text())
    assert list(pnr.ours().liberty) == list(spec.used("block"))
    assert all(c in str(p) for c, p in pnr.ours().liberty.items())
    assert flow_mismatches(FLOW_TCL.read_text().replace("-signal -layer Metal2", "-signal -layer Metal3"))


def test_corner_names_are_the_kits():
    kit_libs = {p.stem.removeprefix("sg13g2_stdcell_") for p in lp.KIT_LIB.glob("*.lib")}
    assert set(spec.corners()) <= kit_libs
    assert spec.load()["kit"] == paths.KIT.name


def test_unknown_corner_and_bad_spec_are_clear_errors(tmp_path):
    with pytest.raises(JlcError, match="unknown corner 'nokit_corner'"):
        spec.corner("nokit_corner")
    bad = tmp_path / "spec.toml"
    bad.write_text("kit = \n")
    with pytest.raises(JlcError, match="cannot read the spec"):
        spec.load(bad)


# ---- targets: just past each limit fails, at it passes ------------------------------

LIB_CORNERS = spec.used("liberty")


@pytest.mark.parametrize("key,corner,inside,outside", [
    ("area", None, 2.00, 2.01),
    ("clkbuf_skew_liberty", "typ_1p20V_25C", 0.020, 0.021),
    *[("clkbuf_skew_liberty", c, 0.0199, 0.0201) for c in LIB_CORNERS],
    *[("clkbuf_kit_delay", c, 1.09, 1.11) for c in LIB_CORNERS],
    *[("clkbuf_kit_energy", c, 1.09, 1.11) for c in LIB_CORNERS],
    *[("block_clock_edge", c, 0.99, 1.01) for c in spec.used("block")],
    ("cml_swing", "typ_1p20V_25C", 0.300, 0.299),
    ("cml_tail", "slow_1p08V_125C", 300.0, 301.0),
    ("cml_toggle", "typ_1p20V_25C", 10.0e9, 9.99e9),
    ("cml_toggle", "slow_1p08V_125C", 7.0e9, 6.99e9),
    ("char_cost", "typ_1p20V_25C", 1.50, 1.51),
])
def test_target_just_past_its_limit_fails(key, corner, inside, outside):
    t = targets.target(key)
    assert t.meets(inside, corner) and not t.meets(outside, corner)


def edit_table(text: str, cell: str, table: str, fn, pin: str = "X") -> str:
    """A damaged copy: every entry v (slew index i, load index j) of `table` (cell_rise,
    cell_fall, rise_power, fall_power) of `cell`'s output pin becomes fn(i, j, v)."""
    def values(body: str) -> str:
        m = re.search(r"values\s*\((.*?)\);", body, re.S)
        rows = [lp.nums(r) for r in re.findall(r'"([^"]*)"', m.group(1))]
        new = ", \\\n".join('"' + ", ".join(f"{fn(i, j, v):.8f}" for j, v in enumerate(row)) + '"'
                             for i, row in enumerate(rows))
        return body[:m.start(1)] + new + body[m.end(1):]

    def in_pin(body: str) -> str:
        return edit_block(body, re.search(rf"\b{table}\s*\([^)]*\)", body).group(0), values)
    return edit_block(text, f"cell ({cell})", lambda b: edit_block(b, f"pin ({pin})", in_pin))


def skew_of(text: str, corner: str, cell: str = "jlc_clkbuf_4") -> targets.Figure:
    """The clock buffer's skew figure as `jlc unmet` reads it, `text` standing for the corner's Liberty."""
    libs = {c: text if c == corner else lib_path(c).read_text() for c in LIB_CORNERS}
    return next(f for f in targets.liberty_skew_figures(libs) if f.item == cell and f.corner == corner)


def balanced(text: str, cell: str = "jlc_clkbuf_4") -> str:
    """cell_fall made cell_rise: no skew anywhere."""
    rise = targets.buffer_arc(text, cell)[0]["cell_rise"][2]
    return edit_table(text, cell, "cell_fall", lambda i, j, v: rise[i][j])


@pytest.mark.parametrize("corner", LIB_CORNERS)
@pytest.mark.parametrize("slower", ["cell_rise", "cell_fall"])
@pytest.mark.parametrize("skew,met", [(0.0201, False), (0.0199, True)])
def test_liberty_skew_just_past_its_limit_either_edge_slower(corner, slower, skew, met):
    """Both edges equal, then one edge slower at one point of the region: |r - f| / mean = skew."""
    k = skew / (1 - skew / 2)
    damaged = edit_table(balanced(lib_path(corner).read_text()), "jlc_clkbuf_4", slower,
                         lambda i, j, v: v * (1 + k) if (i, j) == (1, 2) else v)
    f = skew_of(damaged, corner)
    assert f.value == pytest.approx(skew, abs=1e-6) and f.met == met


@pytest.mark.parametrize("point", [(0, 0), (0, 3), (3, 0), (3, 3)])
def test_liberty_skew_sees_one_point_of_the_region(point):
    """One entry of the region 3 % slower (the edge already slower there, so it adds to the
    skew whatever the sizes): the figure passes 2 %, on the committed tables and on balanced ones."""
    corner = "typ_1p20V_25C"
    for text in (lib_path(corner).read_text(), balanced(lib_path(corner).read_text())):
        a = targets.buffer_arc(text, "jlc_clkbuf_4")[0]
        i, j = point
        edge = "cell_rise" if a["cell_rise"][2][i][j] >= a["cell_fall"][2][i][j] else "cell_fall"
        damaged = edit_table(text, "jlc_clkbuf_4", edge, lambda a_, b_, v: v * 1.03 if (a_, b_) == point else v)
        assert skew_of(damaged, corner).value > 0.02 and not skew_of(damaged, corner).met


@pytest.mark.parametrize("point", [(4, 0), (0, 4), (4, 4), (6, 6)])
def test_liberty_skew_ignores_a_point_outside_the_region(point):
    corner = "slow_1p08V_125C"
    for text in (lib_path(corner).read_text(), balanced(lib_path(corner).read_text())):
        damaged = edit_table(text, "jlc_clkbuf_4", "cell_rise", lambda i, j, v: v * 1.5 if (i, j) == point else v)
        assert damaged != text and skew_of(damaged, corner).value == skew_of(text, corner).value


def test_liberty_skew_refuses_another_drives_axis():
    text = lib_path("typ_1p20V_25C").read_text()
    other = edit_block(text, "cell (jlc_clkbuf_4)", lambda b: b.replace(axis(spec.loads(4)), axis(spec.loads(2))))
    with pytest.raises(JlcError, match="load axis"):
        targets.liberty_skew(other, "jlc_clkbuf_4", 4)


@pytest.mark.parametrize("corner", LIB_CORNERS)
@pytest.mark.parametrize("key,tables", [("clkbuf_kit_delay", ("cell_rise", "cell_fall")),
                                        ("clkbuf_kit_energy", ("rise_power", "fall_power"))])
@pytest.mark.parametrize("ratio,met", [(1.09, True), (1.11, False)])
def test_kit_ratio_just_past_its_limit(corner, key, tables, ratio, met):
    """Our clkbuf_4 at the mid table point set to `ratio` x the kit's buf_4 on both edges."""
    text, kit = lib_path(corner).read_text(), lp.kit_text(corner)
    ka, kp = targets.buffer_arc(kit, "sg13g2_buf_4")
    kit_tab = {**{k: ka[k] for k in ("cell_rise", "cell_fall")}, **{k: kp[k] for k in ("rise_power", "fall_power")}}
    mid = targets.KIT_MID
    damaged = text
    for t in tables:
        damaged = edit_table(damaged, "jlc_clkbuf_4", t,
                             lambda i, j, v: kit_tab[t][2][i][j] * ratio if (i, j) == mid else v)
    libs = {c: damaged if c == corner else lib_path(c).read_text() for c in LIB_CORNERS}
    f = next(f for f in targets.kit_figures(libs) if f.key == key and f.item == "jlc_clkbuf_4" and f.corner == corner)
    assert f.value == pytest.approx(ratio, abs=1e-5) and f.met == met
    # the point is the kit's mid table point: slew index 3, load index 3 of the drive's axis
    m = targets.kit_mid(damaged, "jlc_clkbuf_4", kit, "sg13g2_buf_4")
    assert (m["kit"]["slew"], m["kit"]["load"]) == (spec.slews()[3], spec.cell_loads("clkbuf_4")[3])


def block_text(ours: str, kit: str, at: dict | None = None) -> str:
    """reports/block.md with the rising-vs-falling edge row at every corner set to ours / kit
    (ps); `at`: {corner: ours} for the corners that differ."""
    from jlc.block.report import CORNER_NAMES
    text = targets.BLOCK.read_text()
    for corner, name in CORNER_NAMES.items():
        o = (at or {}).get(corner, ours)
        text, n = re.subn(rf"^\| {re.escape(name)} \| rising vs falling clock edge at a sink.*$",
                          f"| {name} | {targets.BLOCK_EDGE.replace('|', chr(92) + '|')} | {o} | {kit} |",
                          text, flags=re.M)
        assert n == 1
    return text


@pytest.mark.parametrize("corner", spec.used("block"))
def test_block_edge_one_corner_past_its_limit_is_the_one_listed(corner):
    """Every corner 0.9x the kit block's, then one corner 1.01x: that corner alone is listed."""
    figs = targets.block_figures(block_text("9.0", "10.0", {corner: "10.1"}))
    assert [f.corner for f in figs if not f.met] == [corner], figs


@pytest.mark.parametrize("ours,met", [("9.9", True), ("10.1", False)])
def test_block_edge_ratio_just_past_its_limit(ours, met):
    figs = targets.block_figures(block_text(ours, "10.0"))
    assert sorted(f.corner for f in figs) == sorted(spec.used("block"))
    assert all(f.value == pytest.approx(float(ours) / 10.0) and f.met == met for f in figs)


BENCH_TEXT = """| run | timing tables | core-s | core-s per table | what it measures |
|---|---|---|---|---|
| ours (`jlc char`) | 36 | 50.0 | {ours} | all |
| plain-batch floor | 36 | 40.0 | 1.11 | delay and transition |
"""


@pytest.mark.parametrize("ours,met", [("1.49", True), ("1.51", False)])
def test_bench_cost_just_past_its_limit(ours, met):
    f, = targets.bench_figures(BENCH_TEXT.format(ours=ours))
    assert f.key == "char_cost" and f.met == met


def test_bench_reader_wants_its_row():
    """The floor's row alone, or the report without its table, is an error, never a pass."""
    with pytest.raises(JlcError, match="rows of ours"):
        targets.bench_figures(BENCH_TEXT.format(ours="1.2").replace("| ours (`jlc char`)", "| floor again"))
    with pytest.raises(JlcError, match="no table"):
        targets.bench_figures("# Characterization cost\n")


def test_block_edge_reader_wants_both_corners():
    text = "\n".join(l for l in targets.BLOCK.read_text().splitlines()
                     if not (l.startswith("| slow") and "clock edge at a sink" in l))
    with pytest.raises(JlcError, match="the target names"):
        targets.block_figures(text)


# ---- the list of unmet figures ----------------------------------------------------

@pytest.fixture(scope="module")
def rows():
    return targets.unmet()


@pytest.fixture(scope="module")
def todo():
    return deliverables.unbuilt()


def test_the_known_misses_are_listed(rows):
    got = {(f.key, f.item, f.corner) for f in rows}
    assert ("cml_toggle", "jlc_cml_dff", "typ_1p20V_25C") in got
    assert ("cml_toggle", "jlc_cml_dff", "slow_1p08V_125C") in got
    assert any(k == "clkbuf_skew_liberty" and c == "slow_1p08V_125C" for k, _, c in got)
    assert ("area", "jlc_clkbuf_2", None) in got


def test_every_listed_figure_is_really_missed_and_every_miss_listed(rows):
    figs = targets.figures()
    assert {f for f in figs if not f.met} == set(rows)
    # the figures cover every target, every clock buffer and CML block at each corner
    assert {f.key for f in figs} == set(targets.TARGETS)


def test_committed_unmet_list_is_current(rows, todo):
    """A deliverable built since the list was written (or a figure now met) leaves a stale row:
    this fails until `jlc unmet --write`."""
    assert targets.UNMET.read_text() == targets.render(rows, todo), \
        "reports/unmet.md is stale: run `jlc unmet --write`"


def test_a_stale_or_missing_row_is_caught(rows, todo):
    text = targets.render(rows, todo)
    assert targets.render(rows[1:], todo) != text                    # a figure row missing
    assert targets.render(rows, todo[1:]) != text                    # a deliverable row missing
    met = targets.Figure("cml_swing", "jlc_cml_buf", "typ_1p20V_25C", 0.696)
    assert met.met and targets.render(rows + [met], todo) != text    # a met figure listed
    built = deliverables.Unbuilt(deliverables.DELIVERABLES["fault_guard_ring"], ("x",))
    assert targets.render(rows, todo + [built]) != text              # a built deliverable listed


def report_texts() -> dict[str, str]:
    files = sorted(paths.REPORTS.glob("*.md")) + sorted((paths.DOCS / "datasheets").glob("*.md"))
    return {str(p.relative_to(paths.ROOT)): p.read_text() for p in files if p != targets.UNMET}


def test_every_miss_a_report_states_has_a_row(rows):
    bad = {name: targets.uncovered(text, rows) for name, text in report_texts().items()}
    assert not any(bad.values()), bad
    assert any(targets.marked_misses(t) for t in report_texts().values())


def test_a_miss_stated_without_a_row_is_caught(rows):
    line = "| jlc_inv_4 | slow_1p08V_125C | 3.00% | **missed** |"
    assert targets.uncovered(line, rows) == [line]
    listed = next(f for f in rows if f.key == "area")
    assert targets.uncovered(f"| {listed.item} | 2.13x | above target |", rows) == []


def test_cli_prints_the_list(capsys, rows, todo):
    assert cli.main(["unmet"]) == 0
    out = capsys.readouterr().out
    assert f"unmet figures: {len(rows)}" in out and all(f.row() in out for f in rows)
    assert f"deliverables not built: {len(todo)}" in out and all(u.row() in out for u in todo)
    assert out.index(rows[-1].row()) < out.index(todo[0].row())      # after the figure rows


# ---- reading the figures: what cannot be read is an error naming the file and line ----

@pytest.mark.parametrize("cell,value", [("2.40x", 2.40), ("+0.123", 0.123), ("-0.5", -0.5), ("1.5e-3", 1.5e-3),
                                        ("2E+2", 200.0), ("150 / 600 (1 stage)", 150.0), ("12.5 %", 12.5)])
def test_number_reads_a_figure_with_its_exponent(cell, value):
    assert targets.number(cell) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("cell", ["", "-", "n/a", "2.4O", "1.2.3", "x1.2", "1.5e", "1,5"])
def test_number_refuses_what_does_not_parse(cell):
    with pytest.raises(JlcError, match="no number|does not parse"):
        targets.number(cell)


def test_a_garbled_figure_names_the_report_and_line(tmp_path):
    good = targets.BENCH.read_text()
    line = next(k for k, l in enumerate(good.splitlines(), 1) if l.startswith("| ours"))
    row = good.splitlines()[line - 1]
    cell = targets.md_cells(row)[next(i for i, h in enumerate(targets.md_cells(
        next(l for l in good.splitlines() if "core-s per table" in l))) if h == "core-s per table")]
    bad = tmp_path / "bench.md"
    bad.write_text(good.replace(row, row.replace(f"| {cell} |", f"| {cell}O |")))
    assert targets.read_figures(targets.bench_figures, targets.BENCH)          # the committed one reads
    with pytest.raises(JlcError, match=rf"bench.md line {line}: a number that does not parse"):
        targets.read_figures(targets.bench_figures, bad)


def test_a_missing_report_or_table_names_the_file(tmp_path):
    with pytest.raises(JlcError, match="cml.md: no such report"):
        targets.read_figures(targets.cml_figures, tmp_path / "cml.md")
    (tmp_path / "cml.md").write_text("# CML blocks\n\nno table here\n")
    with pytest.raises(JlcError, match="cml.md: no table with columns"):
        targets.read_figures(targets.cml_figures, tmp_path / "cml.md")


def test_a_missing_liberty_names_the_file(monkeypatch, tmp_path):
    from jlc.views import liberty as lv
    monkeypatch.setattr(lv, "lib_path", lambda corner: tmp_path / f"jlc_sg13g2_{corner}.lib")
    with pytest.raises(JlcError, match="no such Liberty"):
        targets.liberty_skew_figures()


# ---- the deliverables: every one the specification names, built or a row ------------

# Built today, each by the test its evidence names: a row for one of these means that test
# was renamed or removed.
BUILT = ["fault_guard_ring", "damage_spacing_cell", "damage_lef_pin", "damage_liberty_halved", "lvs_port_order",
         "lvs_one_step", "gate_inputs", "fixed_resim_list", "jitter_ripple", "jitter_noise", "jitter_per_delay",
         "critical_charge", "cml_latch_spacing", "fault_cml_latch_pairs", "fault_mux2i_select", "fault_nand4_order",
         "kit_xor", "damage_spacing_array", "damage_contact", "damage_inputs_swapped", "damage_inner_node",
         "chapter_nand4_cap", "chapter_short_circuit", "chapter_nor2_activity"]


def test_every_evidence_item_is_well_formed():
    for d in deliverables.DELIVERABLES.values():
        assert d.evidence and d.kind in ("analysis", "planted fault", "damaged copy", "check", "cell"), d
        for e in d.evidence:
            deliverables.kind_of(e)


def test_the_deliverables_built_today_are_built(todo):
    listed = {u.deliverable.key for u in todo}
    assert not listed & set(BUILT), {u.deliverable.key: u.missing for u in todo if u.deliverable.key in BUILT}
    assert all(k in deliverables.DELIVERABLES for k in BUILT)


def test_the_deliverables_not_built_are_rows(todo):
    listed = {u.deliverable.key for u in todo}
    for key in ("interpolation", "second_paths", "cell_dfrbp_1", "cell_cml2cmos", "cell_decap_8"):
        assert key in listed, key
    assert len(todo) == len(listed)                 # one row per deliverable


EVIDENCE_TEST = """import pytest

def test_alone():
    pass

@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "two words"])
def test_each(name):
    pass
"""


@pytest.fixture
def evidence_root(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text(EVIDENCE_TEST)
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "r.md").write_text("# R\n\n## Built\n\n| a |\n|---|\n| 1 |\n\n## Empty\n\n## Next\ntext\n")
    (tmp_path / "reports" / "empty.md").write_text("")
    return tmp_path


@pytest.mark.parametrize("item,built", [
    ("tests/test_x.py::test_alone", True),
    ("tests/test_x.py::test_each", True),                   # the function, any parameters
    ("tests/test_x.py::test_each[nand2_1]", True),
    ("tests/test_x.py::test_each[two words]", True),       # an id with a space
    ("tests/test_x.py::test_each[nand4_1]", False),         # a parameter not collected
    ("tests/test_x.py::test_gone", False),                  # a function not there
    ("tests/test_y.py::test_alone", False),                 # a file not there
    ("reports/r.md#Built", True),
    ("reports/r.md#Empty", False),                          # a heading with nothing under it
    ("reports/r.md#Missing", False),
    ("reports/gone.md#Built", False),
    ("reports/r.md", True),
    ("reports/empty.md", False),
    ("reports/gone.md", False),
])
def test_evidence_exists_or_is_a_row(evidence_root, item, built):
    d = deliverables.Deliverable("d", "check", "a deliverable", (item,), "make test")
    other = deliverables.Deliverable("o", "check", "built", ("tests/test_x.py::test_alone",), "make test")
    rows = deliverables.unbuilt({"d": d, "o": other}, root=evidence_root)
    assert [u.deliverable.key for u in rows] == ([] if built else ["d"])
    if not built:
        assert rows[0].missing == (item,) and item in rows[0].row() and "not built" in rows[0].row()


def test_one_missing_item_of_several_is_a_row(evidence_root):
    d = deliverables.Deliverable("d", "cell", "a cell", ("tests/test_x.py::test_each[inv_1]", "reports/r.md#Built",
                                                          "tests/test_x.py::test_each[nand4_1]"), "make")
    rows = deliverables.unbuilt({"d": d}, root=evidence_root)
    assert [u.missing for u in rows] == [("tests/test_x.py::test_each[nand4_1]",)]


@pytest.mark.parametrize("item", ["test_x.py::test_alone", "tests/test_x.py:test_alone", "src/jlc/cli.py",
                                  "reports/r.md#", "tests/test_x.py::helper"])
def test_malformed_evidence_is_an_error(evidence_root, item):
    d = deliverables.Deliverable("d", "check", "a deliverable", (item,), "make test")
    with pytest.raises(JlcError, match="evidence"):
        deliverables.unbuilt({"d": d}, root=evidence_root)


def test_a_test_file_that_does_not_collect_is_an_error(evidence_root):
    """Evidence that cannot be read is neither built nor a row: an error naming the file."""
    (evidence_root / "tests" / "test_x.py").write_text(EVIDENCE_TEST + "\ndef broken(:\n")
    d = deliverables.Deliverable("d", "check", "a deliverable", ("tests/test_x.py::test_alone",), "make test")
    with pytest.raises(JlcError, match="pytest cannot collect tests/test_x.py"):
        deliverables.unbuilt({"d": d}, root=evidence_root)


# ---- release ----------------------------------------------------------------------

def test_release_refuses_and_names_the_rows(rows, todo):
    with pytest.raises(JlcError, match="unmet figure") as e:
        release.release("9.9.9", rows=rows, unbuilt=todo)
    assert all(f.row() in str(e.value) for f in rows) and all(u.row() in str(e.value) for u in todo)
    assert rows and todo, "with no row this test would not test the refusal"


def test_release_refuses_a_deliverable_not_built_alone(todo):
    with pytest.raises(JlcError, match="1 deliverable\\(s\\) not built") as e:
        release.release("9.9.9", rows=[], unbuilt=todo[:1])
    assert todo[0].row() in str(e.value) and "unmet figure" not in str(e.value)


def _repo(tmp_path) -> Path:
    root = tmp_path / "repo"
    root.mkdir()
    (root / "pyproject.toml").write_text('[project]\nname = "x"\nversion = "0.1.0"\n')
    for cmd in (["init", "-q"], ["add", "pyproject.toml"],
                ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "x"]):
        subprocess.run(["git", "-C", str(root), *cmd], check=True, capture_output=True)
    return root


def test_release_tags_when_nothing_is_unmet(tmp_path, monkeypatch):
    root = _repo(tmp_path)
    for k, v in (("GIT_AUTHOR_NAME", "t"), ("GIT_AUTHOR_EMAIL", "t@t"), ("GIT_COMMITTER_NAME", "t"),
                 ("GIT_COMMITTER_EMAIL", "t@t")):
        monkeypatch.setenv(k, v)
    assert release.release("0.2.0", root=root, rows=[], unbuilt=[], log=lambda m: None) == "v0.2.0"
    assert 'version = "0.2.0"' in (root / "pyproject.toml").read_text()
    assert release.git(root, "tag", "--list").split() == ["v0.2.0"]
    with pytest.raises(JlcError, match="exists already"):
        release.release("0.2.0", root=root, rows=[], unbuilt=[])
    (root / "pyproject.toml").write_text("changed\n")
    with pytest.raises(JlcError, match="uncommitted changes"):
        release.release("0.3.0", root=root, rows=[], unbuilt=[])
    with pytest.raises(JlcError, match="not MAJOR.MINOR.PATCH"):
        release.release("nokit", root=root, rows=[], unbuilt=[])


# ---- nothing is skipped ------------------------------------------------------------

SKIPPERS = {"skip", "skipif", "xfail", "importorskip", "skipTest", "SkipTest"}


def skips_in(source: str) -> list[str]:
    """Every use of a skipping name in Python source (code, not strings): pytest.skip,
    mark.skipif, xfail, importorskip, unittest's skipTest, and their imports."""
    out = []
    for node in ast.walk(ast.parse(source)):
        name = (node.attr if isinstance(node, ast.Attribute) else node.id if isinstance(node, ast.Name)
                else node.name.rsplit(".", 1)[-1] if isinstance(node, ast.alias) else None)
        if name in SKIPPERS:
            out.append(f"line {getattr(node, 'lineno', '?')}: {name}")
    return out


def test_no_test_is_skipped():
    found = {str(p.relative_to(paths.ROOT)): skips_in(p.read_text()) for p in (paths.ROOT / "tests").rglob("*.py")}
    assert not any(found.values()), found
    # nor deselected where pytest is called
    for f in ("Makefile", ".ci/run", "pyproject.toml"):
        text = (paths.ROOT / f).read_text()
        assert not re.search(r"pytest.*(\s-k\s|--deselect|--ignore)|addopts.*(-k|--deselect|--ignore)", text), f


# What would make a gate depend on the commit: its hash or count, or a seed taken from either.
COMMIT_READS = re.compile(r"rev-parse|rev-list|describe --|git log|JLC_SEED|GITHUB_SHA|CI_COMMIT")


def commit_reads(text: str) -> list[str]:
    return [l.strip() for l in text.splitlines() if COMMIT_READS.search(l)]


def test_no_gate_reads_the_commit():
    """The tests, make test and CI run the same fixed lists at every commit (the reports name
    their commit, which gates nothing: src/jlc/cli.py writes it, no test reads it)."""
    files = [*(paths.ROOT / "tests").rglob("*.py"), paths.ROOT / "Makefile", paths.ROOT / ".ci" / "run",
             *(paths.ROOT / "src" / "jlc" / "char").glob("libcheck.py")]
    found = {str(f.relative_to(paths.ROOT)): commit_reads(f.read_text()) for f in files if f.name != "test_13_spec.py"}
    assert not any(found.values()), found


@pytest.mark.parametrize("line", ['subprocess.run(["git", "rev-parse", "HEAD"])', "seed = os.environ['JLC_SEED']",
                                  "git log -1 --format=%H", "git rev-list --count HEAD"])
def test_commit_scanner_finds_each_kind(line):
    assert commit_reads(line) == [line]


@pytest.mark.parametrize("line", ["@pytest.mark.skip\ndef test_x(): pass",
                                  "@pytest.mark.skipif(True, reason='x')\ndef test_x(): pass",
                                  "@pytest.mark.xfail\ndef test_x(): pass", "def test_x():\n    pytest.skip('later')",
                                  "np = pytest.importorskip('numpy')", "from pytest import xfail",
                                  "def test_x(self):\n    self.skipTest('x')"])
def test_skip_scanner_finds_each_kind(line):
    assert len(skips_in(line)) == 1
    assert skips_in(f"x = {line.splitlines()[0]!r}") == []      # a string naming one is not a skip


def test_committed_area_figures_are_the_cells_now():
    """The committed ratios and areas, as printed, are the cells' now, digit for digit (no
    tolerance to be just past: a ratio one printed digit off is a stale report)."""
    from jlc import template as T
    from jlc.views.report import kit_sizes
    rows = {r["cell"]: r for r in targets.table_with(targets.ROWCELLS.read_text(), "cell", "area um2", "ratio")}
    for c in cells.all_cells():
        area = c.width * T.CELL_H
        assert rows[c.full_name]["area um2"] == f"{area:.2f}", (c.full_name, rows[c.full_name])
        if c.kit_cell in kit_sizes():
            kw, kh = kit_sizes()[c.kit_cell]
            assert rows[c.full_name]["ratio"] == f"{round(area / (kw * kh), 9):.2f}x", (c.full_name, rows[c.full_name])


# ---- the project's own words ---------------------------------------------------------------

# Built from parts, so that this file does not hold what it looks for.
WORDS = [r"\b" + "iss" + r"ues?\b", r"\b" + "bri" + r"ef\b", "hand" + r"[- ]?written", "written by " + "hand",
         "hand" + "-made"]


def own_words_scan(texts: dict) -> list[str]:
    """Lines of the project's files that name a tracker item, the text it was asked in, or a
    person's hand."""
    import re as _re
    pat = _re.compile("|".join(WORDS), _re.I)
    return [f"{name}:{n}: {line.strip()[:80]}" for name, text in texts.items()
            for n, line in enumerate(text.splitlines(), 1) if pat.search(line)]


def project_texts() -> dict:
    roots = [paths.ROOT / d for d in ("src", "tests", "checks", "reports", ".ci")] + [paths.DOCS]
    files = [p for r in roots if r.exists() for p in r.rglob("*") if p.is_file()
             and p.suffix in (".py", ".md", ".toml", ".txt", ".tcl", ".j2", ".spice", ".v", ".sdc", "")
             and "reference" not in p.relative_to(paths.ROOT).parts]
    files += [paths.ROOT / "README.md", paths.ROOT / "Makefile"]
    return {str(p.relative_to(paths.ROOT)): p.read_text(errors="replace") for p in files}


def test_no_project_file_names_a_tracker_item_or_a_hand():
    assert own_words_scan(project_texts()) == []


@pytest.mark.parametrize("line", ["as " + "iss" + "ue 6 asks", "the " + "bri" + "ef says", "a hand" + "-written netlist",
                                  "Hand" + "written schematic", "written by " + "hand"])
def test_own_words_scan_finds_each_kind(line):
    assert own_words_scan({"x.md": f"ok\n{line}\n"}) == [f"x.md:2: {line}"]


@pytest.mark.parametrize("corner", LIB_CORNERS)
def test_max_capacitance_is_the_greatest_load_of_the_cells_own_tables(corner):
    """Read another way than it is written: each output's max_capacitance against the greatest
    load of that cell's timing tables in the same Liberty."""
    text = lib_path(corner).read_text()
    for c in cells.all_cells():
        d = lp.cell_data(text, c.full_name)
        if not d or not d["arcs"]:
            continue
        greatest = max(max(a["cell_rise"][1]) for a in d["arcs"])
        for o in c.outputs:
            body = lp.block(lp.block(text, f"cell ({c.full_name})")[0], f"pin ({o})")[0]
            m = re.search(r"max_capacitance\s*:\s*([\d.]+)", body)
            assert m and float(m.group(1)) == pytest.approx(greatest), (c.full_name, o, m and m.group(1), greatest)


@pytest.mark.parametrize("axis", [[0.001, 0.0234, 0.3], [0.3, 0.001, 0.0234], [0.0234, 0.3, 0.001]])
def test_max_capacitance_is_the_greatest_in_any_order(monkeypatch, axis):
    monkeypatch.setattr(spec, "cell_loads", lambda name: axis)
    assert spec.max_capacitance("inv_1") == 0.3
