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


LOGIC = [n for n in CELL_NAMES if cells.get(n).kind == "logic" and cells.get(n).inputs]


@pytest.mark.parametrize("corner", FUNCTION_CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_outputs_are_low_impedance_in_every_state(name, corner, tmp_path):
    r = function.check_drive(cells.get(name), corner, work=tmp_path)
    assert r.passed, r.detail
    assert len(r.vectors) == 2 ** len(cells.get(name).inputs) * len(cells.get(name).outputs)


def test_drive_check_catches_a_floating_output(tmp_path):
    # mux2i_1 without its output inverter's PMOS: Y is held high by nothing
    c = cells.get("mux2i_1")
    lines = function.pex_netlist(c).read_text().splitlines()
    pull_up = [l for l in lines if l.split()[1:2] == ["Y"] and "sg13_lv_pmos" in l]
    assert len(pull_up) == 1, pull_up
    bad = tmp_path / "mux.spice"
    bad.write_text("\n".join(l for l in lines if l not in pull_up) + "\n")
    r = function.check_drive(c, "typ_1p20V_25C", work=tmp_path, netlist=bad)
    assert not r.passed and "want 1.20 V" in r.detail, r.detail


@pytest.mark.parametrize("v,want", [(0.099, "0"), (0.101, "x"), (0.899, "x"), (0.901, "1")])
def test_logic_level_just_past_its_limit(v, want):
    # LEVEL is 10 % of VDD: 9.9 % is a 0, 10.1 % is no level at all
    assert function.LEVEL == 0.10 and function.bit(v * 1.2, 1.2) == want


def test_function_check_names_the_one_wrong_input_state(verilog, tmp_path):
    """jlc_nand4_1's model wrong in one input state only (A B C D = 1 0 1 1 gives 0): the check
    fails on that state alone, every other of the 16 as the extraction says."""
    text = verilog.read_text()
    assert "assign Y = ~(A&B&C&D);" in text
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace("assign Y = ~(A&B&C&D);", "assign Y = ~(A&B&C&D) & ~(A&~B&C&D);"))
    r = function.check(cells.get("nand4_1"), "typ_1p20V_25C", bad, work=tmp_path)
    wrong = {i for i, g, w in r.vectors if g != w}
    assert not r.passed and wrong == {"1011"}, r.detail
