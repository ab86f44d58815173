"""Level 14: the same verdicts on any host.

No check passes or fails by wall-clock seconds: no call under src/, checks/ or tests/ carries a
`timeout=` (a scanner, with a twin that shows it finds one).  ngspice runs with its
iteration limits written out, at ngspice's own defaults.  The EDA tools and the kit are
checked before CI runs the tests (jlc.flow.tools): all found with the real PATH, and each
one named, with where it was looked for, when it is taken away.
"""
import ast
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jlc import paths
from jlc.flow import ngspice, tools

SOURCES = sorted([*(paths.ROOT / "src").rglob("*.py"), *paths.CHECKS.rglob("*.py"), *(paths.ROOT / "tests").rglob("*.py")])


def timeouts(text: str, name: str = "<text>") -> list[str]:
    """Every call in Python `text` given a `timeout=` keyword: 'file:line call(...)'."""
    found = []
    for node in ast.walk(ast.parse(text, name)):
        if isinstance(node, ast.Call) and any(k.arg == "timeout" for k in node.keywords):
            found.append(f"{name}:{node.lineno} {ast.unparse(node.func)}(..., timeout=...)")
    return found


def test_no_wall_clock_limits_in_the_sources():
    assert SOURCES, "no sources found to scan"
    found = [f for p in SOURCES for f in timeouts(p.read_text(), str(p.relative_to(paths.ROOT)))]
    assert not found, "wall-clock limits (a verdict that depends on the host's speed):\n" + "\n".join(found)


def test_scanner_finds_a_timeout():
    """Twin: the scanner sees a timeout in a subprocess call, in our run() wrapper and in a
    wait, with the line; a call without one is not reported."""
    sample = ("import subprocess\n"
              "subprocess.run(['ngspice', '-b', 'x.cir'], capture_output=True, timeout=1800)\n"
              "run(cell, cmd, work, log, timeout=None, check=False)\n"
              "p = subprocess.Popen(['magic'])\np.wait(timeout=5)\n"
              "subprocess.run(['netgen'], check=False)\n")
    found = timeouts(sample, "sample.py")
    assert found == ["sample.py:2 subprocess.run(..., timeout=...)", "sample.py:3 run(..., timeout=...)",
                     "sample.py:5 p.wait(..., timeout=...)"]


# --- ngspice: iteration limits by count, at the values ngspice uses anyway ---------------

LIMITS = {"itl1 (DC iterations)": "100", "itl2 (DC transfer curve iterations)": "50",
          "itl4 (transient iterations)": "10"}
DECK = "* limits probe\nV1 a 0 1\nR1 a 0 1k\n.control\nop\noption\nquit\n.endc\n.end\n"


def option_values(text: str) -> dict[str, str]:
    return {k.strip(): v.strip() for k, _, v in (l.partition("=") for l in text.splitlines()) if k.strip() in LIMITS}


def test_ngspice_runs_with_iteration_limits(tmp_path):
    """simulate_text writes the limits after the title; ngspice reports them in force."""
    out = ngspice.simulate_text("probe", DECK, tmp_path, "limits")
    assert (tmp_path / "limits.cir").read_text().splitlines()[:2] == [
        "* limits probe", ".option itl1=100 itl2=50 itl4=10"]
    assert option_values(out) == LIMITS


def test_ngspice_defaults_are_the_written_limits(tmp_path):
    """Twin: the same deck run by plain ngspice, without our line, reports the same values:
    writing them out changes no result (a new ngspice with other defaults fails here)."""
    shutil.copy(paths.SPICEINIT, tmp_path / ".spiceinit")
    (tmp_path / "plain.cir").write_text(DECK)
    env = dict(os.environ, PDK_ROOT=str(paths.PDK_ROOT), PDK=paths.KIT.name)
    p = subprocess.run(["ngspice", "-b", "plain.cir"], cwd=tmp_path, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout + p.stderr
    assert option_values(p.stdout) == LIMITS


# --- the tool check CI runs before the tests ----------------------------------------------

def run_tools(env: dict) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "jlc.flow.tools"], env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


def missing_lines(out: str) -> list[str]:
    return [l for l in out.splitlines() if l.startswith("MISSING")]


def test_tools_all_found():
    p = run_tools(dict(os.environ))
    assert p.returncode == 0 and not missing_lines(p.stdout), p.stdout + p.stderr
    for t in tools.TOOLS:
        assert f"ok       {t}: " in p.stdout


@pytest.mark.parametrize("tool", tools.TOOLS)
def test_tools_names_a_missing_tool(tool, tmp_path):
    """Twin, one past the limit: PATH holds every tool but `tool`; the check fails and
    names exactly that tool and the PATH it searched."""
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    for t in tools.TOOLS:
        if t != tool:
            (bin_ / t).symlink_to(shutil.which(t))
    p = run_tools(dict(os.environ, PATH=str(bin_)))
    assert p.returncode == 1
    assert missing_lines(p.stdout) == [f"MISSING  {tool}: not found on PATH={bin_}"], p.stdout


def test_tools_names_a_missing_kit_script(tmp_path):
    """Twin: a kit with every file the flow reads but run_lvs.py; then no kit at all."""
    kit = tmp_path / "ihp-sg13g2"
    for f, _ in tools.KIT_FILES:
        if f != paths.KIT_LVS:
            dst = kit / f.relative_to(paths.KIT)
            dst.parent.mkdir(parents=True, exist_ok=True)
            dst.symlink_to(f)
    p = run_tools(dict(os.environ, PDK_ROOT=str(tmp_path)))
    assert p.returncode == 1
    assert missing_lines(p.stdout) == [
        f"MISSING  kit LVS (run_lvs.py): no file {kit / paths.KIT_LVS.relative_to(paths.KIT)} (PDK_ROOT={tmp_path})"]
    p = run_tools(dict(os.environ, PDK_ROOT=str(tmp_path / "none")))
    assert missing_lines(p.stdout) == [
        f"MISSING  the kit: no folder {tmp_path / 'none' / 'ihp-sg13g2'} (PDK_ROOT={tmp_path / 'none'})"]


def test_tools_names_a_python_without_klayout(tmp_path):
    """Twin: PYTHON_EXE names no program; then a Python that cannot import klayout (ours,
    started without its site-packages)."""
    p = run_tools(dict(os.environ, PYTHON_EXE=str(tmp_path / "python")))
    assert p.returncode == 1
    assert missing_lines(p.stdout) == [f"MISSING  KLayout's Python: no program {tmp_path / 'python'} (PYTHON_EXE)"]
    bare = tmp_path / "bare-python"
    bare.write_text(f"#!/bin/sh\nexec {sys.executable} -I -S \"$@\"\n")
    bare.chmod(0o755)
    p = run_tools(dict(os.environ, PYTHON_EXE=str(bare)))
    assert p.returncode == 1
    [line] = missing_lines(p.stdout)
    assert line.startswith(f"MISSING  KLayout's Python: {bare} (PYTHON_EXE) cannot import klayout: "), line
