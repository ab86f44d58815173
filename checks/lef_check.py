#!/usr/bin/env python3
"""LEF against GDS (KLayout Python): every MACRO's SIZE equals the cell's prBoundary,
every pin RECT lies on the drawn metal of its LAYER (Metal1 or Metal2; row cells use
Metal1 only, CLASS BLOCK macros both), and the pin's label in the GDS (on that metal's
text layer) lies on its shapes.

Usage: lef_check.py LEF GDS_DIR REPORT     (GDS_DIR holds <macro>.gds)
Last report line 'RESULT: PASS' or 'RESULT: FAIL <n>'; exit 0 on PASS, 1 on FAIL.
"""
import re
import sys
from pathlib import Path

import klayout.db as db

METAL1, TEXT, BOUND = (8, 0), (8, 25), (189, 4)
# LEF layer -> (drawing, text) in the GDS
LAYERS = {"Metal1": (METAL1, TEXT), "Metal2": ((10, 0), (10, 25))}


def um(v: float) -> int:
    return int(round(v * 1000))


def macros(lef: str) -> dict:
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", lef, re.S | re.M):
        name, body = m.group(1), m.group(2)
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        pins = {}
        for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M):
            rects, layer = [], "Metal1"
            for lay, r in re.findall(r"LAYER (\S+) ;|RECT ([-\d.]+ [-\d.]+ [-\d.]+ [-\d.]+) ;", p.group(2)):
                if lay:
                    layer = lay
                else:
                    rects.append((layer, *map(float, r.split())))
            pins[p.group(1)] = rects
        out[name] = (tuple(map(float, size.groups())) if size else None, pins)
    return out


def check(lef_path: str, gds_dir: str) -> list[str]:
    errors = []
    for name, (size, pins) in macros(Path(lef_path).read_text()).items():
        gds = Path(gds_dir) / f"{name}.gds"
        if not gds.exists():
            errors.append(f"{name}: no GDS {gds}")
            continue
        ly = db.Layout()
        ly.read(str(gds))
        top = ly.cell(name)
        metal = {lef: db.Region(top.begin_shapes_rec(ly.layer(*draw))).merged()
                 for lef, (draw, _) in LAYERS.items()}
        bound = db.Region(top.begin_shapes_rec(ly.layer(*BOUND))).bbox()
        if size is None or bound != db.Box(0, 0, um(size[0]), um(size[1])):
            errors.append(f"{name}: SIZE {size} differs from prBoundary {bound}")
        labels = {lef: {} for lef in LAYERS}
        for lef, (_, text) in LAYERS.items():
            it = top.begin_shapes_rec(ly.layer(*text))
            while not it.at_end():
                if it.shape().is_text():
                    labels[lef].setdefault(it.shape().text_string, []).append(
                        it.shape().text_pos.to_p() if hasattr(it.shape().text_pos, "to_p") else it.shape().text_pos)
                it.next()
        for pin, rects in pins.items():
            unknown = sorted({lay for lay, *_ in rects} - set(LAYERS))
            if unknown:
                errors.append(f"{name}: pin {pin} has LEF shapes on layers this check does not know: {unknown}")
            spots = []
            on = [lef for lef in LAYERS if any(lay == lef for lay, *_ in rects)] or ["Metal1"]
            for lef in on:
                mine = [r for lay, *r in rects if lay == lef]
                part = db.Region()
                for x0, y0, x1, y1 in mine:
                    part.insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
                off = part - metal[lef]
                if not off.is_empty():
                    errors.append(f"{name}: pin {pin} has LEF shapes off the drawn {lef} at {off.bbox()}")
                spots += [(p, part) for p in labels[lef].get(pin, [])]
            if not spots:
                errors.append(f"{name}: pin {pin} has no label in the GDS")
            elif not any(part.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count()
                         for p, part in spots):
                errors.append(f"{name}: the GDS label of pin {pin} is not on its LEF shapes")
    return errors


def main(argv) -> int:
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    errors = check(argv[1], argv[2])
    verdict = "RESULT: PASS" if not errors else f"RESULT: FAIL {len(errors)}"
    Path(argv[3]).write_text("".join(e + "\n" for e in errors) + verdict + "\n")
    print(verdict)
    return 0 if not errors else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
