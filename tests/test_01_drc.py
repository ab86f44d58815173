"""Level 1: the kit's DRC (run_drc.py --no_density) on every cell and the abutment array."""
import pytest

from jlc import paths
from jlc.flow import klayout
from jlc.layout import array

from conftest import CELL_NAMES
from damage import METAL1, add, box, region


@pytest.mark.parametrize("name", CELL_NAMES)
def test_kit_drc_clean(name, tmp_path):
    top = f"jlc_{name}"
    r = klayout.drc(paths.gds(top), top, tmp_path / "drc")
    assert r.errors == 0, dict(r.by_rule)


def test_kit_drc_clean_on_abutment_array(tmp_path):
    gds = paths.BUILD / "array" / f"{array.TOP}.gds"
    r = klayout.drc(gds, array.TOP, tmp_path / "drc", mp=2)
    assert r.errors == 0, dict(r.by_rule)


# jlc_inv_1's Y pin has a vertical Metal1 edge at x = 1.30 from y 1.01 to 3.37, and no
# Metal1 right of it up to the cell edge at 1.92.  A legal 0.16 x 0.60 Metal1 box (M1.a 0.16,
# M1.d 0.096 um2 >= 0.09) beside it, far from the rails, tests M1.b (0.18) alone.
Y_EDGE_X = 1.30


@pytest.mark.parametrize("gap,want", [(0.175, {"M1.b": 1}), (0.18, {})])
def test_kit_drc_m1_space_one_grid_step(tmp_path, gap, want):
    """One grid step under M1.b gives exactly one M1.b violation; at M1.b the cell is clean."""
    good = paths.gds("jlc_inv_1")
    m1 = region(good, METAL1)
    # the geometry the box relies on: Metal1 up to the edge, none beyond it to the cell edge
    assert (box(Y_EDGE_X - 0.005, 1.50, Y_EDGE_X, 2.10) - m1).is_empty() \
        and (box(Y_EDGE_X, 1.0, 1.92, 2.6) & m1).is_empty(), "jlc_inv_1's Metal1 moved: place the box anew"
    x0 = Y_EDGE_X + gap
    bad = add(good, tmp_path / "m1.gds", METAL1, x0, 1.50, x0 + 0.16, 2.10)
    r = klayout.drc(bad, "jlc_inv_1", tmp_path / "drc")
    assert dict(r.by_rule) == want, f"gap {gap}: {dict(r.by_rule)}"


@pytest.mark.parametrize("name", CELL_NAMES)
def test_gds_has_one_top_cell_named_like_the_file(name):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(paths.gds(f"jlc_{name}")))
    assert [c.name for c in ly.top_cells()] == [f"jlc_{name}"]
    assert ly.cell_by_name(f"jlc_{name}") is not None and ly.find_layer(189, 4) is not None
