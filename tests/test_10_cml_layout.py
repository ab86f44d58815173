"""CML blocks' layout (issue 6, stage 2): jlc_cml_bias and jlc_cml_buf are kit-DRC clean,
LVS clean in netgen and the kit's KLayout deck against their hand-written schematics, and
the extracted buffer reaches its swing at typ and slow; damaged copies fail."""
import re
from dataclasses import asdict

import pytest

from jlc import paths
from jlc.cml.layout import NAMES, extblock, flow
from jlc.flow import klayout, netgen

from conftest import once_per_session

SWING_MIN = 0.300          # single-ended, the target


@pytest.fixture(scope="session")
def signed(testrun_uid):
    """flow.run() once per test session, shared by the xdist workers."""
    return once_per_session("cml_layout", testrun_uid, lambda: {n: flow.run(n) for n in NAMES},
                            encode=lambda r: {n: asdict(v) for n, v in r.items()},
                            decode=lambda r: {n: flow.Signoff(**v) for n, v in r.items()})


@pytest.mark.parametrize("name", NAMES)
def test_drc_clean(signed, name):
    s = signed[name]
    assert s.magic_drc == 0 and s.kit_drc == 0, s.kit_drc_rules


@pytest.mark.parametrize("name", NAMES)
def test_lvs_netgen_and_kit(signed, name):
    s = signed[name]
    assert s.netgen_ok, s.netgen
    assert s.kit_lvs_ok, s.kit_lvs


def test_extracted_swing(signed):
    sw = flow.swings()
    assert set(sw) == {"typ_1p20V_25C", "slow_1p08V_125C"}
    for corner, v in sw.items():
        assert v >= SWING_MIN, f"{corner}: {v * 1e3:.0f} mV"


def test_kit_sees_the_loads(signed):
    """The kit deck extracts both rppd loads with the schematic's size (it does not pass
    by leaving them out)."""
    cir = (paths.cell_dir("jlc_cml_buf") / "kit_lvs" / "jlc_cml_buf_extracted.cir").read_text()
    loads = re.findall(r"^R\S* .* rppd w=(\S+) l=(\S+)", cir, re.M)
    assert len(loads) == 2 and all(l == "3.41u" for _, l in loads), loads


def _damaged_cdl(name: str, tmp_path):
    block = flow.build(name)
    text = flow.cdl(block).read_text()
    bad = re.sub(r"(rppd w=\S+ l=)(\S+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.1:g}u", text, count=1)
    assert bad != text
    path = tmp_path / f"{block.full_name}.cdl"
    path.write_text(bad)
    return block, path


@pytest.mark.parametrize("name", NAMES)
def test_damaged_rppd_length_fails_kit_lvs(signed, name, tmp_path):
    block, cdl = _damaged_cdl(name, tmp_path)
    r = klayout.lvs(paths.gds(block.full_name), cdl, block.full_name, tmp_path / "kit_lvs")
    assert not r.match, r.outcome


def test_damaged_rppd_length_fails_netgen(signed, tmp_path):
    block = flow.build("cml_buf")
    text = block.schematic.read_text()
    bad = tmp_path / "buf.spice"
    bad.write_text(re.sub(r"(XRL1 .* l=)(\S+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.1:g}u", text))
    r = netgen.lvs(paths.cell_dir(block.full_name) / f"{block.full_name}.lvs.spice", bad, block.full_name,
                   tmp_path)
    assert not r.match, r.verdict


def test_gds_without_extblock_is_not_an_rppd(signed, tmp_path):
    """Without the EXTBlock we add, the kit deck sees no resistor: the kit LVS must fail."""
    import klayout.db as db
    name = "jlc_cml_buf"
    ly = db.Layout()
    ly.read(str(paths.gds(name)))
    ly.top_cell().shapes(ly.layer(*extblock.EXTBLOCK)).clear()
    gds = tmp_path / f"{name}.gds"
    ly.write(str(gds))
    r = klayout.lvs(gds, flow.cdl(flow.build("cml_buf")), name, tmp_path / "kit_lvs")
    assert not r.match, r.outcome


def test_row_cell_cdl_unchanged():
    """The rppd branch leaves the row cells' CDL as it was (the committed view)."""
    from jlc import cells
    from jlc.views.cdl import library_cdl
    assert library_cdl(cells.all_cells()) == (paths.VIEWS / "cdl" / "jlc_sg13g2.cdl").read_text()
