"""Level 0: the template's numbers, the cell data, bad input, the views."""
import subprocess

import pytest

from jlc import JlcError, cells, cli
from jlc import template as T
from jlc.cells.base import Cell, Pin, POWER_PINS
from jlc.geometry import Rect
from jlc.views import cdl, verilog as vlog

RULES_JSON = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def test_row_numbers():
    assert T.CELL_H == pytest.approx(5.04) and T.TRACKS * T.TRACK_Y == pytest.approx(5.04)
    assert T.SITE_W == 0.48


def test_template_answers_the_kit_rules():
    import json
    rules = json.load(open(RULES_JSON))["drc_rules"]
    r = {k: v - 1e-9 for k, v in rules.items() if isinstance(v, float)}   # float round-off only
    assert T.RING_W + 2 * T.PSD_TAP_BLOAT >= r["pSD_a"]                       # ring pSD width
    assert T.NMOS_Y0 - (T.PRING_Y1 + T.PSD_TAP_BLOAT) >= r["pSD_j"]           # pSD to NFET gate
    assert T.NRING_Y0 - T.PSD_TAP_BLOAT - T.PMOS_Y1 >= r["pSD_i"]            # PFET gate in pSD
    assert T.NWELL_Y0 - T.PRING_MID_Y1 >= r["NW_f"]
    assert T.NRING_MID_Y0 - T.NWELL_Y0 >= r["NW_e"]
    assert T.NPC_Y0 - T.NMOS_Y1_MAX >= r["Cnt_e"] and T.PMOS_Y0_MIN - T.PPC_Y0 - T.CONT >= r["Cnt_e"]
    assert T.DIFF_X_MIN - T.RING_W / 2 >= r["Act_b"]
    assert T.NPC_M1_Y0 - (T.NDEV_CONT_Y1 + T.M1_ENDCAP) >= r["M1_b"]
    for k in range(4):      # rail taps on the site grid: Cnt.b holds for any neighbour
        assert T.SITE_W - T.CONT >= r["Cnt_b"] and T.site_x(k) == pytest.approx(0.24 + 0.48 * k)


def test_every_cell_validates():
    for c in cells.all_cells():
        assert c.width == pytest.approx(c.sites * T.SITE_W)


def test_unknown_cell_is_a_clear_error():
    with pytest.raises(JlcError, match="nosuch: unknown cell"):
        cells.get("nosuch")


def test_cli_reports_bad_input_without_traceback(capsys):
    assert cli.main(["draw", "nosuch"]) == 2
    err = capsys.readouterr().err
    assert "unknown cell" in err and "Traceback" not in err


def _cell(**kw) -> Cell:
    base = dict(name="inv_1", sites=4, kind="logic", pins=[Pin("A", "input"), Pin("Y", "output"), *POWER_PINS])
    base.update(kw)
    return Cell(**base)


def test_width_must_be_whole_sites():
    with pytest.raises(JlcError, match="jlc_inv_1: width must be a whole number"):
        _cell(sites=2.5).validate()


def test_device_that_does_not_fit_between_rings():
    wide = Rect("ndiff", T.DIFF_X_MIN, T.NMOS_Y0, 1.16, T.NMOS_Y0 + 1.0)        # Wn > window
    with pytest.raises(JlcError, match="jlc_inv_1: NMOS ndiff .* outside the NMOS window"):
        _cell(rects=[wide, Rect("m1", 0.5, 1.4, 0.8, 2.9, "A"), Rect("m1", 1.1, 0.5, 1.3, 4.5, "Y")]).validate()
    into_ring = Rect("pdiff", 0.1, T.PMOS_Y1 - 1.0, 0.9, T.PMOS_Y1)             # into the ring side
    with pytest.raises(JlcError, match="does not fit between the ring sides"):
        _cell(rects=[into_ring]).validate()


def test_pin_off_track():
    good = cells.get("inv_1")
    moved = [r if r.net != "A" else Rect("m1", 0.50, r.y0, 0.66, r.y1, "A") for r in good.rects]
    with pytest.raises(JlcError, match="pin A covers no Metal2 track"):
        _cell(rects=moved).validate()


def test_cdl_is_m_form():
    text = cdl.cell_cdl(cells.get("inv_1"))
    assert "MMN Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u" in text
    with pytest.raises(JlcError, match="does not know"):
        cdl.to_cdl(".subckt x A\nR1 A 0 1k\n.ends\n", "jlc_x")


def test_committed_views_are_current():
    for kind, text in cli.render_views(cells.all_cells()).items():
        path = cli.view_paths()[kind]
        assert path.read_text() == text, f"{path} is stale: run `make views`"


@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_verilog_compiles(tmp_path, verilog, defines):
    p = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(tmp_path / "a"), str(verilog)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and not p.stderr, p.stderr


def test_specify_has_one_path_per_arc():
    text = vlog.module(cells.get("inv_1"))
    assert "(A => Y) = (0.0, 0.0);" in text


def test_column_engine_reports_a_strap_crossing():
    from jlc.cells.columns import C, G, V, column_cell
    # Y's NMOS strap would run over the contact of n1: a short the engine must refuse
    cols = [C("Y", "VDD"), G("A"), C("n1", "Y"), G("B"), C("Y"), V("Y")]
    with pytest.raises(JlcError, match="crosses the NMOS contact of n1"):
        column_cell("bad_1", cols, 0.74, 1.12, [Pin("A", "input"), Pin("B", "input"), Pin("Y", "output"),
                    *POWER_PINS], {"Y": "0"}, "")


def test_column_engine_refuses_a_too_wide_finger():
    from jlc.cells.columns import C, G, V, column_cell
    with pytest.raises(JlcError, match="NMOS width 0.9 does not fit"):
        column_cell("bad_1", [C("VSS", "VDD"), G("A"), C("Y"), V("Y")], 0.9, 1.12,
                    [Pin("A", "input"), Pin("Y", "output"), *POWER_PINS], {"Y": "!A"}, "")


def test_specify_is_state_dependent_where_the_liberty_has_when():
    text = vlog.module(cells.get("xor2_1"))
    assert "if (~B) (A => X) = (0.0, 0.0);" in text and "if (B) (A => X) = (0.0, 0.0);" in text
    assert "if" not in vlog.module(cells.get("nand2_1")).split("specify")[1]


def test_metal2_jumper_off_the_cell_edge_is_refused():
    # a neighbour's Metal2 may come M2_EDGE close from its side: a trunk nearer the edge is refused
    good = cells.get("xor2tg_1")
    near = Rect("metal2", 0.05, 2.4, 1.0, 2.6, "B")
    with pytest.raises(JlcError, match="Metal2 of net B .* closer than 0.105 um to the cell edge"):
        _cell(name="xor2tg_1", sites=good.sites, pins=good.pins, rects=good.rects + [near]).validate()


def test_column_engine_reports_a_metal2_squeeze():
    from jlc.cells import xor2tg
    from jlc.cells.jumpers import trunk

    def squeezed(cc):          # Bn's trunk 0.10 um below B's: M2.b 0.21 is not kept
        return xor2tg.jumpers(cc) + trunk("Bn", xor2tg.Y_B - 0.30, [cc.x[3]])
    with pytest.raises(JlcError, match="metal2 of .* closer than 0.21 um"):
        from jlc.cells.columns import column_cell
        column_cell("bad_1", xor2tg.columns(), 0.74, 1.12, [Pin("A", "input"), Pin("B", "input"),
                    Pin("X", "output"), *POWER_PINS], {"X": "(A^B)"}, "",
                    manual=("A", "B", "Bn"), extra=squeezed)
