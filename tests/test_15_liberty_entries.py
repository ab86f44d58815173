"""Level 6, entry by entry: every table point at its index slew, pin capacitance in every
state, internal energy never negative, leakage with the inputs held high, a load axis per
drive (tests/test_13_spec.py) and no cell that STA times optimistically in a chain.  Each
check has a twin just past its limit.  Pin capacitance and leakage come from benches apart
from the characterizer (src/jlc/char/bench.py), the chains from ngspice and OpenSTA
(src/jlc/char/chain.py); the slew, energy and refusal tests run the characterizer's own
checks (src/jlc/char/liberty.py) on made or damaged inputs."""
import re

import pytest

from jlc import JlcError, cells, spec
from jlc.char import bench, chain
from jlc.char import liberty as ch
from jlc.char import waveform
from jlc.views import libparse as lp
from jlc.views.liberty import lib_path

from damage import edit_block

TYP = "typ_1p20V_25C"
CORNERS = list(spec.used("function"))      # typ and slow


# ---------------------------------------------------------------- input slew at its index

def _points(dev: float) -> dict:
    return {(i, 0): ch.Point(s * (1 + dev), 0.0, {}, 0.0) for i, s in enumerate(ch.SLEWS)}


@pytest.mark.parametrize("dev, fails", [(0.021, True), (-0.021, True), (0.019, False), (-0.019, False)])
def test_slew_gate_just_past_its_limit(dev, fails):
    bad = ch.slew_errors("jlc_inv_1 A_Y", [0.001], _points(dev))
    assert bool(bad) == fails, bad
    if fails:
        assert len(bad) == len(ch.SLEWS) and "slew index 0.0186 ns, load 0.001 pF" in bad[0]


def test_characterization_refuses_an_off_index_slew(tmp_path, monkeypatch):
    """A pre-driver calibration 15 % off and no re-tuning round left: the sweep stops,
    naming the cell, the table and the point."""
    cell = cells.get("inv_1")
    arc = ch.arcs(cell)[0]
    curve = [(c, s * 1.15) for c, s in waveform.sweep(TYP, True, tmp_path / "wf")]
    monkeypatch.setattr(ch, "ROUNDS", 1)
    with pytest.raises(JlcError, match=r"jlc_inv_1.*input slew off its index.*slew index 0\.0186 ns"):
        ch.sweep(cell, arc.pin, [arc.side], True, TYP, arc.out, curve, tmp_path / "char", "A_Y_r")
    monkeypatch.setattr(ch, "ROUNDS", 6)
    ok, = ch.sweep(cell, arc.pin, [arc.side], True, TYP, arc.out, curve, tmp_path / "char", "A_Y_r")
    assert not ch.slew_errors("ok", ok.loads, ok.points)


# ---------------------------------------------------------------- pin capacitance, every state

def _ranges(corner: str, name: str) -> dict:
    return lp.cell_data(lib_path(corner).read_text(), f"jlc_{name}")["cap_ranges"]


def cap_outside(rng: tuple[float, float], measured: float, tol: float = 0.05) -> bool:
    """A measured capacitance outside the Liberty's range by more than tol."""
    lo, hi = rng
    return measured < lo * (1 - tol) or measured > hi * (1 + tol)


@pytest.mark.parametrize("measured, outside", [(0.948, True), (0.952, False), (2.102, True), (2.098, False)])
def test_capacitance_range_gate_just_past_its_limit(measured, outside):
    """5 % below the range's min or above its max is outside; just inside is not."""
    assert cap_outside((1.0, 2.0), measured) == outside


PIN_STATES = [(n, p, side) for n in ("mux2i_1", "nand2_1", "a21oi_1", "inv_1", "nor2_1", "xor2tgb_1")
              for p in cells.get(n).inputs
              for side in ch.quiet_states(cells.get(n)) + [(a.pin, a.side) for a in ch.arcs(cells.get(n))]
              if side[0] == p]


@pytest.mark.parametrize("name, pin, side", [(n, p, s[1]) for n, p, s in PIN_STATES],
                         ids=[f"{n}-{p}-{ch.when_of(s[1]) or 'alone'}" for n, p, s in PIN_STATES])
def test_pin_capacitance_in_every_state_is_inside_the_range(name, pin, side, tmp_path):
    cell = cells.get(name)
    rise, fall = _ranges(TYP, name)[pin]
    for in_rise, rng in ((True, rise), (False, fall)):
        c, slew = bench.pin_cap(cell, pin, side, in_rise, TYP, tmp_path)
        print(f"{name} {pin} when {ch.when_of(side) or '-'} {'rise' if in_rise else 'fall'}: "
              f"{c * 1e3:.3f} fF at {slew:.4f} ns; Liberty {rng[0] * 1e3:.3f}..{rng[1] * 1e3:.3f} fF")
        assert not cap_outside(rng, c)


def test_pin_measured_in_one_state_is_caught(tmp_path):
    """mux2i_1 A1 measured with S = 0 only (not selected, no Miller charge): the selected
    state's capacitance falls outside that range."""
    cell = cells.get("mux2i_1")
    idle, _ = bench.pin_cap(cell, "A1", {"A0": 0, "S": 0}, True, TYP, tmp_path)
    chosen, _ = bench.pin_cap(cell, "A1", {"A0": 0, "S": 1}, True, TYP, tmp_path)
    assert chosen > 2 * idle
    assert cap_outside((idle * 0.9, idle), chosen)
    assert not cap_outside(_ranges(TYP, "mux2i_1")["A1"][0], chosen)


def test_capacitance_is_the_largest_of_the_ranges():
    for corner in spec.used("liberty"):
        text = lib_path(corner).read_text()
        for c in cells.all_cells():
            d = lp.cell_data(text, c.full_name)
            for p in c.inputs:
                (rl, rh), (fl, fh) = d["cap_ranges"][p]
                assert rl <= rh and fl <= fh and d["caps"][p] == pytest.approx(max(rh, fh), abs=1e-5), (c.name, p)


# ---------------------------------------------------------------- internal energy

def negative_energies(text: str) -> list[str]:
    """Every internal_power value below zero in a Liberty text."""
    bad = []
    head = re.search(r"^library \([^)]*\)", text, re.M).group(0)
    for name, body in lp.groups(lp.block(text, head)[0], "cell"):
        for pin, pbody in lp.groups(body, "pin"):
            for _, ibody in lp.groups(pbody, "internal_power"):
                for k in ("rise_power", "fall_power"):
                    for _, tb in lp.groups(ibody, k):
                        vals = lp.nums(re.search(r"values\s*\((.*?)\);", tb, re.S).group(1))
                        bad += [f"{name} {pin} {k} {v}" for v in vals if v < 0]
    return bad


@pytest.mark.parametrize("corner", spec.used("liberty"))
def test_no_negative_internal_energy(corner):
    assert not negative_energies(lib_path(corner).read_text())


def test_negative_energy_is_caught():
    def first_rise_power_negative(body: str) -> str:
        m = re.search(r"rise_power \(\w+\) \{.*?values \(\"(\d+\.\d+)", body, re.S)
        return body[:m.start(1)] + "-0.00001" + body[m.end(1):]
    bad = edit_block(lib_path(TYP).read_text(), "cell (jlc_xor2tg_1)", first_rise_power_negative)
    assert negative_energies(bad) == ["jlc_xor2tg_1 X rise_power -1e-05"]
    # the last written digit is 1e-5 pJ: -0.4e-5 is written as 0, -0.6e-5 is refused
    assert ch.energy_errors("t", [[0.0, -0.4e-5]]) == []
    assert ch.energy_errors("t", [[0.0, -0.6e-5]]) == ["t: internal energy -0.000006 pJ at slew index 0, "
                                                       "load index 1 is negative"]


def test_pass_fed_input_counts_its_charge():
    """xor2tg_1 passing A (B = 0): the load's charge comes through A, not VDD: counted, the
    cycle is not negative; without A's charge it would be (the defect this fixes)."""
    rise = ch.Point(0.1, 1e-16, {"A": 30e-15, "B": 0.0}, 0.0)
    fall = ch.Point(0.1, 1e-16, {"A": -30e-15, "B": 0.0}, 0.0)
    with_a = ch.cycle_energy(1.2, 0.0234, rise, fall, "rise", ["A", "B"])
    without = ch.cycle_energy(1.2, 0.0234, rise, fall, "rise", [])
    assert with_a >= 0 > without


# ---------------------------------------------------------------- leakage, inputs held high

def leak_agrees(stated: float, bench_pw: float) -> bool:
    """The Liberty's leakage (pW) within 1 % (or 0.01 pW, its last digit) of the bench's."""
    return abs(stated - bench_pw) <= max(0.01 * abs(bench_pw), 0.01)


@pytest.mark.parametrize("stated, bench_pw, agrees", [(101.1, 100.0, False), (100.9, 100.0, True),
                                                     (98.9, 100.0, False), (99.1, 100.0, True),
                                                     # a small leakage: the 0.01 pW term governs
                                                     (0.509, 0.5, True), (0.511, 0.5, False),
                                                     (0.491, 0.5, True), (0.489, 0.5, False)])
def test_leakage_gate_just_past_its_limit(stated, bench_pw, agrees):
    assert leak_agrees(stated, bench_pw) == agrees


@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "xor2tg_1"])
def test_leakage_counts_inputs_held_high(name, tmp_path):
    cell = cells.get(name)
    lib = lp.block(lib_path(TYP).read_text(), f"cell (jlc_{name})")[0]
    stated = {w: float(v) for w, v in
              re.findall(r'leakage_power \(\) \{\s*when : "([^"]*)";\s*value : ([\d.]+);', lib)}
    assert len(stated) == 2 ** len(cell.inputs)
    gap = False
    for when, value in stated.items():
        state = {p: 0 if f"!{p}" in when.split(" & ") else 1 for p in cell.inputs}
        got = bench.leakage(cell, state, TYP, tmp_path)
        total = got["VDD"] + got["inputs"]
        print(f"{name} {when}: Liberty {value:.2f} pW, bench VDD {got['VDD']:.2f} + inputs {got['inputs']:.2f}")
        assert leak_agrees(value, total)
        gap |= not leak_agrees(value, got["VDD"])      # VDD alone would miss it
    assert gap


# ---------------------------------------------------------------- a chain of TG cells

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("b", [[0] * chain.STAGES, [1] * chain.STAGES], ids=["B0", "B1"])
@pytest.mark.parametrize("name", ["xor2tgb_1", "xor2tg_1"])
def test_tg_chain_is_never_optimistic(name, corner, b, tmp_path):
    """The library's TG XOR, and the bare one too (dont_use, but a netlist written as source may
    still hold it): its pass inputs' capacitance carries the largest load it passes."""
    edges = chain.compare(name, b, corner, lib_path(corner), tmp_path)
    for e in edges:
        print(f"{name} x{chain.STAGES} B={b[0]} {corner} input {e.edge}: transistor level {e.spice:.4f} ns, "
              f"OpenSTA {e.sta:.4f} ns ({e.ratio:.2f}x)")
    assert not chain.optimistic(edges)


def test_chain_gate_just_past_its_limit():
    assert chain.optimistic([chain.Edge("rise", 1.0, 0.999)]) and not chain.optimistic([chain.Edge("rise", 1.0, 1.0)])


def test_tg_chain_timed_with_one_state_pin_caps_is_caught(tmp_path):
    """The bare xor2tg_1 with its A and B capacitance as measured in one state (the gates'
    alone, what the old one-state measurement wrote): OpenSTA says less than the transistors."""
    text = lib_path(TYP).read_text()

    def one_value(one: float):
        def fn(pin: str) -> str:
            pin = re.sub(r"(\b(?:rise_|fall_)?capacitance) : [\d.]+;", rf"\1 : {one:.5f};", pin)
            return re.sub(r"(\w+_capacitance_range) \([^)]*\)", rf"\1 ({one:.5f}, {one:.5f})", pin)
        return fn

    def low_pins(body: str) -> str:
        for p, ((rl, _), (fl, _)) in lp.cell_data(text, "jlc_xor2tg_1")["cap_ranges"].items():
            body = edit_block(body, f"pin ({p})", one_value(min(rl, fl)))
        return body
    damaged = tmp_path / "one_state.lib"
    damaged.write_text(edit_block(text, "cell (jlc_xor2tg_1)", low_pins))
    edges = chain.compare("xor2tg_1", [0] * chain.STAGES, TYP, damaged, tmp_path / "run")
    print("; ".join(f"{e.edge}: {e.spice:.4f} vs STA {e.sta:.4f}" for e in edges))
    assert chain.optimistic(edges)


def test_cells_fed_from_their_inputs_are_dont_use():
    for corner in spec.used("liberty"):
        text = lib_path(corner).read_text()
        for c in cells.all_cells():
            if c.kind != "logic":
                continue
            body = lp.block(text, f"cell ({c.full_name})")[0]
            assert ("dont_use : true;" in body) == bool(c.fed_outputs), (c.name, corner)
    assert cells.get("xor2tg_1").fed_outputs == ["X"] and not cells.get("xor2tgb_1").fed_outputs
    assert not cells.get("mux2i_1").fed_outputs and cells.get("mux2i_1").pass_pins == ["A0", "A1"]


# ---------------------------------------------------------------- least and greatest, both orders

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_pin_capacitance_ranges_keep_least_and_greatest(order):
    """Four unequal measurements per edge, in three orders: the range is (least, greatest)
    and the Liberty's capacitance the greatest over both edges (here the falling edge's)."""
    from jlc.views import liberty as lv
    rise, fall = [1.0e-3, 3.0e-3, 2.0e-3, 1.5e-3], [2.5e-3, 4.0e-3, 0.5e-3, 3.5e-3]
    ranges = ch.cap_ranges({"A": {"rise": [rise[k] for k in order], "fall": [fall[k] for k in order]}})
    assert ranges == {"A": {"rise": [1.0e-3, 3.0e-3], "fall": [0.5e-3, 4.0e-3]}}
    cell = cells.get("inv_1")
    res = {"leakage": {"": 1.0}, "pin_caps": ranges, "input_power": [], "arcs": []}
    text = "\n".join(lv.cell_group(cell, res)[:40])
    assert "capacitance : 0.00400;" in text and "rise_capacitance_range (0.00100, 0.00300);" in text
    assert "fall_capacitance_range (0.00050, 0.00400);" in text and "rise_capacitance : 0.00300;" in text
