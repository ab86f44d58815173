"""The cell registry: every cell of the library, by short name."""
from importlib import import_module

from .. import JlcError
from .base import Cell

# cell name -> (family module, builder): one module per family, every view side by side.
REGISTRY = {
    "inv_1": ("inv", "build_1"), "inv_2": ("inv", "build_2"),
    "inv_4": ("inv", "build_4"), "inv_8": ("inv", "build_8"),
    "clkbuf_2": ("clkbuf", "build_2"), "clkbuf_4": ("clkbuf", "build_4"),
    "clkbuf_8": ("clkbuf", "build_8"), "clkbuf_16": ("clkbuf", "build_16"),
    "nand2_1": ("nand", "build_2"), "nand4_1": ("nand", "build_4"),
    "nor2_1": ("nor2", "build"), "a21oi_1": ("a21oi", "build"),
    "mux2i_1": ("mux2i", "build"), "xor2tg_1": ("xor2tg", "build"),
    "xor2tgb_1": ("xor2tgb", "build"),
    "xor2_1": ("xor2", "build"),
    "tiehi": ("tie", "build_hi"), "tielo": ("tie", "build_lo"),
    "tap": ("tap", "build"),
    "fill_1": ("fill", "build"), "fill_2": ("fill", "build_2"), "fill_4": ("fill", "build_4"),
}
NAMES = list(REGISTRY)


def get(name: str) -> Cell:
    """The validated cell `name` (with or without the jlc_ prefix)."""
    short = name.removeprefix("jlc_")
    if short not in REGISTRY:
        raise JlcError(name, f"unknown cell (known: {', '.join(NAMES)})")
    module, builder = REGISTRY[short]
    return getattr(import_module(f".{module}", __name__), builder)().validate()


def all_cells() -> list[Cell]:
    return [get(n) for n in NAMES]
