"""Level 6: the Liberty views -- OpenSTA reads them clean, every arc is there, the fixed list
of arcs (src/jlc/char/resim_arcs.txt: every logic cell at typ and slow, every input pin, both
edges) re-simulates within 10 % of its tables, and the committed views equal a fresh
characterization.  Each gate has a twin just past its limit."""
import re
import subprocess
import sys

import pytest
from conftest import once_per_session

from jlc import JlcError, cells, cli, spec
from jlc.char import libcheck
from jlc.char import liberty as ch
from jlc.char import waveform
from jlc.flow.ngspice import CORNERS
from jlc.views import liberty as lv

LOGIC_WITH_INPUTS = [n for n in cells.NAMES if cells.get(n).inputs]
RESIM_CORNERS = list(spec.used("function"))    # typ and slow
TYP = "typ_1p20V_25C"


# ---------------------------------------------------------------- OpenSTA reads them clean

@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads_liberty_clean(corner, tmp_path):
    problems = libcheck.sta_problems(lv.lib_path(corner), tmp_path)
    assert not problems, problems


def test_opensta_check_catches_one_warning(tmp_path):
    # one row of one table a value short: OpenSTA prints exactly one warning for it
    lib = lv.lib_path(TYP).read_text()
    cell = cells.get("inv_1")
    g = libcheck.find_group(lib, cell, ch.arcs(cell)[0])
    start, end = g["span"]
    group = lib[start:end]
    row = re.search(r'cell_rise \(delay_template_7x7\w*\) \{[^}]*?values \("([^"]*)"', group)
    short = ", ".join(row.group(1).split(", ")[:-1])
    damaged = lib[:start] + group[:row.start(1)] + short + group[row.end(1):] + lib[end:]
    path = tmp_path / "damaged.lib"
    path.write_text(damaged)
    problems = libcheck.sta_problems(path, tmp_path / "sta")
    assert len(problems) == 1 and problems[0].startswith("Warning") and "6 columns" in problems[0], problems


# ---------------------------------------------------------------- every arc is there

@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_arc_is_in_the_liberty(corner):
    lib = lv.lib_path(corner).read_text()
    miss = [m for n in LOGIC_WITH_INPUTS for m in libcheck.missing_arcs(lib, cells.get(n))]
    assert not miss, miss


def test_coverage_check_catches_a_relabelled_arc():
    lib = lv.lib_path(TYP).read_text()
    block = libcheck.cell_block(lib, "jlc_nand2_1")
    damaged = lib.replace(block, block.replace('related_pin : "B"', 'related_pin : "A"'))
    assert libcheck.missing_arcs(damaged, cells.get("nand2_1")) == ["jlc_nand2_1: no arc B -> Y"]


def test_coverage_check_catches_a_deleted_timing_group():
    lib = lv.lib_path(TYP).read_text()
    cell = cells.get("nand2_1")
    assert not libcheck.missing_arcs(lib, cell)
    arc = next(a for a in ch.arcs(cell) if a.pin == "B")
    start, end = libcheck.find_group(lib, cell, arc)["span"]
    damaged = lib[:start] + lib[end:]
    assert damaged.count("timing () {") == lib.count("timing () {") - 1
    assert libcheck.missing_arcs(damaged, cell) == ["jlc_nand2_1: no arc B -> Y"]


# ---------------------------------------------------------------- the fixed list of arcs re-simulated

RESIM = libcheck.load_arcs()


@pytest.fixture(scope="module")
def predriver(testrun_uid, tmp_path_factory):
    """predriver(corner, in_rise): the pre-driver calibration, simulated once per test session
    in the run folder of the worker that needs it first, shared with the others."""
    def get(corner: str, in_rise: bool) -> list:
        name = f"predriver_{corner}_{'rise' if in_rise else 'fall'}"
        return once_per_session(name, testrun_uid, lambda: waveform.sweep(
            corner, in_rise, tmp_path_factory.mktemp(name)), decode=lambda r: [tuple(p) for p in r])
    return get


@pytest.mark.parametrize("listed", RESIM, ids=[e.id for e in RESIM])
def test_listed_arc_resimulates_within_10_percent(listed, predriver, tmp_path):
    cell, arc = cells.get(listed.cell), listed.arc
    where = f"{libcheck.RESIM_ARCS.name} line {listed.line}: {listed.describe()}"
    print(where)
    dev = libcheck.check_arc(lv.lib_path(listed.corner).read_text(), cell, arc, listed.in_rise, listed.corner,
                             tmp_path, predriver(listed.corner, listed.in_rise))
    print("worst deviation " + ", ".join(f"{k} {v:.3%}" for k, v in dev.items()))
    bad = libcheck.over_limit(dev)
    assert not bad, f"{where}: {bad}"


def test_arc_list_covers_every_cell_pin_edge_and_corner():
    assert not libcheck.coverage_gaps(RESIM), libcheck.coverage_gaps(RESIM)
    assert {e.corner for e in RESIM} == set(RESIM_CORNERS)
    assert {e.cell for e in RESIM} == set(LOGIC_WITH_INPUTS)
    assert len([e for e in RESIM if e.cell == "nand4_1"]) >= 4      # one per pin


def _without_line(tmp_path, n: int):
    """A copy of the list file without its line n (1-based)."""
    lines = libcheck.RESIM_ARCS.read_text().splitlines(keepends=True)
    copy = tmp_path / "resim_arcs.txt"
    copy.write_text("".join(lines[:n - 1] + lines[n:]))
    return copy


def test_arc_list_coverage_catches_a_removed_entry(tmp_path):
    # every entry that alone covers a pin of its cell: the list without it names that pin
    only = [e for e in RESIM if sum(f.cell == e.cell and f.arc.pin == e.arc.pin for f in RESIM) == 1
            and len(cells.get(e.cell).inputs) > 1]
    assert {e.cell for e in only} >= {"nand4_1", "a21oi_1", "mux2i_1"}, only
    for e in only:
        gaps = libcheck.coverage_gaps(libcheck.load_arcs(_without_line(tmp_path, e.line)))
        assert f"{e.cell}: no arc from pin {e.arc.pin}" in gaps, (e, gaps)
    # an inverter's two entries: without one, a corner and both its edges are gone
    first = next(e for e in RESIM if e.cell == "inv_1")
    gaps = libcheck.coverage_gaps(libcheck.load_arcs(_without_line(tmp_path, first.line)))
    assert gaps == [f"inv_1: no arc at {first.corner}", f"inv_1: no input {'rise' if first.in_rise else 'fall'}",
                    f"inv_1: no output {'rise' if first.arc.out_rise(first.in_rise) else 'fall'}"], gaps


@pytest.mark.parametrize("line, message", [
    ("inv_9  A  rise  typ_1p20V_25C", "unknown cell inv_9"),
    ("tiehi  A  rise  typ_1p20V_25C", "tiehi has no inputs"),
    ("nand2_1  C  rise  typ_1p20V_25C", "nand2_1 has no input pin C"),
    ("inv_1  A  up  typ_1p20V_25C", "unknown input edge 'up'"),
    ("inv_1  A  rise  typ", "unknown corner 'typ'"),
    ("inv_1  A  rise", "expected: cell, input pin, edge"),
    ("a21oi_1  B1  rise  typ_1p20V_25C", "a21oi_1 has 3 arcs from B1: name one by its when"),
    ("a21oi_1  B1  rise  typ_1p20V_25C  A1 & A2", "a21oi_1 has no arc from B1 when 'A1 & A2'"),
    ("inv_1  A  rise  typ_1p20V_25C", "the same arc and edge as line 2"),
])
def test_arc_list_names_file_and_line_of_a_bad_entry(tmp_path, line, message):
    path = tmp_path / "arcs.txt"
    path.write_text("# cell pin edge corner when\ninv_1 A rise typ_1p20V_25C\n\n" + line + "\n")
    with pytest.raises(JlcError) as e:
        libcheck.load_arcs(path)
    assert f"{path}:4: " in str(e.value) and message in str(e.value), str(e.value)


def test_arc_list_missing_file_is_named(tmp_path):
    with pytest.raises(JlcError, match=re.escape(str(tmp_path / "none.txt")) + ": cannot read"):
        libcheck.load_arcs(tmp_path / "none.txt")


# ---------------------------------------------------------------- the score: arcs drawn from a seed

def test_score_draw_is_the_seeds_alone():
    # one arc of every logic cell at each corner, the same for one seed, others for another
    drawn = libcheck.draw(7)
    assert [(e.cell, e.corner) for e in drawn] == [(n, c) for c in RESIM_CORNERS for n in LOGIC_WITH_INPUTS]
    assert [e.id for e in libcheck.draw(7)] == [e.id for e in drawn]
    assert len({tuple(e.id for e in libcheck.draw(s)) for s in range(5)}) > 1
    picks = {libcheck.choose_arc(cells.get("a21oi_1"), libcheck.rng_for(s, "a21oi_1", TYP))[0].when
             for s in range(40)}
    assert len(picks) > 1


@pytest.mark.parametrize("argv, message", [
    (["check"], "the following arguments are required: --seed"),
    (["check", "--seed", "tomorrow"], "argument --seed: invalid int value: 'tomorrow'"),
    (["check", "--seed", "1.5"], "argument --seed: invalid int value: '1.5'"),
])
def test_score_refuses_a_bad_seed(argv, message, capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(argv)
    assert e.value.code == 2 and message in capsys.readouterr().err


def test_score_needs_the_liberty(monkeypatch, tmp_path):
    monkeypatch.setattr(lv, "lib_path", lambda c: tmp_path / f"{c}.lib")
    with pytest.raises(JlcError, match="no Liberty to compare with"):
        libcheck.need_liberty(RESIM_CORNERS)
    assert cli.main(["check", "--seed", "7"]) == 2          # before any drawing or simulation


# ---------------------------------------------------------------- just past the 10 % limit

@pytest.fixture(scope="module")
def fresh_arc(predriver, testrun_uid, tmp_path_factory):
    """One arc (jlc_inv_1 A->Y, input rising: cell_fall and fall_transition) simulated once
    per test session, by the first worker that needs it, in its own run folder."""
    cell = cells.get("inv_1")
    arc = ch.arcs(cell)[0]
    fresh = once_per_session("resim_inv_1", testrun_uid, lambda: libcheck.resimulate_arc(
        cell, arc, True, TYP, tmp_path_factory.mktemp("resim_inv_1"), predriver(TYP, True)))
    return cell, arc, fresh


def with_value(lib: str, group_span: tuple[int, int], table: str, i: int, j: int, text: str) -> str:
    """lib with point (i, j) of one table of one timing group printed as `text`."""
    start, end = group_span
    group = lib[start:end]
    m = re.search(table + r" \(delay_template_7x7\w*\) \{[^}]*?values \((.*?)\);", group, re.S)
    rows = list(re.finditer(r'"([^"]*)"', m.group(1)))
    vals = rows[i].group(1).split(", ")
    vals[j] = text
    a, b = m.start(1) + rows[i].start(1), m.start(1) + rows[i].end(1)
    return lib[:start] + group[:a] + ", ".join(vals) + group[b:] + lib[end:]


@pytest.mark.parametrize("kind", ["delay", "transition"])
@pytest.mark.parametrize("factor, fails", [(1.11, True), (0.89, True), (1.09, False), (0.91, False)])
def test_resimulation_gate_just_past_its_limit(fresh_arc, kind, factor, fails):
    cell, arc, fresh = fresh_arc
    lib = lv.lib_path(TYP).read_text()
    table = libcheck.edge_tables(arc, True)[0 if kind == "delay" else 1]
    # the largest point: 5-decimal printing moves it by at most 5e-6 ns, far from the 1 % margin
    v, i, j = max((v, i, j) for i, r in enumerate(fresh[table]) for j, v in enumerate(r))
    assert v > 0.1, v
    group = libcheck.find_group(lib, cell, arc)
    damaged = with_value(lib, group["span"], table, i, j, lv.fmt(v * factor))
    assert damaged != lib
    dev = libcheck.compare_tables(libcheck.find_group(damaged, cell, arc)["tables"], fresh)
    assert dev[table] == pytest.approx(abs(factor - 1), abs=1e-3), dev
    bad = libcheck.over_limit(dev)
    if fails:
        assert bad and all(b.startswith(table) for b in bad), dev
    else:
        assert not bad, dev


@pytest.mark.parametrize("where", ["one point", "every point"])
def test_resimulation_gate_catches_a_halved_delay(fresh_arc, where):
    """A Liberty delay halved -- at its largest point alone, or over the whole table -- fails
    the re-simulation check on the delay table, and on nothing else."""
    cell, arc, fresh = fresh_arc
    lib = lv.lib_path(TYP).read_text()
    table = libcheck.edge_tables(arc, True)[0]
    points = [(v, i, j) for i, r in enumerate(fresh[table]) for j, v in enumerate(r)]
    damaged = lib
    for v, i, j in ([max(points)] if where == "one point" else points):
        damaged = with_value(damaged, libcheck.find_group(damaged, cell, arc)["span"], table, i, j, lv.fmt(v / 2))
    dev = libcheck.compare_tables(libcheck.find_group(damaged, cell, arc)["tables"], fresh)
    assert dev[table] == pytest.approx(0.5, abs=2e-3), dev
    bad = libcheck.over_limit(dev)
    assert bad and all(b.startswith(table) for b in bad), dev


def test_comparison_counts_every_point():
    # a table with a missing point is an error, never a comparison of the other 48
    new = {"cell_rise": [[1.0] * 7 for _ in range(7)]}
    old = {"cell_rise": [[1.0] * 7 for _ in range(6)] + [[1.0] * 6]}
    with pytest.raises(ValueError):
        libcheck.compare_tables(old, new)
    with pytest.raises(ValueError):
        libcheck.compare_tables({}, new)


# ---------------------------------------------------------------- committed equals fresh

def test_differences_name_a_last_digit_change():
    lib = lv.lib_path(TYP).read_text()
    assert libcheck.differences(lib, lib) == []
    cell = cells.get("nand2_1")
    arc = next(a for a in ch.arcs(cell) if a.pin == "B")
    group = libcheck.find_group(lib, cell, arc)
    old = lv.fmt(group["tables"]["cell_rise"][3][4])
    new = old[:-1] + str((int(old[-1]) + 1) % 10)            # its last printed digit
    changed = with_value(lib, group["span"], "cell_rise", 3, 4, new)
    line = [n for n, (x, y) in enumerate(zip(lib.splitlines(), changed.splitlines())) if x != y]
    assert len(line) == 1
    diff = libcheck.differences(lib, changed)
    assert len(diff) == 1, diff
    assert diff[0].startswith(f"line {line[0] + 1} ") and "jlc_nand2_1" in diff[0] and "cell_rise" in diff[0] \
        and "related_pin B" in diff[0] and "row 4" in diff[0] and f"value 5: {old} -> {new}" in diff[0], diff


def test_differences_name_a_missing_line():
    lib = lv.lib_path(TYP).read_text()
    lines = lib.splitlines(keepends=True)
    k = next(n for n, x in enumerate(lines) if "jlc_nor2_1" in x) + 1      # the area line
    diff = libcheck.differences(lib, "".join(lines[:k] + lines[k + 1:]))
    assert len(diff) == 1 and diff[0].startswith(f"line {k + 1} ") and "jlc_nor2_1" in diff[0] \
        and "only in the committed text" in diff[0], diff


def test_committed_liberty_equals_a_fresh_characterization():
    # every cell, arc and corner simulated again on the extracted netlists, in a process of
    # its own (a process pool forked from a test worker is not reliable)
    p = subprocess.run([sys.executable, "-m", "jlc.cli", "char", "--compare"], capture_output=True, text=True)
    assert p.returncode == 0 and "committed Liberty matches" in p.stdout, p.stdout[-3000:] + p.stderr[-2000:]


@pytest.mark.parametrize("new,old,over", [
    (1e-5, 1e-5 + 0.99 * libcheck.LIMIT * libcheck.FLOOR, False),   # the floor governs: just inside
    (1e-5, 1e-5 + 1.01 * libcheck.LIMIT * libcheck.FLOOR, True),    # just past
    (0.2, 0.2 * (1 + 0.99 * libcheck.LIMIT), False), (0.2, 0.2 * (1 + 1.01 * libcheck.LIMIT), True),
    (0.2, 0.2 * (1 - 1.01 * libcheck.LIMIT), True)])
def test_resimulation_limit_and_its_floor_just_past(new, old, over):
    """One point among 49 good ones: below the floor the deviation is counted against FLOOR,
    above it against the simulated value; just inside passes, just past fails, either side."""
    good = [[0.3] * 7 for _ in range(7)]
    fresh = {"cell_rise": [r[:] for r in good]}
    fresh["cell_rise"][3][4] = new
    stored = {"cell_rise": [r[:] for r in good]}
    stored["cell_rise"][3][4] = old
    assert bool(libcheck.over_limit(libcheck.compare_tables(stored, fresh))) == over


def test_resimulation_gate_names_the_one_corner_damaged(fresh_arc, predriver, testrun_uid, tmp_path_factory):
    """The same arc at typ and at slow, each simulated afresh: both committed tables pass;
    the slow Liberty with one point 11 % high fails there alone, the typ one still passes."""
    cell, arc, fresh_typ = fresh_arc
    slow = spec.used("liberty")[1]
    fresh_slow = once_per_session("resim_inv_1_slow", testrun_uid, lambda: libcheck.resimulate_arc(
        cell, arc, True, slow, tmp_path_factory.mktemp("resim_inv_1_slow"), predriver(slow, True)))
    table = libcheck.edge_tables(arc, True)[0]
    libs = {TYP: lv.lib_path(TYP).read_text(), slow: lv.lib_path(slow).read_text()}
    fresh = {TYP: fresh_typ, slow: fresh_slow}
    v, i, j = max((v, i, j) for i, r in enumerate(fresh_slow[table]) for j, v in enumerate(r))
    libs[slow] = with_value(libs[slow], libcheck.find_group(libs[slow], cell, arc)["span"], table, i, j,
                            lv.fmt(v * 1.11))
    bad = {c: libcheck.over_limit(libcheck.compare_tables(libcheck.find_group(libs[c], cell, arc)["tables"],
                                                          fresh[c])) for c in (TYP, slow)}
    assert not bad[TYP] and bad[slow] and all(b.startswith(table) for b in bad[slow]), bad
