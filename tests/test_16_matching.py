"""Level 16: clock-buffer chains (src/jlc/char/dcd.py, reports/matching.md): eight stages of
each clock buffer, extracted, beside the kit's buf_N schematic, at 1 GHz, light / nominal /
heavy loads, typ and slow.  The committed DCD is what the bench gives now; the committed
rates are their brackets (above and below 1 GHz); a window of a longer run is the shorter
run; a chain with its fingers merged runs as the extracted one; each gate fails just past its
limit; the bench sees an asymmetry planted in a damaged netlist, in every stage and in one.
Jitter (src/jlc/char/jitter.py): the committed ripple figures are what the bench gives now;
its short forms show no jitter on a quiet supply and with no noise, repeat with their seed
and scale with the noise amplitude; the noise source gives its stated density; each node's
density is thermal noise of the devices' gm; one chain past a jitter limit is the one listed."""
import re

import pytest

from jlc import JlcError, cells, spec, targets
from jlc.char import dcd, jitter
from jlc.char.function import header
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
    row = committed_row(name, load, TYP)
    rate, step = dcd.grid(targets.number(row["our highest rate (GHz)"]) * 1e9)
    chain = dcd.ours(name)
    top = dcd.simulate(chain, load, TYP, rate, tmp_path, give_up=True)
    assert top.passes
    assert not dcd.simulate(chain, load, TYP, rate + step, tmp_path, give_up=True).passes
    # the rail-to-rail rate: it swings, one grid step above it does not; the DCD there as
    # committed (the search may have run it from a longer settling; this run settled)
    rail, step = dcd.grid(targets.number(row["our rail-to-rail rate (GHz)"]) * 1e9)
    top = dcd.simulate(chain, load, TYP, rail, tmp_path, give_up=True)
    assert top.swings and rail >= rate
    assert not dcd.simulate(chain, load, TYP, rail + step, tmp_path, give_up=True).swings
    assert abs(top.dcd - percent(row, "our DCD there (%)")) <= TOL + 1e-12, (f"{top.dcd:+.4%}", row)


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
                                                ("chain_rate", 1.01, 0.99), ("chain_dcd_at_rate", 0.0049, 0.0051),
                                                ("chain_dcd_vs_kit_at_rate", 3.1, 2.9),
                                                ("jitter_ripple", 0.99, 1.01), ("jitter_noise", 0.99, 1.01),
                                                ("jitter_per_delay", 0.79, 0.81)])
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
    ({"dcd": -0.0010, "rate": 2e9, "dcd_at_rate": +0.0049}, {"dcd": -0.05, "rate": 1e9}, []),
    ({"dcd": -0.0010, "rate": 2e9, "dcd_at_rate": -0.0051}, {"dcd": -0.05, "rate": 1e9}, ["chain_dcd_at_rate"]),
    ({"dcd": -0.0010, "rate": 2e9, "dcd_at_rate": +0.0051}, {"dcd": -0.05, "rate": 1e9}, ["chain_dcd_at_rate"]),
    ({"dcd": -0.0010, "rate": 2e9, "dcd_at_rate": +0.0010},
     {"dcd": -0.05, "rate": 1e9, "dcd_at_rate": -0.0031}, []),
    ({"dcd": -0.0010, "rate": 2e9, "dcd_at_rate": +0.0010},
     {"dcd": -0.05, "rate": 1e9, "dcd_at_rate": -0.0029}, ["chain_dcd_vs_kit_at_rate"]),
])
def test_report_row_is_read_back_with_its_verdict(ours, kit, missed):
    """A row as `jlc matching` writes it, read as `jlc unmet` reads it: each figure just past
    its limit is listed, just inside it is not, and the row says so (at each chain's own
    highest rail-to-rail rate: ours 0.1 %, the kit's 5 %, unless the case says)."""
    ours = {"dcd_at_rate": 0.001, "rail_rate": ours["rate"]} | ours
    kit = {"dcd_at_rate": 0.05, "rail_rate": kit["rate"]} | kit
    run = {"step": dcd.STEP, "cycles": dcd.WARM}
    line = dcd.row(CLKBUFS[0], "nominal", TYP, ours | run, kit | run)
    rows = targets.dcd_figures("\n".join(["| " + " | ".join(dcd.HEAD) + " |",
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


# ---- the bench sees one mismatched stage ---------------------------------------------

def test_one_mismatched_stage_shows_more_dcd(tmp_path):
    """The chain with one stage (the 4th) swapped for a copy whose output pull-up is weaker:
    its DCD moves negative past the good chain's committed figure (the chain's other
    seven stages as they are), by less than the chain with every stage damaged."""
    name, load = CLKBUFS[0], "nominal"
    good = dcd.ours(name)
    bad = dcd.Chain(good.name, good.order, weaker_output_pmos(good.netlist, tmp_path / "damaged.spice"),
                    good.drive)
    row = committed_row(name, load, TYP)
    cycles = int(row["settling ours / kit (cycles)"].split("/")[0])
    one = dcd.run_once(good, load, TYP, dcd.F_NOM, tmp_path / "one", dcd.STEP, cycles, swap={4: bad})
    base = percent(row, "our DCD (%)")
    assert one.settled, one.dcds
    assert one.dcd < base - 0.0005, (f"{one.dcd:+.3%}", f"{base:+.3%}")


# ---- jitter: supply ripple and device noise (src/jlc/char/jitter.py) -------------------

def jitter_table(head) -> list[dict]:
    return targets.table_with(targets.MATCHING.read_text(), *head)


def test_jitter_report_holds_every_buffer_corner_and_ripple():
    want = sorted((cells.get(n).full_name, c) for n in CLKBUFS for c in CORNERS)
    ripple = jitter_table(jitter.RIPPLE_HEAD)
    assert sorted((r["cell"], r["corner"], r["ripple"]) for r in ripple) == sorted(
        (a, b, jitter.hz_label(hz)) for a, b in want for hz in jitter.RIPPLE_HZ)
    assert sorted((r["cell"], r["corner"]) for r in jitter_table(jitter.NOISE_HEAD)) == want
    assert sorted((r["cell"], r["corner"], r["jitter"]) for r in jitter_table(jitter.DELAY_HEAD)) == sorted(
        (a, b, j) for a, b in want for j in [f"ripple {jitter.hz_label(hz)}" for hz in jitter.RIPPLE_HZ] + ["noise"])
    svg = jitter.PLOT.read_text()
    assert svg.count("<polyline") == 2 * len(CLKBUFS)
    assert all(cells.get(n).full_name in svg and cells.get(n).kit_cell in svg for n in CLKBUFS)
    text = targets.MATCHING.read_text()
    for heading in ("### Period jitter from supply ripple", "### Period jitter from transient device noise",
                    "### Jitter per ns of insertion delay"):
        assert heading in text


def ripple_row(name: str, corner: str, hz: float) -> dict:
    found = [r for r in jitter_table(jitter.RIPPLE_HEAD)
             if (r["cell"], r["corner"], r["ripple"]) == (cells.get(name).full_name, corner, jitter.hz_label(hz))]
    assert len(found) == 1, found
    return found[0]


@pytest.mark.parametrize("side", dcd.SIDES)
def test_ripple_jitter_is_as_reported(side, tmp_path):
    """The smallest buffer's chain and the kit's, typ, the slow ripple, in full: rms and
    peak-to-peak period jitter and TIE as committed (to the printed digit)."""
    name, hz = CLKBUFS[0], jitter.RIPPLE_HZ[0]
    row = ripple_row(name, TYP, hz)
    got = jitter.measure(name, side, TYP, "ripple", hz, tmp_path)["stages"][-1]
    rms, pp = (targets.number(row[f"{'our' if side == 'ours' else 'kit'} {c} (ps)"])
               for c in ("period jitter rms", "peak-to-peak"))
    tie = [float(v) for v in row[f"{'our' if side == 'ours' else 'kit'} TIE rms / peak-to-peak (ps)"].split("/")]
    for g, want in zip(got, (rms, pp, *tie)):
        assert abs(g * 1e12 - want) <= 0.0015, (got, row)


def short_form(monkeypatch):
    """The bench with 12 measured periods after 2 settling cycles (3 stages in the callers)."""
    monkeypatch.setattr(jitter, "MEASURED", 12)
    monkeypatch.setattr(jitter, "SETTLE", 2)


def test_quiet_supply_shows_no_ripple_jitter(monkeypatch, tmp_path):
    """Short form (3 stages): the quiet chain's periods are all equal; the same chain with the
    fast ripple shows jitter, more at its last stage than at its first, and the chain's input
    (the shaper on the quiet supply) a twentieth of it at most (the first stage's input
    capacitance moves with its supply)."""
    short_form(monkeypatch)
    chain, vdd = dcd.ours(CLKBUFS[0]), spec.corner(TYP).vdd
    quiet = jitter.stage_jitter(jitter.run(chain, TYP, tmp_path, "quiet", stages=3), vdd)
    rippled = jitter.stage_jitter(jitter.run(chain, TYP, tmp_path, "ripple",
                                             jitter.Disturb(jitter.RIPPLE, jitter.RIPPLE_HZ[1]), stages=3), vdd)
    assert max(j.rms for j in quiet) < 1e-16 and max(j.tie_rms for j in quiet) < 1e-16, quiet
    assert rippled[0].rms < 0.05 * rippled[-1].rms, rippled
    assert rippled[-1].rms > 0.05e-12 and rippled[-1].rms > rippled[1].rms, rippled


def test_noise_repeats_with_its_seed_and_scales_with_its_amplitude(monkeypatch, tmp_path):
    """Short form (3 stages): a seed run twice gives the same jitter to the last bit, another
    seed other jitter; no amplitude gives none; twice the amplitude (the same draws) gives
    twice the jitter."""
    short_form(monkeypatch)
    chain, vdd = dcd.ours(CLKBUFS[0]), spec.corner(TYP).vdd
    s = tuple(sorted(jitter.densities(chain, TYP, tmp_path).items()))
    got = {}
    for tag, seed, scale in (("a", 1, 1.0), ("b", 1, 1.0), ("c", 2, 1.0), ("zero", 1, 0.0), ("twice", 1, 2.0)):
        cols = jitter.run(chain, TYP, tmp_path, tag, jitter.Disturb(noise=s, seed=seed, scale=scale), stages=3)
        got[tag] = jitter.stage_jitter(cols, vdd)[-1]
    assert got["a"] == got["b"], (got["a"], got["b"])
    assert got["c"].rms != got["a"].rms
    assert got["zero"].rms < 1e-16, got["zero"]
    assert 1.8 < got["twice"].rms / got["a"].rms < 2.2, (got["twice"], got["a"])
    assert 0.02e-12 < got["a"].rms < 1e-12, got["a"]


def test_noise_source_gives_its_stated_density(tmp_path):
    """The held Gaussian samples into R parallel C (RC = 50 NT): the node's variance is
    S R / (4 C) for a one-sided density S (S R^2 over the noise bandwidth 1 / (4 R C)),
    within 12 % over 4000 R C of samples; a density off by 2 (NA = sqrt(S / NT) or
    sqrt(S / (4 NT))) lands 2x away."""
    S, R = 1e-23, 1e3
    C = 50 * jitter.NT / R
    na, t_stop = jitter.amplitude(S), 4000 * R * C
    deck = "\n".join(["* density", ".options seed=3", f"IN a 0 TRRANDOM(2 {jitter.NT:.4e} 0 {na:.6e} 0)",
                      f"R1 a 0 {R}", f"C1 a 0 {C:.4e}", ".control", "set noaskquit", "set wr_singlescale",
                      f"tran {jitter.NT:.4e} {t_stop:.4e} 0 {jitter.NT:.4e}",
                      f"wrdata {(tmp_path / 'v.txt').resolve()} v(a)", ".endc", ".end"]) + "\n"
    ngspice.simulate_text("density", deck, tmp_path, "density")
    from jlc.char.waveform import read_wrdata
    vs = [v for t, v in read_wrdata(tmp_path / "v.txt", 2) if t > 10 * R * C]
    var = sum(v * v for v in vs) / len(vs)
    assert abs(var / (S * R / (4 * C)) - 1) < 0.12, var / (S * R / (4 * C))


K_BOLTZMANN = 1.380649e-23


def held_gm(chain, corner: str, work) -> dict:
    """A second path to each node's noise: the transconductance into it, from two DC
    operating points with the stage's gate (the input A for the inner node, the inner node
    for X) 5 mV either side of VDD / 2, every node held at VDD / 2 as in the density run."""
    nodes = jitter.noisy_nodes(chain)
    assert len(nodes) == 2, nodes          # a buffer: one inner node, then X
    head, vdd = header(None, corner)
    nets = {"A": "a", "X": "hx", "VDD": "VDD", "VSS": "VSS"}
    lines = [head + f".include {dcd.KIT_SPICE}\n", f"VDD VDD 0 {vdd}", "VSS VSS 0 0", f"VA a 0 {vdd / 2}",
             *jitter.copy(chain, {p: nets[p] for p in chain.order}, "G"),
             f"VM0 G_{nodes[0]} 0 {vdd / 2}", f"VM1 hx 0 {vdd / 2}", ".control"]
    for k, gate in enumerate(("va", "vm0")):
        for dv in (+0.005, -0.005):
            lines += [f"alter {gate} dc = {vdd / 2 + dv}", "op", f"print i(vm{k})"]
        lines.append(f"alter {gate} dc = {vdd / 2}")
    out = ngspice.simulate_text(chain.name, "\n".join(lines + [".endc", ".end"]) + "\n", work, "gm")
    i = [float(l.split("=")[1]) for l in out.splitlines() if re.match(r"^\s*i\(vm\d\)\s*=", l)]
    assert len(i) == 4, out[-2000:]
    return {nodes[0]: abs(i[0] - i[1]) / 0.01, nodes[1]: abs(i[2] - i[3]) / 0.01}


@pytest.mark.parametrize("side", dcd.SIDES)
def test_noise_density_is_thermal_noise_of_the_gm(side, tmp_path):
    """Each node's density, as committed and as measured again, against 4 k T gamma gm from
    the devices' own transconductance: gamma between 0.8 and 1.6 (short-channel devices sit
    above the long-channel 2/3; here 1.09-1.20) -- a density off by 2 leaves that band."""
    name, corner = CLKBUFS[0], TYP
    chain = dcd.ours(name) if side == "ours" else dcd.kit(name)
    s = jitter.densities(chain, corner, tmp_path)
    gm = held_gm(chain, corner, tmp_path)
    kt = K_BOLTZMANN * (spec.corner(corner).temperature + 273.15)
    gamma = {n: s[n] / (4 * kt * gm[n]) for n in s}
    assert all(0.8 < g < 1.6 for g in gamma.values()), gamma
    cell = chain.name
    rows = {r["node"]: targets.number(r["S (A^2/Hz)"]) for r in jitter_table(jitter.DENSITY_HEAD)
            if (r["cell"], r["corner"]) == (cell, corner)}
    assert rows.keys() == s.keys(), (rows, s)
    assert all(abs(rows[n] / s[n] - 1) < 1e-3 for n in s), (rows, s)


def test_jitter_on_made_crossings():
    """Crossings the test writes: periods 1, 1.1, 0.9 ns repeated have rms sqrt(2/300) ns and
    peak-to-peak 0.2 ns; a run of equal periods with one crossing moved by d has TIE
    peak-to-peak d (about) and its two periods d apart from the others."""
    xs, t = [0.0], 0.0
    for k in range(30):
        t += (1.0, 1.1, 0.9)[k % 3]
        xs.append(t)
    j = jitter.jitter(xs)
    assert abs(j.rms - (2 / 300) ** 0.5) < 1e-12 and abs(j.pp - 0.2) < 1e-12, j
    even = [float(k) for k in range(41)]
    assert jitter.jitter(even) == jitter.Jitter(0.0, 0.0, 0.0, 0.0)
    bumped = even[:20] + [20.05] + even[21:]
    b = jitter.jitter(bumped)
    # two periods of the bump (1.05, 0.95), the rest 1: rms sqrt(2 x 0.05^2 / 40); the line
    # fitted through the crossings moves by 0.05 / 41 at the bump: its TIE 0.05 x 40 / 41
    assert abs(b.pp - 0.1) < 1e-12 and abs(b.rms - (2 * 0.05 ** 2 / 40) ** 0.5) < 1e-12, b
    assert abs(b.tie_pp - 0.05) < 0.05 / 41 + 1e-12 and 0 < b.tie_rms < 0.05 / 41 ** 0.5, b


def test_edges_and_the_measured_window(monkeypatch):
    """A made clock of six 1 ns periods (10 ps edges, 0 to 1.2 V): six rising and six falling
    crossings of 0.6 V, 1 ns apart; the window after one settling cycle holds four of them
    (three periods); three crossings in all are too few: an error, never a figure."""
    monkeypatch.setattr(jitter, "MEASURED", 3)
    monkeypatch.setattr(jitter, "SETTLE", 1)
    ts, vs = [], []
    for k in range(6):
        t0 = k * 1e-9 + 0.2e-9
        ts += [t0, t0 + 1e-11, t0 + 0.5e-9, t0 + 0.5e-9 + 1e-11]
        vs += [0.0, 1.2, 1.2, 0.0]
    up = jitter.edges(ts, vs, 0.6)
    assert len(up) == 6 and all(abs((b - a) - 1e-9) < 1e-18 for a, b in zip(up, up[1:])), up
    assert abs(up[0] - (0.2e-9 + 0.5e-11)) < 1e-18, up
    assert len(jitter.edges(ts, vs, 0.6, rising=False)) == 6
    assert jitter.measured(up) == [t for t in up if t >= 1e-9][:4]
    with pytest.raises(JlcError, match="rising crossings"):
        jitter.measured(up[:3])


def made_clock(t: float, shift: float = 0.0) -> float:
    """0 V until 0.2 ns + shift, then a 1 ns clock of 10 ps edges high for half of it."""
    u = t - 0.2e-9 - shift
    if u < 0:
        return 0.0
    u %= 1e-9
    return 1.2 * min(1.0, u / 1e-11) if u < 0.5e-9 else 1.2 * max(0.0, 1 - (u - 0.5e-9) / 1e-11)


@pytest.mark.parametrize("delay", [0.3e-9, 1.3e-9, 2.7e-9])
def test_insertion_delay_longer_than_a_period(monkeypatch, delay):
    """An output that is the input moved by 0.3, 1.3 and 2.7 periods: the delay is that, not
    what is left over a whole period (each output crossing is the input's of the same count)."""
    monkeypatch.setattr(jitter, "MEASURED", 4)
    monkeypatch.setattr(jitter, "SETTLE", 1)
    ts = [k * 1e-12 for k in range(12001)]
    cols = [ts, [made_clock(t) for t in ts], [made_clock(t, delay) for t in ts]]
    assert abs(jitter.insertion_delay(cols, 1.2) - delay) < 1e-15


def fake_res(values: dict) -> dict:
    """A result set of made numbers: values[(side, kind, what)] -> last-stage rms (ps)."""
    res = {}
    for n in CLKBUFS:
        for side in dcd.SIDES:
            for c in CORNERS:
                for kind, whats in (("quiet", (0,)), ("ripple", jitter.RIPPLE_HZ), ("noise", jitter.SEEDS)):
                    for w in whats:
                        v = values.get((n, side, c, kind, w), values.get((side, kind, w), 1.0)) * 1e-12
                        r = {"stages": [[0.0] * 4] + [[v * k / dcd.STAGES, 2 * v, v, 3 * v]
                                                      for k in range(1, dcd.STAGES + 1)]}
                        if kind == "quiet":
                            r["delay"] = values.get((side, "delay"), 0.5e-9)
                        if kind == "noise":
                            r["densities"] = {"X": 1e-23}
                        res[(n, side, c, kind, w)] = r
    return res


@pytest.mark.parametrize("order", [(3.0, 1.0, 2.0, 1.5, 2.5), (1.0, 3.0, 2.5, 2.0, 1.5)])
def test_noise_mean_least_and_greatest_keep_their_places(order):
    vals = {("ours", "noise", s): v for s, v in zip(jitter.SEEDS, order)}
    res = fake_res(vals)
    mean, lo, hi, _ = jitter.noise_stats(res, CLKBUFS[0], "ours", TYP)
    assert (lo, hi) == (1e-12, 3e-12) and abs(mean - 2e-12) < 1e-20, (mean, lo, hi)
    row = [r for r in jitter.noise_rows(res) if cells.get(CLKBUFS[0]).full_name in r and TYP in r][0]
    assert "| 1.000..3.000 |" in row, row


@pytest.mark.parametrize("bad", [0.0, 3.0])
def test_the_floor_is_the_greatest_quiet_jitter(bad):
    res = fake_res({(CLKBUFS[-1], "kit", CORNERS[-1], "quiet", 0): bad, ("ours", "quiet", 0): 0.0,
                    ("kit", "quiet", 0): 0.0})
    assert f"shows {bad:.4f} ps rms at most" in jitter.render(res, "jlc matching", "abc1234")


def jitter_figures(res: dict) -> tuple[str, list]:
    text = jitter.render(res, "jlc matching", "abc1234")
    return text, targets.jitter_figures(text)


@pytest.mark.parametrize("side,kind,what,key", [
    ("ours", "ripple", jitter.RIPPLE_HZ[0], "jitter_ripple"), ("ours", "ripple", jitter.RIPPLE_HZ[1], "jitter_ripple"),
    ("ours", "noise", jitter.SEEDS[0], "jitter_noise")])
def test_one_jitter_row_past_its_limit_is_the_one_listed(side, kind, what, key):
    """Every chain at ours = 0.79 x the kit's (met everywhere, per ns too), then one chain at
    one corner 1.01x the kit's for one disturbance: exactly its rows are listed (the ratio
    and, for that disturbance, the per-ns ratio), the row says so, and 0.99x lists nothing."""
    base = {("kit", k, w): 1.0 for k, ws in (("ripple", jitter.RIPPLE_HZ), ("noise", jitter.SEEDS)) for w in ws}
    base.update({("ours", k, w): 0.79 for k, ws in (("ripple", jitter.RIPPLE_HZ), ("noise", jitter.SEEDS))
                 for w in ws})
    assert not targets.unmet(jitter_figures(fake_res(base))[1])
    name, corner = CLKBUFS[1], CORNERS[-1]
    whats = jitter.SEEDS if kind == "noise" else (what,)
    for inside, listed in ((0.99, False), (1.01, True)):
        vals = base | {(name, side, corner, kind, w): inside for w in whats}
        text, figs = jitter_figures(fake_res(vals))
        bad = targets.unmet(figs)
        cell = cells.get(name).full_name
        label = "noise" if kind == "noise" else f"ripple {jitter.hz_label(what)}"
        if not listed:
            assert [f.key for f in bad] == ["jitter_per_delay"], bad      # 0.99x is not 20 % better
            continue
        assert sorted(f.key for f in bad) == sorted([key, "jitter_per_delay"]), bad
        assert all(f.corner == corner and f.item.startswith(cell) and label in f.item for f in bad), bad
        assert not targets.uncovered("\n".join(l for l in text.splitlines() if "**missed**" in l), bad)


def test_density_log_that_does_not_parse_is_an_error(tmp_path):
    log = tmp_path / "density.log"
    good = "JLC_NOISE 0 2.5e-12\nJLC_NOISE 1 4.4e-12\n"
    assert jitter.read_densities(good, ["n1", "X"], log) == {"n1": 2.5e-12 ** 2, "X": 4.4e-12 ** 2}
    for text, why in (("JLC_NOISE 0 2.5e-12\n", "no noise density"), ("JLC_NOISE 0 2.5e-12\nJLC_NOISE 1 4.4e-1z\n", ":2:"),
                      ("JLC_NOISE 0 2.5e-12\nJLC_NOISE 0 4.4e-12\n", ":2:"), ("JLC_NOISE 0\nJLC_NOISE 1 1e-12\n", ":1:"),
                      ("JLC_NOISE 0 -1e-12\nJLC_NOISE 1 1e-12\n", ":1:")):
        with pytest.raises(JlcError, match=re.escape(why)):
            jitter.read_densities(text, ["n1", "X"], log)


def test_report_without_its_jitter_tables_cannot_be_read():
    text = targets.MATCHING.read_text()
    cut = text[:text.index("## Period jitter")]
    with pytest.raises(JlcError, match="no table"):
        targets.matching_figures(cut)


@pytest.mark.parametrize("head,column", [(jitter.RIPPLE_HEAD, "ours/kit"), (jitter.NOISE_HEAD, "ours/kit"),
                                         (jitter.DELAY_HEAD, "ours/kit"), (dcd.HEAD, "our DCD there (%)")])
def test_garbled_figure_in_the_report_names_its_line(head, column, tmp_path):
    """One figure of one row garbled (a letter O for a zero): reading the report is an error
    naming the file and that line, never a figure."""
    text = targets.MATCHING.read_text()
    row = targets.table_with(text, *head)[-1]
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("| ") and all(v in l for v in row.values()))
    cells_ = targets.md_cells(lines[k])
    j = list(row).index(column)
    cells_[j] = re.sub(r"\d", "O", cells_[j], count=1) if not cells_[j][0].isdigit() else "O" + cells_[j][1:]
    lines[k] = "| " + " | ".join(cells_) + " |"
    bad = tmp_path / "matching.md"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(JlcError, match=f"line {k + 1}:"):
        targets.read_figures(targets.matching_figures, bad)


@pytest.mark.parametrize("field,value,key", [("dcd", -0.0051, "chain_dcd"), ("dcd", 0.0051, "chain_dcd"),
                                             ("rate", 0.99e9, "chain_rate"), ("dcd_at_rate", 0.0051,
                                                                               "chain_dcd_at_rate")])
def test_one_dcd_row_past_its_limit_is_the_one_listed(field, value, key):
    """Every buffer, load and corner met, then one of them just past one limit: that row's
    figure alone is listed, and that row alone says missed."""
    good = {"dcd": -0.001, "rate": 2e9, "dcd_at_rate": 0.001, "rail_rate": 2.5e9, "step": dcd.STEP,
            "cycles": dcd.WARM}
    kit = {"dcd": -0.05, "rate": 1e9, "dcd_at_rate": 0.05, "rail_rate": 1e9, "step": dcd.STEP, "cycles": dcd.WARM}
    bad_item = (CLKBUFS[-1], "heavy", CORNERS[-1])
    lines = [dcd.row(n, l, c, good | ({field: value} if (n, l, c) == bad_item else {}), kit)
             for n in CLKBUFS for l in dcd.LOADS for c in CORNERS]
    figs = targets.dcd_figures("\n".join(["| " + " | ".join(dcd.HEAD) + " |", "|" + "---|" * len(dcd.HEAD), *lines]))
    bad = targets.unmet(figs)
    assert [(f.key, f.corner) for f in bad] == [(key, CORNERS[-1])], bad
    assert bad[0].item.startswith(cells.get(CLKBUFS[-1]).full_name + " heavy")
    assert sum("**missed**" in l for l in lines) == 1
