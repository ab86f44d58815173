"""Level 20: planted faults and damaged copies (src/jlc/faults.py, `jlc faults`), each through
the check that must catch it: a check catches a fault when it passes the undamaged input and
fails the damaged copy.  No cell of ours equals a kit cell (src/jlc/kitxor.py,
reports/kit_xor.md), and the same check finds a kit cell equal to itself.  `jlc faults`
exits 1 when one fault goes uncaught among caught ones."""
from dataclasses import asdict

import pytest

from jlc import cli, faults, kitxor, paths, targets
from jlc.cml.layout import NAMES, flow

from conftest import once_per_session


@pytest.fixture(scope="session")
def signed(testrun_uid):
    """flow.run() once per test session, shared with tests/test_10_cml_layout.py (same name,
    same encode/decode): the CML blocks' extracted netlists the latch fault damages."""
    return once_per_session("cml_layout", testrun_uid, lambda: flow.run_all(NAMES),
                            encode=lambda r: {n: asdict(v) for n, v in r.items()},
                            decode=lambda r: {n: flow.Signoff(**v) for n, v in r.items()})


def caught(name: str, work, checks: int) -> None:
    got = faults.run(name, work)
    assert len(got) == checks, got
    missed = [o for o in got if not o.caught]
    assert not missed, faults.table(missed)


def test_guard_ring_segment_removed_is_caught(tmp_path):
    caught("guard_ring_segment_removed", tmp_path, 1)


def test_spacing_cut_in_a_cell_is_caught(tmp_path):
    got = faults.run("cell_spacing_cut", tmp_path)
    assert len(got) == 1 and got[0].caught and got[0].said == "M1.b 1", faults.table(got)


def test_lef_pin_moved_off_its_shape_is_caught(tmp_path):
    caught("lef_pin_moved", tmp_path, 1)


def test_liberty_delay_halved_is_caught(tmp_path):
    got = faults.run("liberty_delay_halved", tmp_path)
    assert len(got) == 1 and got[0].caught and got[0].said.startswith("cell_fall off by 50.0%"), faults.table(got)


def test_cml_latch_data_and_clock_pairs_swapped_is_caught(signed, tmp_path):
    caught("cml_latch_pairs_swapped", tmp_path, 2)


def test_mux2i_select_swapped_with_data_is_caught(tmp_path):
    caught("mux2i_select_swapped", tmp_path, 2)


def test_inputs_of_an_asymmetric_cell_swapped_are_caught(tmp_path):
    caught("a21oi_inputs_swapped", tmp_path, 2)


def test_inner_node_cut_is_caught(tmp_path):
    caught("xor2_inner_node_cut", tmp_path, 2)


def test_only_contact_of_a_node_removed_is_caught(tmp_path):
    caught("only_contact_removed", tmp_path, 1)


def test_spacing_cut_in_the_array_is_caught(tmp_path):
    """Besides being caught: the damaged window names M1.b alone (the box is above M1.d)."""
    got = faults.run("array_spacing_cut", tmp_path)
    assert len(got) == 1 and got[0].caught, faults.table(got)
    assert got[0].said.startswith("damaged: M1.b 1;"), got[0].said


def test_nand4_reversed_stack_moves_the_fastest_pin(tmp_path):
    """The reversed stack drawn, extracted and re-characterized: the falling output's fastest
    input moves from A (nearest Y as built) to D; the check prints both."""
    got = faults.run("nand4_stack_reversed", tmp_path)
    assert len(got) == 1 and got[0].caught, faults.table(got)
    assert "as built: output fall: A" in got[0].said and "reversed: output fall: D" in got[0].said, got[0].said


def test_kit_xor_finds_a_kit_cell_equal_to_itself(tmp_path):
    caught("kit_xor_twin", tmp_path, 1)


def test_kit_xor_finds_no_cell_equal_to_a_kit_cell(signed):
    """Every cell of ours (row cells and CML blocks) against every kit cell: none equal, and
    the committed report's rows are this run's."""
    got = kitxor.check()
    assert not [m for m in got if m.equal], [m for m in got if m.equal]
    fresh = targets.md_tables(kitxor.render(got, "jlc faults", "x"))[0]
    committed = targets.md_tables(kitxor.REPORT.read_text())[0]
    assert committed == fresh, "reports/kit_xor.md is stale: run `jlc faults`"
    assert {r["cell"] for r in committed} == {n for n, _ in kitxor.our_cells()}


def test_rewire_swaps_nets_but_not_ports():
    text = ".subckt c A B Y VDD VSS\nX1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nC1 A B 1f\n.ends\n"
    out = faults.rewire(text, {"A": "B", "B": "A"})
    assert out.splitlines()[0] == ".subckt c A B Y VDD VSS"
    assert out.splitlines()[1].split()[:5] == ["X1", "Y", "B", "VSS", "VSS"]
    assert out.splitlines()[2].split()[:3] == ["C1", "B", "A"]
    gate_only = faults.rewire(text, {"A": "cut"}, lambda f, k: k == 2)
    assert gate_only.splitlines()[1].split()[2] == "cut" and gate_only.splitlines()[2].split()[1] == "A"


def test_a_fault_that_changes_nothing_is_an_error(tmp_path):
    with pytest.raises(faults.JlcError, match="changed nothing"):
        faults.copies("jlc_inv_1", tmp_path, {"NOSUCHNET": "OTHER"})


def test_jlc_faults_exits_1_when_one_fault_is_missed(monkeypatch, capsys):
    """A made fault that its check misses among caught ones: the table says **NO** on its row
    alone and the command exits 1; with it caught, 0."""
    for missed, rc in ((True, 1), (False, 0)):
        made = {"caught_one": lambda w: [faults.Outcome("made fault A", "check", True, "failed as it should")],
                "missed_one": lambda w, m=missed: [faults.Outcome("made fault B", "check", not m, "passed")]}
        monkeypatch.setattr(faults, "FAULTS", made)
        monkeypatch.setattr(faults, "run", lambda name, work=None: made[name](work))
        monkeypatch.setattr(kitxor, "check", lambda pairs=None: [])
        monkeypatch.setattr(kitxor, "REPORT", paths.BUILD / "kit_xor_test.md")
        monkeypatch.setattr(cli, "ProcessPoolExecutor", _Inline)
        assert cli.main(["faults", "-j", "1", "--drawn"]) == rc
        out = capsys.readouterr().out
        assert ("| made fault B | check | **NO** |" in out) == missed and "| made fault A | check | yes |" in out


class _Inline:
    """A pool that runs its jobs in this process (the made faults live only here)."""

    def __init__(self, max_workers=None):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *a):
        return False

    def submit(self, fn, *a):
        from concurrent.futures import Future
        f = Future()
        f.set_result(fn(*a))
        return f


def test_kit_xor_without_its_input_is_an_error(tmp_path, monkeypatch):
    """No kit GDS, or a cell missing from ours: an error naming the file, never "no cell equal"."""
    monkeypatch.setattr(kitxor, "KIT_GDS", tmp_path / "none.gds")
    with pytest.raises(faults.JlcError, match="no GDS at"):
        kitxor.kit_layers()
    monkeypatch.undo()
    with pytest.raises(faults.JlcError, match="no cell jlc_nosuch"):
        kitxor.nearest("jlc_nosuch", kitxor.KIT_GDS, {})
