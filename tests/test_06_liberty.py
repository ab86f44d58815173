"""Level 6: the Liberty views -- OpenSTA reads them clean, every arc is there, and one
arc chosen anew each run re-simulates within 10 % of its tables."""
import random
import subprocess
import time

import pytest

from jlc import cells
from jlc.char import libcheck
from jlc.flow.ngspice import CORNERS
from jlc.views import liberty as lv

LOGIC_WITH_INPUTS = [n for n in cells.NAMES if cells.get(n).inputs]


@pytest.mark.parametrize("corner", list(CORNERS))
def test_opensta_reads_liberty_clean(corner, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lv.lib_path(corner)}\nputs JLC_READ_DONE\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=120)
    text = p.stdout + p.stderr
    assert "JLC_READ_DONE" in text and "Warning" not in text and "Error" not in text, text


@pytest.mark.parametrize("corner", list(CORNERS))
def test_every_arc_is_in_the_liberty(corner):
    lib = lv.lib_path(corner).read_text()
    miss = [m for n in LOGIC_WITH_INPUTS for m in libcheck.missing_arcs(lib, cells.get(n))]
    assert not miss, miss


def test_coverage_check_catches_a_dropped_arc():
    lib = lv.lib_path("typ_1p20V_25C").read_text()
    block = libcheck.cell_block(lib, "jlc_nand2_1")
    damaged = lib.replace(block, block.replace('related_pin : "B"', 'related_pin : "A"'))
    assert libcheck.missing_arcs(damaged, cells.get("nand2_1"))


def test_one_random_arc_resimulates_within_10_percent():
    seed = time.time_ns()
    rng = random.Random(seed)
    name = rng.choice(LOGIC_WITH_INPUTS)
    lib = lv.lib_path("typ_1p20V_25C").read_text()
    chosen, dev = libcheck.resimulate(lib, cells.get(name), "typ_1p20V_25C", rng)
    print(f"seed {seed}: {chosen}: worst deviation {dev}")
    assert all(v <= 0.10 for v in dev.values()), (seed, chosen, dev)


def test_resimulation_catches_a_halved_delay():
    rng = random.Random(1)
    lib = lv.lib_path("typ_1p20V_25C").read_text()
    block = libcheck.cell_block(lib, "jlc_inv_1")
    halved = block
    for g in libcheck.timing_groups(block):
        for key in ("cell_rise", "cell_fall"):
            for row in g["tables"][key]:
                text = ", ".join(lv.fmt(v) for v in row)
                halved = halved.replace(text, ", ".join(lv.fmt(v / 2) for v in row))
    chosen, dev = libcheck.resimulate(lib.replace(block, halved), cells.get("inv_1"), "typ_1p20V_25C", rng)
    assert any(k.startswith("cell_") and v > 0.10 for k, v in dev.items()), (chosen, dev)


def test_committed_liberty_equals_a_fresh_characterization():
    # every cell, arc and corner simulated again on the extracted netlists, in a process of
    # its own (a process pool forked from a test worker is not reliable)
    import sys
    p = subprocess.run([sys.executable, "-m", "jlc.cli", "char", "--compare"], capture_output=True,
                       text=True, timeout=3000)
    assert p.returncode == 0 and "committed Liberty matches" in p.stdout, p.stdout[-3000:] + p.stderr[-2000:]
