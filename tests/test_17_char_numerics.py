"""Level 17, the characterizer's numerics: the flat netlist with merged fingers is the
extracted circuit, the committed Liberty agrees with a fine-step reference that shares no
code with the characterizer (src/jlc/char/finestep.py) at a fixed list of points, and the
cost bench measures every point of its floor deck.  Each gate has a twin just past its limit."""
from pathlib import Path

import pytest

from jlc import JlcError, cells, spec
from jlc.char import benchmark, finestep, flatnet, waveform
from jlc.char import liberty as ch
from jlc.views import liberty as lv

TYP = "typ_1p20V_25C"

EXTRACTED = """* a test cell as Magic writes it
.subckt t A Y VDD VSS
X0 VDD A Y VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.4p ps=2.9u w=1.12u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.12u l=0.13u
X2 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.74u l=0.13u
X3 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.74u l=0.15u
C0 A Y 0.5f
C1 VSS Y 0.25f $ **FLOATING
.ends
"""


# ---------------------------------------------------------------- the flat, merged netlist

def test_parallel_fingers_merge_in_either_orientation(tmp_path):
    p = tmp_path / "t.spice"
    p.write_text(EXTRACTED)
    lines = flatnet.instance(p, {"A": "in", "Y": "out", "VDD": "vd", "VSS": "vs"}, "x", mult=3)
    devs = [ln for ln in lines if ln.startswith("X")]
    # X0 and X1 are one device (drain and source swapped, their areas with them); X2 and X3
    # differ in L and stay apart
    assert len(devs) == 3, devs
    p_dev = next(d for d in devs if "pmos" in d)
    # one orientation (the lower node name, VDD, the drain); the swapped finger's areas swap
    # with its nodes, then the means: ad (0.2 + 0.2) / 2, as (0.4 + 0.2) / 2
    assert p_dev.split()[1:5] == ["vd", "in", "out", "vd"] and p_dev.endswith("m=6")
    assert "ad=2e-13" in p_dev and "as=3e-13" in p_dev and "pd=1.5e-06" in p_dev and "ps=2.2e-06" in p_dev
    assert sorted(d.split()[-1] for d in devs if "nmos" in d) == ["m=3", "m=3"]
    caps = [ln for ln in lines if ln.startswith("C")]
    assert caps == ["Cx_0 in out 1.5e-15", "Cx_1 vs out 7.5e-16"]
    unmerged = [ln for ln in flatnet.instance(p, {"A": "in", "Y": "out", "VDD": "vd", "VSS": "vs"}, "x",
                                              merge=False) if ln.startswith("X")]
    assert len(unmerged) == 4 and all(d.endswith("m=1") for d in unmerged)


def test_internal_nodes_get_the_prefix(tmp_path):
    p = tmp_path / "t.spice"
    p.write_text(EXTRACTED.replace("X3 Y A VSS", "X3 a_1_2# A VSS"))
    lines = flatnet.instance(p, {"A": "in", "Y": "out", "VDD": "vd", "VSS": "vs"}, "dut")
    assert any(" vs in dut_a_1_2# vs sg13_lv_nmos" in ln for ln in lines), lines


@pytest.mark.parametrize("text, message", [
    (EXTRACTED.replace("C0 A Y 0.5f", "R0 A Y 10"), "unparsed line"),
    (EXTRACTED.replace(" ps=1.1u w=0.74u l=0.15u", " w=0.74u l=0.15u"), "device parameters"),
    (EXTRACTED.replace(".subckt t A Y VDD VSS", ""), "no .subckt"),
])
def test_a_netlist_it_cannot_read_is_an_error(tmp_path, text, message):
    p = tmp_path / "t.spice"
    p.write_text(text)
    with pytest.raises(JlcError, match=message):
        flatnet.instance(p, {"A": "in", "Y": "out", "VDD": "vd", "VSS": "vs"}, "x")


def test_every_port_must_be_connected(tmp_path):
    p = tmp_path / "t.spice"
    p.write_text(EXTRACTED)
    with pytest.raises(JlcError, match="ports"):
        flatnet.instance(p, {"A": "in", "Y": "out", "VDD": "vd"}, "x")


# merged and unmerged decks of the same points agree within these (relative, every point): what
# the error control leaves between two netlists of one circuit (measured: 0.18 %, 0.24 %,
# 0.65 %, 0.01 %, 0.11 %; the transition's at its fast-input heavy-load points, where the
# largest step is the slower edge's tenth)
MERGE_TOL = {"in_slew": 0.003, "delay": 0.003, "transition": 0.008, "q_vdd": 0.001, "q_window": 0.003}


def _worst(a: dict, b: dict, key: str) -> float:
    return max(abs(getattr(a[p], key) - getattr(b[p], key)) / abs(getattr(b[p], key)) for p in b)


@pytest.fixture(scope="module")
def clkbuf_points(tmp_path_factory):
    """jlc_clkbuf_4 A->X, input rising, typ, every table point with the same pre-driver
    (2 copies, each point's capacitor from the calibration): the cell merged, unmerged, and
    unmerged with one output-stage NMOS finger 10 % narrower (a copy of the netlist).  The
    same decks but for the netlist, so what differs is the netlist alone."""
    from jlc.flow import ngspice
    cell = cells.get("clkbuf_4")
    arc = ch.arcs(cell)[0]
    work = tmp_path_factory.mktemp("merge")
    curve = waveform.sweep(TYP, True, work / "wf")
    loads = spec.cell_loads(cell.name)
    todo = [(0, i, j, 2 * waveform.load_for(curve, s * 1e-9) - 10e-15)
            for i, s in enumerate(ch.SLEWS) for j in range(len(loads))]
    orig = flatnet.instance
    out = {}
    for kind in ("merged", "unmerged", "damaged"):
        def instance(netlist, nets, prefix, mult=1, merge=True, kind=kind):
            if kind == "damaged" and prefix == "dut":
                text = netlist.read_text().splitlines()
                # the first output-stage NMOS finger (its drain on X, length 0.13 um)
                k = next(i for i, ln in enumerate(text) if ln.startswith("X") and "sg13_lv_nmos" in ln
                         and " X " in ln and "l=0.13u" in ln)
                text[k] = text[k].replace("w=0.78u", "w=0.702u")
                assert "w=0.702u" in text[k], text[k]
                netlist = work / "damaged.pex.spice"
                netlist.write_text("\n".join(text) + "\n")
            return orig(netlist, nets, prefix, mult, merge=kind == "merged")
        flatnet.instance = instance
        try:
            deck = ch._deck(cell, arc.pin, [arc.side], True, TYP, 2, arc.out, loads, todo)
        finally:
            flatnet.instance = orig
        got = ch._parse(ngspice.simulate_text(cell.full_name, deck, work / kind, kind), arc.pin, [], True)
        assert len(got) == len(todo)
        out[kind] = got
    return out


@pytest.mark.parametrize("key", sorted(MERGE_TOL))
def test_merged_fingers_simulate_as_the_extracted_netlist(clkbuf_points, key):
    assert _worst(clkbuf_points["merged"], clkbuf_points["unmerged"], key) <= MERGE_TOL[key]


@pytest.mark.parametrize("key", ["delay", "q_vdd"])
def test_merge_check_sees_one_finger_off(clkbuf_points, key):
    """The twin: one of the output stage's four NMOS fingers 10 % narrower moves the delay
    (measured 0.53 %) and the charge from VDD (0.55 %) past their tolerances."""
    assert _worst(clkbuf_points["damaged"], clkbuf_points["unmerged"], key) > MERGE_TOL[key]


# ---------------------------------------------------------------- against the fine-step reference

TOL = {"delay": 0.015, "transition": 0.02, "energy": 0.02}   # committed Liberty vs the reference
FLOOR = {"delay": 1e-3, "transition": 1e-3, "energy": 1e-4}  # ns, ns, pJ
# A fixed list: points where the pre-driver's size barely matters (mid and large slews), so
# the reference takes the fewest copies that suffice and needs nothing from a characterization
# run; among them the largest move of this characterizer over the one before it (jlc_clkbuf_4
# fast, slew and load index 6: 0.72051 -> 0.69068 ns against a reference of 0.69030 ns).
GATE_JOBS = [("inv_1", TYP, 3, 3), ("clkbuf_4", "fast_1p32V_m40C", 6, 6), ("a21oi_1", TYP, 6, 6)]


@pytest.fixture(scope="module", params=GATE_JOBS, ids=lambda j: f"{j[0]}-{j[1]}-{j[2]}{j[3]}")
def reference(request, tmp_path_factory):
    return request.param, finestep.measure(request.param, same_driver=False, root=tmp_path_factory.mktemp("ref"))


def test_liberty_agrees_with_the_fine_step_reference(reference):
    job, res = reference
    name, corner, i, j = job
    lib = lv.lib_path(corner).read_text()
    got, ref = finestep.liberty_values(lib, name, corner, i, j), finestep.reference_values(res)
    for r in ("rise", "fall"):
        assert abs(res[r]["slew"] / spec.slews()[i] - 1) <= finestep.SLEW_AIM
    bad = [f"{q} {e}: Liberty {got[q, e]:.5f}, reference {v:.5f}"
           for (q, e), v in ref.items() if not finestep.close(got[q, e], v, TOL[q], FLOOR[q])]
    assert not bad, bad


@pytest.mark.parametrize("q", sorted(TOL))
@pytest.mark.parametrize("side", [1, -1])
def test_reference_gate_just_past_its_limit(q, side):
    ref = 0.5
    assert finestep.close(ref * (1 + side * TOL[q] * 0.99), ref, TOL[q], FLOOR[q])
    assert not finestep.close(ref * (1 + side * TOL[q] * 1.01), ref, TOL[q], FLOOR[q])


def test_reference_converges_at_half_its_step(tmp_path):
    """The reference's own numerics: one point at its step and at half of it."""
    cell = cells.get("inv_1")
    arc = ch.arcs(cell)[0]
    s, load = spec.slews()[0], spec.cell_loads("inv_1")[6]
    step = finestep.fixed_step(s * 1e-9, 1e4 * load * 1e-12)
    a = finestep.edge(cell, arc.pin, arc.side, arc.out, True, TYP, s, load, tmp_path / "a", step)
    b = finestep.edge(cell, arc.pin, arc.side, arc.out, True, TYP, s, load, tmp_path / "b", step / 2)
    assert abs(a.delay / b.delay - 1) < 0.001 and abs(a.transition / b.transition - 1) < 0.001


def test_reference_reads_a_missing_waveform_as_an_error(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("")
    with pytest.raises(JlcError, match="empty.txt: no waveform row"):      # naming the file
        finestep._read(p)


# ---------------------------------------------------------------- the cost bench's floor

def test_floor_deck_measures_every_point(tmp_path):
    tables, points = benchmark.floor(cells.get("inv_1"), tmp_path)
    assert tables == 4 and points == 2 * 49


@pytest.mark.parametrize("order", [(1.3, 1.1, 1.2), (1.1, 1.3, 1.2), (1.2, 1.3, 1.1)])
def test_bench_takes_the_median_run(monkeypatch, order):
    """Whatever order the runs come in, the figure is the middle one, never the least or the
    greatest."""
    figures = iter(order)

    def fake_run(log=print):
        v = next(figures)
        return {"ours": {"per_table": v}, "floor": {"per_table": 1.0}, "ratio": v}
    monkeypatch.setattr(benchmark, "run", fake_run)
    res = benchmark.repeated(3, log=lambda m: None)
    assert res["ours"]["per_table"] == 1.2 and [r["ours"] for r in res["runs"]] == list(order)
    with pytest.raises(ValueError):
        benchmark.repeated(0)
