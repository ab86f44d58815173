"""Level 16: clock-buffer chains (src/jlc/char/dcd.py, reports/matching.md): eight stages of
each clock buffer, extracted, beside the kit's buf_N schematic, at 1 GHz, light / nominal /
heavy loads, typ and slow.  The committed DCD is what the bench gives now; the committed
rates are their brackets (above and below 1 GHz); a window of a longer run is the shorter
run; a chain with its fingers merged runs as the extracted one; each gate fails just past its
limit; the bench sees an asymmetry planted in a damaged netlist."""
import re

import pytest

from jlc import cells, spec, targets
from jlc.char import dcd
from jlc.flow import ngspice

CLKBUFS = dcd.buffers()
CORNERS = spec.used("matching")
TOL = 0.0005            # 0.05 %-points of the period
TYP = CORNERS[0]


def committed_row(name: str, load: str, corner: str) -> dict:
    rows = targets.table_with(targets.MATCHING.read_text(), *dcd.HEAD)
    want = (cells.get(name).full_name, dcd.load_label(name, load), corner)
    found = [r for r in rows if (r["cell"], r["load"], r["corner"]) == want]
    assert len(found) == 1, f"reports/matching.md: {len(found)} rows for {want} (run `jlc matching`)"
    return found[0]


def percent(row: dict, column: str) -> float:
    return targets.number(row[column]) / 100


def settled_dcd(chain, load: str, corner: str, work, row: dict, side: int) -> float:
    """The chain's DCD run once, at the step and settling the committed figure of ours
    (side 0) or the kit's (1) was run at; that run must have settled (or lost the clock)."""
    step = float(row["step ours / kit (ps)"].split("/")[side]) * 1e-12
    cycles = int(row["settling ours / kit (cycles)"].split("/")[side])
    run = dcd.run_once(chain, load, corner, dcd.F_NOM, work, step, cycles)
    assert run.settled or run.lost, run.dcds
    return run.dcd


def test_report_holds_every_buffer_load_and_corner():
    rows = targets.table_with(targets.MATCHING.read_text(), *dcd.HEAD)
    got = sorted((r["cell"], r["load"], r["corner"]) for r in rows)
    want = sorted((cells.get(n).full_name, dcd.load_label(n, l), c) for n in CLKBUFS for l in dcd.LOADS
                  for c in CORNERS)
    assert got == want
    assert {r["kit cell"] for r in rows} == {cells.get(n).kit_cell for n in CLKBUFS}


@pytest.mark.parametrize("load", dcd.LOADS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", CLKBUFS)
def test_chain_dcd_is_as_reported(name, corner, load, tmp_path):
    """Our extracted chain again: |DCD| within 0.05 %-points of the committed figure, and the
    unmet list's verdicts (read from the committed row) the ones the fresh figure gets."""
    row = committed_row(name, load, corner)
    got = settled_dcd(dcd.ours(name), load, corner, tmp_path, row, 0)
    assert abs(got - percent(row, "our DCD (%)")) <= TOL + 1e-12, (row["our DCD (%)"], f"{got:+.4%}")
    fresh = dict(row, **{"our DCD (%)": f"{got * 100:+.3f}",
                         "kit/ours": f"{dcd.ratio(percent(row, 'kit DCD (%)'), got):.2f}x"})
    was, now = targets.matching_row(row), targets.matching_row(fresh)
    assert [f.met for f in was] == [f.met for f in now], ([f.value for f in was], [f.value for f in now])
    assert (row["targets"] == "met") == all(f.met for f in was)


@pytest.mark.parametrize("load", dcd.LOADS)
def test_kit_chain_dcd_is_as_reported(load, tmp_path):
    name = CLKBUFS[0]
    row = committed_row(name, load, TYP)
    got = settled_dcd(dcd.kit(name), load, TYP, tmp_path, row, 1)
    assert abs(got - percent(row, "kit DCD (%)")) <= TOL + 1e-12, (row["kit DCD (%)"], f"{got:+.4%}")


def test_highest_rate_is_the_reported_bracket(tmp_path):
    """One small case of the rate search: the committed rate passes, one grid step above fails."""
    name, load = CLKBUFS[0], "light"
    rate, step = dcd.grid(targets.number(committed_row(name, load, TYP)["our highest rate (GHz)"]) * 1e9)
    chain = dcd.ours(name)
    assert dcd.simulate(chain, load, TYP, rate, tmp_path, give_up=True).passes
    assert not dcd.simulate(chain, load, TYP, rate + step, tmp_path, give_up=True).passes


def test_rate_below_1ghz_is_the_reported_bracket(tmp_path):
    """The halving side of the rate search, on the kit's chain whose committed rate is the
    highest below F_NOM (the shortest runs there): that rate passes, one grid step above
    fails."""
    rates = {(n, l, c): targets.number(committed_row(n, l, c)["kit highest rate (GHz)"]) * 1e9
             for n in CLKBUFS for l in dcd.LOADS for c in CORNERS}
    below = {k: v for k, v in rates.items() if v < dcd.F_NOM}
    assert below, "no kit chain below 1 GHz: the case this test holds is gone"
    (name, load, corner), low = max(below.items(), key=lambda kv: kv[1])
    rate, step = dcd.grid(low)
    chain = dcd.kit(name)
    assert dcd.simulate(chain, load, corner, rate, tmp_path, give_up=True).passes
    assert not dcd.simulate(chain, load, corner, rate + step, tmp_path, give_up=True).passes


# ---- one run holds every shorter settling ----------------------------------------------

def test_a_window_of_a_longer_run_is_the_shorter_run(tmp_path):
    """simulate reads every settling up to a run's length from that run: at F_NOM the
    window is the shorter run sample for sample (every field of the Run equal), and at a
    rate whose period `{:.6e}` rounds, equal to far below the figures' digits.  The window
    of another settling is not the run (the comparison sees a difference)."""
    chain, load = dcd.kit(CLKBUFS[0]), "light"
    longer = dcd.wave(chain, load, TYP, dcd.F_NOM, tmp_path / "long", dcd.STEP, 2 * dcd.WARM)
    shorter = dcd.run_once(chain, load, TYP, dcd.F_NOM, tmp_path / "short", dcd.STEP, dcd.WARM)
    assert dcd.window(longer, dcd.WARM) == shorter
    assert dcd.window(longer, 2 * dcd.WARM) != shorter
    f = 2.9e9                                     # a period of no finite binary fraction
    ks = dcd.tries(f)
    longer = dcd.wave(chain, load, TYP, f, tmp_path / "long", dcd.STEP, ks[1])
    shorter = dcd.run_once(chain, load, TYP, f, tmp_path / "short", dcd.STEP, ks[0])
    got = dcd.window(longer, ks[0])
    assert (got.half_cycles, got.swing_ok, got.toggled, got.crossings) == \
        (shorter.half_cycles, shorter.swing_ok, shorter.toggled, shorter.crossings)
    assert max(abs(a - b) for a, b in zip(got.duty_in + got.duty_out, shorter.duty_in + shorter.duty_out)) < 1e-9
    with pytest.raises(ValueError):
        dcd.window(longer, ks[2])


# ---- our extracted netlists, written flat, their parallel fingers merged -----------------

def test_merged_chain_runs_as_the_extracted_one(tmp_path):
    """The chain of the second largest buffer (sets of two to four fingers, edge fingers of
    other areas among them; about half the largest's devices), once with every finger as
    Magic extracted it and once merged (char/flatnet.py, whose own checks are level 17):
    the same DCD, to far below the figures' digits."""
    name = sorted(CLKBUFS, key=spec.drive)[-2]
    chain, load = dcd.ours(name), "light"
    runs = []
    for merge in (False, True):
        data = tmp_path / f"merge_{merge}.txt"
        text = dcd.deck(chain, load, TYP, dcd.F_NOM, data, dcd.STEP, dcd.WARM, merge)
        runs.append(sum(1 for l in text.splitlines() if " sg13_" in l))
        ngspice.simulate_text(chain.name, text, tmp_path, f"merge_{merge}")
        runs.append(dcd.window(dcd.Wave(dcd.F_NOM, dcd.STEP, dcd.WARM, spec.corner(TYP).vdd, dcd._read(data)), dcd.WARM))
    n_extracted, extracted, n_merged, merged = runs
    assert n_merged < n_extracted, (n_merged, n_extracted)
    assert extracted.settled and merged.settled
    assert max(abs(a - b) for a, b in zip(extracted.dcds, merged.dcds)) < 1e-7, (extracted.dcds, merged.dcds)


# ---- the gates, each just inside and just past its limit ------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("key,inside,outside", [("chain_dcd", 0.0049, 0.0051), ("chain_dcd_vs_kit", 3.1, 2.9),
                                                ("chain_rate", 1.01, 0.99)])
def test_target_just_past_its_limit_fails(key, inside, outside, corner):
    t = targets.target(key)
    assert t.meets(inside, corner) and not t.meets(outside, corner)


@pytest.mark.parametrize("ours,kit,missed", [
    ({"dcd": -0.0049, "rate": 2e9}, {"dcd": -0.05, "rate": 1e9}, []),
    ({"dcd": +0.0051, "rate": 2e9}, {"dcd": -0.05, "rate": 1e9}, ["chain_dcd"]),
    ({"dcd": -0.0051, "rate": 2e9}, {"dcd": -0.05, "rate": 1e9}, ["chain_dcd"]),
    ({"dcd": -0.0010, "rate": 2e9}, {"dcd": -0.0031, "rate": 1e9}, []),
    ({"dcd": -0.0010, "rate": 2e9}, {"dcd": +0.0029, "rate": 1e9}, ["chain_dcd_vs_kit"]),
    ({"dcd": -0.0010, "rate": 1.01e9}, {"dcd": -0.05, "rate": 1e9}, []),
    ({"dcd": -0.0010, "rate": 0.99e9}, {"dcd": -0.05, "rate": 1e9}, ["chain_rate"]),
])
def test_report_row_is_read_back_with_its_verdict(ours, kit, missed):
    """A row as `jlc matching` writes it, read as `jlc unmet` reads it: each figure just past
    its limit is listed, just inside it is not, and the row says so."""
    run = {"step": dcd.STEP, "cycles": dcd.WARM}
    line = dcd.row(CLKBUFS[0], "nominal", TYP, ours | run, kit | run)
    rows = targets.matching_figures("\n".join(["| " + " | ".join(dcd.HEAD) + " |",
                                               "|" + "---|" * len(dcd.HEAD), line]))
    assert sorted(f.key for f in targets.unmet(rows)) == missed
    assert ("**missed**" in line) == bool(missed)
    assert not targets.uncovered(line, targets.unmet(rows))


# ---- the criterion on waveforms the test writes ------------------------------------------

def square(duty: float, top: float = 1.2, n: int = 4, period: float = 1.0, edge: float = 0.01):
    """(t, v) of n periods of a trapezoid clock, high for `duty` of each period at 50 %."""
    ts, vs = [], []
    for k in range(n):
        t0 = k * period
        for t, v in ((t0, 0), (t0 + 0.1, 0), (t0 + 0.1 + edge, top),
                     (t0 + 0.1 + duty * period, top), (t0 + 0.1 + duty * period + edge, 0)):
            ts.append(t)
            vs.append(v)
    return ts, vs


def test_duty_and_swing_on_made_waveforms():
    for duty in (0.5, 0.4, 0.6):
        ts, vs = square(duty)
        assert abs(dcd.high_time(ts, vs, 0.6, 1.0, 2.0) - duty) < 1e-9
        assert abs(dcd.high_time(ts, vs, 0.6, 1.37, 2.37) - duty) < 1e-9   # any window of one period
    assert dcd.half_cycles(*square(0.5), 1.2, 1.0, 3.0) == (4, True)
    short = square(0.5, top=1.2 * (1 - dcd.SWING) - 0.001)                  # never reaches 90 %
    assert dcd.half_cycles(*short, 1.2, 1.0, 3.0) == (4, False)
    assert dcd.half_cycles(*square(0.5, top=1.2 * (1 - dcd.SWING) + 0.001), 1.2, 1.0, 3.0) == (4, True)
    flat = ([0.0, 4.0], [1.2, 1.2])                                          # stuck high: no half cycle
    assert dcd.half_cycles(*flat, 1.2, 1.0, 3.0)[0] == 0
    run = dcd.Run(1e9, [0.5] * dcd.MEASURED, [0.5 - dcd.RATE_DCD + 1e-4] * dcd.MEASURED, True, 2 * dcd.MEASURED)
    assert run.passes
    run.duty_out = [0.5 - dcd.RATE_DCD - 1e-4] * dcd.MEASURED
    assert not run.passes


# ---- the bench sees a planted asymmetry ----------------------------------------------

def weaker_output_pmos(src, dst, scale: float = 0.7):
    """A copy of an extracted buffer whose output-stage PMOS (drain or source on X) are
    narrower by `scale`: every rising output edge slower than its falling one."""
    out, n = [], 0
    for line in src.read_text().splitlines():
        f = line.split()
        if len(f) > 5 and f[5] == "sg13_lv_pmos" and "X" in (f[1], f[3]):
            line, k = re.subn(r"\bw=([\d.]+)u", lambda m: f"w={float(m.group(1)) * scale:.4f}u", line)
            n += k
        out.append(line)
    assert n, f"no output-stage PMOS in {src}"
    dst.write_text("\n".join(out) + "\n")
    return dst


def test_bench_sees_a_weaker_output_pullup(tmp_path):
    name, load = CLKBUFS[0], "nominal"
    good = dcd.ours(name)
    bad = dcd.Chain(good.name, good.order, weaker_output_pmos(good.netlist, tmp_path / "damaged.spice"),
                    good.drive)
    got = dcd.dcd(bad, load, TYP, tmp_path / "run")
    base = percent(committed_row(name, load, TYP), "our DCD (%)")   # the good chain (test above)
    # a slower rise at every stage shortens the high phase: negative, several times the good one's
    assert got < 0 and got < base - 0.005 and abs(got) > 3 * abs(base), (f"{got:+.3%}", f"{base:+.3%}")
