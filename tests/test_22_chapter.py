"""Level 22: the textbook chapter's analyses (src/jlc/char/chapter.py, reports/chapter.md).
The four-input NAND's Table 4.1 sum is within 10 % of the supply's charge and a dropped term
breaks it; the NOR2's 0 -> 1 count is within 1/16 of 3/16 and a biased generator moves it out; the
simulated output makes as many 0 -> 1 transitions as the logic; the simulated power sits
above C_L V^2 f P(0->1) and below twice it, and a halved C_L breaks that bound; the
committed figures are the benches' now; the short-circuit share at r = 1 is below the
chapter's 20 % and grows for a slow input; readers fail on what they cannot read."""
import pytest

from jlc import JlcError, spec, targets
from jlc.char import chapter

TYP = spec.used("function")[0]


def committed_activity() -> dict:
    rows = targets.table_with(chapter.REPORT.read_text(), "corner", "vectors", "P(0->1)", "simulated / model")
    return {r["corner"]: r for r in rows}


def test_nor2_count_is_within_a_sixteenth_of_the_chapters():
    v = chapter.vectors()
    p = chapter.rises(v) / (len(v) - 1)
    assert abs(p - chapter.P01) <= chapter.BOUND, p
    assert f"{p:.4f}" == committed_activity()[TYP]["P(0->1)"]


def test_a_biased_generator_moves_the_count_out():
    """Inputs high three times in four: P(0->1) = (1 - 1/16) x 1/16, far below 3/16."""
    v = chapter.vectors(bias=0.75)
    p = chapter.rises(v) / (len(v) - 1)
    assert abs(p - chapter.P01) > chapter.BOUND, p
    assert abs(p - 15 / 256) < 0.03, p


def test_the_count_counts_every_rise():
    assert chapter.rises([(1, 0), (0, 0), (0, 1), (0, 0), (0, 0), (1, 1), (0, 0)]) == 3


def test_simulated_rises_and_power_against_the_model(tmp_path):
    """64 vectors at typ: the simulated output rises as often as the logic says; the power
    lies between the model's and twice it; with C_L halved the model's bound breaks."""
    vecs = chapter.vectors(64, seed=7)
    a = chapter.activity(TYP, tmp_path, vecs)
    assert a.rises_sim == a.rises_logic > 0, a
    assert 1.0 < a.power / a.predicted < 2.0, a.power / a.predicted
    half = chapter.Activity(a.vectors, a.rises_logic, a.rises_sim, a.power, a.c_load / 2, a.vdd)
    assert not 1.0 < half.power / half.predicted < 2.0, half.power / half.predicted


def test_committed_activity_is_the_bench_now(tmp_path):
    row = committed_activity()[TYP]
    a = chapter.activity(TYP, tmp_path)
    assert f"{a.rises_logic} / {a.rises_sim}" == row["0->1 logic / simulated"]
    assert abs(a.power / a.predicted - targets.number(row["simulated / model"])) <= 0.002, (a, row)


def test_short_circuit_share_at_r_one_and_a_slow_input(tmp_path):
    """jlc_inv_1 at typ: near r = 1 the direct-path share is below the chapter's 20 % and
    the energy within 20 % of the step input's; the slowest input's share is above the step
    input's (the devices conduct together longer)."""
    es = [chapter.short_circuit("inv_1", TYP, t, tmp_path) for t in (chapter.T_STEP, 80e-12, 160e-12, 320e-12)]
    norm, share = chapter.near_one([es[0], *es[1:]])
    assert share < chapter.RULE and 0.9 < norm < 1.2, (norm, share)
    assert es[-1].e_direct / es[-1].e_cycle > es[0].e_direct / es[0].e_cycle, es


def test_near_one_needs_r_one_inside_the_sweep():
    e = lambda t_in, t_out: chapter.Edge(t_in, t_out, 1e-15, 1e-17)
    assert chapter.near_one([e(1e-12, 1e-10), e(5e-11, 1e-10), e(2e-10, 1e-10)])[0] == pytest.approx(1.0)
    with pytest.raises(JlcError, match="r = 1 not inside"):
        chapter.near_one([e(1e-12, 1e-10), e(2e-11, 1e-10), e(5e-11, 1e-10)])


def test_committed_short_circuit_rows_hold_every_inverter_and_corner():
    rows = targets.table_with(chapter.REPORT.read_text(), "cell", "corner", "direct-path share at r = 1 (%)")
    assert sorted((r["cell"], r["corner"]) for r in rows) == sorted(
        (f"jlc_{n}", c) for n in chapter.INVERTERS for c in spec.used("function"))
    assert all(targets.number(r["direct-path share at r = 1 (%)"]) < 100 * chapter.RULE for r in rows)
    assert chapter.PLOT.read_text().count("<polyline") == len(rows)


def test_nand4_capacitance_sum_holds_and_a_dropped_term_breaks_it(tmp_path):
    """At typ: the Table 4.1 terms sum to within 10 % of the output capacitance the supply
    sees; without the largest term (or the PMOS overlaps) the sum falls outside; the committed
    ratio is this run's."""
    terms = chapter.breakdown(TYP, tmp_path)
    sim = chapter.simulated_load(TYP, tmp_path)
    assert abs(terms["C_L"] / sim - 1) <= chapter.SUM_TOL, (terms, sim)
    parts = {k: v for k, v in terms.items() if k != "C_L"}
    for drop in (max(parts, key=parts.get), chapter.PMOS_OVERLAP):
        assert abs((terms["C_L"] - parts[drop]) / sim - 1) > chapter.SUM_TOL, drop
    row = next(r for r in targets.table_with(chapter.REPORT.read_text(), "term", "chapter (fF, H->L)")
               if r["term"] == "C_L / simulated")
    assert f"{terms['C_L'] / sim:.3f}" == row[f"ours {TYP} (fF)"], row
