"""Level 3: our template deck (checks/template_check.py) on every cell and the array."""
import pytest

from jlc import cells, paths
from jlc import template as T
from jlc.layout import array
from jlc.signoff import template_check

from conftest import CELL_NAMES
from damage import ACTIV, CONT, NWELL, cut, add


@pytest.mark.parametrize("name", CELL_NAMES)
def test_template_passes(name, tmp_path):
    r = template_check(paths.gds(f"jlc_{name}"), f"jlc_{name}", tmp_path / "r.txt")
    assert r["passed"], r


def test_template_passes_on_abutment_array(tmp_path):
    r = template_check(paths.BUILD / "array" / f"{array.TOP}.gds", array.TOP, tmp_path / "r.txt")
    assert r["passed"], r


@pytest.mark.parametrize("segment", [
    (-0.2, 0.6, 0.2, 1.0),                                   # p+ ring, left side
    (0.9, T.PRING_MID_Y0 - 0.05, 1.1, T.PRING_MID_Y1 + 0.05),  # p+ ring, inner side
    (1.7, 3.0, 2.1, 3.5),                                    # n+ ring, right side
])
def test_catches_a_removed_ring_segment(tmp_path, segment):
    bad = cut(paths.gds("jlc_inv_1"), tmp_path / "bad.gds", ACTIV, *segment)
    r = template_check(bad, "jlc_inv_1", tmp_path / "r.txt")
    assert not r["passed"] and any("TPL.ring" in v or "TPL.closed" in v for v in r["violations"]), r


# One grid step (0.005 um) along the whole inner edge of one ring side of jlc_inv_1,
# between the corners: the ring stays closed, that side is one step narrow.  The twin cuts
# the strip one step further in, off the ring (nothing drawn there): the cell must pass.
W1, H, S = cells.get("inv_1").width, T.RING_W / 2, T.GRID
NARROW = {   # side: (strip on the ring, strip just beside it, inside the hole)
    "p+ ring left side": ((H - S, T.PRING_Y1, H, T.PRING_MID_Y0), (H, T.PRING_Y1, H + S, T.PRING_MID_Y0)),
    "p+ ring inner side": ((H, T.PRING_MID_Y0, W1 - H, T.PRING_MID_Y0 + S),
                           (H, T.PRING_MID_Y0 - S, W1 - H, T.PRING_MID_Y0)),
    "n+ ring right side": ((W1 - H, T.NRING_MID_Y1, W1 - H + S, T.NRING_Y0),
                           (W1 - H - S, T.NRING_MID_Y1, W1 - H, T.NRING_Y0)),
    "n+ ring rail side": ((H, T.NRING_Y0, W1 - H, T.NRING_Y0 + S), (H, T.NRING_Y0 - S, W1 - H, T.NRING_Y0)),
}


@pytest.mark.parametrize("side", NARROW)
@pytest.mark.parametrize("on_ring", [True, False])
def test_catches_a_ring_side_one_grid_step_narrow(tmp_path, side, on_ring):
    strip = NARROW[side][0 if on_ring else 1]
    bad = cut(paths.gds("jlc_inv_1"), tmp_path / "bad.gds", ACTIV, *strip)
    r = template_check(bad, "jlc_inv_1", tmp_path / "r.txt")
    if not on_ring:
        assert r["passed"], r
        return
    assert not r["passed"] and len(r["violations"]) == 1 \
        and r["violations"][0].startswith("TPL.ring") and f"{side} not fully drawn" in r["violations"][0], r


def test_catches_a_missing_tap(tmp_path):
    bad = cut(paths.gds("jlc_inv_1"), tmp_path / "bad.gds", CONT, 0.1, -0.1, 0.4, 0.1)
    r = template_check(bad, "jlc_inv_1", tmp_path / "r.txt")
    assert not r["passed"] and any("TPL.tap" in v for v in r["violations"]), r


def test_catches_a_tap_in_a_tapless_filler(tmp_path):
    bad = add(paths.gds("jlc_fill_1"), tmp_path / "bad.gds", CONT, 0.16, -0.08, 0.32, 0.08)
    r = template_check(bad, "jlc_fill_1", tmp_path / "r.txt")
    assert not r["passed"] and any("tapless" in v for v in r["violations"]), r


def test_catches_a_moved_nwell_edge(tmp_path):
    bad = add(paths.gds("jlc_inv_1"), tmp_path / "bad.gds", NWELL, -0.365, T.NWELL_Y0 - 0.1, 2.285, T.NWELL_Y0)
    r = template_check(bad, "jlc_inv_1", tmp_path / "r.txt")
    assert not r["passed"] and any("TPL.nwell" in v for v in r["violations"]), r


def _row(tmp_path, names):
    """One R0 row of the named cells at true pitch."""
    import klayout.db as db
    from jlc import cells as C
    ly = db.Layout()
    ly.dbu = 0.001
    for n in set(names):
        ly.read(str(paths.gds(f"jlc_{n}")))
    top = ly.create_cell("jlc_row")
    x = 0
    for n in names:
        top.insert(db.CellInstArray(ly.cell(f"jlc_{n}").cell_index(), db.Trans(db.Vector(x, 0))))
        x += int(round(C.get(n).width * 1000))
    out = tmp_path / "row.gds"
    ly.write(str(out))
    return out


def test_tap_policy_passes_and_catches_a_long_filler_run(tmp_path):
    ok = _row(tmp_path, ["tap"] + ["fill_4"] * 3 + ["tap", "inv_1"])
    r = template_check(ok, "jlc_row", tmp_path / "ok.txt")
    assert r["passed"], r
    bad = _row(tmp_path, ["tap"] + ["fill_4"] * 3 + ["fill_1", "inv_1"])
    r = template_check(bad, "jlc_row", tmp_path / "bad.txt")
    assert not r["passed"] and any("TPL.taprun" in v for v in r["violations"]), r


@pytest.mark.parametrize("how,passes", [("down one step", False), ("up one step", False), ("redrawn in place", True)])
def test_nwell_edge_one_grid_step_either_way(tmp_path, how, passes):
    """jlc_inv_1's NWell lower edge one grid step below or above the template's band fails;
    the same strip drawn over the NWell already there (the edge where it was) passes."""
    w, s, x0 = cells.get("inv_1").width, T.GRID, -T.NWELL_X_EXT
    x1 = w + T.NWELL_X_EXT
    src, bad = paths.gds("jlc_inv_1"), tmp_path / "bad.gds"
    if how == "down one step":
        add(src, bad, NWELL, x0, T.NWELL_Y0 - s, x1, T.NWELL_Y0)
    elif how == "up one step":
        cut(src, bad, NWELL, x0, T.NWELL_Y0, x1, T.NWELL_Y0 + s)
    else:
        add(src, bad, NWELL, x0, T.NWELL_Y0, x1, T.NWELL_Y0 + s)
    r = template_check(bad, "jlc_inv_1", tmp_path / "r.txt")
    assert r["passed"] == passes, r
    if not passes:
        assert any("TPL.nwell" in v for v in r["violations"]), r
