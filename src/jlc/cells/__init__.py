"""The cell registry: every cell of the library, by short name."""
from importlib import import_module

from .. import JlcError
from .base import Cell

NAMES = ["inv_1", "tap", "fill_1"]


def get(name: str) -> Cell:
    """The validated cell `name` (with or without the jlc_ prefix)."""
    short = name.removeprefix("jlc_")
    if short not in NAMES:
        raise JlcError(name, f"unknown cell (known: {', '.join(NAMES)})")
    return import_module(f".{short}", __name__).build().validate()


def all_cells() -> list[Cell]:
    return [get(n) for n in NAMES]
