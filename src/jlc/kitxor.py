"""No cell of ours equals a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 between each
of our cells (the row cells and the CML blocks, their GDS as drawn now) and every cell of the
kit's sg13g2_stdcell GDS, read from the kit at run time (nothing of it is copied into the
repository or the library).

Each pair is compared in the four orientations a row cell takes (R0, MX, MY, R180) of the kit
cell, at two placements each: the two boundaries' lower-left corners together, and the two
cells' drawn layers' lower-left corners together (the one placement at which two equal
layouts coincide, whatever their boundaries).  The XOR area is the sum over the three layers
of the area in one and not the other; a pair is equal when it is zero.  The report lists per
cell of ours the kit cell and placement of least XOR area over both cells' areas (a share: 0
equal, 1 nothing in common; the absolute area would always name the smallest kit cell).
"""
from dataclasses import dataclass
from pathlib import Path

from . import JlcError, cells, paths

KIT_GDS = paths.KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}
BOUNDARY = (189, 4)
REPORT = paths.REPORTS / "kit_xor.md"


@dataclass
class Match:
    cell: str
    kit_cell: str
    orientation: str
    placement: str            # "boundaries" | "drawn layers"
    area: float               # um2: XOR area, the three layers summed
    own_area: float           # um2: the three layers of our cell
    kit_area: float           # um2: the three layers of the kit cell

    @property
    def share(self) -> float:
        """The XOR area over both cells' areas: 0 equal, 1 nothing in common."""
        return self.area / (self.own_area + self.kit_area) if self.own_area + self.kit_area else 0.0

    @property
    def equal(self) -> bool:
        return self.area == 0.0


def _read(path: Path):
    """The GDS at `path` as a KLayout layout (its database unit the 1 nm the areas assume)."""
    import klayout.db as db
    if not path.is_file():
        raise JlcError(None, f"no GDS at {path}")
    ly = db.Layout()
    ly.read(str(path))
    if abs(ly.dbu - 0.001) > 1e-12:
        raise JlcError(None, f"{path}: database unit {ly.dbu} um, 0.001 expected")
    return ly


def _layers(ly, name: str, path: Path):
    """({layer: merged Region}, boundary Box) of cell `name` of the layout read from `path`."""
    import klayout.db as db
    cell = ly.cell(name)
    if cell is None:
        raise JlcError(name, f"no cell {name} in {path}")
    out = {}
    for k, (l, d) in LAYERS.items():
        li = ly.find_layer(l, d)
        out[k] = (db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()).merged()
    bi = ly.find_layer(*BOUNDARY)
    bound = db.Region(cell.begin_shapes_rec(bi)).bbox() if bi is not None else db.Box()
    if bound.empty():
        bound = cell.bbox()
    return out, bound


def _kit_names(ly) -> list[str]:
    return sorted(c.name for c in ly.each_cell() if c.name.startswith("sg13g2_"))


def kit_cells() -> list[str]:
    return _kit_names(_read(KIT_GDS))


ORIENTATIONS = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


def xor_area(ours: dict, kit: dict, kit_bound, own_bound, orientation: str) -> list[tuple[str, float]]:
    """[(placement, XOR area um2)] of the kit cell's layers in `orientation` against ours."""
    import klayout.db as db
    rot, mirror = ORIENTATIONS[orientation]
    t = db.Trans(rot, mirror, 0, 0)
    moved = {k: r.transformed(t) for k, r in kit.items()}
    kb = kit_bound.transformed(t)
    def drawn(layers: dict):
        box = db.Box()
        for r in layers.values():
            box += r.bbox()
        return box
    out = []
    for placement, (a, b) in (("boundaries", (own_bound.p1, kb.p1)),
                              ("drawn layers", (drawn(ours).p1, drawn(moved).p1))):
        shift = db.Trans(a.x - b.x, a.y - b.y)
        area = sum((ours[k] ^ moved[k].transformed(shift)).area() for k in LAYERS)
        out.append((placement, area * 1e-6))
    return out


def nearest(name: str, path: Path, kit: dict) -> Match:
    """The kit cell and placement of least XOR share for our cell `name` (GDS at `path`)."""
    ours, bound = _layers(_read(path), name, path)
    own = sum(r.area() for r in ours.values()) * 1e-6
    best = None
    for kname, (layers, kb) in kit.items():
        theirs = sum(r.area() for r in layers.values()) * 1e-6
        for o in ORIENTATIONS:
            for placement, area in xor_area(ours, layers, kb, bound, o):
                m = Match(name, kname, o, placement, area, own, theirs)
                if best is None or m.share < best.share:
                    best = m
    return best


def kit_layers() -> dict:
    """{kit cell: its layers and boundary}, the kit's GDS read once."""
    ly = _read(KIT_GDS)
    return {k: _layers(ly, k, KIT_GDS) for k in _kit_names(ly)}


def our_cells() -> list[tuple[str, Path]]:
    from .cml.layout import NAMES as CML
    return [(c.full_name, paths.gds(c.full_name)) for c in cells.all_cells()] + \
           [(f"jlc_{n}", paths.gds(f"jlc_{n}")) for n in CML]


def check(pairs: list[tuple[str, Path]] | None = None) -> list[Match]:
    """nearest() for each (name, GDS) of `pairs` (default: every cell of ours)."""
    kit = kit_layers()
    return [nearest(n, p, kit) for n, p in (pairs or our_cells())]


def render(matches: list[Match], command: str, commit: str) -> str:
    lines = ["# No cell of ours equals a kit cell (generated by `jlc faults`)", "",
             f"Made by `{command}` at commit {commit} (source: `src/jlc/kitxor.py`). A KLayout XOR of Activ, "
             "GatPoly and Metal1 between each of our cells (the GDS as drawn now) and every cell of the kit's "
             f"sg13g2_stdcell GDS ({len(kit_cells())} cells, read at run time), the kit cell in each of R0, MX, "
             "MY and R180, placed with the two boundaries' lower-left corners together and with the two cells' "
             "drawn layers' lower-left corners together (where two equal layouts coincide). XOR area: the area "
             "in one and not the other, the three layers summed; zero would be a cell equal to a kit cell. "
             "Nearest: the least XOR area over both cells' areas (0 equal, 1 nothing in common).", "",
             "| cell | nearest kit cell | orientation | placement | XOR area (um2) | our / kit layers' area (um2) "
             "| XOR / both | equal |", "|---|---|---|---|---|---|---|---|"]
    lines += [f"| {m.cell} | {m.kit_cell} | {m.orientation} | {m.placement} | {m.area:.3f} | "
              f"{m.own_area:.3f} / {m.kit_area:.3f} | {m.share:.3f} | {'**EQUAL**' if m.equal else 'no'} |"
              for m in matches]
    return "\n".join(lines) + "\n"
