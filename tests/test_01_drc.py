"""Level 1: the kit's DRC (run_drc.py --no_density) on every cell and the abutment array.

Every cell is checked alone, all in one run of the kit deck: the cells stand apart in one
GDS (array.gallery, 20 um between them, past every rule's reach), and each violation goes to
the cell it is reported in (klayout.per_cell).  One run costs about what one cell alone costs
(the deck's start dominates: 17 s for jlc_inv_1 alone, 29 s for all 22 cells)."""
import pytest

from jlc import JlcError, cells, paths
from jlc.flow import klayout
from jlc.layout import array

from conftest import CELL_NAMES, once_per_session
from damage import METAL1, add, box, region


def gallery_drc(work, sources=None) -> dict:
    """{cell: {rule: count}} of one kit DRC run over the gallery of every cell."""
    slots = array.gallery(cells.all_cells(), work / "gallery.gds", sources)
    r = klayout.drc(work / "gallery.gds", array.GALLERY, work / "drc")
    got = klayout.per_cell(klayout.drc_items(r.report), slots, array.GALLERY)
    assert sum(sum(c.values()) for c in got.values()) == r.errors
    return {c: dict(v) for c, v in got.items()}


@pytest.fixture(scope="session")
def gallery(testrun_uid, tmp_path_factory):
    return once_per_session("drc_gallery", testrun_uid, lambda: gallery_drc(tmp_path_factory.mktemp("gallery")))


@pytest.mark.parametrize("name", CELL_NAMES)
def test_kit_drc_clean(name, gallery):
    assert gallery[f"jlc_{name}"] == {}


def test_gallery_names_the_cell_of_a_violation(tmp_path):
    """jlc_inv_1 with a Metal1 box one grid step under M1.b (see below) in the gallery: one
    M1.b on jlc_inv_1, every other cell clean."""
    bad = add(paths.gds("jlc_inv_1"), tmp_path / "m1.gds", METAL1, Y_EDGE_X + 0.175, 1.50, Y_EDGE_X + 0.335, 2.10)
    got = gallery_drc(tmp_path, {"jlc_inv_1": bad})
    assert got["jlc_inv_1"] == {"M1.b": 1} and not any(v for c, v in got.items() if c != "jlc_inv_1")


def test_a_marker_outside_every_cell_is_an_error():
    slots = {"jlc_a": (0.0, 2.0), "jlc_b": (22.0, 24.0)}
    assert klayout.per_cell([("M1.b", "top", [22.5, 23.0])], slots, "top")["jlc_b"] == {"M1.b": 1}
    with pytest.raises(JlcError, match="0 cell slots"):
        klayout.per_cell([("M1.b", "top", [10.0])], slots, "top")
    with pytest.raises(JlcError, match="2 cell slots"):
        klayout.per_cell([("M1.b", "top", [1.0, 23.0])], slots, "top")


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


# ---- one spacing violation on each layer the row template draws -----------------------------

KIT_RULES = paths.KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# layer, its spacing rule as the deck reports it, the rule's key in the kit's values, a square's side;
# two NWell squares are two wells on nets of their own: NW.b1, not NW.b (one net's), holds them
SPACED = [((1, 0), "Act.b", "Act_b", 1.0), ((5, 0), "Gat.b", "Gat_b", 1.0), ((6, 0), "Cnt.b", "Cnt_b", 0.16),
          ((8, 0), "M1.b", "M1_b", 1.0), ((10, 0), "M2.b", "Mn_b", 1.0), ((31, 0), "NW.b1", "NW_b1", 1.0),
          ((14, 0), "pSD.b", "pSD_b", 1.0)]


def with_pairs(src, dst, gap_less: float):
    """jlc_inv_1 with, beside it and 5 um apart, two squares on each layer of SPACED whose gap
    is that layer's spacing rule (the kit's own value, read from its deck's values) less
    `gap_less`."""
    import json
    import klayout.db as db
    rules = json.loads(KIT_RULES.read_text())["drc_rules"]
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    um = lambda v: int(round(v / ly.dbu))
    for k, (layer, _, key, side) in enumerate(SPACED):
        x0, y0, gap = 10.0, 5.0 * k, rules[key] - gap_less
        li = ly.layer(*layer)
        top.shapes(li).insert(db.Box(um(x0), um(y0), um(x0 + side), um(y0 + side)))
        top.shapes(li).insert(db.Box(um(x0 + side + gap), um(y0), um(x0 + 2 * side + gap), um(y0 + side)))
    ly.write(str(dst))
    return dst


def test_kit_drc_sees_one_spacing_violation_on_each_template_layer(tmp_path):
    """One grid step under each layer's spacing rule gives exactly one violation of that rule
    per layer, beside a copy at the rule's value (whatever else the bare squares raise is the
    same in both copies)."""
    src = paths.gds("jlc_inv_1")
    at = klayout.drc(with_pairs(src, tmp_path / "at.gds", 0.0), "jlc_inv_1", tmp_path / "drc_at")
    under = klayout.drc(with_pairs(src, tmp_path / "under.gds", 0.005), "jlc_inv_1", tmp_path / "drc_under")
    diff = {r: under.by_rule.get(r, 0) - at.by_rule.get(r, 0) for r in set(under.by_rule) | set(at.by_rule)}
    assert {r: n for r, n in diff.items() if n} == {rule: 1 for _, rule, _, _ in SPACED}, (dict(at.by_rule),
                                                                                          dict(under.by_rule))
