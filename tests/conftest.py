"""Draw every cell (Magic) and the abutment array once, before the workers start."""
import os
import sys

import pytest

from jlc import cells, cli, paths
from jlc.layout import array


def pytest_configure(config):
    if hasattr(config, "workerinput"):    # an xdist worker: the controller has drawn
        return
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    if cli.main(["draw"]) != 0:
        pytest.exit("jlc draw failed: see the lines above", returncode=1)
    array.build(cells.all_cells(), paths.BUILD / "array" / f"{array.TOP}.gds")
    sys.stdout.flush()


@pytest.fixture(scope="session")
def verilog():
    return cli.view_paths()["verilog"]


CELL_NAMES = cells.NAMES
LOGIC = [n for n in cells.NAMES if cells.get(n).kind == "logic"]
