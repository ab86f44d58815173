"""Layout of the CML blocks: every block (bias, buf, and2, xor2, mux2,
latch, dff) as Magic rectangles on the block template in rules.py, drawn, checked and
extracted by the same Magic/netgen/KLayout flow as the row cells (flow.py)."""
from .cells import BUILDERS

NAMES = list(BUILDERS)


def build(name: str):
    from ... import JlcError
    key = name.removeprefix("jlc_")
    if key not in BUILDERS:
        raise JlcError(name, f"no CML layout for this cell (drawn: {', '.join(NAMES)})")
    return BUILDERS[key]()
