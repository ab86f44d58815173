"""Level 19: hardening (src/jlc/char/upset.py, reports/hardening.md).  The committed critical
charge is what the bench gives now; a bench that shares no code with it sees the same
threshold; a short bisection lands within its bracket; a larger output capacitance raises
the critical charge and a halved one lowers it; a strike of the wrong polarity upsets no
node; a storage pair held with no strike keeps its state; the CML pair spacing is read from
the GDS and a moved drain changes it; the report holds every cell, node, state and corner;
each gate fails just past its limit, one bad node among good ones is the one listed, and an
input that cannot be read is an error naming it."""
import re
from dataclasses import asdict

import pytest

from jlc import JlcError, cells, paths, spec, targets
from jlc.char import upset
from jlc.char.function import header, pex_netlist
from jlc.cml.layout import NAMES, flow
from jlc.flow import ngspice

from conftest import once_per_session

TYP = spec.used("hardening")[0]
FC = 1e15


@pytest.fixture(scope="session")
def signed(testrun_uid):
    """flow.run() once per test session, shared with tests/test_10_cml_layout.py (same name,
    same encode/decode): the CML blocks' GDS the pair spacing is read from."""
    return once_per_session("cml_layout", testrun_uid, lambda: flow.run_all(NAMES),
                            encode=lambda r: {n: asdict(v) for n, v in r.items()},
                            decode=lambda r: {n: flow.Signoff(**v) for n, v in r.items()})


def committed() -> list[dict]:
    return targets.table_with(upset.REPORT.read_text(), *upset.STATE_HEAD)


def committed_q(cell: str, node: str, state: str, corner: str) -> tuple[float, str]:
    """(ours, the kit's) critical charge (fC) of one committed row."""
    rows = [r for r in committed() if (r["cell"], r["node"], r["inputs"], r["corner"]) == (cell, node, state, corner)]
    assert len(rows) == 1, f"reports/hardening.md: {len(rows)} rows for {cell} {node} {state} {corner}"
    return targets.number(rows[0]["ours (fC)"]), rows[0]["kit (fC)"]


# ---- the committed figures are the bench's now ------------------------------------------

@pytest.mark.parametrize("side", ["ours", "kit"])
def test_inverter_output_is_as_committed(side, tmp_path):
    got = {(r.node, r.state): r for r in upset.logic("inv_1", side, TYP, tmp_path)}
    for state in ("A=0", "A=1"):
        ours, kit = committed_q("jlc_inv_1", "Y", state, TYP)
        want = ours if side == "ours" else targets.number(kit)
        assert abs(got[("Y", state)].qcrit * FC - want) <= 0.01, (state, got[("Y", state)], want)


def test_report_holds_every_cell_node_state_and_corner():
    rows = committed()
    for n in upset.logic_cells():
        c = cells.get(n)
        circ = upset.circuit(n, "ours")
        want = {(shown, upset.state_text(s), corner) for _, shown in circ.nodes for s in upset.states(c.inputs)
                for corner in spec.used("hardening")}
        got = {(r["node"], r["inputs"], r["corner"]) for r in rows if r["cell"] == c.full_name}
        assert got == want, (n, want - got, got - want)
    hold = targets.table_with(upset.REPORT.read_text(), *upset.HOLD_HEAD)
    assert {r["cell"] for r in hold} == {upset.KIT_LATCH, "jlc_cml_latch", "jlc_cml_dff"}
    spacing = targets.table_with(upset.REPORT.read_text(), *upset.SPACING_HEAD)
    assert [(r["cell"], r["pair"]) for r in spacing] == [("jlc_cml_latch", "Q / QN"),
                                                          ("jlc_cml_dff", "M / MN (master)"),
                                                          ("jlc_cml_dff", "Q / QN (slave)")]


# ---- a second path: a deck written here, no code of the bench ---------------------------

def crosses(q: float, pull_down: bool, work, tag: str) -> bool:
    """jlc_inv_1 (extracted, as a subcircuit) with A held so Y is high (pull_down) or low,
    Y driving a second jlc_inv_1; a 5 ps / 50 ps double-exponential strike of charge q on
    Y: does Y cross half the supply?"""
    inv = cells.get("inv_1")
    head, vdd = header(pex_netlist(inv), TYP)
    i0 = q / (50e-12 - 5e-12) * (1 if pull_down else -1)
    deck = "\n".join([head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VA A 0 {0 if pull_down else vdd}",
                      f"X1 {' '.join({'A': 'A', 'Y': 'Y'}.get(p.name, p.name) for p in inv.pins)} {inv.full_name}",
                      f"X2 {' '.join({'A': 'Y', 'Y': 'Z'}.get(p.name, p.name) for p in inv.pins)} {inv.full_name}",
                      f"ISTRIKE Y 0 EXP(0 {i0:.6e} 30p 5p 30p 50p)", ".tran 0.25p 700p",
                      f".meas tran ext {'min' if pull_down else 'max'} v(Y)", ".end"]) + "\n"
    ext = ngspice.simulate("jlc_inv_1", deck, work, tag)["ext"]
    return ext < vdd / 2 if pull_down else ext > vdd / 2


@pytest.mark.parametrize("state,pull_down", [("A=0", True), ("A=1", False)])
def test_a_bench_of_its_own_sees_the_same_threshold(state, pull_down, tmp_path):
    """3 % below the committed critical charge the node holds, 3 % above it crosses."""
    q = committed_q("jlc_inv_1", "Y", state, TYP)[0] / FC
    assert not crosses(0.97 * q, pull_down, tmp_path, "below")
    assert crosses(1.03 * q, pull_down, tmp_path, "above")


# ---- the bisection and its twins ------------------------------------------------------

def test_a_short_bisection_lands_in_its_bracket(monkeypatch, tmp_path):
    """6 halvings from 0 to 64 fC: the upper end of a 1 fC bracket holding the committed figure."""
    monkeypatch.setattr(upset, "Q_MAX", 64e-15)
    monkeypatch.setattr(upset, "STEPS", 6)
    got = {r.state: r.qcrit * FC for r in upset.logic("inv_1", "ours", TYP, tmp_path)}
    for state in ("A=0", "A=1"):
        want = committed_q("jlc_inv_1", "Y", state, TYP)[0]
        assert want - 0.07 <= got[state] <= want + 1.0 + 0.07, (state, got[state], want)


def with_output_cap(tmp_path, farads: float):
    """A copy of jlc_inv_1's extracted netlist with a capacitor from Y to VSS added."""
    text = pex_netlist(cells.get("inv_1")).read_text()
    copy = tmp_path / f"inv_1_{farads * FC:.0f}f.pex.spice"
    copy.write_text(re.sub(r"^\.ends", f"CTEST Y VSS {farads:.4e}\n.ends", text, count=1, flags=re.M))
    return copy


def test_output_capacitance_moves_the_critical_charge(monkeypatch, tmp_path):
    """10 fF more on the output raises the critical charge by at least half of 10 fF x VDD / 2;
    halved to 5 fF it lowers it again, by at least half of 5 fF x VDD / 2."""
    vdd = spec.corner(TYP).vdd
    got = {}
    for extra in (10e-15, 5e-15):
        path = with_output_cap(tmp_path, extra)
        real = upset.pex_netlist
        monkeypatch.setattr(upset, "pex_netlist", lambda c, p=path: p if c.name == "inv_1" else real(c))
        got[extra] = {r.state: r.qcrit for r in upset.logic("inv_1", "ours", TYP, tmp_path / f"c{extra * FC:.0f}")}
        monkeypatch.setattr(upset, "pex_netlist", real)
    for state in ("A=0", "A=1"):
        base = committed_q("jlc_inv_1", "Y", state, TYP)[0] / FC
        assert got[10e-15][state] > base + 0.5 * 10e-15 * vdd / 2, (state, got, base)
        assert got[5e-15][state] < got[10e-15][state] - 0.5 * 5e-15 * vdd / 2, (state, got)


def test_a_strike_of_the_wrong_polarity_upsets_nothing(tmp_path):
    """A high node pushed up and a low node pulled down: no charge up to Q_MAX crosses."""
    wrong = lambda v: upset.PUSH_UP if v > spec.corner(TYP).vdd / 2 else upset.PULL_DOWN
    res = upset.logic("inv_1", "ours", TYP, tmp_path, polarity_of=wrong)
    assert len(res) == 2 and all(r.qcrit is None for r in res), res
    assert "none up to" in upset.fc(res[0].qcrit)


# ---- readers: what cannot be read is an error ------------------------------------------

def test_an_ngspice_line_that_does_not_parse_is_an_error(tmp_path):
    log = tmp_path / "x.log"
    assert upset.read_lines("JLC_QCRIT 0 1.5e-14\nnoise\n", "JLC_QCRIT", 2, log) == [("0", 1.5e-14)]
    for bad in ("JLC_QCRIT 0 1.5e-1x", "JLC_QCRIT 0", "JLC_QCRIT 0 1 2"):
        with pytest.raises(JlcError, match=re.escape(f"{log}:2:")):
            upset.read_lines("ok\n" + bad + "\n", "JLC_QCRIT", 2, log)


def test_a_case_without_its_lines_is_an_error(tmp_path):
    cases = [({"A": 0}, "Y", upset.PULL_DOWN, True), ({"A": 1}, "Y", upset.PUSH_UP, True)]
    full = "".join(f"JLC_BRACKET {i} 1\nJLC_QCRIT {i} 1e-14\nJLC_GLITCH {i} 1e-10\n" for i in range(2))
    assert len(upset.results(full, cases, "jlc_inv_1", TYP, tmp_path / "x.log")) == 2
    for cut in ("JLC_GLITCH 1 1e-10\n", "JLC_QCRIT 0 1e-14\n", "JLC_BRACKET 1 1\n"):
        with pytest.raises(JlcError, match="has no JLC_"):
            upset.results(full.replace(cut, ""), cases, "jlc_inv_1", TYP, tmp_path / "x.log")
    with pytest.raises(JlcError, match="comes twice"):
        upset.results(full + "JLC_QCRIT 1 2e-14\n", cases, "jlc_inv_1", TYP, tmp_path / "x.log")


def test_the_report_without_its_table_cannot_be_read(tmp_path):
    text = upset.REPORT.read_text()
    cut = text[:text.index("### Least critical charge per node")]
    bad = tmp_path / "hardening.md"
    bad.write_text(cut)
    with pytest.raises(JlcError, match="no table"):
        targets.read_figures(targets.hardening_figures, bad)
    row = targets.table_with(text, *upset.LEAST_HEAD)[0]
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(f"| {row['cell']} | {row['node']} |"))
    lines[k] = lines[k].replace(f"| {row['ours/kit']} |", "| O.9x |", 1)
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(JlcError, match=f"line {k + 1}:"):
        targets.read_figures(targets.hardening_figures, bad)


# ---- least over the states, the kit's reference, the verdict -----------------------------

def result(node, state, q, pol=upset.PULL_DOWN, cell="jlc_inv_1", of="inv_1", corner=TYP):
    return upset.Result(cell, node, state, pol, corner, None if q is None else q / FC, None, of)


@pytest.mark.parametrize("order", [(30.0, 10.0, 20.0), (10.0, 20.0, 30.0), (20.0, 30.0, 10.0)])
def test_least_is_the_least_in_any_order(order):
    rows = [result("Y", f"s{k}", q) for k, q in enumerate(order)] + [result("Y", "never", None)]
    assert upset.least(rows, "Y", upset.PULL_DOWN).qcrit * FC == pytest.approx(10.0)
    assert upset.least(rows, "Y", upset.PUSH_UP) is None
    assert upset.least([result("Y", "never", None)], "Y", upset.PULL_DOWN).qcrit is None


@pytest.mark.parametrize("ours,kit,met", [(20.0, 19.9, True), (20.0, 20.0, True), (19.9, 20.0, False)])
def test_target_just_past_its_limit(ours, kit, met):
    figs = targets.hardening_row({"cell": "jlc_inv_1", "node": "Y", "strike": "pulled down", "corner": TYP,
                                  "ours/kit": upset.ratio(result("Y", "A=0", ours), result("Y", "A=0", kit))})
    assert [f.met for f in figs] == [met]


def test_one_weak_node_among_good_ones_is_the_one_listed():
    """Every node of every logic cell 1.1x the kit's at both corners, then one node at one
    corner 0.99x: exactly that row is listed and says so."""
    res = []
    for n in upset.logic_cells():
        c = cells.get(n)
        for corner in spec.used("hardening"):
            for side, cell in (("ours", c.full_name), ("kit", c.kit_cell)):
                for shown in [o for o in c.outputs]:
                    q = 11.0 if side == "ours" else 10.0
                    if (n, corner, side) == ("nand2_1", spec.used("hardening")[-1], "ours"):
                        q = 9.9
                    res += [result(shown, "A=0", q, pol, cell, n, corner) for pol in (upset.PULL_DOWN, upset.PUSH_UP)]
    rows = upset.least_rows(res)
    figs = [f for line in rows for r in targets.md_tables("\n".join(upset.table(upset.LEAST_HEAD, [line])))[0]
            for f in targets.hardening_row(r)]
    bad = targets.unmet(figs)
    assert sorted((f.item, f.corner) for f in bad) == [
        ("jlc_nand2_1 Y pulled down", spec.used("hardening")[-1]), ("jlc_nand2_1 Y pushed up", spec.used("hardening")[-1])]
    assert sum("**missed**" in l for l in rows) == 2


# ---- storage in hold, and the CML pair spacing ----------------------------------------

def test_a_held_pair_keeps_its_state_with_no_strike(monkeypatch, tmp_path):
    """The kit's latch: with the strike's charge 0 the check of the held state passes; with a
    write sequence that never opens the latch (GATE low throughout) the pair holds whatever
    the operating point gave, and the bench names the state it does not hold."""
    vdd = spec.corner(TYP).vdd
    good = upset.holds(upset.KIT_LATCH, vdd)
    shut = [upset.Hold(h.label, h.a, h.b, h.stored, tuple({**p, "GATE": 0.0} for p in h.phases), h.struck)
            for h in good]
    monkeypatch.setattr(upset, "STEPS", 1)
    monkeypatch.setattr(upset, "holds", lambda name, v: shut)
    with pytest.raises(JlcError, match="does not hold"):
        upset.storage(upset.KIT_LATCH, TYP, tmp_path)


def test_spacing_is_read_from_the_gds_and_a_moved_drain_changes_it(signed, tmp_path):
    """jlc_cml_latch's Q / QN: the committed distance from the GDS now; then a copy in which
    Q's drain diffusion gives up 0.1 um on each side (GatPoly laid over it, as wider gates
    would: every Q drain sits between two QN drains): the distance grows by 0.1 um and Q's
    area shrinks, QN's does not move."""
    import klayout.db as db
    gds = paths.gds("jlc_cml_latch")
    now = upset.pair_spacing(gds, "jlc_cml_latch", "Q", "QN", "Q / QN")
    row = next(r for r in targets.table_with(upset.REPORT.read_text(), *upset.SPACING_HEAD)
               if (r["cell"], r["pair"]) == ("jlc_cml_latch", "Q / QN"))
    assert f"{now.distance:.3f}" == row["nearest diffusion edges (um)"]
    l2n, sd = upset.diffusion_nets(gds, "jlc_cml_latch")
    q = list(l2n.shapes_of_net(upset.node_net(l2n, sd, "jlc_cml_latch", "Q"), sd, True).each())
    ly = db.Layout()
    ly.read(str(gds))
    step = int(round(0.1 / ly.dbu))
    poly = ly.cell("jlc_cml_latch").shapes(ly.find_layer(5, 0))
    for p in q:
        b = p.bbox()
        poly.insert(db.Box(b.left, b.bottom, b.left + step, b.top))
        poly.insert(db.Box(b.right - step, b.bottom, b.right, b.top))
    copy = tmp_path / "moved.gds"
    ly.write(str(copy))
    then = upset.pair_spacing(copy, "jlc_cml_latch", "Q", "QN", "Q / QN")
    assert abs(then.distance - (now.distance + 0.1)) < 1e-6, (now, then)
    assert then.area_a < now.area_a and then.area_b == pytest.approx(now.area_b), (now, then)
