"""A small, tolerant Liberty reader: cell blocks, pin capacitances, leakage and the
delay tables of each timing group, with bilinear lookup.  Reads ours and the kit's."""
import bisect
import re
from functools import cache

from .. import paths
from ..char.liberty import LOADS, SLEWS

KIT_LIB = paths.KIT / "libs.ref/sg13g2_stdcell/lib"


def block(text: str, head: str, start: int = 0) -> tuple[str, int]:
    """The brace-balanced body after the first `head ... {` at or after `start`."""
    m = re.compile(re.escape(head) + r"\s*\{").search(text, start)
    if not m:
        return "", -1
    depth = 0
    for j in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text[m.end():j], j
    return text[m.end():], len(text)


def groups(body: str, kind: str) -> list[tuple[str, str]]:
    """(argument, body) of every top-level `kind (arg) { ... }` in body."""
    out, pos = [], 0
    while True:
        m = re.compile(r"\b" + kind + r"\s*\(([^)]*)\)\s*\{").search(body, pos)
        if not m:
            return out
        inner, end = block(body, m.group(0)[:-1].rstrip(), m.start())
        out.append((m.group(1).strip().strip('"'), inner))
        pos = end + 1


def nums(s: str) -> list[float]:
    return [float(v) for v in re.findall(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?", s)]


def parse_table(body: str, idx1=SLEWS, idx2=LOADS):
    i1 = re.search(r'index_1\s*\("([^"]*)"\)', body)
    i2 = re.search(r'index_2\s*\("([^"]*)"\)', body)
    rows = [nums(r) for r in re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\);", body, re.S).group(1))]
    return (nums(i1.group(1)) if i1 else list(idx1), nums(i2.group(1)) if i2 else list(idx2), rows)


def lookup(tab, slew: float, load: float) -> float:
    """Bilinear interpolation in a (index_1, index_2, values) table."""
    i1, i2, v = tab

    def bracket(ix, x):
        k = min(max(bisect.bisect_left(ix, x) - 1, 0), len(ix) - 2)
        return k, (x - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = bracket(i1, slew)
    b, fb = bracket(i2, load)
    return ((1 - fa) * (1 - fb) * v[a][b] + fa * (1 - fb) * v[a + 1][b]
            + (1 - fa) * fb * v[a][b + 1] + fa * fb * v[a + 1][b + 1])


def lookup1(tab, slew: float) -> float:
    """Linear interpolation in a one-variable (index_1) table, values in one row."""
    i1, _, v = tab
    k = min(max(bisect.bisect_left(i1, slew) - 1, 0), len(i1) - 2)
    f = (slew - i1[k]) / (i1[k + 1] - i1[k])
    return (1 - f) * v[0][k] + f * v[0][k + 1]


def cell_data(text: str, name: str) -> dict | None:
    body, _ = block(text, f"cell ({name})")
    if not body:
        return None
    leak = re.search(r"cell_leakage_power\s*:\s*([-\d.eE+]+)", body)
    area = re.search(r"\barea\s*:\s*([-\d.eE+]+)", body)
    out = {"leakage": float(leak.group(1)) if leak else None, "area": float(area.group(1)) if area else None,
           "caps": {}, "cap_ranges": {}, "arcs": [], "power": [], "input_power": []}
    for pin, pbody in groups(body, "pin"):
        c = re.search(r"\bcapacitance\s*:\s*([-\d.eE+]+)", pbody)
        if re.search(r"direction\s*:\s*\"?input", pbody) and c:
            out["caps"][pin] = float(c.group(1))
            rng = [re.search(rf"\b{e}_capacitance_range\s*\(([^)]*)\)", pbody) for e in ("rise", "fall")]
            if all(rng):
                out["cap_ranges"][pin] = [tuple(nums(r.group(1))) for r in rng]
        for _, tbody in groups(pbody, "timing"):
            rel = re.search(r'related_pin\s*:\s*"?(\w+)"?', tbody).group(1)
            when = re.search(r'\bwhen\s*:\s*"([^"]*)"', tbody)
            tabs = {k: parse_table(tb) for k in ("cell_rise", "cell_fall")
                    for _, tb in groups(tbody, k)}
            out["arcs"].append({"out": pin, "pin": rel, "when": when.group(1) if when else "", **tabs})
        for _, ibody in groups(pbody, "internal_power"):
            rel = re.search(r'related_pin\s*:\s*"?(\w+)"?', ibody)
            when = re.search(r'\bwhen\s*:\s*"([^"]*)"', ibody)
            when = when.group(1) if when else ""
            tabs = {k: parse_table(tb) for k in ("rise_power", "fall_power") for _, tb in groups(ibody, k)}
            if rel and tabs:
                out["power"].append({"out": pin, "pin": rel.group(1), "when": when, **tabs})
            elif tabs:          # an input's own: it toggles and no output moves
                out["input_power"].append({"pin": pin, "when": when, **tabs})
    return out


@cache
def kit_text(corner: str) -> str:
    return (KIT_LIB / f"sg13g2_stdcell_{corner}.lib").read_text()
