"""Level 8: a routed block of every row cell (jlc block), and each checker on a damaged copy.

The flow runs once per test session (under a lock, whichever worker comes first); the
damaged-copy tests reuse its outputs from build/block/.
"""
import re

import klayout.db as db
import pytest

from jlc import block, cells, paths
from jlc.block import checks, gds, netlist, pnr
from jlc.flow import klayout
from jlc.flow.openroad import sta

from conftest import once_per_session


@pytest.fixture(scope="session")
def flow(testrun_uid):
    """block.run() once per session, shared by the xdist workers."""
    return once_per_session("block", testrun_uid, lambda: block.run(report=False, log=lambda m: None))


def def_text(flow) -> str:
    return open(flow["ours"]["def"]).read()


# --- the block itself --------------------------------------------------------------

def test_block_is_clean(flow):
    assert flow["failures"] == [], flow["failures"]
    assert all(not s["failures"] for s in flow["sta"])
    assert flow["ours"]["route_violations"] == 0 and flow["kit"]["route_violations"] == 0
    assert flow["kit_drc"]["errors"] == 0, flow["kit_drc"]
    assert flow["kit_lvs"]["match"], flow["kit_lvs"]["outcome"]
    assert flow["tap_policy"] == [] and flow["missing_cells"] == []


def test_block_outputs_are_where_the_brief_says(flow):
    work = paths.BUILD / "block"
    assert (work / "jlc_block.gds").stat().st_size > 0
    cdl = (work / "jlc_block.cdl").read_text()
    assert ".SUBCKT jlc_inv_1 " in cdl and ".SUBCKT jlc_block " in cdl


def test_every_row_cell_is_in_the_netlist_and_the_routed_block(flow):
    used = netlist.masters(block.NETLIST)
    assert {c.full_name for c in cells.all_cells() if c.kind == "logic"} <= used
    placed = {c.master for c in checks.components(def_text(flow))}
    assert {c.full_name for c in cells.all_cells()} <= placed


def test_timing_and_skew_reported_for_both_libraries(flow):
    for lib in ("ours", "kit"):
        for corner in pnr.CORNERS:
            t = flow[lib]["timing"][corner]
            assert set(t["sink_rise_ns"]) == set(block.SINKS)
            assert t["skew_rise_ps"] >= 0 and t["insertion_rise_ns"] > 0
    # slower corner, later clock: a sanity check that the corners were not swapped
    for lib in ("ours", "kit"):
        typ, slow = (flow[lib]["timing"][c]["insertion_rise_ns"] for c in pnr.CORNERS)
        assert slow > typ


def test_report_renders_every_number(flow):
    from jlc.block.report import render
    text = render(flow)
    assert "Verdict: **PASS**" in text
    for corner in pnr.CORNERS:
        assert str(flow["ours"]["timing"][corner]["skew_rise_ps"]) in text


def test_kit_netlist_uses_only_kit_cells():
    kit_lef = pnr.kit().cell_lef.read_text()
    kit_cells = set(re.findall(r"^MACRO (\S+)", kit_lef, re.M))
    mapped = netlist.instances(netlist.to_kit(block.NETLIST.read_text()))
    assert {i.master for i in mapped} <= kit_cells


# --- each checker fails on a damaged copy -------------------------------------------

def test_sta_check_catches_a_warning(tmp_path):
    sdc = tmp_path / "bad.sdc"
    sdc.write_text(block.SDC.read_text() + "set_load 0.01 [get_ports no_such_port]\n")
    lib = pnr.ours().liberty[pnr.CORNERS[0]]
    script = tmp_path / "sta.tcl"
    script.write_text(f"set liberty {{{lib}}}\nset netlist {{{block.NETLIST}}}\nset top {block.TOP}\n"
                      f"set sdc {{{sdc}}}\nsource {{{block.Path(block.__file__).with_name('sta.tcl')}}}\n")
    log = sta(script, tmp_path, tmp_path / "sta.log")
    assert any("no_such_port" in f for f in checks.sta_clean(log)), log[-500:]
    assert checks.sta_clean("") == ["OpenSTA reported no timed path"]


def test_tap_policy_catches_a_tap_turned_into_a_filler(flow):
    text = def_text(flow)
    taps = re.findall(r"^\s*- (jlc_tap_\d+) jlc_tap ", text, re.M)
    assert taps
    for tap in taps:                 # each policy tap is needed: a fill_1 in its place fails
        bad = re.sub(rf"(- {tap}) jlc_tap ", r"\1 jlc_fill_1 ", text)
        assert checks.tap_policy(bad, pnr.ours().cell_lef), tap


def test_tap_policy_catches_a_removed_cell(flow):
    text = def_text(flow)
    bad = re.sub(r"^\s*- u_ck_root jlc_clkbuf_8 .*?;\n", "", text, flags=re.M | re.S)
    assert any("empty site" in f for f in checks.tap_policy(bad, pnr.ours().cell_lef))


def test_every_row_cell_check_catches_a_missing_cell(flow):
    bad = def_text(flow).replace(" jlc_fill_2 ", " jlc_fill_1 ")
    assert checks.every_row_cell(bad) == ["jlc_fill_2 is not in the routed block"]


def test_route_violations_read_from_the_report(tmp_path):
    rpt = tmp_path / "route_drc.rpt"
    rpt.write_text("violation type: Short\n\tsrcs: net:x0 net:x1\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n")
    assert pnr.route_violations(rpt, "jlc-block: detailed route: 1 violations") == 1
    with pytest.raises(Exception):
        pnr.route_violations(tmp_path / "none.rpt", "")


def test_kit_lvs_catches_a_removed_route(flow, tmp_path):
    text = def_text(flow)
    # drop the routing of net x0 (the first XOR's output): an open in the layout
    bad, n = re.subn(r"(^\s*- x0 .*?)\+ ROUTED.*?;", r"\1;", text, count=1, flags=re.M | re.S)
    assert n == 1
    (tmp_path / "bad.def").write_text(bad)
    g = gds.merge(tmp_path / "bad.def", pnr.ours().cell_lef, cells.all_cells(), tmp_path / "bad.gds")
    r = klayout.lvs(g, paths.BUILD / "block" / "jlc_block.cdl", block.TOP, tmp_path / "lvs", deep=True)
    assert not r.match, r.outcome


def test_kit_lvs_catches_swapped_nets(flow, tmp_path):
    cdl = (paths.BUILD / "block" / "jlc_block.cdl").read_text()
    bad = cdl.replace("Xu_gate_0 ck_0 en[0] ", "Xu_gate_0 en[0] ck_0 ")
    assert bad != cdl
    (tmp_path / "bad.cdl").write_text(bad)
    r = klayout.lvs(paths.BUILD / "block" / "jlc_block.gds", tmp_path / "bad.cdl", block.TOP,
                    tmp_path / "lvs", deep=True)
    assert not r.match, r.outcome


def test_kit_drc_catches_a_damaged_gds(flow, tmp_path):
    ly = db.Layout()
    ly.read(str(paths.BUILD / "block" / "jlc_block.gds"))
    top = ly.top_cell()
    # a 0.1 um wide Metal2 sliver in the die corner: below M2.a (0.20)
    top.shapes(ly.layer(10, 0)).insert(db.Box(500, 500, 600, 2500))
    bad = tmp_path / "bad.gds"
    ly.write(str(bad))
    d = klayout.drc(bad, block.TOP, tmp_path / "drc", mp=2)
    assert d.errors > 0 and any(r.startswith("M2.a") for r in d.by_rule), d.by_rule


# ---- worst, least and greatest in their places (made reports, both orders) -----------------

def made_timing_report(sinks: list[tuple[str, float, float]]) -> str:
    """Two report_checks paths and report_arrival lines for `sinks` (name, rise, fall), in the
    forms block/pnr.py reads."""
    path = ("Startpoint: {s}\nEndpoint: y\n   0.0000   0.0000   clock clk (rise edge)\n   0.1000   0.1000   clock network delay\n"
            "            {a:.4f}   data arrival time\n   {sl:.4f}   slack (MET)\n")
    text = path.format(s="a", a=1.2, sl=0.5) + path.format(s="b", a=0.9, sl=0.7)
    for name, rise, fall in sinks:
        text += f"sink {name}\n(clk ^) r 0.1000:{rise:.4f}\n(clk v) r 0.1000:0.2000 f 0.1000:{fall:.4f}\n"
    return text


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_clock_figures_keep_max_and_min_in_their_places(order, tmp_path):
    """Three sinks with unequal arrivals (the falling edge launched at 1 ns), in three orders:
    insertion is the latest arrival, the spread latest less earliest, the rise/fall difference
    the largest at one sink -- each a different sink, so min for max shows."""
    from jlc.block import pnr
    sinks = [("s1", 0.30, 1.35), ("s2", 0.50, 1.40), ("s3", 0.40, 1.15)]
    rpt = tmp_path / "timing.rpt"
    rpt.write_text(made_timing_report([sinks[k] for k in order]))
    t = pnr.timing(rpt, fall_edge=1.0)
    assert t["insertion_rise_ns"] == 0.50 and t["insertion_fall_ns"] == 0.40, t
    assert t["skew_rise_ps"] == 200.0 and t["skew_fall_ps"] == 250.0, t
    assert t["rise_fall_diff_ps"] == 250.0, t                    # s3: 0.40 against 0.15
    assert t["worst_slack_ns"] == 0.5, t
