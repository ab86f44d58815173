"""Checks on Liberty text: OpenSTA reads it clean, every arc is there (OpenSTA is silent
when an arc is missing), an arc re-simulated agrees with its tables, and a committed text
against a fresh one (what differs, where).

The re-simulation is split in three: the choice of the arc (the fixed list that gates,
`load_arcs` of resim_arcs.txt, or a draw from a seed for the score of `jlc check --seed N`,
`draw`), its simulation into a run folder the caller owns (`resimulate_arc`: nothing under
build/cells is touched, so a `jlc char` running at the same time cannot collide with it) and the
pure comparison (`compare_tables`, `over_limit`).
"""
import difflib
import functools
import hashlib
import random
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

from .. import JlcError, cells, spec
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


# ---------------------------------------------------------------- the fixed list that gates

RESIM_ARCS = Path(__file__).with_name("resim_arcs.txt")
EDGES = {"rise": True, "fall": False}


@functools.cache
def _cell(name: str) -> Cell:
    """A cell read for its pins, function and name only: built once (a clock buffer's layout
    columns take a good part of a second to place), the list read many times in a test."""
    return cells.get(name)


class ListedArc(NamedTuple):
    """One arc and input edge to re-simulate: from a line of the list (`line`) or drawn (0)."""
    cell: str                       # the short name, as cells.NAMES has it
    arc: ch.Arc
    in_rise: bool
    corner: str
    line: int = 0

    @property
    def id(self) -> str:
        """A test id: cell, pin (and its `when` where the pin has several arcs), edge, corner."""
        when = f"({_norm(self.arc.when)})" if _several(_cell(self.cell), self.arc) else ""
        return f"{self.cell}-{self.arc.pin}{when}-{'rise' if self.in_rise else 'fall'}-{self.corner}"

    def describe(self) -> str:
        return describe(_cell(self.cell), self.arc, self.in_rise, self.corner)


def _norm(when: str) -> str:
    return "".join(when.split())


def load_arcs(path: Path = RESIM_ARCS) -> list[ListedArc]:
    """The arcs of the list file, in its order.  Every line must name a logic cell with inputs,
    one of its input pins, rise or fall, a corner the Liberty has and, where the pin has several
    arcs to the output, the `when` of one; anything else is an error naming the file and line."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise JlcError(None, f"{path}: cannot read the list of re-simulated arcs: {e.strerror or e}") from None
    corners = spec.used("liberty")
    out, seen = [], {}
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue

        def bad(why: str) -> JlcError:
            return JlcError(None, f"{path}:{n}: {why} (the line: {raw.strip()!r})")
        cols = line.split(None, 4)
        if len(cols) < 4:
            raise bad("expected: cell, input pin, edge (rise or fall), corner, and the `when` where "
                      "the pin has several arcs")
        name, pin, edge, corner = cols[:4]
        when = cols[4] if len(cols) == 5 else ""
        short = name.removeprefix("jlc_")
        if short not in cells.NAMES:
            raise bad(f"unknown cell {name}")
        cell = _cell(short)
        if not cell.inputs:
            raise bad(f"{name} has no inputs: it has no arc to re-simulate")
        if pin not in cell.inputs:
            raise bad(f"{name} has no input pin {pin} (its inputs: {', '.join(cell.inputs)})")
        if edge not in EDGES:
            raise bad(f"unknown input edge {edge!r} (rise or fall)")
        if corner not in corners:
            raise bad(f"unknown corner {corner!r} (the Liberty's: {', '.join(corners)})")
        mine = [a for a in ch.arcs(cell) if a.pin == pin]
        hit = [a for a in mine if not when or _norm(a.when) == _norm(when)]
        if not hit:
            raise bad(f"{name} has no arc from {pin} when {when!r} (its arcs from {pin}: "
                      + "; ".join(a.when or "-" for a in mine) + ")")
        if len(hit) > 1:
            raise bad(f"{name} has {len(hit)} arcs from {pin}: name one by its when ("
                      + "; ".join(f"{a.out} when {a.when}" for a in hit) + ")")
        key = (short, pin, hit[0].out, hit[0].when, edge, corner)
        if key in seen:
            raise bad(f"the same arc and edge as line {seen[key]}")
        seen[key] = n
        out.append(ListedArc(short, hit[0], EDGES[edge], corner, n))
    return out


def coverage_gaps(listed: list[ListedArc]) -> list[str]:
    """What the list leaves out: a logic cell with inputs missing at a corner of
    spec.used("function"), an input pin in no entry, an input or output edge of a cell in no
    entry.  Empty: the list covers what it must."""
    gaps = []
    for name in cells.NAMES:
        cell = _cell(name)
        if not cell.inputs:
            continue
        mine = [e for e in listed if e.cell == name]
        gaps += [f"{name}: no arc at {c}" for c in spec.used("function") if all(e.corner != c for e in mine)]
        gaps += [f"{name}: no arc from pin {p}" for p in cell.inputs if all(e.arc.pin != p for e in mine)]
        for edge, rise in EDGES.items():
            if all(e.in_rise != rise for e in mine):
                gaps.append(f"{name}: no input {edge}")
            if all(e.arc.out_rise(e.in_rise) != rise for e in mine):
                gaps.append(f"{name}: no output {edge}")
    return gaps


# ---------------------------------------------------------------- a random draw: a score, not a gate

def rng_for(seed: int, cell_name: str, corner: str) -> random.Random:
    """The generator of one (cell, corner): the same choice whichever worker draws it."""
    digest = hashlib.sha256(f"{seed} {cell_name} {corner}".encode()).digest()
    return random.Random(int.from_bytes(digest[:8], "big"))


def choose_arc(cell: Cell, rng: random.Random) -> tuple[ch.Arc, bool]:
    """One arc of the cell and one input edge (True: rising)."""
    return rng.choice(ch.arcs(cell)), rng.choice((True, False))


def draw(seed: int) -> list[ListedArc]:
    """One arc and edge of every logic cell with inputs at every corner of spec.used("function"),
    chosen by `seed` alone."""
    out = []
    for corner in spec.used("function"):
        for name in cells.NAMES:
            cell = _cell(name)
            if cell.inputs:
                out.append(ListedArc(name, *choose_arc(cell, rng_for(seed, name, corner)), corner))
    return out


def need_liberty(corners) -> None:
    """An error naming every Liberty view of `corners` that is not there."""
    from ..views import liberty as lv
    missing = [str(lv.lib_path(c)) for c in corners if not lv.lib_path(c).is_file()]
    if missing:
        raise JlcError(None, f"no Liberty to compare with: {', '.join(missing)} (`jlc char` writes it)")


def _predriver(job: tuple[str, bool, Path]) -> list:
    return waveform.sweep(*job)


def _score_one(job: tuple[ListedArc, Path, list]) -> dict:
    """Worker: one drawn arc re-simulated; an error comes back as data, named."""
    from ..views import liberty as lv
    e, run, curve = job
    try:
        dev = check_arc(lv.lib_path(e.corner).read_text(), cells.get(e.cell), e.arc, e.in_rise, e.corner,
                        run, curve)
        return {"arc": e, "dev": dev}
    except Exception as err:        # any worker error comes back as data, named
        return {"arc": e, "error": f"{type(err).__name__}: {err}"}


def score(drawn: list[ListedArc], run: Path, jobs: int, log=print) -> list[dict]:
    """Re-simulate every drawn arc on `jobs` processes under the run folder `run` (wiped first),
    the pre-driver calibrated there once per corner and edge; one log line per arc as it
    finishes.  [{"arc", "dev"} or {"arc", "error"}] in the order of `drawn`.  The caller has
    checked that the Liberty is there (need_liberty, before it drew the cells)."""
    from concurrent.futures import ProcessPoolExecutor, as_completed
    shutil.rmtree(run, ignore_errors=True)
    edges = sorted({(e.corner, e.in_rise) for e in drawn})
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        sweeps = [(c, r, run / f"predriver_{c}_{'rise' if r else 'fall'}") for c, r in edges]
        curves = dict(zip(edges, pool.map(_predriver, sweeps)))
        futures = {pool.submit(_score_one, (e, run / f"{k:02d}_{e.cell}_{e.corner}", curves[e.corner, e.in_rise])): k
                   for k, e in enumerate(drawn)}
        res = [None] * len(drawn)
        for done, fut in enumerate(as_completed(futures), 1):
            r = res[futures[fut]] = fut.result()
            if "error" in r:
                log(f"[{done}/{len(drawn)}] {r['arc'].describe()}: could not re-simulate: {r['error']}")
            else:
                worst = max(r["dev"].values())
                log(f"[{done}/{len(drawn)}] {r['arc'].describe()}: worst {worst:.2%} ("
                    + ", ".join(f"{k} {v:.2%}" for k, v in r["dev"].items()) + ")"
                    + ("" if not over_limit(r["dev"]) else f" -- over {LIMIT:.0%}"))
    return res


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
    marker and a non-zero exit. Empty: read clean.  A Liberty that is not there is a problem
    naming it (OpenSTA is not asked to read it), and so is a missing `sta`: a read that did
    not happen is never clean."""
    lib = Path(lib).resolve()
    if not lib.is_file():
        return [f"no Liberty file {lib}"]
    run.mkdir(parents=True, exist_ok=True)
    script = run / "read_liberty.tcl"
    script.write_text(f"read_liberty {{{lib}}}\nputs {STA_DONE}\n")
    try:
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=run,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        return [f"OpenSTA (sta) not found: {lib} was not read"]
    lines = [ln.strip() for ln in (p.stdout + "\n" + p.stderr).splitlines()]
    out = [ln for ln in lines if ln and ln != STA_DONE]
    if STA_DONE not in lines:
        out.append(f"OpenSTA did not reach the end of {script} (reading {lib})")
    if p.returncode != 0:
        out.append(f"OpenSTA exited {p.returncode} reading {lib}")
    return out
