"""CML block views: the committed block LEF and Verilog (all seven blocks) equal a
fresh render from the block data; the LEF pins lie on the drawn shapes of the block GDS
(checks/lef_check.py, Metal1 and Metal2) and a moved pin fails; the Verilog compiles and
simulates in Icarus with every model's logic function (latch transparency and hold, dff
edge capture)."""
import re
import shutil
import subprocess
import sys
from dataclasses import asdict

import pytest

from jlc import paths
from jlc.cml import get, views as cv
from jlc.cml.layout import NAMES, flow

from conftest import once_per_session


@pytest.fixture(scope="session")
def signed(testrun_uid):
    """flow.run() once per test session, shared with tests/test_10_cml_layout.py (same name,
    same encode/decode): the block GDS the LEF is checked against."""
    return once_per_session("cml_layout", testrun_uid, lambda: flow.run_all(NAMES),
                            encode=lambda r: {n: asdict(v) for n, v in r.items()},
                            decode=lambda r: {n: flow.Signoff(**v) for n, v in r.items()})


def run_check(lef, tmp_path):
    report = tmp_path / "lef.txt"
    subprocess.run([sys.executable, str(paths.CHECKS / "lef_check.py"), str(lef), str(paths.BUILD / "gds"),
                    str(report)], capture_output=True, text=True)
    return report.read_text()


@pytest.mark.parametrize("kind", ["lef", "verilog"])
def test_committed_views_equal_a_fresh_render(kind):
    assert cv.view_paths()[kind].read_text() == cv.render()[kind], \
        f"{cv.view_paths()[kind].relative_to(paths.ROOT)} is stale: run jlc cml-views"


def test_lef_is_block_lef():
    lef = cv.view_paths()["lef"].read_text()
    assert not re.search(r"^\s*SITE\b", lef, re.M)
    for name in NAMES:
        body = lef[lef.index(f"MACRO jlc_{name}\n"):lef.index(f"END jlc_{name}\n")]
        assert "  CLASS BLOCK ;" in body
        pins = re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M)
        assert [p for p, _ in pins] == get(name).ports
        for pin, text in pins:
            assert set(re.findall(r"LAYER (\S+) ;", text)) <= {"Metal1", "Metal2"}, pin
            use = {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")
            assert f"USE {use} ;" in text, pin


def test_lef_pins_on_drawn_shapes(signed, tmp_path):
    text = run_check(cv.view_paths()["lef"], tmp_path)
    assert text.strip().endswith("RESULT: PASS"), text


def _moved(lef: str, macro: str, pin: str, dx: float, dy: float) -> str:
    i = lef.index(f"MACRO {macro}\n")
    k = lef.index(" RECT ", lef.index(f"  PIN {pin}\n", i)) + 1
    e = lef.index(";", k)
    w = lef[k:e].split()
    w[1], w[3] = f"{float(w[1]) + dx:.3f}", f"{float(w[3]) + dx:.3f}"
    w[2], w[4] = f"{float(w[2]) + dy:.3f}", f"{float(w[4]) + dy:.3f}"
    return lef[:k] + " ".join(w) + " " + lef[e:]


# jlc_cml_buf's A (Metal2) first RECT 0.00 6.29 0.85 6.49 lies on a trunk drawn 0.00..1.00:
# one grid step left, up or down leaves the Metal2, one step right stays on it (a LEF shape
# on its drawn metal is what the check asks: it passes).  Z (Metal1) 4.50 9.33 4.90 9.59 is
# a drawn pad: every direction leaves it.  Unmoved, both pass.
MOVES = [("A", -0.005, 0, "off"), ("A", 0, 0.005, "off"), ("A", 0, -0.005, "off"), ("A", 0.005, 0, "on"),
         ("Z", 0.005, 0, "off"), ("Z", -0.005, 0, "off"), ("Z", 0, 0.005, "off"), ("Z", 0, -0.005, "off"),
         ("A", 0, 0, "on"), ("Z", 0, 0, "on")]


@pytest.mark.parametrize("pin,dx,dy,where", MOVES)
def test_lef_check_catches_a_pin_one_grid_step_off(signed, pin, dx, dy, where, tmp_path):
    lef = cv.view_paths()["lef"].read_text()
    bad = tmp_path / "moved.lef"
    bad.write_text(_moved(lef, "jlc_cml_buf", pin, dx, dy))
    text = run_check(bad, tmp_path)
    if where == "on":
        assert text.strip().endswith("RESULT: PASS"), text
        return
    layer = {"A": "Metal2", "Z": "Metal1"}[pin]
    lines = text.strip().splitlines()
    assert lines[-1] == "RESULT: FAIL 1" \
        and lines[0].startswith(f"jlc_cml_buf: pin {pin} has LEF shapes off the drawn {layer}"), text


def test_lef_check_catches_a_wrong_layer(signed, tmp_path):
    """A Metal2 pin declared on Metal1 is off the drawn Metal1."""
    lef = cv.view_paths()["lef"].read_text()
    i = lef.index("  PIN A\n", lef.index("MACRO jlc_cml_buf\n"))
    k = lef.index("LAYER Metal2 ;", i)
    bad = tmp_path / "bad.lef"
    bad.write_text(lef[:k] + "LAYER Metal1 ;" + lef[k + len("LAYER Metal2 ;"):])
    text = run_check(bad, tmp_path)
    assert "RESULT: FAIL" in text and "jlc_cml_buf: pin A has LEF shapes off the drawn Metal1" in text, text


TB = """`timescale 1ns / 1ps
module tb;
  reg a, an;
  wire z, zn, vbn;
  jlc_cml_buf dut (.A(a), .AN(an), .Z(z), .ZN(zn), .VBN(vbn)`PWR_BUF);
  jlc_cml_bias bias (.IREF(1'b0), .VBN(vbn)`PWR_BIAS);
  initial begin
    a = 0; an = 1; #1 $display("R %b%b %b%b", a, an, z, zn);
    a = 1; an = 0; #1 $display("R %b%b %b%b", a, an, z, zn);
    a = 1; an = 1; #1 $display("R %b%b %b%b", a, an, z, zn);
    a = 0; an = 0; #1 $display("R %b%b %b%b", a, an, z, zn);
    a = 1'bx; an = 0; #1 $display("R %b%b %b%b", a, an, z, zn);
    $finish;
  end
endmodule
"""
WANT = ["01 01", "10 10", "11 xx", "00 xx", "x0 xx"]


@pytest.mark.parametrize("power", [False, True])
def test_verilog_compiles_and_simulates(power, tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "Icarus Verilog (iverilog) is needed"
    tb = tmp_path / "tb.v"
    pwr = ("`define PWR_BUF , .VDD(), .VSS()\n`define PWR_BIAS , .VSS()\n" if power
           else "`define PWR_BUF\n`define PWR_BIAS\n")
    tb.write_text(pwr + TB)
    out = tmp_path / "tb.vvp"
    args = [iverilog, "-g2012", "-o", str(out)] + (["-DUSE_POWER_PINS"] if power else [])
    r = subprocess.run(args + [str(cv.view_paths()["verilog"]), str(tb)], capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stderr
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    got = [l[2:] for l in r.stdout.splitlines() if l.startswith("R ")]
    assert got == WANT, r.stdout


def test_specify_has_one_path_per_arc():
    v = cv.view_paths()["verilog"].read_text()
    body = v[v.index("module jlc_cml_buf"):v.index("endmodule", v.index("module jlc_cml_buf"))]
    paths_ = re.findall(r"\((\w+) => (\w+)\)", body)
    assert sorted(paths_) == sorted((i, o) for i in ("A", "AN") for o in ("Z", "ZN")), paths_


# --- every model's function in Icarus ----------------------------------------------------

def _bits(v: dict, names) -> str:
    return "".join(str(v[n]) for n in names)


def _logic_tb(power: bool) -> tuple[str, dict]:
    """A testbench driving every logic model with flow.sequence()'s vectors (the same the
    extracted check uses), one $display per vector; plus, per combinational model, one
    vector with an invalid input pair (-> X).  Returns the text and the expected lines."""
    from jlc.cml.layout.flow import sequence
    pwr = ", .VDD(), .VSS()" if power else ""
    decl, body, want = [], [], {}
    for name in [n for n in NAMES if n not in ("cml_bias",)]:
        cell = get(name)
        ins, (o,) = cell.inputs, cell.outputs
        t = name.removeprefix("cml_")
        regs = [f"{t}_{i}" for i in ins]
        decl += [f"  reg {', '.join(r + s for r in regs for s in ('', 'n'))};", f"  wire {t}_z, {t}_zn;"]
        conn = ", ".join(f".{i}({r}), .{i}N({r}n)" for i, r in zip(ins, regs))
        decl.append(f"  {cell.full_name} {t}_dut ({conn}, .{o}({t}_z), .{o}N({t}_zn), .VBN(1'b0){pwr});")
        seq = sequence(name)
        for k, (v, q) in enumerate(seq):
            body.append("    " + " ".join(f"{r} = {v[i]}; {r}n = {1 - v[i]};" for i, r in zip(ins, regs))
                        + f' #1 $display("{t} {k} %b%b", {t}_z, {t}_zn);')
            if q is not None:
                want[f"{t} {k}"] = f"{q}{1 - q}"
        if not cell.sequential:
            k = len(seq)
            body.append("    " + " ".join(f"{r} = 1; {r}n = {0 if j else 1};" for j, r in enumerate(regs))
                        + f' #1 $display("{t} {k} %b%b", {t}_z, {t}_zn);')
            want[f"{t} {k}"] = "xx"
    tb = ("`timescale 1ns / 1ps\nmodule tb_logic;\n" + "\n".join(decl) + "\n  initial begin\n"
          + "\n".join(body) + "\n    $finish;\n  end\nendmodule\n")
    return tb, want


@pytest.mark.parametrize("power", [False, True])
def test_verilog_logic_functions(power, tmp_path):
    """and2, xor2, mux2: every combination and an invalid pair; latch: transparent with CK
    high, holding 0 and 1 while D moves with CK low; dff: Q changes at CK's rising edges
    only (D moving while CK is high or low leaves it)."""
    iverilog = shutil.which("iverilog")
    assert iverilog, "Icarus Verilog (iverilog) is needed"
    text, want = _logic_tb(power)
    tb = tmp_path / "tb_logic.v"
    tb.write_text(text)
    out = tmp_path / "tb_logic.vvp"
    args = [iverilog, "-g2012", "-o", str(out)] + (["-DUSE_POWER_PINS"] if power else [])
    r = subprocess.run(args + [str(cv.view_paths()["verilog"]), str(tb)], capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stderr
    r = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True)
    got = {" ".join(l.split()[:2]): l.split()[2] for l in r.stdout.splitlines() if len(l.split()) == 3}
    wrong = {k: (got.get(k), v) for k, v in want.items() if got.get(k) != v}
    assert not wrong, wrong


def test_verilog_has_every_block():
    v = cv.view_paths()["verilog"].read_text()
    assert re.findall(r"^module (\S+)", v, re.M) == [f"jlc_{n}" for n in NAMES]


@pytest.mark.parametrize("name", ["cml_latch", "cml_dff"])
def test_sequential_specify(name):
    """The latch has data-to-output paths and clock-edge paths; the dff only edge paths
    (and setup/hold checks)."""
    v = cv.view_paths()["verilog"].read_text()
    i = v.index(f"module jlc_{name}")
    body = v[i:v.index("endmodule", i)]
    spec = body[body.index("specify"):body.index("endspecify")]
    assert "(posedge CK => (Q +: D))" in spec and "(posedge CK => (QN +: D))" in spec
    assert ("(D => Q)" in spec) == (name == "cml_latch")
    assert ("$setup(D, posedge CK" in spec) == (name == "cml_dff")
