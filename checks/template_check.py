#!/usr/bin/env python3
"""Row-template check deck (KLayout Python): what the kit's DRC does not know.

Usage: template_check.py GDS TOP REPORT

Works on a single cell or on an array of cells (every instance of a jlc cell is
checked in place, with its orientation).  Rules, numbers from jlc.template:
  TPL.bound   prBoundary present, height CELL_H, width a whole number of sites
  TPL.rail    VDD/VSS Metal1 rails cover the rail bands across the cell
  TPL.ring    each ring side present where the template puts it, at its width
  TPL.closed  every NMOS device inside a closed p+ ring, every PMOS inside an n+ ring,
              and every ring polygon closed (has a hole)
  TPL.tap     tapped cells: one Cont per site on each ring rail side, under the rail;
              tapless fillers: none
  TPL.implant pSD covers the p+ ring by PSD_TAP_BLOAT, stays off the n+ ring
  TPL.space   ring Activ to device Activ >= RING_DEV_SPACE
  TPL.nwell   NWell edges where the template puts them
  TPL.taprun  no more than FILL_RUN_MAX sites of tapless fillers side by side in a row
Writes one line per violation and a last line 'RESULT: PASS' or 'RESULT: FAIL <n>'.
Exit code 0 on PASS, 1 on FAIL, 2 when it cannot run: a GDS that is missing or does not
read, a TOP that is not in the GDS, a TOP that places no jlc cell.  Then it writes no
report (a report without its RESULT line is no verdict) and says why on stderr, naming
the GDS and the cell.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import klayout.db as db  # noqa: E402

from jlc import template as T  # noqa: E402
from jlc.cells import NAMES  # noqa: E402
from jlc.cells import get as get_cell  # noqa: E402

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
     "pSD": (14, 0), "NWell": (31, 0), "prBoundary": (189, 4)}


def um(v: float) -> int:
    return int(round(v * 1000))


def box(x0, y0, x1, y1) -> db.Region:
    return db.Region(db.Box(um(x0), um(y0), um(x1), um(y1)))


def derived(r: dict) -> dict:
    """Taps and device diffusion from the drawn layers: p+ tap = Activ in pSD outside
    NWell, n+ tap = Activ in NWell outside pSD (gates excluded); the rest is devices."""
    gate = r["Activ"] & r["GatPoly"]
    return dict(r, ptap=(r["Activ"] & r["pSD"]) - r["NWell"] - gate,
                ntap=(r["Activ"] & r["NWell"]) - r["pSD"] - gate,
                ndev=r["Activ"] - r["pSD"] - r["NWell"],
                pdev=r["Activ"] & r["pSD"] & r["NWell"])


class CannotRun(Exception):
    """The deck has nothing to check: exit 2 and no report, never a PASS."""


class Deck:
    def __init__(self, gds: str, top: str):
        self.layout = db.Layout()
        if not Path(gds).is_file():
            raise CannotRun(f"no GDS {gds}")
        try:
            self.layout.read(gds)
        except RuntimeError as e:
            raise CannotRun(f"{gds} does not read: {str(e).splitlines()[0]}")
        self.top = self.layout.cell(top)
        if self.top is None:
            raise CannotRun(f"{gds} has no cell {top}")
        self.gds = gds
        self.errors: list[str] = []
        self.r = {n: self._flat(*ld) for n, ld in L.items()}

    def _flat(self, layer, dt) -> db.Region:
        li = self.layout.find_layer(layer, dt)
        if li is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(li)).merged()

    def fail(self, rule: str, where: str, what: str):
        self.errors.append(f"{rule} {where}: {what}")

    def instances(self):
        """(cell name, transformation into the top) for every jlc cell placed."""
        own = self.top.name.removeprefix("jlc_")
        if own in NAMES:
            return [(own, db.ICplxTrans())]
        out = []
        it = self.top.begin_instances_rec()
        while not it.at_end():
            name = it.inst_cell().name.removeprefix("jlc_")
            if name in NAMES:
                out.append((name, db.ICplxTrans(it.trans()) * db.ICplxTrans(it.inst_trans())))
            it.next()
        if not out:
            raise CannotRun(f"{self.top.name} in {self.gds} places no jlc cell")
        return out

    # -- per instance ---------------------------------------------------------
    def local(self, box: db.Box) -> dict:
        """Layers (and the derived tap layers) of the shapes touching `box` only:
        an array's instances are checked against their neighbourhood, not the whole."""
        r = {}
        for n, ld in L.items():
            li = self.layout.find_layer(*ld)
            r[n] = db.Region(self.top.begin_shapes_rec_touching(li, box)).merged() if li is not None else db.Region()
        return derived(r)

    def check_instance(self, name: str, t: db.ICplxTrans):
        cell = get_cell(name)
        w, where = cell.width, f"{cell.full_name}@{t}"
        place = lambda region: region.transformed(t)
        near = place(box(-1, -1, w + 1, T.CELL_H + 1)).bbox()
        self.layers = self.local(near) if self.instance_count > 1 else self.whole

        bound = db.Region(self.layout.cell(cell.full_name).shapes(
            self.layout.find_layer(*L["prBoundary"]))) if self.layout.find_layer(*L["prBoundary"]) is not None else db.Region()
        if bound.is_empty():
            self.fail("TPL.bound", where, "no prBoundary (189/4)")
        else:
            b = bound.bbox()
            if b != db.Box(0, 0, um(w), um(T.CELL_H)) or b.width() % um(T.SITE_W):
                self.fail("TPL.bound", where, f"prBoundary {b} is not 0,0 {w}x{T.CELL_H} on the site grid")
        h = T.RING_W / 2
        need = {
            "TPL.rail": [(box(0, T.VSS_Y - T.RAIL_W / 2, w, T.VSS_Y + T.RAIL_W / 2), "Metal1", "VSS rail"),
                         (box(0, T.VDD_Y - T.RAIL_W / 2, w, T.VDD_Y + T.RAIL_W / 2), "Metal1", "VDD rail")],
            "TPL.ring": [(box(-h, T.PRING_Y0, w + h, T.PRING_Y1), "ptap", "p+ ring rail side"),
                         (box(-h, T.PRING_MID_Y0, w + h, T.PRING_MID_Y1), "ptap", "p+ ring inner side"),
                         (box(-h, T.PRING_Y0, h, T.PRING_MID_Y1), "ptap", "p+ ring left side"),
                         (box(w - h, T.PRING_Y0, w + h, T.PRING_MID_Y1), "ptap", "p+ ring right side"),
                         (box(-h, T.NRING_Y0, w + h, T.NRING_Y1), "ntap", "n+ ring rail side"),
                         (box(-h, T.NRING_MID_Y0, w + h, T.NRING_MID_Y1), "ntap", "n+ ring inner side"),
                         (box(-h, T.NRING_MID_Y0, h, T.NRING_Y1), "ntap", "n+ ring left side"),
                         (box(w - h, T.NRING_MID_Y0, w + h, T.NRING_Y1), "ntap", "n+ ring right side")],
        }
        for rule, items in need.items():
            for region, layer, what in items:
                missing = place(region) - self.layers[layer]
                if not missing.is_empty():
                    self.fail(rule, where, f"{what} not fully drawn (gap at {missing.bbox()})")

        # NWell edges: the NWell inside the cell's frame is exactly the template's band.
        frame = place(box(-T.NWELL_X_EXT, T.PRING_Y0, w + T.NWELL_X_EXT, T.NWELL_Y1))
        want = place(box(-T.NWELL_X_EXT, T.NWELL_Y0, w + T.NWELL_X_EXT, T.NWELL_Y1))
        got = self.layers["NWell"] & frame
        if not (got ^ want).is_empty():
            self.fail("TPL.nwell", where, f"NWell differs from the band y {T.NWELL_Y0}..{T.NWELL_Y1} "
                                          f"at {(got ^ want).bbox()}")

        # Taps: one Cont per site centre on each rail side, under the rail metal.  Only
        # the cell's own Cont counts: the row across a shared rail has its own taps.
        li = self.layout.find_layer(*L["Cont"])
        master = self.layout.cell(cell.full_name)
        cont = db.Region(master.begin_shapes_rec(li)).transformed(t) if li is not None else db.Region()
        s = T.CONT / 2
        for k in range(cell.sites):
            x = T.site_x(k)
            for y, ring, rail in ((T.VSS_Y, "ptap", "VSS"), (T.VDD_Y, "ntap", "VDD")):
                spot = place(box(x - s, y - s, x + s, y + s))
                has = (spot - cont).is_empty()
                tied = (spot - (cont & self.layers[ring] & self.layers["Metal1"])).is_empty()
                if cell.tapped and not (has and tied):
                    self.fail("TPL.tap", where, f"no ring-to-{rail} tap Cont at site {k} (x {x})")
                if not cell.tapped and has:
                    self.fail("TPL.tap", where, f"tapless cell has a tap Cont at site {k}")

    def check_tap_runs(self, insts):
        """Tap policy: fillers are tapless, so a run of them must end within FILL_RUN_MAX sites."""
        rows: dict[int, list] = {}
        for name, t in insts:
            cell = get_cell(name)
            box = db.Box(0, 0, um(cell.width), um(T.CELL_H)).transformed(t)
            rows.setdefault(box.bottom, []).append((box.left, box.right, cell))
        for y, row in rows.items():
            run, start = 0, None
            for left, right, cell in sorted(row, key=lambda r: r[0]):
                if cell.tapped:
                    run, start = 0, None
                    continue
                run += cell.sites
                start = left if start is None else start
                if run > T.FILL_RUN_MAX:
                    self.fail("TPL.taprun", f"row y={y / 1000}", f"{run} tapless sites from x={start / 1000} "
                                                                    f"(at most {T.FILL_RUN_MAX})")
                    run, start = 0, None

    # -- whole layout ---------------------------------------------------------
    def run(self) -> list[str]:
        r = self.whole = derived(self.r)
        ptap, ntap, ndev, pdev = r["ptap"], r["ntap"], r["ndev"], r["pdev"]
        insts = self.instances()
        self.instance_count = len(insts)
        for name, t in insts:
            self.check_instance(name, t)
        self.check_tap_runs(insts)

        for kind, ring, dev in (("p+", ptap, ndev), ("n+", ntap, pdev)):
            holes = db.Region()
            for poly in ring.each():
                if poly.holes() == 0:
                    self.fail("TPL.closed", f"{kind} ring", f"ring polygon at {poly.bbox()} is not closed")
                for i in range(poly.holes()):
                    holes.insert(db.Polygon(list(poly.each_point_hole(i))))
            outside = dev.not_inside(holes)
            for p in outside.each():
                self.fail("TPL.closed", f"{kind} ring", f"device Activ at {p.bbox()} is not inside a closed ring")
            near = ring.separation_check(dev, um(T.RING_DEV_SPACE))
            for e in near.each():
                self.fail("TPL.space", f"{kind} ring", f"ring to device Activ < {T.RING_DEV_SPACE} at {e.first.bbox()}")

        # Implant: pSD covers the p+ ring with the bloat, and stays off the n+ ring.
        short = ptap.sized(um(T.PSD_TAP_BLOAT)) - r["pSD"]
        for p in short.each():
            self.fail("TPL.implant", "p+ ring", f"pSD does not cover the ring by {T.PSD_TAP_BLOAT} at {p.bbox()}")
        over = ntap.sized(um(T.PSD_TAP_BLOAT)) & r["pSD"]
        for p in over.each():
            self.fail("TPL.implant", "n+ ring", f"pSD within {T.PSD_TAP_BLOAT} of the n+ ring at {p.bbox()}")
        return self.errors


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    gds, top, report = argv[1:]
    try:
        errors = Deck(gds, top).run()
    except CannotRun as e:
        print(f"template_check: cannot run: {e}", file=sys.stderr)
        return 2
    verdict = "RESULT: PASS" if not errors else f"RESULT: FAIL {len(errors)}"
    Path(report).write_text("".join(e + "\n" for e in errors) + verdict + "\n")
    print(verdict)
    return 0 if not errors else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
