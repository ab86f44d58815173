"""Level 2: LVS, Magic+netgen and the kit's KLayout deck, against hand-written schematics."""
import pytest

from jlc import cells, paths
from jlc.flow import klayout, netgen
from jlc.layout import array
from jlc.views.cdl import cell_cdl, library_cdl, to_cdl

from conftest import CELL_NAMES, LOGIC


def extracted(name):
    return paths.cell_dir(f"jlc_{name}") / f"jlc_{name}.lvs.spice"


@pytest.mark.parametrize("name", LOGIC)
def test_netgen_matches_uniquely(name, tmp_path):
    c = cells.get(name)
    r = netgen.lvs(extracted(name), c.schematic, c.full_name, tmp_path)
    assert r.match, r.verdict


@pytest.mark.parametrize("name", [n for n in CELL_NAMES if n not in LOGIC])
def test_cells_without_devices(name):
    c = cells.get(name)
    r = netgen.lvs_no_devices(extracted(name), c.schematic, c.full_name)
    assert r.match, r.verdict


@pytest.mark.parametrize("name", LOGIC)
def test_kit_lvs_matches(name, tmp_path):
    c = cells.get(name)
    (tmp_path / "c.cdl").write_text(cell_cdl(c))
    r = klayout.lvs(paths.gds(c.full_name), tmp_path / "c.cdl", c.full_name, tmp_path / "lvs")
    assert r.match, r.outcome


def test_kit_lvs_of_the_abutment_array(tmp_path):
    cs = cells.all_cells()
    (tmp_path / "a.cdl").write_text(array.cdl(cs, library_cdl(cs)))
    r = klayout.lvs(paths.BUILD / "array" / f"{array.TOP}.gds", tmp_path / "a.cdl", array.TOP,
                    tmp_path / "lvs", deep=True)
    assert r.match, r.outcome


def damaged_inv(tmp_path):
    text = cells.get("inv_1").schematic.read_text().replace("w=0.74u", "w=0.84u")
    p = tmp_path / "inv_1.spice"
    p.write_text(text)
    return p, text


def test_netgen_catches_a_wrong_schematic(tmp_path):
    p, _ = damaged_inv(tmp_path)
    r = netgen.lvs(extracted("inv_1"), p, "jlc_inv_1", tmp_path)
    assert not r.match and "property errors" in r.verdict, r.verdict


def test_kit_lvs_catches_a_wrong_schematic(tmp_path):
    _, text = damaged_inv(tmp_path)
    (tmp_path / "bad.cdl").write_text(to_cdl(text.replace("XMN Y A", "XMN A Y"), "jlc_inv_1"))
    r = klayout.lvs(paths.gds("jlc_inv_1"), tmp_path / "bad.cdl", "jlc_inv_1", tmp_path / "lvs")
    assert not r.match, r.outcome


def test_kit_lvs_of_array_catches_wrong_rails(tmp_path):
    cs = cells.all_cells()
    text = array.cdl(cs, library_cdl(cs)).replace("VDD1 VSS jlc_inv_1", "VDD0 VSS jlc_inv_1", 1)
    (tmp_path / "a.cdl").write_text(text)
    r = klayout.lvs(paths.BUILD / "array" / f"{array.TOP}.gds", tmp_path / "a.cdl", array.TOP,
                    tmp_path / "lvs", deep=True)
    assert not r.match, r.outcome


def test_device_free_check_catches_a_device(tmp_path):
    p = tmp_path / "tap.spice"
    p.write_text(".subckt jlc_tap VDD VSS\nXM1 VDD VSS VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert not netgen.lvs_no_devices(extracted("tap"), p, "jlc_tap").match
    p.write_text(".subckt jlc_tap VDD\n.ends\n")
    assert not netgen.lvs_no_devices(extracted("tap"), p, "jlc_tap").match
