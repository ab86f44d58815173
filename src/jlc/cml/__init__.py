"""CMOS current-mode logic (CML) blocks: schematics written as source, sizing, layout,
benches and the report.  Every signal is a differential pair (X, XN); every tail
mirrors VBN from jlc_cml_bias.


source followers inside the cell, so all pins share one common mode (VDD - swing/2).
"""
from dataclasses import dataclass, field
from pathlib import Path

from .. import JlcError

HERE = Path(__file__).parent


@dataclass(frozen=True)
class CmlCell:
    name: str                       # short name: cml_buf -> jlc_cml_buf
    inputs: tuple[str, ...]         # positive input names; each has its NAME + "N" twin
    outputs: tuple[str, ...]        # positive output names (twin NAME + "N")
    function: dict = field(default_factory=dict)   # output -> Verilog expression
    sequential: str = ""            # "latch" | "dff" | ""
    stacked: bool = False           # two levels of series gating
    kit_cell: str | None = None     # nearest kit cell for the datasheet
    description: str = ""

    @property
    def full_name(self) -> str:
        return f"jlc_{self.name}"

    @property
    def schematic(self) -> Path:
        return HERE / f"{self.name.removeprefix('cml_')}.spice"

    @property
    def ports(self) -> list[str]:
        sig = [p for n in (*self.inputs, *self.outputs) for p in (n, n + "N")]
        return sig + ["VBN", "VDD", "VSS"] if self.name != "cml_bias" else ["IREF", "VBN", "VSS"]


CELLS = {c.name: c for c in (
    CmlCell("cml_bias", (), (), description="Bias: the reference current IREF into a diode NMOS, rppd-filtered to VBN; VBN sets every tail."),
    CmlCell("cml_buf", ("A",), ("Z",), {"Z": "A"}, kit_cell="sg13g2_buf_1",
            description="Differential buffer: one pair, rppd loads, NMOS tail."),
    CmlCell("cml_and2", ("A", "B"), ("Z",), {"Z": "A & B"}, stacked=True, kit_cell="sg13g2_and2_1",
            description="AND2 by two-level series gating (B on the lower level): a MUX2 with its "
                        "second input tied to 0, so both outputs carry the same devices."),
    CmlCell("cml_xor2", ("A", "B"), ("Z",), {"Z": "A ^ B"}, stacked=True, kit_cell="sg13g2_xor2_1",
            description="XOR2 Gilbert cell (B on the lower level)."),
    CmlCell("cml_mux2", ("A0", "A1", "S"), ("Z",), {"Z": "S ? A1 : A0"}, stacked=True, kit_cell="sg13g2_mux2_1",
            description="MUX2: S (lower level) steers the tail to the A1 or A0 pair."),
    CmlCell("cml_latch", ("D", "CK"), ("Q",), {"Q": "D"}, sequential="latch", stacked=True,
            kit_cell="sg13g2_dlhq_1", description="D latch, transparent while CK is high."),
    CmlCell("cml_dff", ("D", "CK"), ("Q",), {"Q": "D"}, sequential="dff", stacked=True,
            kit_cell="sg13g2_dfrbp_1", description="Master-slave D flip-flop, rising edge of CK (two cml_latch)."),
)}
NAMES = list(CELLS)


def get(name: str) -> CmlCell:
    key = name.removeprefix("jlc_")
    if key not in CELLS:
        raise JlcError(name, f"no such CML cell (known: {', '.join(NAMES)})")
    return CELLS[key]


def subckts(text: str) -> dict[str, str]:
    """Subcircuit name -> its text (from .subckt to .ends)."""
    out, cur, name = {}, [], None
    for line in text.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            name, cur = w[1], [line]
        elif name:
            cur.append(line)
            if w and w[0].lower() == ".ends":
                out[name], name = "\n".join(cur), None
    return out


def uses(text: str) -> list[str]:
    """Subcircuits of this library an X card instantiates (hierarchy: dff -> latch)."""
    found = []
    for line in text.splitlines():
        w = line.split()
        if w and w[0][0] in "Xx" and w[-1].startswith("jlc_cml_") and w[-1] not in found:
            found.append(w[-1])
    return found


def schematic_text(cell: CmlCell) -> str:
    """The schematic (written as source) with the library subcircuits it uses ahead of it."""
    own = cell.schematic.read_text()
    parts = [get(u).schematic.read_text() for u in uses(own)]
    return "\n".join(parts + [own])
