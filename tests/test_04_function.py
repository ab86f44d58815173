"""Level 4: post-layout function on the extracted netlist with parasitics, typ and slow."""
import pytest

from jlc import cells
from jlc.char import function
from jlc.signoff import FUNCTION_CORNERS

from conftest import CELL_NAMES


@pytest.mark.parametrize("corner", FUNCTION_CORNERS)
@pytest.mark.parametrize("name", CELL_NAMES)
def test_function_after_extraction(name, corner, verilog, tmp_path):
    r = function.check(cells.get(name), corner, verilog, work=tmp_path)
    assert r.passed, r.detail
    if cells.get(name).kind == "logic":
        assert len(r.vectors) >= 2 ** len(cells.get(name).inputs)


def test_function_check_catches_a_wrong_model(verilog, tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(verilog.read_text().replace("assign Y = ~A;", "assign Y = A;"))
    r = function.check(cells.get("inv_1"), "typ_1p20V_25C", bad, work=tmp_path)
    assert not r.passed


def test_dc_check_catches_a_supply_path(tmp_path):
    c = cells.get("tap")
    bad = tmp_path / "tap.spice"
    bad.write_text(function.pex_netlist(c).read_text().replace(".ends", "R1 VDD VSS 1meg\n.ends"))
    r = function.check(c, "typ_1p20V_25C", None, work=tmp_path, netlist=bad)
    assert not r.passed, r.detail
