"""Level 6: the Liberty views -- OpenSTA reads them clean, every arc is there, one arc of every
cell chosen from the commit re-simulates within 10 % of its tables at typ and slow, and the
committed views equal a fresh characterization.  Each gate has a twin just past its limit."""
import re
import subprocess
import sys

import pytest
from conftest import once_per_session

from jlc import cells, spec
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


# ---------------------------------------------------------------- one arc of every cell re-simulated

@pytest.fixture(scope="module")
def seed():
    return libcheck.run_seed()


@pytest.fixture(scope="module")
def predriver(testrun_uid, tmp_path_factory):
    """predriver(corner, in_rise): the pre-driver calibration, simulated once per test session
    in the run folder of the worker that needs it first, shared with the others."""
    def get(corner: str, in_rise: bool) -> list:
        name = f"predriver_{corner}_{'rise' if in_rise else 'fall'}"
        return once_per_session(name, testrun_uid, lambda: waveform.sweep(
            corner, in_rise, tmp_path_factory.mktemp(name)), decode=lambda r: [tuple(p) for p in r])
    return get


@pytest.mark.parametrize("corner", RESIM_CORNERS)
@pytest.mark.parametrize("name", LOGIC_WITH_INPUTS)
def test_random_arc_resimulates_within_10_percent(name, corner, seed, predriver, tmp_path):
    cell = cells.get(name)
    arc, in_rise = libcheck.choose_arc(cell, libcheck.rng_for(seed, name, corner))
    chosen = libcheck.describe(cell, arc, in_rise, corner)
    print(f"seed {seed} (replay: JLC_SEED={seed}): {chosen}")
    dev = libcheck.check_arc(lv.lib_path(corner).read_text(), cell, arc, in_rise, corner, tmp_path,
                             predriver(corner, in_rise))
    print("worst deviation " + ", ".join(f"{k} {v:.3%}" for k, v in dev.items()))
    bad = libcheck.over_limit(dev)
    assert not bad, f"seed {seed} (replay: JLC_SEED={seed}): {chosen}: {bad}"


def test_seed_comes_from_the_commit_or_jlc_seed(tmp_path):
    repo = tmp_path / "repo"
    repo.mkdir()
    git = ["git", "-C", str(repo), "-c", "user.name=jlc", "-c", "user.email=jlc@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["commit", "-q", "--allow-empty", "-m", "seed"], check=True)
    head = subprocess.run(git + ["rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout
    assert libcheck.run_seed(repo, environ={}) == int(head[:16], 16)
    assert libcheck.run_seed(repo, environ={"JLC_SEED": "12345"}) == 12345     # a replay wins
    with pytest.raises(RuntimeError, match="JLC_SEED"):
        libcheck.run_seed(tmp_path, environ={})          # no commit, no JLC_SEED: a clear error
    with pytest.raises(RuntimeError, match="JLC_SEED"):
        libcheck.run_seed(repo, environ={"JLC_SEED": "tomorrow"})
    # the choice is the seed's alone, and another seed can choose otherwise
    cell = cells.get("a21oi_1")
    picks = {str(libcheck.choose_arc(cell, libcheck.rng_for(s, "a21oi_1", TYP))) for s in range(40)}
    assert str(libcheck.choose_arc(cell, libcheck.rng_for(7, "a21oi_1", TYP))) == \
        str(libcheck.choose_arc(cell, libcheck.rng_for(7, "a21oi_1", TYP)))
    assert len(picks) > 1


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
