"""Level 2: LVS, Magic+netgen and the kit's KLayout deck, against schematics written as source."""
import re
from pathlib import Path

import pytest

from jlc import JlcError, cells, paths
from jlc.flow import klayout, netgen
from jlc.layout import array
from jlc.views.cdl import cell_cdl, library_cdl, to_cdl

from conftest import CELL_NAMES, LOGIC


def extracted(name):
    return paths.cell_dir(f"jlc_{name}") / f"jlc_{name}.lvs.spice"


@pytest.mark.parametrize("name", LOGIC)
def test_netgen_matches_uniquely(name, tmp_path):
    c = cells.get(name)
    r = netgen.lvs(extracted(name), c.schematic, c.full_name, tmp_path)
    assert r.match, r.verdict


@pytest.mark.parametrize("name", [n for n in CELL_NAMES if n not in LOGIC])
def test_cells_without_devices(name):
    c = cells.get(name)
    r = netgen.lvs_no_devices(extracted(name), c.schematic, c.full_name)
    assert r.match, r.verdict


@pytest.mark.parametrize("name", LOGIC)
def test_kit_lvs_matches(name, tmp_path):
    c = cells.get(name)
    (tmp_path / "c.cdl").write_text(cell_cdl(c))
    r = klayout.lvs(paths.gds(c.full_name), tmp_path / "c.cdl", c.full_name, tmp_path / "lvs")
    assert r.match, r.outcome


def test_kit_lvs_of_the_abutment_array(tmp_path):
    cs = cells.all_cells()
    (tmp_path / "a.cdl").write_text(array.cdl(cs, library_cdl(cs)))
    r = klayout.lvs(paths.BUILD / "array" / f"{array.TOP}.gds", tmp_path / "a.cdl", array.TOP,
                    tmp_path / "lvs", deep=True)
    assert r.match, r.outcome


# --- honest twins: one grid step (0.005 um) or one swapped pin past the limit ---------------
# jlc_inv_1's schematic: XMP Y A VDD VDD ... w=1.12u, XMN Y A VSS VSS ... w=0.74u, l=0.13u.
# Each damage changes one thing; the unchanged schematic must still match.
ONE_STEP = {   # case: (text, damaged text, device, its W L in the layout, W L in the schematic)
    "unchanged": ("", "", None, None, None),
    "nmos_w_wide": ("w=0.74u", "w=0.745u", "MN", (0.74, 0.13), (0.745, 0.13)),   # 0.68 %
    "nmos_w_narrow": ("w=0.74u", "w=0.735u", "MN", (0.74, 0.13), (0.735, 0.13)),
    "pmos_w_wide": ("w=1.12u", "w=1.125u", "MP", (1.12, 0.13), (1.125, 0.13)),    # 0.45 %
    "pmos_l_long": ("w=1.12u l=0.13u", "w=1.12u l=0.135u", "MP", (1.12, 0.13), (1.12, 0.135)),
    "pmos_w_narrow": ("w=1.12u", "w=1.115u", "MP", (1.12, 0.13), (1.115, 0.13)),
    "nmos_l_long": ("w=0.74u l=0.13u", "w=0.74u l=0.135u", "MN", (0.74, 0.13), (0.74, 0.135)),
}
SWAPPED = {
    "gate_drain": ("XMN Y A", "XMN A Y"),                                    # one device's gate and drain
    "pins_a_y": ("XMP Y A", "XMP A Y", "XMN Y A", "XMN A Y"),                # the A and Y pins swapped
}


def inv_schematic(tmp_path, *pairs) -> str:
    text = cells.get("inv_1").schematic.read_text()
    for old, new in zip(pairs[::2], pairs[1::2]):
        assert not old or text.count(old) == 1, old      # the damage hits exactly one place
        text = text.replace(old, new)
    (tmp_path / "inv_1.spice").write_text(text)
    return text


def netgen_inv(tmp_path, *pairs):
    inv_schematic(tmp_path, *pairs)
    r = netgen.lvs(extracted("inv_1"), tmp_path / "inv_1.spice", "jlc_inv_1", tmp_path)
    return r, (tmp_path / "jlc_inv_1.netgen.out").read_text()


def kit_lvs_why(run_dir, top) -> list[str]:
    """What the kit LVS paired wrongly, from its .lvsdb cross-reference: device pairs that
    did not match (W and L of both sides) and nets paired under different names."""
    import klayout.db as db
    lvs = db.LayoutVsSchematic()
    lvs.read(str(run_dir / f"{top}.lvsdb"))
    x = lvs.xref()
    wl = lambda d: d and f"W {d.parameter('W'):g} L {d.parameter('L'):g}"
    out = []
    for cp in x.each_circuit_pair():
        for d in x.each_device_pair(cp):
            if d.status() != db.NetlistCrossReference.Match:
                name = d.second().name if d.second() else "?"
                out.append(f"device {name} {d.status()}: layout {wl(d.first())}, schematic {wl(d.second())}")
        for n in x.each_net_pair(cp):
            if n.first() and n.second() and n.first().name != n.second().name:
                out.append(f"layout net {n.first().name} paired with schematic net {n.second().name}")
    return out


def kit_lvs_inv(tmp_path, *pairs):
    text = inv_schematic(tmp_path, *pairs)
    (tmp_path / "inv_1.cdl").write_text(to_cdl(text, "jlc_inv_1"))
    r = klayout.lvs(paths.gds("jlc_inv_1"), tmp_path / "inv_1.cdl", "jlc_inv_1", tmp_path / "lvs")
    return r, kit_lvs_why(tmp_path / "lvs", "jlc_inv_1")


@pytest.mark.parametrize("case", ONE_STEP)
def test_netgen_catches_one_grid_step(tmp_path, case):
    """Our netgen setup (flow/netgen_setup.tcl) makes W and L exact: the kit's 1 % alone
    passes the W cases (0.45-0.68 %)."""
    old, new, _, lay, sch = ONE_STEP[case]
    r, report = netgen_inv(tmp_path, old, new)
    if case == "unchanged":
        assert r.match, r.verdict
        return
    i = 0 if lay[0] != sch[0] else 1
    line = f"{'wl'[i]} circuit1: {lay[i] * 1e-6:g}   circuit2: {sch[i] * 1e-6:g}"
    assert not r.match and "property errors" in r.verdict and line in report, (r.verdict, line, report)


@pytest.mark.parametrize("case", ONE_STEP)
def test_kit_lvs_catches_one_grid_step(tmp_path, case):
    """The kit deck compares MOS W and L exactly: the one device flagged, with both values."""
    old, new, dev, lay, sch = ONE_STEP[case]
    r, why = kit_lvs_inv(tmp_path, old, new)
    if case == "unchanged":
        assert r.match and not why, (r.outcome, why)
        return
    want = [f"device {dev} MatchWithWarning: layout W {lay[0]:g} L {lay[1]:g}, schematic W {sch[0]:g} L {sch[1]:g}"]
    assert not r.match and why == want, (r.outcome, why)


@pytest.mark.parametrize("case", SWAPPED)
def test_netgen_catches_a_swapped_pin(tmp_path, case):
    r, _ = netgen_inv(tmp_path, *SWAPPED[case])
    want = {"gate_drain": "Netlists do not match", "pins_a_y": "Top level cell failed pin matching"}[case]
    assert not r.match and want in r.verdict, r.verdict


@pytest.mark.parametrize("case", SWAPPED)
def test_kit_lvs_catches_a_swapped_pin(tmp_path, case):
    r, why = kit_lvs_inv(tmp_path, *SWAPPED[case])
    assert not r.match and "layout net A paired with schematic net Y" in why, (r.outcome, why)
    if case == "gate_drain":      # the devices no longer pair up
        assert any(w.startswith("device ") and " Mismatch:" in w for w in why), why


RPPD = ".subckt jlc_r A B VSS\nXR A B VSS rppd w={w} l={l}\n.ends\n"


@pytest.mark.parametrize("w,l,match", [("0.5u", "4.84u", True), ("0.5u", "4.845u", False),
                                       ("0.5u", "4.835u", False), ("0.505u", "4.84u", False)])
def test_netgen_rppd_is_exact(tmp_path, w, l, match):
    """The CML loads (rppd w=0.5u l=4.84u): one grid step in l is 0.1 %, far inside the kit's
    1 %; our setup must see it (a netlist pair: netgen is what is tested here)."""
    (tmp_path / "lay.spice").write_text(RPPD.format(w="0.5u", l="4.84u"))
    (tmp_path / "sch.spice").write_text(RPPD.format(w=w, l=l))
    r = netgen.lvs(tmp_path / "lay.spice", tmp_path / "sch.spice", "jlc_r", tmp_path)
    assert r.match == match, r.verdict
    if not match:
        assert "property errors" in r.verdict, r.verdict


def test_kit_lvs_of_array_catches_wrong_rails(tmp_path):
    cs = cells.all_cells()
    text = array.cdl(cs, library_cdl(cs)).replace("VDD1 VSS jlc_inv_1", "VDD0 VSS jlc_inv_1", 1)
    (tmp_path / "a.cdl").write_text(text)
    r = klayout.lvs(paths.BUILD / "array" / f"{array.TOP}.gds", tmp_path / "a.cdl", array.TOP,
                    tmp_path / "lvs", deep=True)
    assert not r.match, r.outcome


def test_device_free_check_catches_a_device(tmp_path):
    p = tmp_path / "tap.spice"
    p.write_text(".subckt jlc_tap VDD VSS\nXM1 VDD VSS VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert not netgen.lvs_no_devices(extracted("tap"), p, "jlc_tap").match
    p.write_text(".subckt jlc_tap VDD\n.ends\n")
    assert not netgen.lvs_no_devices(extracted("tap"), p, "jlc_tap").match


# --- port order: netgen pairs top-level ports by name, positional instance lines do not ---
PORT_SWAPS = {"nand2_1": ("A", "B"), "tap": ("VDD", "VSS"), "fill_1": ("VDD", "VSS")}


def swap_ports(schematic, top, a, b, out) -> tuple[list[str], list[str]]:
    """A copy of `schematic` with ports `a` and `b` swapped in the .subckt line of `top`
    only (device lines untouched); the port order before and after."""
    lines = schematic.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", top])
    w = lines[k].split()
    before = w[2:]
    i, j = w.index(a), w.index(b)
    w[i], w[j] = w[j], w[i]
    lines[k] = " ".join(w)
    out.write_text("\n".join(lines) + "\n")
    return before, w[2:]


@pytest.mark.parametrize("name", PORT_SWAPS)
def test_swapped_ports_fail_lvs(name, tmp_path):
    """Two ports swapped in the schematic's .subckt line: LVS fails with both orders named.
    The unchanged twins are test_netgen_matches_uniquely[nand2_1] and
    test_cells_without_devices[tap], [fill_1]: the same calls on the schematics as written."""
    c = cells.get(name)
    order, swapped = swap_ports(c.schematic, c.full_name, *PORT_SWAPS[name], tmp_path / f"{name}.spice")
    if c.kind == "logic":
        r = netgen.lvs(extracted(name), tmp_path / f"{name}.spice", c.full_name, tmp_path)
        # netgen's own verdict passes the copy: the order check is what fails it
        assert netgen.read_report(tmp_path / f"{c.full_name}.netgen.out") == (True, netgen.MATCH)
    else:
        r = netgen.lvs_no_devices(extracted(name), tmp_path / f"{name}.spice", c.full_name)
    assert not r.match, r.verdict
    assert f"layout {' '.join(order)}, schematic {' '.join(swapped)}" in r.verdict, r.verdict


@pytest.mark.parametrize("name", CELL_NAMES)
def test_extracted_port_order_is_the_views(name):
    """The reference order (the layout's, as Magic extracts it) is the order the LEF and the
    Verilog write: the pin order every positional netlist of the cell uses."""
    from jlc.views import lef, verilog
    c = cells.get(name)
    ports = netgen.subckt_ports(extracted(name), c.full_name)
    lef_pins = re.findall(r"^  PIN (\S+)$", lef.macro(c), re.M)
    head = verilog.module(c).split("(", 1)[1].split(");", 1)[0]
    verilog_ports = re.findall(r"\w+", re.sub(r"`\w+( \w+)?", "", head))
    assert ports == [p.name for p in c.pins] == lef_pins == verilog_ports, (ports, lef_pins, verilog_ports)


def fake_netgen(monkeypatch, report_text):
    """netgen.run replaced by one that writes `report_text` as the report (None: no report)."""
    def run(cell, cmd, cwd, log, check=True):
        if report_text is not None:
            Path(cmd[-1]).write_text(report_text)
        return ""
    monkeypatch.setattr(netgen, "run", run)


def real_report(tmp_path) -> str:
    r = netgen.lvs(extracted("inv_1"), cells.get("inv_1").schematic, "jlc_inv_1", tmp_path)
    assert r.match, r.verdict
    return (tmp_path / "jlc_inv_1.netgen.out").read_text()


def test_netgen_without_a_report_fails_naming_it(tmp_path, monkeypatch):
    """No report is an error naming the file: netgen itself, given a layout netlist that
    does not exist, exits 0 and writes none; a report removed (a netgen that wrote nothing)."""
    report = tmp_path / "jlc_inv_1.netgen.out"
    inv = cells.get("inv_1").schematic
    with pytest.raises(JlcError, match=re.escape(f"{report} is missing")):
        netgen.lvs(tmp_path / "absent.spice", inv, "jlc_inv_1", tmp_path)
    real_report(tmp_path)
    report.unlink()
    with pytest.raises(JlcError, match=re.escape(f"{report} is missing")):
        netgen.read_report(report, "jlc_inv_1")
    fake_netgen(monkeypatch, None)
    with pytest.raises(JlcError, match=re.escape(f"{report} is missing")):
        netgen.lvs(extracted("inv_1"), inv, "jlc_inv_1", tmp_path)


@pytest.mark.parametrize("how", ["cut_before_final", "final_line_dropped", "other_text"])
def test_netgen_garbled_report_fails_naming_it(tmp_path, monkeypatch, how):
    text = real_report(tmp_path / "real")
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("Final result"))
    bad = {"cut_before_final": "\n".join(lines[:k]),
           "final_line_dropped": "\n".join(lines[:k] + lines[k + 1:]),
           "other_text": "Circuits match uniquely.\n"}[how]
    report = tmp_path / "jlc_inv_1.netgen.out"
    report.write_text(bad)
    want = re.escape(f"no 'Final result' line in the netgen report {report}")
    with pytest.raises(JlcError, match=want):
        netgen.read_report(report, "jlc_inv_1")
    fake_netgen(monkeypatch, bad)
    with pytest.raises(JlcError, match=want):
        netgen.lvs(extracted("inv_1"), cells.get("inv_1").schematic, "jlc_inv_1", tmp_path)


def test_device_free_check_needs_the_subckt(tmp_path):
    """A netlist without the cell's .subckt is an error naming it, even when neither file
    has one (both would otherwise agree on no ports and no devices)."""
    p = tmp_path / "other.spice"
    p.write_text(".subckt jlc_other VDD VSS\n.ends\n")
    with pytest.raises(JlcError, match=re.escape(f"no '.subckt jlc_tap' line in {p}")):
        netgen.lvs_no_devices(p, p, "jlc_tap")
