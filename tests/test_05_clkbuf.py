"""Level 5: the clock buffers' rise/fall skew in the committed Liberty (what STA reads, and
what the clkbuf_skew_liberty target reads) against a bench apart from the characterizer (src/jlc/char/skew.py:
the kit's sg13g2_inv_4 through a fixed capacitor, the extracted cell, one transient per cell
and corner) over the skew region, at every Liberty corner."""
import pytest

from jlc import cells, spec, targets
from jlc.char import skew
from jlc.views import libparse as lp
from jlc.views.liberty import lib_path

CLKBUFS = [n for n in cells.NAMES if n.startswith("clkbuf_")]
TYP = "typ_1p20V_25C"

# tpLH - tpHL of the bench and of the Liberty (read at the slews the pin got) must agree within
# the larger of TOL_S and TOL_REL x the bench's |tpLH - tpHL|.  Measured at the committed sizes
# (clkbuf_2/4/8/16 x typ/slow/fast, 192 points, the bench's drivers scaled with the pin's gate):
# within 1.08 ps (clkbuf_8 typ, slew index 0, load index 3: 4.15 ps bench), no point using more
# than 0.72 of its tolerance.  The residue is the shape of the two input edges (the kit
# inverter's against our pre-driver's).  With one driver for every pin (no scaling) the
# buffers' larger stage 1 slowed index 0 to 31 / 24 ps and the Liberty, read between its
# 18.6 and 96.6 ps rows, missed by up to 1.8 ps: the bench must put its edges near the index.
# The kit's buf_4 (schematic) against the kit's own Liberty, which was not made from that
# schematic: within 2.9 ps, at most 0.55 of the tolerance.  What it catches (test below): a
# swapped edge, a factor 2 on the difference, every delay doubled, and one edge 3 % slower
# over the table, a skew error of the size the 2 % target judges.
TOL_S = 1.5e-12
TOL_REL = 0.20


def mismatches(pts: list, lib: list[tuple[float, float]]) -> list[str]:
    out = []
    for p, (r, f) in zip(pts, lib, strict=True):
        bench, liberty = p.tplh - p.tphl, r - f
        tol = max(TOL_S, TOL_REL * abs(bench))
        if abs(liberty - bench) > tol:
            out.append(f"slew index {p.i} (rise {p.slew_rise * 1e12:.1f} ps, fall {p.slew_fall * 1e12:.1f} ps), "
                       f"load {p.load * 1e12:g} pF: tpLH - tpHL bench {bench * 1e12:.2f} ps, "
                       f"Liberty {liberty * 1e12:.2f} ps (tolerance {tol * 1e12:.2f} ps)")
    return out


def spans_the_region(pts: list, drive: int) -> list[str]:
    """The bench's points are the region's: its loads, and input slews that rise with the
    slew index from below index 1 to above index 2 (the Liberty is read at the measured slew)."""
    bad = []
    n_s, n_l = targets.SKEW_REGION
    if sorted({p.load for p in pts}) != [c * 1e-12 for c in spec.loads(drive)[:n_l]] or len(pts) != n_s * n_l:
        bad.append(f"points {[(p.i, p.j, p.load) for p in pts]} are not the region of drive {drive}")
    for edge in ("slew_rise", "slew_fall"):
        per = [max(getattr(p, edge) for p in pts if p.i == i) for i in range(n_s)]
        low = [min(getattr(p, edge) for p in pts if p.i == i) for i in range(n_s)]
        if any(b <= a for a, b in zip(per, low[1:])) or low[0] * 1e9 >= spec.slews()[1] \
                or per[-1] * 1e9 <= spec.slews()[n_s - 2]:
            bad.append(f"{edge} per slew index {[round(s * 1e12, 1) for s in per]} ps does not span the region")
    return bad


def arc_of(text: str, cell: str) -> dict:
    return targets.buffer_arc(text, cell)[0]


@pytest.mark.parametrize("corner", spec.used("liberty"))
@pytest.mark.parametrize("name", CLKBUFS)
def test_liberty_skew_agrees_with_a_bench_apart_from_the_characterizer(name, corner, tmp_path):
    c = cells.get(name)
    drive = spec.drive(name)
    pts = skew.measure(c, drive, corner, work=tmp_path)
    assert not spans_the_region(pts, drive)
    lib = skew.liberty_points(arc_of(lib_path(corner).read_text(), c.full_name), pts)
    bad = mismatches(pts, lib)
    assert not bad, f"{c.full_name} {corner}:\n" + "\n".join(bad)


def test_bench_agrees_with_the_kits_liberty_and_sees_its_skew(tmp_path):
    """The bench is sound on a cell whose Liberty we did not make: the kit's buf_4, whose
    tables are 12-24 % apart over the region."""
    pts = skew.measure_kit("sg13g2_buf_4", 4, TYP, work=tmp_path)
    assert not spans_the_region(pts, 4)
    assert not mismatches(pts, skew.liberty_points(arc_of(lp.kit_text(TYP), "sg13g2_buf_4"), pts))
    assert max(p.skew for p in pts) > 0.10


def test_comparison_catches_a_swapped_edge_a_factor_2_and_a_3_percent_edge(tmp_path):
    c = cells.get("clkbuf_4")
    pts = skew.measure(c, 4, TYP, work=tmp_path)
    arc = arc_of(lib_path(TYP).read_text(), c.full_name)
    good = skew.liberty_points(arc, pts)
    assert not mismatches(pts, good)
    assert mismatches(pts, [(f, r) for r, f in good])                   # rising and falling swapped
    assert mismatches(pts, [(r + (r - f), f) for r, f in good])         # the difference doubled
    assert mismatches(pts, [(2 * r, 2 * f) for r, f in good])           # every delay doubled

    def scaled(tab, k):
        i1, i2, rows = tab
        return i1, i2, [[v * k for v in row] for row in rows]
    for edge in ("cell_rise", "cell_fall"):                               # one edge 3 % slower
        assert mismatches(pts, skew.liberty_points({**arc, edge: scaled(arc[edge], 1.03)}, pts)), edge


# ---- the sizing (src/jlc/char/tune.py) and the schematic it writes -----------------------

@pytest.mark.parametrize("name", CLKBUFS)
def test_schematic_is_what_the_tuner_writes_of_its_sizes(name):
    """The schematic is the one place a buffer's sizes are: the layout reads them from it and
    `jlc tune-clkbuf` writes it; reading and writing give the same devices back."""
    from jlc.cells import clkbuf
    from jlc.cells.base import read_mos
    drive = spec.drive(name)
    s = clkbuf.sizes(drive)
    written = clkbuf.schematic_text(drive, s)
    body = lambda t: [l for l in t.splitlines() if not l.startswith("*")]
    assert body(written) == body(clkbuf.schematic_path(drive).read_text())
    assert read_mos(clkbuf.schematic_path(drive)) == cells.get(name).mos()


def test_sizes_refuse_unlike_fingers(tmp_path, monkeypatch):
    from jlc.cells import clkbuf
    text = clkbuf.schematic_text(4, (2, 0.6, 1.2, 4, 0.7, 1.3, 0.13, 0.14))
    bad = text.replace("XMN2b X n1 VSS VSS sg13_lv_nmos w=0.7u", "XMN2b X n1 VSS VSS sg13_lv_nmos w=0.72u")
    assert bad != text
    (tmp_path / "clkbuf_4.spice").write_text(bad)
    monkeypatch.setattr(clkbuf, "schematic_path", lambda d: tmp_path / f"clkbuf_{d}.spice")
    with pytest.raises(ValueError, match="alike"):
        clkbuf.sizes(4)


def test_model_step_finds_the_minimax():
    """The linear model's minimax: residuals x - 1 and 3 - x balance at x = 2 (worst 1); a
    bound at 1.5 stops it there (worst 1.5); a delay penalty pulls it back."""
    from jlc.char import tune
    r0, J = [-1.0, 3.0], [[1.0], [-1.0]]
    assert tune.solve(r0, J, -1.0, [0.0], [-5.0], [5.0])[0] == pytest.approx(2.0, abs=1e-3)
    assert tune.solve(r0, J, -1.0, [0.0], [-5.0], [1.5])[0] == pytest.approx(1.5, abs=1e-3)
    # delay over the margin by (x - 1.8) x 1: the penalty (1 / 0.02 per unit) keeps x <= 1.8
    assert tune.solve(r0, J, -1.8, [1.0], [-5.0], [5.0])[0] == pytest.approx(1.8, abs=1e-3)


def test_score_is_the_worst_figure_over_its_limit():
    from jlc.char import tune
    lim = targets.limit("clkbuf_skew_liberty", TYP)
    res = {c: {"signed": {"0,0": 0.5 * lim, "3,3": -0.99 * lim}, "delay": 1.0} for c in tune.CORNERS}
    kit = {c: {"delay": 1.0} for c in tune.CORNERS}
    assert tune.score(res, kit) == pytest.approx(0.99)
    res[TYP]["dcd"] = {"light": -1.5 * targets.limit("chain_dcd", TYP)}
    assert tune.score(res, kit) == pytest.approx(1.5)
    res[TYP]["delay"] = tune.KIT_MARGIN + 0.01          # 1 % over: half the skew limit's units
    assert tune.score(res, kit) == pytest.approx(1.5 + 0.5)


@pytest.mark.parametrize("bench_diff", [1e-12, 20e-12], ids=["absolute", "relative"])
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_just_past_its_tolerance(bench_diff, sign):
    """The Liberty's tpLH - tpHL 1 % past the tolerance from the bench's, high and low, fails;
    1 % inside it passes: the absolute term (TOL_S) and the relative one (TOL_REL)."""
    p = skew.SkewPoint(0, 0, 1e-15, 20e-12, 20e-12, 100e-12 + bench_diff, 100e-12)
    tol = max(TOL_S, TOL_REL * bench_diff)
    for k, bad in ((0.99, False), (1.01, True)):
        lib = [(100e-12 + bench_diff + sign * k * tol, 100e-12)]
        assert bool(mismatches([p], lib)) == bad, (k, sign)


@pytest.mark.parametrize("flip", [False, True])
def test_tuner_score_takes_the_worst_residual_and_corner(flip):
    """Unequal skews and delays at two corners, given both ways round: the score is the
    largest |residual| (a negative one, 0.9 of the limit) plus the worst corner's delay above
    KIT_MARGIN x the kit's; min for max would read 0.1 or no delay excess."""
    from jlc.char import tune
    cs = list(tune.CORNERS)
    lim = targets.limit("clkbuf_skew_liberty", cs[0])
    assert all(targets.limit("clkbuf_skew_liberty", c) == lim for c in cs)
    parts = [({"0,0": 0.2 * lim, "3,3": -0.9 * lim}, 1.25), ({"0,0": 0.5 * lim, "3,3": 0.1 * lim}, 1.00)]
    if flip:
        parts = parts[::-1]
    res = {c: {"signed": {"0,0": 0.0}, "delay": 1.0} for c in cs}
    for c, (signed, delay) in zip((cs[0], cs[-1]), parts):
        res[c] = {"signed": signed, "delay": delay}
    kit = {c: {"delay": 1.0} for c in cs}
    want = 0.9 + max(0.0, 1.25 - tune.KIT_MARGIN) * tune.DELAY_WEIGHT
    assert tune.score(res, kit) == pytest.approx(want)
