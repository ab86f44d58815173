"""Level 7: LEF pins lie on their drawn shapes in the GDS (checks/lef_check.py)."""
import subprocess
import sys

import pytest

from jlc import cli, paths


def run_check(lef, tmp_path):
    report = tmp_path / "lef.txt"
    subprocess.run([sys.executable, str(paths.CHECKS / "lef_check.py"), str(lef), str(paths.BUILD / "gds"),
                    str(report)], capture_output=True, text=True)
    return report.read_text()


def test_lef_pins_on_drawn_metal(tmp_path):
    text = run_check(cli.view_paths()["lef"], tmp_path)
    assert text.strip().endswith("RESULT: PASS"), text


def moved(lef: str, macro: str, pin: str, dx: float, dy: float) -> str:
    """`lef` with the first RECT of `pin` in `macro` moved by dx, dy."""
    i = lef.index(f"MACRO {macro}\n")
    k = lef.index(" RECT ", lef.index(f"  PIN {pin}\n", i)) + 1
    e = lef.index(";", k)
    w = lef[k:e].split()
    w[1], w[3] = f"{float(w[1]) + dx:.3f}", f"{float(w[3]) + dx:.3f}"
    w[2], w[4] = f"{float(w[2]) + dy:.3f}", f"{float(w[4]) + dy:.3f}"
    return lef[:k] + " ".join(w) + " " + lef[e:]


# jlc_inv_1's pin A is one RECT equal to its drawn Metal1 (0.64 1.35 0.83 3.03): one grid
# step in any direction leaves the metal; unmoved (the same rewrite, by 0) it passes.
@pytest.mark.parametrize("dx,dy", [(0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005), (0, 0)])
def test_lef_check_catches_a_pin_one_grid_step_off(tmp_path, dx, dy):
    bad = tmp_path / "moved.lef"
    bad.write_text(moved(cli.view_paths()["lef"].read_text(), "jlc_inv_1", "A", dx, dy))
    text = run_check(bad, tmp_path)
    if (dx, dy) == (0, 0):
        assert text.strip().endswith("RESULT: PASS"), text
        return
    lines = text.strip().splitlines()
    assert lines[-1] == "RESULT: FAIL 1" and lines[0].startswith("jlc_inv_1: pin A has LEF shapes off the drawn Metal1"), text


def extracted_diff_area(netlist, pin: str) -> float:
    """Source/drain area Magic extracted on `pin` (ad where it is a drain, as where a source)."""
    import re
    total = 0.0
    for line in netlist.read_text().splitlines():
        w = line.split()
        if not w or w[0][0] not in "Xx" or len(w) < 6 or not w[5].startswith("sg13_lv_"):
            continue
        p = {k: float(v) for k, v in re.findall(r"\b(ad|as)=([\d.]+)p", line)}
        total += (p.get("ad", 0.0) if w[1] == pin else 0.0) + (p.get("as", 0.0) if w[3] == pin else 0.0)
    return total


def lef_diff_areas(lef_text: str, cell: str) -> dict[str, float]:
    import re
    body = lef_text[lef_text.index(f"MACRO {cell}\n"):lef_text.index(f"END {cell}\n")]
    return {m.group(1): float(m.group(2)) for m in
            re.finditer(r"PIN (\w+)\n(?:(?!  END).*\n)*?\s+ANTENNADIFFAREA ([\d.]+)", body)}


def diff_area_mismatches(lef_text: str, cell, netlist) -> list[str]:
    lef = lef_diff_areas(lef_text, cell.full_name)
    out = []
    for p in cell.pins:
        if p.use != "signal":
            continue
        got, want = lef.get(p.name, 0.0), extracted_diff_area(netlist, p.name)
        if abs(got - want) > 0.01 * max(want, 1e-3) + 1e-4:
            out.append(f"{cell.full_name} {p.name}: LEF {got} um2, extracted {want:.4f} um2")
    return out


def test_antenna_diff_area_equals_the_extraction():
    from jlc import cells
    from jlc.char.function import pex_netlist
    lef = cli.view_paths()["lef"].read_text()
    bad = [m for c in cells.all_cells() if c.kind == "logic"
           for m in diff_area_mismatches(lef, c, pex_netlist(c))]
    assert not bad, bad
    assert lef_diff_areas(lef, "jlc_inv_1")["Y"] > 0


def test_diff_area_check_catches_a_wrong_value(tmp_path):
    from jlc import cells
    from jlc.char.function import pex_netlist
    c = cells.get("xor2tg_1")
    text = pex_netlist(c).read_text()
    bad = tmp_path / "x.spice"
    bad.write_text(text.replace("ad=", "ad=1", 1))       # one drain area ten-odd times larger
    assert diff_area_mismatches(cli.view_paths()["lef"].read_text(), c, bad)


@pytest.mark.parametrize("scale,caught", [(1.012, True), (0.988, True), (1.008, False), (0.992, False)])
def test_diff_area_check_just_past_its_1_percent(scale, caught):
    # the LEF's ANTENNADIFFAREA must be the extraction's within 1 % (+1e-4 um2 of rounding)
    import re
    from jlc import cells
    from jlc.char.function import pex_netlist
    c = cells.get("inv_8")
    lef = cli.view_paths()["lef"].read_text()
    body = lef[lef.index("MACRO jlc_inv_8\n"):lef.index("END jlc_inv_8\n")]
    m = re.search(r"(PIN Y\n(?:(?!  END).*\n)*?\s+ANTENNADIFFAREA )([\d.]+)", body)
    bad = body[:m.start(2)] + f"{float(m.group(2)) * scale:.6f}" + body[m.end(2):]
    found = diff_area_mismatches(lef.replace(body, bad), c, pex_netlist(c))
    assert bool(found) is caught, (float(m.group(2)), found)
