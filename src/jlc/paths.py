"""Where things are: the repo, its build folder and the kit."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("JLC_BUILD", ROOT / "build"))
VIEWS = ROOT / "views"
DOCS = ROOT / "docs"
REPORTS = ROOT / "reports"
CHECKS = ROOT / "checks"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
KIT_DRC = KIT / "libs.tech/klayout/tech/drc/run_drc.py"
KIT_LVS = KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"
SPICEINIT = KIT / "libs.tech/ngspice/.spiceinit"
KIT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")


def cell_dir(full_name: str) -> Path:
    """The rebuilt working folder of one cell (Magic files, netlists, logs)."""
    return BUILD / "cells" / full_name


def gds(full_name: str) -> Path:
    return BUILD / "gds" / f"{full_name}.gds"
