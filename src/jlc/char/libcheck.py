"""Checks on Liberty text: OpenSTA reads it clean, every arc is there (OpenSTA is silent
when an arc is missing), an arc re-simulated agrees with its tables, and a committed text
against a fresh one (what differs, where).

The re-simulation is split in three: the choice of the arc (`choose_arc`, from a seed the
commit gives, `run_seed`), its simulation into a run folder the caller owns
(`resimulate_arc`: nothing under build/cells is touched, so a `jlc char` running at the same
time cannot collide with it) and the pure comparison (`compare_tables`, `over_limit`).
"""
import difflib
import hashlib
import os
import random
import re
import subprocess
from pathlib import Path

from .. import paths
from ..cells.base import Cell
from . import liberty as ch
from . import waveform

LIMIT = 0.10            # the re-simulation gate: worst relative deviation of any table point
FLOOR = 1e-4            # ns: the denominator's floor, |old - new| / max(|new|, FLOOR)
TEMPLATE = "delay_template_7x7"


# ---------------------------------------------------------------- reading Liberty text

def cell_span(lib: str, name: str) -> tuple[int, int] | None:
    """(start, end) of `cell (name) { ... }` in lib: from its opening brace to the closing
    one (balanced), None where the cell is not there."""
    m = re.search(r"cell \(" + re.escape(name) + r"\) \{", lib)
    if not m:
        return None
    depth, i = 0, m.end() - 1
    for j in range(i, len(lib)):
        depth += {"{": 1, "}": -1}.get(lib[j], 0)
        if depth == 0:
            return i, j + 1
    return i, len(lib)


def cell_block(lib: str, name: str) -> str:
    """The text of `cell (name) { ... }` (braces balanced), "" where it is not there."""
    span = cell_span(lib, name)
    return lib[span[0]:span[1]] if span else ""


def timing_groups(block: str) -> list[dict]:
    """Every timing group in a cell block: output pin, related pin, when, its tables
    ({name: rows}) and its span (start, end) in the block."""
    out = []
    for pm in re.finditer(r"pin \((\w+)\) \{", block):
        pin = pm.group(1)
        end = block.find("\n    }\n", pm.end())
        body_end = end if end > 0 else len(block)
        body = block[pm.end():body_end]
        for tm in re.finditer(r"timing \(\) \{(.*?)\n      \}", body, re.S):
            t = tm.group(1)
            rel = re.search(r'related_pin : "(\w+)"', t)
            when = re.search(r'when : "([^"]*)"', t)
            tables = {k: [[float(v) for v in row.split(",")] for row in re.findall(r'"([-\d., ]+)"', vals)]
                      for k, vals in re.findall(r"(\w+) \(" + TEMPLATE + r"\w*\) \{[^}]*?values \((.*?)\);", t, re.S)}
            out.append({"out": pin, "pin": rel.group(1) if rel else "", "when": when.group(1) if when else "",
                        "tables": tables, "span": (pm.end() + tm.start(), pm.end() + tm.end())})
    return out


def _several(cell: Cell, arc: ch.Arc) -> bool:
    """More than one arc from this pin to this output: the groups carry a `when`."""
    return sum(1 for b in ch.arcs(cell) if b.pin == arc.pin and b.out == arc.out) > 1


def _matches(cell: Cell, arc: ch.Arc, groups: list[dict]) -> list[dict]:
    several = _several(cell, arc)
    return [g for g in groups if g["out"] == arc.out and g["pin"] == arc.pin
            and (not several or g["when"] == arc.when)]


def find_group(lib: str, cell: Cell, arc: ch.Arc) -> dict | None:
    """The timing group of `arc` in lib (its span counted from the start of lib), or None."""
    span = cell_span(lib, cell.full_name)
    if span is None:
        return None
    hit = _matches(cell, arc, timing_groups(lib[span[0]:span[1]]))
    if not hit:
        return None
    g = dict(hit[0])
    g["span"] = (span[0] + g["span"][0], span[0] + g["span"][1])
    return g


def missing_arcs(lib: str, cell: Cell) -> list[str]:
    """Every input -> output arc the function has (per sensitizing state) must have a
    timing group with all four tables."""
    groups = timing_groups(cell_block(lib, cell.full_name))
    miss = []
    for a in ch.arcs(cell):
        several = _several(cell, a)
        hit = _matches(cell, a, groups)
        if not hit:
            miss.append(f"{cell.full_name}: no arc {a.pin} -> {a.out}" + (f" when {a.when}" if several else ""))
        elif len(hit[0]["tables"]) != 4 or any(len(t) != 7 or any(len(r) != 7 for r in t)
                                                for t in hit[0]["tables"].values()):
            miss.append(f"{cell.full_name}: arc {a.pin} -> {a.out} lacks a 7x7 table")
    return miss


# ---------------------------------------------------------------- re-simulation of one arc

def edge_tables(arc: ch.Arc, in_rise: bool) -> tuple[str, str]:
    """The (delay, transition) table names an input edge of `arc` fills."""
    key = "rise" if in_rise == (arc.sense == "positive_unate") else "fall"
    return f"cell_{key}", f"{key}_transition"


def describe(cell: Cell, arc: ch.Arc, in_rise: bool, corner: str) -> str:
    when = f" when {arc.when}" if _several(cell, arc) else ""
    return f"{cell.full_name} {arc.pin}->{arc.out}{when} input {'rise' if in_rise else 'fall'} at {corner}"


def resimulate_arc(cell: Cell, arc: ch.Arc, in_rise: bool, corner: str, run: Path,
                   curve: list | None = None) -> dict:
    """Simulate one given arc and input edge afresh in the run folder `run`; returns
    {delay table name: 7x7, transition table name: 7x7}.  `curve`: the pre-driver calibration
    of this corner and edge (waveform.sweep); None calibrates it afresh in `run` too."""
    run.mkdir(parents=True, exist_ok=True)
    if curve is None:
        curve = waveform.sweep(corner, in_rise, run)
    fresh = ch.characterize_arc(cell, arc, in_rise, corner, work=run, curve=curve)
    d, t = edge_tables(arc, in_rise)
    return {d: fresh.table("delay"), t: fresh.table("transition")}


def compare_tables(old: dict, new: dict) -> dict[str, float]:
    """Worst relative deviation |old - new| / max(|new|, FLOOR) per table named in `new`
    (old: the tables as read from the Liberty text).  Every point counts: a table missing
    from `old` or of another shape is an error, never a shorter comparison."""
    dev = {}
    for name, rn in new.items():
        ro = old.get(name)
        if ro is None:
            raise ValueError(f"no {name} table in the Liberty")
        if len(ro) != len(rn) or any(len(a) != len(b) for a, b in zip(ro, rn)):
            raise ValueError(f"{name}: {len(ro)}x{len(ro[0]) if ro else 0} values in the Liberty, "
                             f"{len(rn)}x{len(rn[0]) if rn else 0} simulated")
        dev[name] = max(abs(o - n) / max(abs(n), FLOOR) for a, b in zip(ro, rn) for o, n in zip(a, b))
    return dev


def over_limit(dev: dict[str, float], limit: float = LIMIT) -> list[str]:
    """The tables whose worst deviation exceeds the limit (empty: the arc passes)."""
    return [f"{k} off by {v:.1%} (limit {limit:.0%})" for k, v in dev.items() if not v <= limit]


def check_arc(lib: str, cell: Cell, arc: ch.Arc, in_rise: bool, corner: str, run: Path,
              curve: list | None = None) -> dict[str, float]:
    """Re-simulate the arc in `run` and compare it with its timing group in lib."""
    g = find_group(lib, cell, arc)
    if g is None:
        raise ValueError(f"{describe(cell, arc, in_rise, corner)}: no timing group in the Liberty")
    return compare_tables(g["tables"], resimulate_arc(cell, arc, in_rise, corner, run, curve))


# ---------------------------------------------------------------- the random choice

def run_seed(root: Path = paths.ROOT, environ=None) -> int:
    """The seed of the random arcs: JLC_SEED from the environment (to replay a run), else the
    first 16 hex digits of the commit (`git rev-parse HEAD` in root) -- new at every landing,
    the same on every machine for one commit."""
    environ = os.environ if environ is None else environ
    given = environ.get("JLC_SEED", "").strip()
    if given:
        try:
            return int(given, 0)
        except ValueError:
            raise RuntimeError(f"JLC_SEED={given!r} is not an integer") from None
    try:
        p = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True, text=True)
        head = p.stdout.strip() if p.returncode == 0 else ""
        err = p.stderr.strip()
    except (FileNotFoundError, NotADirectoryError) as e:
        head, err = "", str(e)
    if not re.fullmatch(r"[0-9a-f]{40}([0-9a-f]{24})?", head):
        raise RuntimeError(f"no seed for the random arcs: {root} gives no commit (git rev-parse HEAD: "
                           f"{err or head or 'no output'}); set JLC_SEED=<integer> to choose or replay one")
    return int(head[:16], 16)


def rng_for(seed: int, cell_name: str, corner: str) -> random.Random:
    """The generator of one (cell, corner): the same choice whichever worker draws it."""
    digest = hashlib.sha256(f"{seed} {cell_name} {corner}".encode()).digest()
    return random.Random(int.from_bytes(digest[:8], "big"))


def choose_arc(cell: Cell, rng: random.Random) -> tuple[ch.Arc, bool]:
    """One arc of the cell and one input edge (True: rising)."""
    return rng.choice(ch.arcs(cell)), rng.choice((True, False))


# ---------------------------------------------------------------- committed against fresh

def _contexts(lines: list[str]) -> list[str]:
    """For every line, where it is: cell, pin, group (related pin, when), table and row."""
    out, stack, row = [], [], -1
    for line in lines:
        s = line.strip()
        m = re.match(r'(related_pin|when) : "([^"]*)"', s)
        if m and stack:
            stack[-1][1][m.group(1)] = m.group(2)
        if s.startswith("values ("):
            row = 0
        where = []
        for head, attrs in stack:
            h = re.sub(r"\s*\{$", "", head)
            h = re.sub(r"^(\w+) \((?:delay|energy)_template_\w+\)$", r"\1", h)
            where.append(h + "".join(f" {k} {v}" for k, v in attrs.items()))
        if row >= 0:
            where.append(f"row {row + 1}")
        out.append(", ".join(w for w in where if not w.startswith("library")))
        if row >= 0:
            row = -1 if s.endswith(");") else row + 1
        if s.endswith("{"):
            stack.append((s, {}))
        elif s == "}" and stack:
            stack.pop()
    return out


def _value_diffs(old: str, new: str) -> str:
    """The differing numbers of two lines of the same shape ("" if they are not)."""
    num = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
    a, b = re.findall(num, old), re.findall(num, new)
    if len(a) != len(b) or re.sub(num, "#", old) != re.sub(num, "#", new):
        return ""
    return ", ".join(f"value {k + 1}: {x} -> {y}" for k, (x, y) in enumerate(zip(a, b)) if x != y)


def differences(committed: str, fresh: str, limit: int = 10) -> list[str]:
    """What differs between a committed and a fresh Liberty text, line by line, each naming
    the line number (of the committed text), the cell, pin, group and table row, and the values
    (committed -> fresh).  The first `limit`; a last entry counts the rest.  Empty: identical."""
    a, b = committed.splitlines(), fresh.splitlines()
    ctx_a, ctx_b = _contexts(a), _contexts(b)
    pairs = []          # (committed line index or None, fresh line index or None)
    if len(a) == len(b):
        pairs = [(k, k) for k in range(len(a)) if a[k] != b[k]]
    else:
        for tag, i1, i2, j1, j2 in difflib.SequenceMatcher(None, a, b, autojunk=False).get_opcodes():
            if tag != "equal":
                for k in range(max(i2 - i1, j2 - j1)):
                    pairs.append((i1 + k if i1 + k < i2 else None, j1 + k if j1 + k < j2 else None))
    out = []
    for i, j in pairs[:limit]:
        if i is not None and j is not None:
            # a table row: the values that differ (column: value k); any other line whole
            vals = _value_diffs(a[i], b[j]) if re.search(r"(^|, )row \d+$", ctx_a[i]) else ""
            what = vals or f"{a[i].strip()!r} -> {b[j].strip()!r}"
            out.append(f"line {i + 1} ({ctx_a[i] or 'library'}): {what}")
        elif i is not None:
            out.append(f"line {i + 1} ({ctx_a[i] or 'library'}): only in the committed text: {a[i].strip()!r}")
        else:
            out.append(f"fresh line {j + 1} ({ctx_b[j] or 'library'}): only in the fresh text: {b[j].strip()!r}")
    if len(pairs) > limit:
        out.append(f"... and {len(pairs) - limit} more differing lines")
    if not pairs and committed != fresh:
        out.append("the texts differ only in line endings or the final newline")
    return out


# ---------------------------------------------------------------- OpenSTA

STA_DONE = "JLC_READ_DONE"


def sta_problems(lib: Path, run: Path) -> list[str]:
    """Read a Liberty with OpenSTA (`sta -no_init -no_splash -exit`, script in the run folder
    `run`); every line it prints besides our end marker (its warnings and errors), a missing
    marker and a non-zero exit. Empty: read clean."""
    run.mkdir(parents=True, exist_ok=True)
    script = run / "read_liberty.tcl"
    script.write_text(f"read_liberty {Path(lib).resolve()}\nputs {STA_DONE}\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=run,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [ln.strip() for ln in (p.stdout + "\n" + p.stderr).splitlines()]
    out = [ln for ln in lines if ln and ln != STA_DONE]
    if STA_DONE not in lines:
        out.append(f"OpenSTA did not reach the end of {script.name}")
    if p.returncode != 0:
        out.append(f"OpenSTA exited {p.returncode}")
    return out
