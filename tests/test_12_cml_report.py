"""CML report (issue 6): reports/cml.md and the jlc_cml_* datasheets equal a fresh render
from the extracted netlists of every block; a missing layout fails, naming the block;
each measurement has a damaged twin that must come out worse."""
import re
from dataclasses import asdict

import pytest

from jlc import JlcError, cli, paths
from jlc.cml import NAMES, benches, get, report, subckts
from jlc.cml.layout import NAMES as DRAWN, flow

from conftest import once_per_session

TYP = "typ_1p20V_25C"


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
def fresh(testrun_uid, lib):
    """Every measurement of the report, once per session (the xdist workers share it)."""
    return once_per_session("cml_report", testrun_uid, lambda: report.measure_all(lib, False, log=print),
                            encode=lambda r: list(r.values()),
                            decode=lambda r: {(v["cell"], v["corner"]): v for v in r})


def work(name):
    return paths.BUILD / "cml" / "test_report" / name


def edit(lib: str, sub: str, fn) -> str:
    """`lib` with subcircuit `sub` replaced by fn(its text); the edit must change it."""
    old = subckts(lib)[sub]
    new = fn(old)
    assert new != old, f"the damage did not apply to {sub}"
    return lib.replace(old, new)


# ---- the committed files ---------------------------------------------------------

def test_committed_report_equals_fresh_render(fresh):
    assert report.render(fresh, schematic=False) == report.REPORT.read_text()


@pytest.mark.parametrize("name", NAMES)
def test_committed_datasheet_equals_fresh_render(fresh, name):
    assert report.page(name, fresh, schematic=False) == (report.DS_DIR / f"jlc_{name}.md").read_text()


def test_report_is_extracted_and_schematic_draft_says_so(fresh):
    assert "SCHEMATIC" not in report.REPORT.read_text().splitlines()[0]
    assert "SCHEMATIC-LEVEL" in report.render(fresh, schematic=True).splitlines()[0]
    assert "SCHEMATIC-LEVEL" in report.page("cml_dff", fresh, schematic=True).splitlines()[0]


def test_a_block_not_drawn_fails_naming_it(monkeypatch, capsys):
    import jlc.cml.layout as layout
    monkeypatch.setattr(layout, "NAMES", [n for n in DRAWN if n != "cml_latch"])
    with pytest.raises(JlcError, match="jlc_cml_latch"):
        report.extracted(draw=False)
    assert cli.main(["cml-report"]) != 0
    assert "jlc_cml_latch" in capsys.readouterr().err


def test_every_block_and_both_corners_in_the_report(fresh):
    text = report.REPORT.read_text()
    for n in NAMES[1:]:
        for c in ("typ_1p20V_25C", "slow_1p08V_125C"):
            assert f"| jlc_{n} | {c} |" in text
    assert "jlc_cml_bias: IREF" in text and "## Liberty" in text


# ---- damaged twins ---------------------------------------------------------------

def halve_loads(text: str) -> str:
    return re.sub(r"(rppd .*?l=)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) / 2:g}u", text)


def test_static_swing_of_a_buffer_with_halved_loads_is_below_the_stated(fresh, lib):
    stated = fresh[("cml_buf", TYP)]["swing"]
    s = benches.static(get("cml_buf"), TYP, edit(lib, "jlc_cml_buf", halve_loads), work("buf_half_load"))
    assert s.swing < 0.8 * stated, (s.swing, stated)


def test_tail_and_power_of_a_buffer_with_an_extra_tail_finger_are_higher(fresh, lib):
    good = fresh[("cml_buf", TYP)]

    def extra_finger(text):
        card = next(l for l in text.splitlines() if " VBN VSS VSS sg13_lv_nmos" in l and l.split()[1] in ("T", "T_AM"))
        return text.replace(card, card + "\n" + "XEXTRA " + " ".join(card.split()[1:]))
    s = benches.static(get("cml_buf"), TYP, edit(lib, "jlc_cml_buf", extra_finger), work("buf_extra_tail"))
    assert s.tail_ua > 1.1 * good["tail_ua"] and s.power_uw > 1.1 * good["power_uw"], (s, good)


def extra_cap(text: str) -> str:
    return text.replace(".ends", "CEXTRA1 Z VSS 50f\nCEXTRA2 ZN VSS 50f\n.ends")


def test_delay_with_an_extra_output_capacitor_is_larger(fresh, lib):
    cell = get("cml_and2")
    arc = benches.arcs(cell)[0]
    good = next(d for d in fresh[("cml_and2", TYP)]["delays"] if d["arc"] == arc.label and d["fo"] == 1)
    bad = benches.delay(cell, arc, TYP, edit(lib, "jlc_cml_and2", extra_cap), 1, work("and2_cap"))
    assert bad["rise"] > 1.5 * good["rise"] and bad["fall"] > 1.5 * good["fall"], (bad, good)


def test_max_rate_with_an_extra_output_capacitor_is_lower(fresh, lib):
    good = fresh[("cml_and2", TYP)]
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


def test_divider_without_its_hold_pair_does_not_divide(fresh, lib):
    from jlc.cml import size
    good = fresh[("cml_dff", TYP)]
    f = size.TOGGLE_BAND[0]            # the report's divider passed every band rate up to its maximum
    assert good["rate"]["rate"] >= f, good["rate"]
    floor = report.SHARE * good["swing"]
    ok = benches.toggle("cml_dff", lib, TYP, f, 1, work("div_good"))
    assert ok["divides"] and ok["swing"] >= floor, ok
    sub = "jlc_cml_dff" if "jlc_cml_latch" not in subckts(lib)["jlc_cml_dff"] else "jlc_cml_latch"
    bad = benches.toggle("cml_dff", edit(lib, sub, without_slave_hold), TYP, f, 1, work("div_no_hold"))
    assert not (bad["divides"] and bad["swing"] >= floor), bad


def test_settled_swing_of_a_flip_flop_with_halved_loads_is_lower(fresh, lib):
    stated = fresh[("cml_dff", TYP)]["swing"]
    sw = benches.settled(get("cml_dff"), TYP, edit(lib, "jlc_cml_dff", halve_loads), work("dff_half")).swing
    assert sw < 0.8 * stated, (sw, stated)


def test_headroom_shrinks_with_longer_loads(fresh, lib):
    good = fresh[("cml_buf", TYP)]["headroom"]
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


def test_settled_tail_of_a_flip_flop_sees_an_extra_tail_finger(fresh, lib):
    """The flip-flop's tail per stage and power come from the settled transient: the T1
    tail drawn twice over (damaged copy: every finger doubled) raises that stage's current
    and the power."""
    good = fresh[("cml_dff", TYP)]

    def double(text):
        cards = [l for l in text.splitlines() if " VBN VSS VSS sg13_lv_nmos" in l and l.split()[1].startswith("T1")]
        for k, card in enumerate(cards):
            text = text.replace(card, card + f"\nXEXTRA{k} " + " ".join(card.split()[1:]), 1)
        return text
    s = benches.settled(get("cml_dff"), TYP, edit(lib, "jlc_cml_dff", double), work("dff_extra_tail"))
    assert s.tail_per_stage_ua > 1.15 * good["tail_per_stage_ua"] and s.power_uw > 1.1 * good["power_uw"], (s, good)


def test_ideal_clock_divider_needs_a_clock(fresh, lib):
    """The ideal-clock line drives CK/CKN straight from sources at the buffer's levels: at the
    lowest band rate the divider divides; with no clock swing (damaged source) it does not."""
    from jlc.cml import size
    good = fresh[("cml_dff", TYP)]
    ck = good["ideal_clock"]
    assert good["rate_ideal_clock"]["rate"] >= size.TOGGLE_BAND[0], good["rate_ideal_clock"]
    f = size.TOGGLE_BAND[0]
    ok = benches.toggle("cml_dff", lib, TYP, f, 1, work("div_ideal"), ideal_clock=(ck["cm"], ck["swing"]))
    assert ok["divides"] and ok["swing"] >= size.SWING_MIN, ok
    bad = benches.toggle("cml_dff", lib, TYP, f, 1, work("div_ideal_flat"), ideal_clock=(ck["cm"], 0.0))
    assert not (bad["divides"] and bad["swing"] >= size.SWING_MIN), bad
