"""Level 1: the kit's DRC (run_drc.py --no_density) on every cell and the abutment array."""
import pytest

from jlc import paths
from jlc.flow import klayout
from jlc.layout import array

from conftest import CELL_NAMES
from damage import METAL1, add


@pytest.mark.parametrize("name", CELL_NAMES)
def test_kit_drc_clean(name, tmp_path):
    top = f"jlc_{name}"
    r = klayout.drc(paths.gds(top), top, tmp_path / "drc")
    assert r.errors == 0, dict(r.by_rule)


def test_kit_drc_clean_on_abutment_array(tmp_path):
    gds = paths.BUILD / "array" / f"{array.TOP}.gds"
    r = klayout.drc(gds, array.TOP, tmp_path / "drc", mp=2)
    assert r.errors == 0, dict(r.by_rule)


def test_kit_drc_catches_a_damaged_cell(tmp_path):
    # a Metal1 stub 0.10 um from the Y pin: M1.b
    bad = add(paths.gds("jlc_inv_1"), tmp_path / "bad.gds", METAL1, 1.40, 2.0, 1.56, 2.6)
    r = klayout.drc(bad, "jlc_inv_1", tmp_path / "drc")
    assert r.errors > 0 and any(k.startswith("M1.b") for k in r.by_rule), dict(r.by_rule)


@pytest.mark.parametrize("name", CELL_NAMES)
def test_gds_has_one_top_cell_named_like_the_file(name):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(paths.gds(f"jlc_{name}")))
    assert [c.name for c in ly.top_cells()] == [f"jlc_{name}"]
    assert ly.cell_by_name(f"jlc_{name}") is not None and ly.find_layer(189, 4) is not None
