"""Draw every cell (Magic) and the abutment array once, before the workers start."""
import fcntl
import json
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


def once_per_session(name: str, uid: str, work, encode=lambda r: r, decode=lambda r: r):
    """work() once per test session, shared by the xdist workers through a stamp file
    under a lock (workers each running a flow at once would wipe each other's folders)."""
    from jlc.views.common import write_atomic
    stamp = paths.BUILD / "results" / f"{name}_pytest.json"
    stamp.parent.mkdir(parents=True, exist_ok=True)
    with open(paths.BUILD / "results" / f".{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stamp.exists():
            saved = json.loads(stamp.read_text())
            if saved["uid"] == uid:
                return decode(saved["res"])
        res = work()
        write_atomic(stamp, json.dumps({"uid": uid, "res": encode(res)}))
        return res
