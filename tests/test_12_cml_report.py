"""CML report: reports/cml.md and the jlc_cml_* datasheets equal a render of the
results committed beside them (reports/cml.json, written by `jlc cml-report`), which were
measured on exactly the netlists this session extracts (their sha256); a fixed list of those
results is measured again here and must agree within half a unit of the last digit the report
prints; a missing layout fails, naming the block; each measurement has a damaged twin that
must come out worse.

Simulated again here (the lists below, fixed, never drawn at random): the static figures of
every block at typ and of jlc_cml_bias, jlc_cml_buf and jlc_cml_dff at slow (swing, swing at
the floor resistance, tails, power, VBN, stack headroom); the delay of six arcs, one per
block; five maximum rates, each by its bracket (the stated rate passes with the stated swing
there, the rate where the search stopped fails, and the divider passes every band rate below
the stated rate).  Not simulated again here: the other delays and rates and the remaining
static corners; they come from reports/cml.json, whose render is compared, whose netlists are
these, and which `jlc cml-report` (run by `make`) measures in full.
"""
import math
import re
from dataclasses import asdict

import pytest

from jlc import JlcError, cli, paths
from jlc.cml import NAMES, benches, get, report, size, subckts
from jlc.cml.layout import NAMES as DRAWN, flow
from jlc.cml.sim import CORNERS

from conftest import once_per_session

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

# ---- the fixed list measured again -----------------------------------------------
STATIC = [(n, TYP) for n in NAMES] + [("cml_bias", SLOW), ("cml_buf", SLOW), ("cml_dff", SLOW)]
DELAYS = [("cml_buf", TYP, "A -> Z", 2), ("cml_and2", TYP, "A -> Z when B", 1),
          ("cml_xor2", SLOW, "B -> Z when !A", 1), ("cml_mux2", TYP, "S -> Z when !A0&A1", 2),
          ("cml_latch", SLOW, "CK -> Q", 1), ("cml_dff", TYP, "CK -> Q", 1)]
# (cell, corner, the rates read from one bench): the divider's two buffered-clock rates share its runs
RATES = [("cml_and2", TYP, ("rate",)), ("cml_latch", SLOW, ("rate",)), ("cml_dff", TYP, ("rate", "rate_target")),
         ("cml_dff", SLOW, ("rate_ideal_clock",))]

# Half a unit of the last digit the report prints of each figure (V, uA, uW, s); 0: read from
# the netlist text, no simulation, so exact.
TOL = {"swing": 0.5e-3, "swing_floor": 0.5e-3, "vbn": 0.5e-3, "tail_ua": 0.5, "tail_per_stage_ua": 0.5,
       "power_uw": 0.5, "margin": 0.5e-3, "vds": 0.5e-3, "vdsat": 0.5e-3,
       "rise": 0.05e-12, "fall": 0.05e-12, "mean": 0.05e-12, "in_slew": 0.05e-12, "in_swing": 0.5e-3,
       "out_swing": 0.5e-3, "c": 0.0, "cn": 0.0, "a": 0.0, "an": 0.0}
RATE_SWING_TOL = 0.5e-3      # the output swing at a maximum rate, printed in mV


@pytest.fixture(scope="session")
def signed(testrun_uid):
    """flow.run() once per test session, shared with tests/test_10_cml_layout.py (same name,
    same encode/decode): it draws and extracts every block."""
    return once_per_session("cml_layout", testrun_uid, lambda: {n: flow.run(n) for n in DRAWN},
                            encode=lambda r: {n: asdict(v) for n, v in r.items()},
                            decode=lambda r: {n: flow.Signoff(**v) for n, v in r.items()})


@pytest.fixture(scope="session")
def lib(signed):
    """The bench library of the extracted blocks as drawn in this session."""
    return report.library(schematic=False, draw=False)


@pytest.fixture(scope="session")
def committed_file():
    assert report.RESULTS.exists(), f"no {report.RESULTS.relative_to(paths.ROOT)}: run `jlc cml-report`"
    return report.load()


@pytest.fixture(scope="session")
def committed(committed_file):
    """(cell, corner) -> the committed results reports/cml.md is rendered from."""
    return committed_file[1]


def work(name):
    return paths.BUILD / "cml" / "test_report" / name


def edit(lib: str, sub: str, fn) -> str:
    """`lib` with subcircuit `sub` replaced by fn(its text); the edit must change it."""
    old = subckts(lib)[sub]
    new = fn(old)
    assert new != old, f"the damage did not apply to {sub}"
    return lib.replace(old, new)


def figure_errors(new, old, path: str = "") -> list[str]:
    """Every figure of `new` against the same one in `old`: floats within TOL (by the
    figure's own name), everything else equal.  A float without a tolerance is an error."""
    if isinstance(new, dict):
        return [e for k in new for e in figure_errors(new[k], old.get(k), f"{path}.{k}")]
    if isinstance(new, list):
        if not isinstance(old, list) or len(old) != len(new):
            return [f"{path}: {new!r} != {old!r}"]
        return [e for k, (a, b) in enumerate(zip(new, old)) for e in figure_errors(a, b, f"{path}[{k}]")]
    if isinstance(new, float):
        key = path.rsplit(".", 1)[-1]
        if key not in TOL:
            return [f"{path}: no tolerance stated"]
        if not isinstance(old, float) or abs(new - old) > TOL[key]:
            return [f"{path}: {new!r}, committed {old!r} (tolerance {TOL[key]:g})"]
        return []
    return [] if new == old else [f"{path}: {new!r} != {old!r}"]


# ---- the committed files ---------------------------------------------------------

def test_committed_report_equals_render_of_committed_results(committed):
    assert report.render(committed, schematic=False) == report.REPORT.read_text()


@pytest.mark.parametrize("name", NAMES)
def test_committed_datasheet_equals_render_of_committed_results(committed, name):
    assert report.page(name, committed, schematic=False) == (report.DS_DIR / f"jlc_{name}.md").read_text()


def test_committed_results_are_of_these_netlists(committed_file, lib):
    """The committed results were measured on the extracted netlists this session draws (the
    same sha256), every block at every corner; damaged: one 1 aF capacitor added to one
    block's netlist gives another sha256."""
    head, res = committed_file
    assert head["schematic"] is False
    assert head["netlists_sha256"] == report.netlist_hash(lib), \
        "reports/cml.json was measured on other netlists than these: run `jlc cml-report`"
    assert set(res) == {(n, c) for n in NAMES for c in CORNERS}
    bad = edit(lib, "jlc_cml_buf", lambda t: t.replace("\n.ends", "\nCEXTRA Z VSS 1a\n.ends", 1))
    assert report.netlist_hash(bad) != head["netlists_sha256"]


def test_committed_results_hold_every_arc_and_the_slowest_for_the_rate(committed):
    """Every arc benches.arcs names, at both fan-outs, is in the committed delays; a data
    cell's rate is measured on its slowest arc at fan-out 1 (the report's rule, applied again
    to the committed delays)."""
    for (n, c), r in committed.items():
        if n == "cml_bias":
            continue
        cell = get(n)
        assert sorted((d["arc"], d["fo"]) for d in r["delays"]) == \
            sorted((a.label, fo) for a in benches.arcs(cell) for fo in report.FANOUTS), (n, c)
        if cell.sequential != "dff":
            data = {a.label for a in benches.arcs(cell) if a.kind == "comb"}
            fo1 = [d for d in r["delays"] if d["fo"] == report.RATE_FO and d["arc"] in data]
            assert r["rate"]["pin"] == max(fo1, key=lambda d: d["mean"])["arc"], (n, c)


def test_report_is_extracted_and_schematic_draft_says_so(committed):
    assert "SCHEMATIC" not in report.REPORT.read_text().splitlines()[0]
    assert "SCHEMATIC-LEVEL" in report.render(committed, schematic=True).splitlines()[0]
    assert "SCHEMATIC-LEVEL" in report.page("cml_dff", committed, schematic=True).splitlines()[0]


def test_a_block_not_drawn_fails_naming_it(monkeypatch, capsys):
    import jlc.cml.layout as layout
    monkeypatch.setattr(layout, "NAMES", [n for n in DRAWN if n != "cml_latch"])
    with pytest.raises(JlcError, match="jlc_cml_latch"):
        report.extracted(draw=False)
    assert cli.main(["cml-report"]) != 0
    assert "jlc_cml_latch" in capsys.readouterr().err


def test_every_block_and_both_corners_in_the_report():
    text = report.REPORT.read_text()
    for n in NAMES[1:]:
        for c in ("typ_1p20V_25C", "slow_1p08V_125C"):
            assert f"| jlc_{n} | {c} |" in text
    assert "jlc_cml_bias: IREF" in text and "## Liberty" in text


# ---- the fixed list, measured again ----------------------------------------------

@pytest.mark.parametrize("name,corner", STATIC)
def test_static_figures_measured_again_equal_the_committed(committed, lib, name, corner):
    new = report.static_figures(name, corner, lib, work(f"static_{name}_{corner}"))
    errors = figure_errors(new, committed[(name, corner)])
    assert not errors, "\n".join(errors)


@pytest.mark.parametrize("name,corner,arc,fo", DELAYS)
def test_delay_measured_again_equals_the_committed(committed, lib, name, corner, arc, fo):
    [new] = report.delay_figures(name, corner, lib, work(f"delay_{name}_{corner}_{fo}"), {(arc, fo)})
    [old] = [d for d in committed[(name, corner)]["delays"] if d["arc"] == arc and d["fo"] == fo]
    errors = figure_errors(new, old)
    assert not errors, "\n".join(errors)


@pytest.mark.parametrize("name,corner,which", RATES, ids=lambda v: "+".join(v) if isinstance(v, tuple) else v)
def test_maximum_rate_measured_again_holds_its_bracket(committed, lib, name, corner, which):
    """The stated rate passes with the stated swing there, the rate where the search stopped
    fails, the divider passes every band rate below.  Twins, just past (no further run):
    the stated rate one bisection step higher, at the rate where the search stopped, fails;
    the stated swing 1.01 x the tolerance off fails, 0.99 x passes."""
    res = committed[(name, corner)]
    run = report.rate_bench(name, corner, lib, res, which[0], work(f"rate_{name}_{corner}"))
    for w in which:
        claim, ok = res[w], report.rate_ok(name, res, w)
        assert claim["bounded"] and claim["rate"] > 0, claim       # the fixed list holds measured rates
        errors = report.bracket_errors(name, claim, run, ok, RATE_SWING_TOL)
        assert not errors, (w, errors)
        higher = claim | {"rate": claim["fails_at"], "bounded": False, "fails_at": None}
        assert any("fails at the stated" in e for e in report.bracket_errors(name, higher, run, ok, RATE_SWING_TOL))
        for k, bad in ((0.99, False), (1.01, True)):
            for sign in (1, -1):
                moved = claim | {"swing": claim["swing"] + sign * k * RATE_SWING_TOL}
                assert bool(report.bracket_errors(name, moved, run, ok, RATE_SWING_TOL)) is bad, (w, k, sign)


def test_figure_tolerance_just_past_and_just_inside(committed):
    """Twin of the comparison: every compared figure of a block moved by 1.01 x its tolerance
    is named, 0.99 x passes, either side; a float without a stated tolerance is an error."""
    good = committed[("cml_buf", TYP)]
    figures = {k: good[k] for k in ("swing", "swing_floor", "vbn", "tail_ua", "tail_per_stage_ua", "power_uw")}
    figures["headroom"] = {k: good["headroom"][k] for k in ("margin", "vds", "vdsat", "device", "card")}
    figures["delay"] = {k: good["delays"][0][k] for k in ("rise", "fall", "mean", "in_slew", "in_swing", "out_swing")}
    assert not figure_errors(figures, figures)
    for path in [(k,) for k in figures if isinstance(figures[k], float)] + \
            [(g, k) for g in ("headroom", "delay") for k in figures[g] if isinstance(figures[g][k], float)]:
        for k, bad in ((0.99, False), (1.01, True)):
            for sign in (1, -1):
                moved = {g: dict(v) if isinstance(v, dict) else v for g, v in figures.items()}
                box = moved[path[0]] if len(path) == 2 else moved
                box[path[-1]] += sign * k * TOL[path[-1]]
                errors = figure_errors(moved, figures)
                assert (errors and all(path[-1] + ":" in e for e in errors)) if bad else not errors, (path, k, sign)
    pair = good["pair_caps"][0]
    assert figure_errors({"pair_caps": [pair | {"c": pair["c"] * (1 + 1e-12)}]}, {"pair_caps": [pair]})
    assert figure_errors({"lost": 1.0}, {"lost": 1.0}) == [".lost: no tolerance stated"]


def test_report_jobs_cover_every_block_each_in_its_own_folder(committed, lib):
    """jlc cml-report's jobs: every block at every corner, the flip-flop's divider searches
    apart, each job its own run folder; the bias's job run here gives the committed figures."""
    jobs = report.jobs_of(lib, work("jobs"))
    assert {(n, c) for n, c, *_ in jobs} == set(committed)
    assert len({j[4] for j in jobs}) == len(jobs)
    assert sorted(p for n, c, p, *_ in jobs if (n, c) == ("cml_dff", TYP)) == ["cell", "divider", "ideal"]
    r = report.measure(("cml_bias", TYP, "cell", lib, work("bias_job")))
    assert r.pop("seconds") >= 0
    old = committed[("cml_bias", TYP)]
    assert set(r) == set(old) and not figure_errors(r, old)


# ---- the searches, without a simulator ---------------------------------------------

def test_highest_bisects_by_count():
    """lo first, then `steps` log-bisections; hi is run only when every step passed.
    Damaged (non-monotone): a failing step below a passing hi bounds the answer."""
    def search(passes, steps=7):
        ran = []
        r = benches.highest(lambda f: ran.append(f) or {"f": f}, lambda r: passes(r["f"]), 1e9, 80e9, steps)
        return r, ran
    r, ran = search(lambda f: f <= 7.1e9)
    assert len(ran) == 8 and ran[0] == 1e9 and 80e9 not in ran
    assert r["bounded"] and r["rate"] <= 7.1e9 < r["fails_at"]
    assert r["fails_at"] / r["rate"] == pytest.approx(80 ** (1 / 128))
    k = math.log(r["rate"] / 1e9, 80) * 128
    assert k == pytest.approx(round(k))                         # on the grid 80^(k/128) Gb/s
    r, ran = search(lambda f: True)
    assert len(ran) == 9 and ran[-1] == 80e9 and r == {"rate": 80e9, "bounded": False, "at": {"f": 80e9}}
    r, ran = search(lambda f: f > 1e9)
    assert ran == [1e9] and r["rate"] == 0 and r["fails_at"] == 1e9
    r, ran = search(lambda f: f < 5e9 or f == 80e9)             # damaged: passes only at the top
    assert r["bounded"] and r["rate"] < 5e9 and 80e9 not in ran


def test_divider_band_runs_to_its_first_failure_and_shares_runs():
    """The band is run in order up to its first failure, then bisected; two floors on one
    bench run each rate once.  Damaged: a divider failing at the band's first rate has no
    rate, whatever it does above."""
    ran = []
    limit = {0.49: 6.5e9, 0.30: 7.9e9}          # floor -> the rate up to which Q keeps it
    swing = lambda f: 0.49 if f <= 6.5e9 else (0.30 if f <= 7.9e9 else 0.1)
    run = report.once(lambda f: ran.append(f) or {"f_clk": f, "divides": True, "swing": swing(f)})
    for floor, top in limit.items():
        r = report.divider_rate(run, floor)
        assert r["rate"] <= top < r["fails_at"] and r["bounded"], (floor, r)
    assert len(ran) == len(set(ran)) and 10e9 not in ran and 12e9 not in ran
    assert [f for f in ran if f in size.TOGGLE_BAND] == [2e9, 3e9, 4e9, 5e9, 6e9, 7e9, 8e9]
    dead = report.once(lambda f: {"f_clk": f, "divides": f > 2e9, "swing": 0.5})
    assert report.divider_rate(dead, 0.3) == {"rate": 0.0, "bounded": True, "swing": 0.5,
                                              "pin": "CK (divide-by-two)", "fails_at": 2e9}


# ---- damaged twins ---------------------------------------------------------------

def halve_loads(text: str) -> str:
    return re.sub(r"(rppd .*?l=)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:g}u", text)


def test_static_swing_of_a_buffer_with_halved_loads_is_below_the_stated(committed, lib):
    stated = committed[("cml_buf", TYP)]["swing"]
    s = benches.static(get("cml_buf"), TYP, edit(lib, "jlc_cml_buf", halve_loads), work("buf_half_load"))
    assert s.swing < 0.8 * stated, (s.swing, stated)


def test_tail_and_power_of_a_buffer_with_an_extra_tail_finger_are_higher(committed, lib):
    good = committed[("cml_buf", TYP)]

    def extra_finger(text):
        card = next(l for l in text.splitlines() if " VBN VSS VSS sg13_lv_nmos" in l and l.split()[1] in ("T", "T_AM"))
        return text.replace(card, card + "\n" + "XEXTRA " + " ".join(card.split()[1:]))
    s = benches.static(get("cml_buf"), TYP, edit(lib, "jlc_cml_buf", extra_finger), work("buf_extra_tail"))
    assert s.tail_ua > 1.1 * good["tail_ua"] and s.power_uw > 1.1 * good["power_uw"], (s, good)


def extra_cap(text: str) -> str:
    return text.replace(".ends", "CEXTRA1 Z VSS 50f\nCEXTRA2 ZN VSS 50f\n.ends")


def test_delay_with_an_extra_output_capacitor_is_larger(committed, lib):
    cell = get("cml_and2")
    arc = benches.arcs(cell)[0]
    good = next(d for d in committed[("cml_and2", TYP)]["delays"] if d["arc"] == arc.label and d["fo"] == 1)
    bad = benches.delay(cell, arc, TYP, edit(lib, "jlc_cml_and2", extra_cap), 1, work("and2_cap"))
    assert bad["rise"] > 1.5 * good["rise"] and bad["fall"] > 1.5 * good["fall"], (bad, good)


def test_max_rate_with_an_extra_output_capacitor_is_lower(committed, lib):
    good = committed[("cml_and2", TYP)]
    assert good["rate"]["rate"] > 0, good["rate"]
    cell = get("cml_and2")
    arc = next(a for a in benches.arcs(cell) if a.label == good["rate"]["pin"])
    bad = benches.max_bit_rate(cell, arc, TYP, edit(lib, "jlc_cml_and2", extra_cap), 0.8 * good["swing"], 1,
                               work("and2_cap_rate"))
    assert bad["rate"] < 0.8 * good["rate"]["rate"], (bad, good["rate"])


def without_slave_hold(text: str) -> str:
    """The flip-flop without the output latch's hold pair: the devices gated by Q or QN
    whose channel reaches the other output (the schematic's or the flat extraction's)."""
    out = []
    for line in text.splitlines():
        w = line.split()
        cross = len(w) > 5 and w[0][0] in "Xx" and {w[2]} <= {"Q", "QN"} and ({"Q", "QN"} - {w[2]}) & {w[1], w[3]}
        if not cross:
            out.append(line)
    return "\n".join(out)


def test_divider_without_its_hold_pair_does_not_divide(committed, lib):
    good = committed[("cml_dff", TYP)]
    f = size.TOGGLE_BAND[0]            # the report's divider passed every band rate up to its maximum
    assert good["rate"]["rate"] >= f, good["rate"]
    floor = report.SHARE * good["swing"]
    ok = benches.toggle("cml_dff", lib, TYP, f, 1, work("div_good"))
    assert ok["divides"] and ok["swing"] >= floor, ok
    sub = "jlc_cml_dff" if "jlc_cml_latch" not in subckts(lib)["jlc_cml_dff"] else "jlc_cml_latch"
    bad = benches.toggle("cml_dff", edit(lib, sub, without_slave_hold), TYP, f, 1, work("div_no_hold"))
    assert not (bad["divides"] and bad["swing"] >= floor), bad


def test_settled_swing_of_a_flip_flop_with_halved_loads_is_lower(committed, lib):
    stated = committed[("cml_dff", TYP)]["swing"]
    sw = benches.settled(get("cml_dff"), TYP, edit(lib, "jlc_cml_dff", halve_loads), work("dff_half")).swing
    assert sw < 0.8 * stated, (sw, stated)


def test_headroom_shrinks_with_longer_loads(committed, lib):
    good = committed[("cml_buf", TYP)]["headroom"]
    # 30 % longer: the pair's drains drop further below its gates (much longer loads push
    # the pair so deep into triode that its Vdsat falls as well, and the margin stops shrinking)
    longer = lambda t: re.sub(r"(rppd .*?l=)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.3:g}u", t)
    bad = benches.headroom(get("cml_buf"), TYP, edit(lib, "jlc_cml_buf", longer), work("buf_long_load"))
    assert bad["margin"] < good["margin"] - 0.05, (bad, good)


def test_delay_bench_fails_when_the_output_does_not_move(lib):
    cell = get("cml_and2")
    stuck = edit(lib, "jlc_cml_and2", lambda t: t.replace(".ends", "VSTUCK Z ZN 0.2\n.ends"))
    with pytest.raises(JlcError, match="did not move|did not both"):
        benches.delay(cell, benches.arcs(cell)[0], TYP, stuck, 1, work("and2_stuck"))


# ---- helpers ---------------------------------------------------------------------

def test_arcs_follow_the_function():
    assert [a.label for a in benches.arcs(get("cml_xor2"))] == \
        ["A -> Z when !B", "A -> Z when B", "B -> Z when !A", "B -> Z when A"]
    mux = {a.label for a in benches.arcs(get("cml_mux2"))}
    assert "A1 -> Z when !A0&S" in mux and not any(l.startswith("A1 ") and "!S" in l for l in mux)
    # damaged: a function that ignores B gives B no arc
    from dataclasses import replace
    blind = replace(get("cml_and2"), function={"Z": "A & A"})
    assert {a.pin for a in benches.arcs(blind)} == {"A"}


def test_kit_min_pulse_width_read_from_liberty():
    from jlc.views import libparse as lp
    text = lp.kit_text(TYP)
    hi, lo = report.min_pulse(text, "sg13g2_dfrbp_1", "CLK", 0.05)
    assert 0 < hi < 1 and 0 < lo < 1
    assert report.min_pulse(text, "sg13g2_buf_1", "A", 0.05) is None
    gate = report.min_pulse(text, "sg13g2_dlhq_1", "GATE", 0.05)     # the latch: a high pulse only
    assert gate[0] > 0 and gate[1] is None
    # damaged: the kit cell's min_pulse_width group renamed away -> nothing to read
    body, _ = lp.block(text, "cell (sg13g2_dfrbp_1)")
    bad = text.replace(body, body.replace("min_pulse_width", "removed_width"))
    assert report.min_pulse(bad, "sg13g2_dfrbp_1", "CLK", 0.05) is None


def test_device_card_names_the_nets():
    lib = benches.library()
    assert report.device_card(lib, "cml_dff", "XSLAVE.XML1") == "XSLAVE.XML1 (d X1, g CK, s T)"
    with pytest.raises(KeyError):
        report.device_card(lib, "cml_dff", "XSLAVE.XNOPE")


def test_flat_flip_flop_has_a_stage_per_tail_and_a_third_tail_fails(lib):
    dff = get("cml_dff")
    flat = "jlc_cml_latch" not in subckts(lib)["jlc_cml_dff"]
    stages = benches.tail_stages(dff, lib)
    assert [len(s) for s in stages] == [1, 1] if flat else len(stages) == 2, stages
    if flat:    # damaged: a third mirrored tail node in the flat flip-flop is not a latch's
        text = report.extracted(draw=False)["cml_dff"]
        card = next(l for l in text.splitlines() if " VBN VSS VSS sg13_lv_nmos" in l and l.split()[1] == "T1")
        bad = benches.library({"cml_dff": text.replace(card, card + "\nXEXTRA T3 " + " ".join(card.split()[2:]))})
        with pytest.raises(JlcError, match="one tail node per latch"):
            benches.tail_stages(dff, bad)


def test_kit_power_grows_with_the_rate_and_needs_an_arc():
    from jlc.views import libparse as lp
    kit = lp.cell_data(lp.kit_text(TYP), "sg13g2_and2_1")
    rate = {"rate": 1e9, "pin": "A -> Z when B"}
    p1, _ = report.kit_power(kit, get("cml_and2"), TYP, rate, 0.03)
    p2, _ = report.kit_power(kit, get("cml_and2"), TYP, rate | {"rate": 2e9}, 0.03)
    leak = kit["leakage"] * 1e-6
    assert p1 > leak and p2 - leak == pytest.approx(2 * (p1 - leak))
    # damaged: no internal power for that pin in the kit data -> no figure, not a made-up one
    assert report.kit_power(kit | {"power": []}, get("cml_and2"), TYP, rate, 0.03) is None


def test_pair_caps_see_an_unmatched_half(lib):
    """The symmetry table reads the extracted netlist: 5 fF more on Z shows as a difference of
    about 5 fF between Z and ZN (damaged copy), and the two halves of A stay as they were."""
    buf = get("cml_buf")
    good = {p["pair"]: p for p in report.pair_caps(buf, lib)}
    bad_lib = edit(lib, "jlc_cml_buf", lambda t: t.replace("\n.ends", "\nCEXTRA Z VSS 5f\n.ends", 1))
    bad = {p["pair"]: p for p in report.pair_caps(buf, bad_lib)}
    assert bad["Z/ZN"]["c"] - good["Z/ZN"]["c"] == pytest.approx(5e-15)
    assert bad["Z/ZN"]["cn"] == good["Z/ZN"]["cn"] and bad["A/AN"] == good["A/AN"]
    assert report.net_caps("C1 A B 1.5f\nC2 A VSS 0.5p\n") == pytest.approx({"A": 501.5e-15, "B": 1.5e-15, "VSS": 500e-15})


def test_pair_diffusion_sees_a_moved_finger(lib):
    """The diffusion columns read ad/as: a buffer whose Z-side finger drains into ZN instead
    (damaged copy) shows its area moved from Z to ZN."""
    buf = get("cml_buf")
    good = {p["pair"]: p for p in report.pair_caps(buf, lib)}["Z/ZN"]
    assert good["a"] > 0 and good["an"] > 0

    def move(text):
        lines = text.splitlines()
        k = next(i for i, l in enumerate(lines) if l.split()[:1] and l.split()[0][0] in "Xx"
                 and l.split()[1] == "Z" and "sg13_lv_nmos" in l)
        lines[k] = lines[k].replace(" Z ", " ZN ", 1)
        return "\n".join(lines) + "\n"
    bad = {p["pair"]: p for p in report.pair_caps(buf, edit(lib, "jlc_cml_buf", move))}["Z/ZN"]
    assert bad["a"] < good["a"] and bad["an"] - good["an"] == pytest.approx(good["a"] - bad["a"])
    assert report.net_diffusion("X1 D G S B sg13_lv_nmos ad=0.5p as=95f w=1u l=0.13u\n") == \
        pytest.approx({"D": 0.5e-12, "S": 95e-15})


def test_settled_tail_of_a_flip_flop_sees_an_extra_tail_finger(committed, lib):
    """The flip-flop's tail per stage and power come from the settled transient: the T1
    tail drawn twice over (damaged copy: every finger doubled) raises that stage's current
    and the power."""
    good = committed[("cml_dff", TYP)]

    def double(text):
        cards = [l for l in text.splitlines() if " VBN VSS VSS sg13_lv_nmos" in l and l.split()[1].startswith("T1")]
        for k, card in enumerate(cards):
            text = text.replace(card, card + f"\nXEXTRA{k} " + " ".join(card.split()[1:]), 1)
        return text
    s = benches.settled(get("cml_dff"), TYP, edit(lib, "jlc_cml_dff", double), work("dff_extra_tail"))
    assert s.tail_per_stage_ua > 1.15 * good["tail_per_stage_ua"] and s.power_uw > 1.1 * good["power_uw"], (s, good)


def test_ideal_clock_divider_needs_a_clock(committed, lib):
    """The ideal-clock line drives CK/CKN straight from sources at the buffer's levels: at the
    lowest band rate the divider divides; with no clock swing (damaged source) it does not."""
    from jlc.cml import size
    good = committed[("cml_dff", TYP)]
    ck = good["ideal_clock"]
    assert good["rate_ideal_clock"]["rate"] >= size.TOGGLE_BAND[0], good["rate_ideal_clock"]
    f = size.TOGGLE_BAND[0]
    ok = benches.toggle("cml_dff", lib, TYP, f, 1, work("div_ideal"), ideal_clock=(ck["cm"], ck["swing"]))
    assert ok["divides"] and ok["swing"] >= size.SWING_MIN, ok
    bad = benches.toggle("cml_dff", lib, TYP, f, 1, work("div_ideal_flat"), ideal_clock=(ck["cm"], 0.0))
    assert not (bad["divides"] and bad["swing"] >= size.SWING_MIN), bad


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1), (1, 2, 0)])
def test_slowest_arc_is_the_slowest_in_any_order(order):
    """Three arcs of unequal mean delay at fan-out 1 (and a slower one at fan-out 4, not in
    the running): the slowest at fan-out 1 whatever the order; min for max would pick another."""
    arcs = [{"fo": 1, "arc": "a", "mean": 30e-12}, {"fo": 1, "arc": "b", "mean": 50e-12},
            {"fo": 1, "arc": "c", "mean": 40e-12}]
    delays = [arcs[k] for k in order] + [{"fo": 4, "arc": "d", "mean": 90e-12}]
    assert report.critical({"delays": delays}, 1)["arc"] == "b"
    assert report.critical({"delays": delays}, 4)["arc"] == "d"
