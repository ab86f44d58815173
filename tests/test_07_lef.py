"""Level 7: LEF pins lie on their drawn shapes in the GDS (checks/lef_check.py)."""
import subprocess
import sys

from jlc import cli, paths


def run_check(lef, tmp_path):
    report = tmp_path / "lef.txt"
    subprocess.run([sys.executable, str(paths.CHECKS / "lef_check.py"), str(lef), str(paths.BUILD / "gds"),
                    str(report)], capture_output=True, text=True, timeout=300)
    return report.read_text()


def test_lef_pins_on_drawn_metal(tmp_path):
    text = run_check(cli.view_paths()["lef"], tmp_path)
    assert text.strip().endswith("RESULT: PASS"), text


def test_lef_check_catches_a_moved_pin(tmp_path):
    lef = cli.view_paths()["lef"].read_text()
    i = lef.index("MACRO jlc_inv_1")
    k = lef.index(" RECT ", lef.index("PIN A", i)) + 1
    e = lef.index(";", k)
    w = lef[k:e].split()
    w[1], w[3] = f"{float(w[1]) + 0.5:.3f}", f"{float(w[3]) + 0.5:.3f}"
    bad = tmp_path / "bad.lef"
    bad.write_text(lef[:k] + " ".join(w) + " " + lef[e:])
    text = run_check(bad, tmp_path)
    assert "RESULT: FAIL" in text and "jlc_inv_1: pin A" in text, text
