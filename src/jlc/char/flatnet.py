"""An extracted cell written flat into a deck, its parallel fingers merged: the same circuit
with fewer device instances, so that each time step evaluates the PSP model fewer times.

Magic extracts every finger as a device of its own: a drive-8 buffer is 26 devices, four
of them distinct.  Fingers in parallel (the same gate, bulk, model, W and L, and the same
two channel nodes, in either order) carry the same current at every instant; one instance
with m = fingers and the fingers' mean drain/source areas and perimeters is the same
circuit, because the model multiplies every current and charge by m and its junctions are
linear in area and perimeter (a source/drain swap leaves the symmetric channel as it is;
measured: a swapped finger and a merged pair give the charges of two fingers to the last
printed digit).  The instance is written flat, not inside a .subckt: in ngspice 45 an `m`
on a device line inside a subcircuit is replaced, not multiplied, by the `m` of the
subcircuit's instance (measured on the kit's sg13_lv_nmos), so `XPRE ... m=4` around an
`m=2` finger would be wrong.  `ng` is no substitute: the kit model then recomputes the
gate charge (13 % apart from two separate fingers, measured).

A copy count (`mult`) multiplies every device's m and every capacitor, as `m=` on the
instance of the subcircuit would.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, paths

# a Magic device line: X<name> d g s b <kit model> w=.. l=.. ad=.. pd=.. as=.. ps=..
DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_\w+) (.*)$")
CAP = re.compile(r"^C(\S+) (\S+) (\S+) (\S+)(?:\s+\$.*)?$")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def si(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SI[m.group(2)]


@dataclass
class Fingers:
    """Parallel fingers of one device: the first's nodes, their count and summed geometry."""
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    count: int = 0
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0


def parse(text: str, source: str = "netlist", merge: bool = True) -> tuple[str, list[str], list[Fingers], list[tuple[str, str, str, float]]]:
    """(subcircuit name, ports, merged devices, capacitors) of one extracted cell; any line
    that is neither a device, a capacitor, a comment nor the .subckt/.ends is an error."""
    name, ports, devs, caps = "", [], {}, []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.lower().startswith(".subckt"):
            if name:
                raise JlcError(source, "more than one .subckt: not a single extracted cell")
            name, *ports = s.split()[1:]
            continue
        if s.lower().startswith(".ends"):
            continue
        m = DEVICE.match(s)
        if m:
            _, d, g, src, b, model, rest = m.groups()
            p = dict(kv.split("=", 1) for kv in rest.split())
            if set(p) != {"w", "l", "ad", "pd", "as", "ps"}:
                raise JlcError(source, f"device parameters {sorted(p)} (w l ad pd as ps expected): {s}")
            ad, as_, pd, ps = (si(p[k]) for k in ("ad", "as", "pd", "ps"))
            if src < d:            # one orientation: the lower node name is the drain
                d, src, ad, as_, pd, ps = src, d, as_, ad, ps, pd
            key = (model, p["w"], p["l"], g, b, d, src) if merge else len(devs)
            f = devs.setdefault(key, Fingers(d, g, src, b, model, si(p["w"]), si(p["l"])))
            f.count += 1
            f.ad, f.as_, f.pd, f.ps = f.ad + ad, f.as_ + as_, f.pd + pd, f.ps + ps
            continue
        m = CAP.match(s)
        if m:
            caps.append((m.group(1), m.group(2), m.group(3), si(m.group(4).rstrip("F"))))
            continue
        raise JlcError(source, f"unparsed line in the extracted netlist: {s}")
    if not name:
        raise JlcError(source, "no .subckt in the extracted netlist")
    return name, ports, list(devs.values()), caps


def instance(netlist: Path, nets: dict[str, str], prefix: str, mult: int = 1, merge: bool = True) -> list[str]:
    """Deck lines of one instance of the extracted cell in `netlist`: ports on `nets`
    (port -> net; every port must be given), internal nodes named <prefix>_<node>, parallel
    fingers merged (unless `merge` is False), `mult` copies in parallel."""
    name, ports, devs, caps = parse(netlist.read_text(), str(netlist), merge)
    if set(nets) != set(ports):
        raise JlcError(name, f"instance {prefix}: ports {sorted(nets)} given, the netlist has {sorted(ports)}")
    node = lambda n: nets.get(n, f"{prefix}_{n}")
    lines = [f"* {name} as {prefix}: {sum(f.count for f in devs)} fingers merged into {len(devs)} "
             f"instances, x{mult}"]
    for k, f in enumerate(devs):
        n = f.count
        lines.append(f"X{prefix}_{k} {node(f.d)} {node(f.g)} {node(f.s)} {node(f.b)} {f.model} "
                     f"w={f.w:.6g} l={f.l:.6g} ad={f.ad / n:.6g} as={f.as_ / n:.6g} "
                     f"pd={f.pd / n:.6g} ps={f.ps / n:.6g} m={n * mult}")
    for cname, a, b, c in caps:
        lines.append(f"C{prefix}_{cname} {node(a)} {node(b)} {c * mult:.6g}")
    return lines


# ---- the kit's cells: their schematics, written flat ---------------------------------

KIT_SPICE = paths.KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def kit_lines(cell: str) -> tuple[list[str], list[str]]:
    """(ports, device lines) of a kit cell's schematic subcircuit, as the kit ships them."""
    lines = KIT_SPICE.read_text().splitlines()
    start = next((k for k, l in enumerate(lines) if l.lower().startswith(f".subckt {cell.lower()} ")), None)
    if start is None:
        raise JlcError(cell, f"not in {KIT_SPICE}")
    ports, body = lines[start].split()[2:], []
    for l in lines[start + 1:]:
        if l.lower().startswith(".ends"):
            return ports, body
        if l.strip() and not l.startswith("*"):
            body.append(l.strip())
    raise JlcError(cell, f"no .ends after its .subckt in {KIT_SPICE}")


KIT_DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) (.*)$")


def kit_instance(cell: str, nets: dict[str, str], prefix: str) -> list[str]:
    """The kit cell's devices as its schematic states them, ports on `nets`, its internal
    nodes named <prefix>_<node> (as flatnet.instance names ours)."""
    ports, body = kit_lines(cell)
    if set(nets) != set(ports):
        raise JlcError(cell, f"instance {prefix}: ports {sorted(nets)} given, the kit states {sorted(ports)}")
    node = lambda n: nets.get(n, f"{prefix}_{n}")
    out = [f"* {cell} (kit schematic) as {prefix}"]
    for l in body:
        m = KIT_DEVICE.match(l)
        if not m:
            raise JlcError(cell, f"kit schematic line is not a MOS device: {l}")
        name, d, g, s, b, model, rest = m.groups()
        out.append(f"X{prefix}_{name} {node(d)} {node(g)} {node(s)} {node(b)} {model} {rest}")
    return out
