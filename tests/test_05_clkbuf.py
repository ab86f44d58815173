"""Level 5: the clock buffers' rise/fall skew bench (extracted netlist, typ and slow)."""
import pytest

from jlc import cells, spec, targets
from jlc.char import skew
from jlc.signoff import FUNCTION_CORNERS

CLKBUFS = [n for n in cells.NAMES if n.startswith("clkbuf_")]


def test_bench_sees_the_kit_buffers_skew(tmp_path):
    # the issue measured the kit's buf_4 12.6 % apart at one point of this range
    pts = skew.measure_kit("sg13g2_buf_4", 4, "typ_1p20V_25C", work=tmp_path)
    assert max(p.skew for p in pts) > 0.10


@pytest.mark.parametrize("corner", FUNCTION_CORNERS)
@pytest.mark.parametrize("name", CLKBUFS)
def test_clkbuf_skew_below_the_kits_and_as_reported(name, corner, tmp_path):
    c = cells.get(name)
    drive = spec.drive(name)
    ours = max(p.skew for p in skew.measure(c, drive, corner, work=tmp_path))
    kit = max(p.skew for p in skew.measure_kit(c.kit_cell, drive, corner, work=tmp_path / "kit"))
    assert ours < kit, f"{name} {corner}: ours {ours:.2%}, kit {kit:.2%}"
    # the unmet list reads this figure from reports/rowcells.md: it must be what the bench gives now
    committed = next(f for f in targets.bench_skew_figures(targets.ROWCELLS.read_text())
                     if f.item == c.full_name and f.corner == corner)
    assert abs(committed.value - ours) < 0.00005 + 1e-9, (committed.value, ours)
    assert committed.met == targets.target("clkbuf_skew_bench").meets(ours, corner)
