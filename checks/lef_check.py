#!/usr/bin/env python3
"""LEF against GDS (KLayout Python): every MACRO's SIZE equals the cell's prBoundary,
every pin RECT lies on the drawn metal of its LAYER (Metal1 or Metal2; row cells use
Metal1 only, CLASS BLOCK macros both), and the pin's label in the GDS (on that metal's
text layer) lies on its shapes.

Usage: lef_check.py LEF GDS_DIR REPORT     (GDS_DIR holds <macro>.gds)
Last report line 'RESULT: PASS' or 'RESULT: FAIL <n>'; exit 0 on PASS, 1 on FAIL.

Which cells are checked.  GDS_DIR is the build's gds folder, shared by the row cells
(jlc.cells) and the CML blocks (jlc.cml.layout), while each library has its own LEF; a
LEF's library is the one its MACRO names are registered in.  Every cell of that library
must have a MACRO in the LEF and a <name>.gds in GDS_DIR, and every MACRO must be a cell
the library registers.  GDS of the other library, or of no registered cell, are not this
LEF's and are left alone.  A LEF in which no MACRO parses fails, and so does a line the
parser below does not know (the file and line are named): what it cannot read it does not
check, so it never passes it.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

import klayout.db as db  # noqa: E402

METAL1, TEXT, BOUND = (8, 0), (8, 25), (189, 4)
# LEF layer -> (drawing, text) in the GDS
LAYERS = {"Metal1": (METAL1, TEXT), "Metal2": ((10, 0), (10, 25))}

NUM = r"-?\d+(?:\.\d+)?"
# The statements the library's LEF writer (jlc.views.lef, jlc.cml.views) puts in each
# context; anything else is a line this check does not read, and an error.
HEADER = re.compile(r'(VERSION \S+|BUSBITCHARS "\S+"|DIVIDERCHAR "\S+") ;')
SITE_BODY = re.compile(rf"(CLASS \w+|SYMMETRY[\w ]*|SIZE {NUM} BY {NUM}) ;")
MACRO_BODY = re.compile(rf"(CLASS \w+(?: \w+)?|ORIGIN {NUM} {NUM}|FOREIGN \S+ {NUM} {NUM}|SYMMETRY[\w ]*|SITE \S+) ;")
SIZE = re.compile(rf"SIZE ({NUM}) BY ({NUM}) ;")
PIN_BODY = re.compile(rf"(DIRECTION \w+|USE \w+|SHAPE \w+|ANTENNAGATEAREA {NUM}"
                      rf"|ANTENNADIFFAREA {NUM}(?: LAYER \S+)?) ;")
LAYER = re.compile(r"LAYER (\S+) ;")
RECT = re.compile(rf"RECT ({NUM}) ({NUM}) ({NUM}) ({NUM}) ;")


def um(v: float) -> int:
    return int(round(v * 1000))


def registered() -> list[set[str]]:
    """The cell names of each library this repository registers (row cells, CML blocks)."""
    from jlc.cells import all_cells
    from jlc.cml.layout import NAMES
    return [{c.full_name for c in all_cells()}, {f"jlc_{n}" for n in NAMES}]


def parse(lef: Path) -> tuple[dict, list[str]]:
    """{macro: (size or None, {pin: [(layer, x0, y0, x1, y1)]})} and the errors: every line
    of the file is read; one the grammar above does not hold is an error naming the file and
    line (and the macro it is in)."""
    out, errors = {}, []
    macro = pin = None          # the MACRO and PIN being read
    block = None                # "SITE name", "PORT", "OBS": a nested block being read
    layer, size, pins = None, None, {}
    lines = lef.read_text(errors="replace").splitlines()
    for n, raw in enumerate(lines, 1):
        line = raw.strip()
        bad = lambda why: errors.append(f"{lef}:{n}: {macro + ': ' if macro else ''}{why}: {raw.strip()!r}")
        if not line or line.startswith("#"):
            continue
        if macro is None:
            if block:                                   # a SITE definition
                if line == f"END {block}":
                    block = None
                elif not SITE_BODY.fullmatch(line):
                    bad(f"line in SITE {block} does not parse")
            elif m := re.fullmatch(r"MACRO (\S+)", line):
                macro, size, pins, layer = m.group(1), None, {}, None
                if macro in out:
                    bad("a second MACRO of this name")
            elif m := re.fullmatch(r"SITE (\S+)", line):
                block = m.group(1)
            elif line == "END LIBRARY" or HEADER.fullmatch(line):
                pass
            else:
                bad("line outside any MACRO does not parse")
            continue
        if pin is None and block is None:               # the MACRO's own statements
            if line == f"END {macro}":
                if size is None:
                    errors.append(f"{lef}:{n}: {macro}: no SIZE in the MACRO")
                out[macro] = (size, pins)
                macro = None
            elif m := SIZE.fullmatch(line):
                size = (float(m.group(1)), float(m.group(2)))
            elif m := re.fullmatch(r"PIN (\S+)", line):
                pin, layer = m.group(1), None
                if pin in pins:
                    bad(f"a second PIN {pin}")
                pins[pin] = []
            elif line == "OBS":
                block, layer = "OBS", None
            elif not MACRO_BODY.fullmatch(line):
                bad("line in the MACRO does not parse")
            continue
        if block in ("PORT", "OBS"):                    # geometry: LAYER then RECTs
            if line == "END":
                block = None
            elif m := LAYER.fullmatch(line):
                layer = m.group(1)
            elif (m := RECT.fullmatch(line)) and layer:
                if block == "PORT":
                    pins[pin].append((layer, *map(float, m.groups())))
            else:
                bad(f"line in {'PIN ' + pin + ' PORT' if block == 'PORT' else 'OBS'} does not parse")
            continue
        if line == f"END {pin}":                        # the PIN's own statements
            if not pins[pin]:
                errors.append(f"{lef}:{n}: {macro}: PIN {pin} has no RECT")
            pin = None
        elif line == "PORT":
            block, layer = "PORT", None
        elif not PIN_BODY.fullmatch(line):
            bad(f"line in PIN {pin} does not parse")
    if macro is not None:
        errors.append(f"{lef}:{len(lines)}: {macro}: the file ends inside the MACRO (no END {macro})")
    elif block is not None:
        errors.append(f"{lef}:{len(lines)}: the file ends inside SITE {block}")
    return out, errors


def check(lef_path: str, gds_dir: str) -> list[str]:
    lef, gds_dir = Path(lef_path), Path(gds_dir)
    if not lef.is_file():
        return [f"{lef}: no such LEF"]
    if not gds_dir.is_dir():
        return [f"{gds_dir}: no such GDS folder"]
    found, errors = parse(lef)
    if not found:
        return errors + [f"{lef}: no MACRO parsed"]
    libraries = [lib for lib in registered() if lib & set(found)]
    expected = set().union(*libraries)
    for name in sorted(set(found) - expected):
        errors.append(f"{name}: MACRO in {lef} is no cell the library registers")
    for name in sorted(expected - set(found)):
        gds = gds_dir / f"{name}.gds"
        errors.append(f"{name}: no MACRO in {lef}" + (f" for {gds}" if gds.exists() else ""))
    for name, (size, pins) in found.items():
        errors += check_macro(name, size, pins, gds_dir / f"{name}.gds")
    return errors


def check_macro(name: str, size, pins: dict, gds: Path) -> list[str]:
    errors = []
    if not gds.exists():
        return [f"{name}: no GDS {gds}"]
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        return [f"{name}: {gds} does not read: {str(e).splitlines()[0]}"]
    top = ly.cell(name)
    if top is None:
        return [f"{name}: {gds} has no cell {name}"]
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
