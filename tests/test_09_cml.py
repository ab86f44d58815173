"""CML cells, stage 1: schematics written as source, the sizing helpers and the
schematic-level benches, each checker with a damaged twin that must fail."""
import pytest

from jlc import JlcError, paths
from jlc.cml import NAMES, benches, get, schematic_text, size, subckts, uses

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"


def work(name):
    return paths.BUILD / "cml" / "test" / name


@pytest.mark.parametrize("name", NAMES)
def test_schematic_ports_match_the_cell(name):
    cell = get(name)
    subs = subckts(schematic_text(cell))
    head = subs[cell.full_name].splitlines()[0].split()
    assert head[2:] == cell.ports
    for line in subs[cell.full_name].splitlines()[1:-1]:
        w = line.split()
        if w and not w[0].startswith("*"):
            model = [x for x in w if "=" not in x][-1]      # kit device or library subcircuit
            assert model in ("sg13_lv_nmos", "rppd", "jlc_cml_latch"), line


def test_dff_is_two_latches():
    text = get("cml_dff").schematic.read_text()
    assert uses(text) == ["jlc_cml_latch"]
    assert sum(1 for l in text.splitlines() if l.split() and l.split()[-1] == "jlc_cml_latch") == 2


def test_unknown_cell_is_a_clear_error():
    with pytest.raises(JlcError, match="no such CML cell"):
        get("cml_nand3")


def test_sizes_apply_and_read_back():
    s = size.candidate(250.0, 0.45, 4.0, 6.0, 3.0)
    text = size.apply(get("cml_latch").schematic.read_text(), s)
    got = size.read(text)
    assert got["upper"]["w"] == 4.0 and got["hold"]["w"] == 6.0 and got["lower"]["w"] == 3.0
    assert got["load"]["l"] == s["load"]["l"] and got["tail"] == s["tail"]


def committed_sizes():
    import json
    return json.loads(size.SIZES_FILE.read_text())


@pytest.mark.parametrize("name", NAMES)
def test_schematics_carry_the_sizes_json_numbers(name):
    assert size.mismatches(get(name).schematic.read_text(), committed_sizes()) == []


def test_size_mismatch_is_found():
    # damaged: one hold device off by a little
    sizes = committed_sizes()
    text = get("cml_latch").schematic.read_text()
    w = sizes["hold"]["w"]
    bad = text.replace(f"XMH4 Q QN X2 VSS sg13_lv_nmos w={w:g}u", f"XMH4 Q QN X2 VSS sg13_lv_nmos w={w + 0.01:g}u")
    assert bad != text
    assert [m.split()[0] for m in size.mismatches(bad, sizes)] == ["XMH4"]
    # damaged: the tail's finger count
    ng = sizes["tail"]["ng"]
    bad = text.replace(f" ng={ng:g}", f" ng={ng + 1:g}")
    assert bad != text
    assert [m.split()[0] for m in size.mismatches(bad, sizes)] == ["XMT"]


def test_sizes_json_states_whether_targets_are_met():
    # sizes.json and the report's verdict must agree
    met = "**Targets met at schematic level**" in size.REPORT.read_text()
    assert committed_sizes()["meets"] is met


def reported_f_max(corner):
    """The chosen point's max toggle (GHz column) in the report's corner row."""
    row = next(l for l in size.REPORT.read_text().splitlines() if l.startswith(f"| {corner} |"))
    return float(row.split("|")[4]) * 1e9


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_committed_sizing_reaches_its_reported_point(corner):
    # the chosen point the report states: divides at its f_max with the swing floor
    sizes = committed_sizes()
    f = reported_f_max(corner)
    assert f >= (size.TOGGLE_MIN[corner] if sizes["meets"] else 2e9)
    r = benches.toggle("cml_dff", benches.library(), corner, f, 1, work(f"point_div_{corner}"))
    assert r["divides"] and r["swing"] >= size.SWING_MIN, (sizes["_knobs"], r)


def rppd_ohms(l, w, name):
    from jlc.cml.sim import operating_point
    deck = f"VR A 0 1\nXR A 0 0 rppd w={w:g}u l={l:g}u\n"
    return 1 / operating_point("rppd", deck, TYP, ["-i(vr)"], work("rppd"), name, "rppd")["-i(vr)"]


def test_load_length_gives_the_intended_resistance():
    r = 0.66 / 260e-6
    assert rppd_ohms(size.rppd_l(r), size.RL_W, "load") == pytest.approx(r, rel=0.01)
    # damaged: without the two end resistances the load comes out about 140 ohm high
    bare = round(r * (size.RL_W + size.RPPD_DW) / size.RPPD_SHEET, 2)
    assert rppd_ohms(bare, size.RL_W, "bare") > 1.04 * r


def mirrored_ua(sizes, tail_card, name):
    """Current of `tail_card` (drain D held at VBN: the diode's own Vds) biased by jlc_cml_bias."""
    from jlc.cml.sim import operating_point
    bias = subckts(size.sized_library(sizes))["jlc_cml_bias"]
    deck = (f"{bias}\nVDD VDD 0 1.2\nVSS VSS 0 0\nIREF VDD IREF {benches.IREF}\n"
            f"XBIAS IREF VBN VSS jlc_cml_bias\nED DS 0 VBN 0 1\nVM DS D 0\n{tail_card}\n")
    return operating_point("mirror", deck, TYP, ["i(vm)"], work("mirror"), name, "mirror")["i(vm)"] * 1e6


def test_mirror_delivers_the_designed_tail():
    # the tail in the layout's fingers, at the diode's Vds: the designed ratio within 3 %
    s = committed_sizes()
    t = s["tail"]
    designed = t["w"] / s["ref"]["w"] * benches.IREF * 1e6
    card = f"XMT D VBN VSS VSS sg13_lv_nmos w={t['w']:g}u l={t['l']:g}u"
    assert mirrored_ua(s, f"{card} ng={t['ng']:g}", "fingers") == pytest.approx(designed, rel=0.03)
    # damaged: the same tail as one wide finger carries well over the design
    assert mirrored_ua(s, card, "one_finger") > 1.1 * designed


def test_ammeter_in_every_stage_and_missing_tail_fails():
    lib = benches.library()
    for sub in ("jlc_cml_buf", "jlc_cml_latch", "jlc_cml_and2"):
        assert "VAMT T T_AM 0" in subckts(lib)[sub]
    # damaged: a tail node not named T gets no ammeter, and the bench must say so
    bad = benches.library({"cml_buf": get("cml_buf").schematic.read_text().replace(" T ", " TT ")})
    assert "VAMT" not in subckts(bad)["jlc_cml_buf"]
    with pytest.raises(JlcError):
        benches.static(get("cml_buf"), TYP, bad, work("buf_damaged"))


@pytest.mark.parametrize("corner", [TYP, SLOW])
def test_buffer_swing_and_tail(corner):
    s = benches.static(get("cml_buf"), corner, benches.library(), work(f"buf_{corner}"))
    assert s.swing >= size.SWING_MIN, s
    assert 0 < s.tail_per_stage_ua <= size.TAIL_MAX_UA, s


def test_divider_divides_and_damaged_divider_does_not():
    lib = benches.library()
    ok = benches.toggle("cml_dff", lib, TYP, 2e9, 1, work("div"))
    assert ok["divides"] and ok["swing"] > 0.3, ok
    # damaged: the flip-flop's feedback not inverted (D = Q) holds its state
    damaged = lib.replace("XSLAVE M MN CK CKN Q QN", "XSLAVE M MN CK CKN QN Q")
    assert damaged != lib
    bad = benches.toggle("cml_dff", damaged, TYP, 2e9, 1, work("div_damaged"))
    assert not bad["divides"], bad


def test_divides_by_two_needs_one_crossing_per_period():
    good = [k * 1.0 for k in range(10)]
    assert benches.divides_by_two(good, 1.0, 10)
    # damaged: right count but irregular (noise wobble), and twice per period
    assert not benches.divides_by_two([0, 0.3, 2, 2.2, 4, 4.5, 6, 6.1, 8, 9], 1.0, 10)
    assert not benches.divides_by_two([k * 0.5 for k in range(20)], 1.0, 10)


def test_crossings():
    t = [0, 1, 2, 3, 4]
    assert benches.crossings(t, [-1, 1, 1, -1, -1]) == [0.5, 2.5]
    assert benches.crossings(t, [1, 1, 1, 1, 1]) == []


@pytest.mark.parametrize("name", ["cml_buf", "cml_latch"])
def test_headroom_names_the_tightest_device(name):
    h = benches.headroom(get(name), TYP, benches.library(), work(f"headroom_{name}"))
    assert h["device"].startswith("XM") and abs(h["margin"]) < 1.0
    assert h["margin"] == pytest.approx(h["vds"] - h["vdsat"])


@pytest.mark.parametrize("point", size.ALT_POINTS[::3], ids=lambda p: p[0])
def test_alternative_latches_keep_ports_and_kit_devices(point):
    text = size.alt_latch(*point, committed_sizes()["ref"])
    sub = subckts(text)["jlc_cml_latch"]
    assert sub.splitlines()[0].split()[2:] == get("cml_latch").ports
    for line in sub.splitlines()[1:-1]:
        assert [x for x in line.split() if "=" not in x][-1] in ("sg13_lv_nmos", "rppd"), line


def test_every_tail_of_a_stage_is_counted_and_an_unmetered_tail_fails():
    steal = size.alt_latch(*size.ALT_POINTS[0], committed_sizes()["ref"])
    lib = benches.library({"cml_latch": steal})
    latch = get("cml_latch")
    assert benches.tail_stages(latch, lib) == [["i(v.xdut.vamt1)", "i(v.xdut.vamt2)"]]
    s = benches.static(latch, TYP, lib, work("steal_static"))
    k = size.ALT_POINTS[0][1]
    # both tails (track + hold) flow all the time: the stage draws about their sum
    assert s.tail_per_stage_ua > 0.9 * (k["track_ua"] + k["hold_ua"]), s
    # damaged: the hold tail on a node not named T..T9 escapes the ammeters -> an error
    bad = benches.library({"cml_latch": steal.replace(" T2 ", " TH ")})
    assert "VAMT2" not in subckts(bad)["jlc_cml_latch"]
    with pytest.raises(JlcError, match="no ammeter"):
        benches.tail_stages(latch, bad)


def test_stacked_clock_pair_has_no_headroom_and_report_lists_alternatives():
    # the stacked latch's clock pair: Vds = Vgs(clock) - Vgs(pair), below Vdsat
    h = benches.headroom(get("cml_latch"), TYP, benches.library(), work("headroom_stacked"))
    assert h["device"].startswith("XML") and h["margin"] < 0
    text = size.REPORT.read_text()
    for topo in ("stacked", "steal", "sf", "cmr"):
        assert f"| {topo} | " in text


@pytest.mark.parametrize("stretch,ok", [(1.14, True), (0.86, True), (1.16, False), (0.84, False)])
def test_divides_by_two_just_past_its_15_percent(stretch, ok):
    # one interval of a regular divider 14 % long or short still divides; 16 % does not
    t = [float(k) for k in range(10)]
    t = t[:5] + [v + stretch - 1.0 for v in t[5:]]
    assert benches.divides_by_two(t, 1.0, 10) is ok
