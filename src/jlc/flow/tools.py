"""Are the EDA tools and the kit where the flow looks for them?  `python -m jlc.flow.tools`

None of them is a Python package, and most are not Debian packages either (built into
/usr/local/bin and /opt): nothing installs them, so CI (.ci/run) checks them before the
tests and names what is missing and where it was looked for.  Exit 0 when all are there,
1 otherwise.  Standard library only: it runs before the venv exists (PYTHONPATH=src).
"""
import os
import shutil
import subprocess
import sys

from .. import paths

# the programs the flow and the tests start by name (looked up on PATH)
TOOLS = ("magic", "netgen", "ngspice", "iverilog", "vvp", "sta", "openroad")
# how each says its version (printed for the record; a tool that does not answer is not an error)
VERSION = {"magic": ["--version"], "netgen": ["-batch", "quit"], "ngspice": ["--version"],
           "iverilog": ["-V"], "vvp": ["-V"], "sta": ["-version"], "openroad": ["-version"]}
# the kit's files the flow reads, and what reads them
KIT_FILES = ((paths.KIT_DRC, "kit DRC (run_drc.py)"), (paths.KIT_LVS, "kit LVS (run_lvs.py)"),
             (paths.MAGICRC, "Magic tech (magicrc)"), (paths.SPICEINIT, "ngspice models (.spiceinit)"),
             (paths.KIT / "libs.tech/netgen/ihp-sg13g2_setup.tcl", "netgen setup (flow/netgen_setup.tcl sources it)"))


def version(exe: str, tool: str) -> str:
    """The first non-empty line a tool prints for its version ("?" if none)."""
    p = subprocess.run([exe, *VERSION[tool]], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, stdin=subprocess.DEVNULL, check=False)
    lines = [l.strip(" *") for l in p.stdout.splitlines() if l.strip(" *")]
    return lines[0] if lines else "?"


def check() -> tuple[list[str], list[str]]:
    """(found, missing): one line each, saying where it was found or looked for."""
    found, missing = [], []
    path = os.environ.get("PATH", "")
    for t in TOOLS:
        exe = shutil.which(t, path=path)
        if exe is None:
            missing.append(f"{t}: not found on PATH={path}")
        else:
            found.append(f"{t}: {exe} ({version(exe, t)})")
    if not paths.KIT.is_dir():
        missing.append(f"the kit: no folder {paths.KIT} (PDK_ROOT={paths.PDK_ROOT})")
    else:
        for f, what in KIT_FILES:
            if f.is_file():
                found.append(f"{what}: {f}")
            else:
                missing.append(f"{what}: no file {f} (PDK_ROOT={paths.PDK_ROOT})")
    # the kit's KLayout scripts run with their own Python, which must import klayout
    py, how = paths.KIT_PYTHON, "PYTHON_EXE" if "PYTHON_EXE" in os.environ else "default, PYTHON_EXE unset"
    exe = shutil.which(py, path=path) if os.sep not in py else (py if os.access(py, os.X_OK) else None)
    if exe is None:
        missing.append(f"KLayout's Python: no program {py} ({how})")
    else:
        p = subprocess.run([exe, "-c", "import klayout.db as db; print(db.__version__)"], stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL, check=False)
        if p.returncode:
            last = (p.stdout.strip().splitlines() or ["no output"])[-1]
            missing.append(f"KLayout's Python: {exe} ({how}) cannot import klayout: {last}")
        else:
            found.append(f"KLayout's Python: {exe} (klayout {p.stdout.strip()})")
    return found, missing


def main() -> int:
    found, missing = check()
    for line in found:
        print(f"ok       {line}")
    for line in missing:
        print(f"MISSING  {line}")
    if missing:
        print(f"jlc tools: {len(missing)} missing: " + ", ".join(m.split(":")[0] for m in missing))
        return 1
    print(f"jlc tools: all {len(found)} found")
    return 0


if __name__ == "__main__":
    sys.exit(main())
