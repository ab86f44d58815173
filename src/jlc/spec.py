"""The project's spec (src/jlc/spec.toml): corners and their RC pairs, table axes,
thresholds, Liberty limits, the block's constraints.  Everything reads it from here."""
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from . import JlcError

SPEC_FILE = Path(__file__).with_name("spec.toml")


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str             # cornerMOSlv.lib section
    vdd: float
    temperature: float
    res: str             # cornerRES.lib section paired with it
    cap: str             # cornerCAP.lib section


@cache
def load(path: Path = SPEC_FILE) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise JlcError(None, f"cannot read the spec {path}: {e}")


def corners() -> dict[str, Corner]:
    return {n: Corner(n, c["mos"], float(c["vdd"]), float(c["temperature"]), c["res"], c["cap"])
            for n, c in load()["corners"].items()}


def corner(name: str) -> Corner:
    cs = corners()
    if name not in cs:
        raise JlcError(None, f"unknown corner {name!r} (known: {', '.join(cs)})")
    return cs[name]


def used(check: str) -> tuple[str, ...]:
    """The corners one check runs at (function, liberty, block, cml)."""
    return tuple(load()["use"][check])


def slews() -> list[float]:
    return list(load()["table"]["slews"])


def loads(drive: int = 1) -> list[float]:
    """index_2 (pF) of a cell of this drive: the first point as it is, the others x drive."""
    base = list(load()["table"]["loads"])
    return base[:1] + [round(c * drive, 6) for c in base[1:]]


def threshold(name: str) -> float:
    """delay, slew_lower, slew_upper: percent of VDD."""
    return float(load()["thresholds"][name])


def max_transition() -> float:
    return float(load()["liberty"]["max_transition"])


def drive(cell_name: str) -> int:
    """A cell's drive strength: the _N of its name, 1 where it has none (tie cells)."""
    tail = cell_name.rsplit("_", 1)[-1]
    return int(tail) if tail.isdigit() else 1


def cell_loads(cell_name: str) -> list[float]:
    """The load axis of one cell's tables."""
    return loads(drive(cell_name))


def max_capacitance(cell_name: str) -> float:
    """The greatest load of the cell's axis: its tables are never extrapolated."""
    return max(cell_loads(cell_name))


def cml_swing_floor_res() -> str:
    return load()["cml"]["swing_floor_res"]


def block() -> dict:
    return dict(load()["block"])
