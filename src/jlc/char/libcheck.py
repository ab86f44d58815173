"""Checks on Liberty text: arc coverage (OpenSTA is silent when an arc is missing) and
a re-simulation of one arc against its table."""
import random
import re

from ..cells.base import Cell
from . import liberty as ch


def cell_block(lib: str, name: str) -> str:
    """The text of `cell (name) { ... }` (braces balanced)."""
    m = re.search(r"cell \(" + re.escape(name) + r"\) \{", lib)
    if not m:
        return ""
    depth, i = 0, m.end() - 1
    for j in range(i, len(lib)):
        depth += {"{": 1, "}": -1}.get(lib[j], 0)
        if depth == 0:
            return lib[i:j + 1]
    return lib[i:]


def timing_groups(block: str) -> list[dict]:
    """(output pin, related pin, when, tables) of every timing group in a cell block."""
    out = []
    for pm in re.finditer(r"pin \((\w+)\) \{", block):
        pin = pm.group(1)
        end = block.find("\n    }\n", pm.end())
        body = block[pm.end():end if end > 0 else len(block)]
        for tm in re.finditer(r"timing \(\) \{(.*?)\n      \}", body, re.S):
            t = tm.group(1)
            rel = re.search(r'related_pin : "(\w+)"', t).group(1)
            when = re.search(r'when : "([^"]*)"', t)
            tables = {k: [[float(v) for v in row.split(",")] for row in re.findall(r'"([-\d., ]+)"', vals)]
                      for k, vals in re.findall(r"(\w+) \(delay_template_7x7\) \{\s*values \((.*?)\);", t, re.S)}
            out.append({"out": pin, "pin": rel, "when": when.group(1) if when else "", "tables": tables})
    return out


def missing_arcs(lib: str, cell: Cell) -> list[str]:
    """Every input -> output arc the function has (per sensitizing state) must have a
    timing group with all four tables."""
    groups = timing_groups(cell_block(lib, cell.full_name))
    miss = []
    want = ch.arcs(cell)
    for a in want:
        several = sum(1 for b in want if b.pin == a.pin and b.out == a.out) > 1
        hit = [g for g in groups if g["out"] == a.out and g["pin"] == a.pin and (not several or g["when"] == a.when)]
        if not hit:
            miss.append(f"{cell.full_name}: no arc {a.pin} -> {a.out}" + (f" when {a.when}" if several else ""))
        elif len(hit[0]["tables"]) != 4 or any(len(t) != 7 or any(len(r) != 7 for r in t)
                                                for t in hit[0]["tables"].values()):
            miss.append(f"{cell.full_name}: arc {a.pin} -> {a.out} lacks a 7x7 table")
    return miss


def resimulate(lib: str, cell: Cell, corner: str, rng: random.Random, tol: float = 0.10):
    """Re-simulate one randomly chosen arc and edge of `cell`; compare all 49 points of
    its delay and transition tables.  Returns (what was chosen, worst deviations)."""
    arc = rng.choice(ch.arcs(cell))
    in_rise = rng.choice((True, False))
    fresh = ch.characterize_arc(cell, arc, in_rise, corner)
    out_rise = in_rise == (arc.sense == "positive_unate")
    key = "rise" if out_rise else "fall"
    several = sum(1 for b in ch.arcs(cell) if b.pin == arc.pin and b.out == arc.out) > 1
    g = next(g for g in timing_groups(cell_block(lib, cell.full_name))
             if g["out"] == arc.out and g["pin"] == arc.pin and (not several or g["when"] == arc.when))
    dev = {}
    for name, new in ((f"cell_{key}", fresh.delay), (f"{key}_transition", fresh.transition)):
        old = g["tables"][name]
        dev[name] = max(abs(o - n) / max(abs(n), 1e-4) for ro, rn in zip(old, new) for o, n in zip(ro, rn))
    chosen = f"{cell.full_name} {arc.pin}->{arc.out} input {'rise' if in_rise else 'fall'} at {corner}"
    return chosen, dev
