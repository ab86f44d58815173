"""Every target the project states, in one place: its limit, its sense (<= or >=), the
command that measures it and where the measured figure is read back from.

`jlc unmet` reads each figure from the committed reports and views and lists the ones
that miss their target; CI prints that list at the end of every run and `make release`
refuses while it holds a row.  A report that calls a figure missed must have its row
here (tests/test_13_spec.py), and a row whose figure is met is stale.
"""
import re
from dataclasses import dataclass

from . import JlcError, paths, spec

ROWCELLS = paths.REPORTS / "rowcells.md"
CML = paths.REPORTS / "cml.md"
MATCHING = paths.REPORTS / "matching.md"
UNMET = paths.REPORTS / "unmet.md"
BLOCK = paths.REPORTS / "block.md"
BENCH = paths.REPORTS / "bench.md"
HARDENING = paths.REPORTS / "hardening.md"

# The clock buffers' region (slew index 0..3 x load index 0..3 of the cell's own axes: where a
# tree's buffers run, the light-load corner included) and the kit's mid table point (7 x 7).
SKEW_REGION = (4, 4)
KIT_MID = (3, 3)

# What a report writes next to a figure that misses its target.
MISS_MARKS = ("**missed**", "**NOT met**", "above target")


@dataclass(frozen=True)
class Target:
    key: str
    figure: str
    sense: str              # "<=": at most the limit; ">=": at least
    limits: dict            # corner (or "*" for every item) -> limit, in `unit`
    unit: str
    command: str            # measures it
    source: str             # where the committed figure is read from

    def limit(self, corner: str | None) -> float:
        if corner in self.limits:
            return self.limits[corner]
        if "*" in self.limits:
            return self.limits["*"]
        raise JlcError(None, f"target {self.key} states no limit at {corner}")

    def meets(self, value: float, corner: str | None = None) -> bool:
        lim = self.limit(corner)
        if self.sense == "<=":
            return value <= lim
        if self.sense == ">=":
            return value >= lim
        raise JlcError(None, f"target {self.key}: sense {self.sense!r} is neither <= nor >=")


TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

TARGETS = {t.key: t for t in (
    Target("area", "row-cell area / the kit's nearest cell", "<=", {"*": 2.0}, "x",
           "jlc report", "reports/rowcells.md"),
    Target("chain_dcd", "clock-buffer chain (8 stages, 1 GHz, extracted): duty-cycle distortion, "
           "magnitude / period", "<=", {TYP: 0.005, SLOW: 0.005}, "%", "jlc matching", "reports/matching.md"),
    Target("chain_dcd_vs_kit", "clock-buffer chain DCD magnitude: the kit's buf_N chain / ours", ">=",
           {"*": 3.0}, "x", "jlc matching", "reports/matching.md"),
    Target("chain_rate", "clock-buffer chain highest passing rate: ours / the kit's buf_N chain", ">=",
           {"*": 1.0}, "x", "jlc matching", "reports/matching.md"),
    Target("chain_dcd_at_rate", "clock-buffer chain (8 stages, extracted) at its own highest rail-to-rail rate: "
           "duty-cycle distortion, magnitude / that period", "<=", {TYP: 0.005, SLOW: 0.005}, "%", "jlc matching",
           "reports/matching.md"),
    Target("chain_dcd_vs_kit_at_rate", "clock-buffer chain DCD magnitude, each chain at its own highest "
           "rail-to-rail rate: the kit's buf_N chain / ours", ">=", {"*": 3.0}, "x", "jlc matching",
           "reports/matching.md"),
    Target("jitter_ripple", "clock-buffer chain (8 stages, 1 GHz, nominal load): rms period jitter from a "
           "10 mV supply ripple, ours / the kit's buf_N chain", "<=", {TYP: 1.0, SLOW: 1.0}, "x", "jlc matching",
           "reports/matching.md"),
    Target("jitter_noise", "clock-buffer chain (8 stages, 1 GHz, nominal load): rms period jitter from "
           "transient device noise, mean over the seeds, ours / the kit's buf_N chain", "<=",
           {TYP: 1.0, SLOW: 1.0}, "x", "jlc matching", "reports/matching.md"),
    Target("jitter_per_delay", "clock-buffer chain rms period jitter per ns of insertion delay (ripple, "
           "noise), ours / the kit's buf_N chain", "<=", {TYP: 0.8, SLOW: 0.8}, "x", "jlc matching",
           "reports/matching.md"),
    Target("qcrit_vs_kit", "critical charge of a node (least over the input states, struck the same way, "
           "the same load): ours / the kit's nearest cell", ">=", {TYP: 1.0, SLOW: 1.0}, "x", "jlc hardening",
           "reports/hardening.md"),
    Target("clkbuf_skew_liberty", "clock-buffer rise/fall skew in the committed Liberty (what STA reads), "
           "slew index 0..3 x load index 0..3", "<=", {"*": 0.02}, "%", "jlc char",
           "views/lib/jlc_sg13g2_<corner>.lib"),
    Target("clkbuf_kit_delay", "clock-buffer delay (mean of rise and fall) / the kit's buf_N, at the kit's "
           "mid table point", "<=", {"*": 1.10}, "x", "jlc char", "views/lib/jlc_sg13g2_<corner>.lib"),
    Target("clkbuf_kit_energy", "clock-buffer internal energy per transition / the kit's buf_N, at the kit's "
           "mid table point", "<=", {"*": 1.10}, "x", "jlc char", "views/lib/jlc_sg13g2_<corner>.lib"),
    Target("block_clock_edge", "routed block: rising vs falling clock edge at a sink, worst absolute difference, "
           "ours / the kit block's", "<=", {TYP: 1.00, SLOW: 1.00}, "x", "jlc block", "reports/block.md"),
    Target("char_cost", "characterization cost per timing table, with its pin capacitance, energy and "
           "leakage work (jlc_inv_1, nand2_1, a21oi_1, clkbuf_4 at typ)", "<=", {"*": 1.5}, "s",
           "jlc bench", "reports/bench.md"),
    Target("cml_toggle", "CML divider (jlc_cml_dff) toggle rate with Q >= 300 mV, clock through jlc_cml_buf",
           ">=", {TYP: 10e9, SLOW: 7e9}, "GHz", "jlc cml-report", "reports/cml.md"),
    Target("cml_swing", "CML single-ended swing", ">=", {"*": 0.300}, "mV", "jlc cml-report", "reports/cml.md"),
    Target("cml_tail", "CML tail current per stage", "<=", {"*": 300.0}, "uA", "jlc cml-report",
           "reports/cml.md"),
)}


def target(key: str) -> Target:
    if key not in TARGETS:
        raise JlcError(None, f"unknown target {key!r} (known: {', '.join(TARGETS)})")
    return TARGETS[key]


def limit(key: str, corner: str | None = None) -> float:
    return target(key).limit(corner)


@dataclass(frozen=True)
class Figure:
    key: str
    item: str               # the cell (and what of it)
    corner: str | None
    value: float

    @property
    def target(self) -> Target:
        return TARGETS[self.key]

    @property
    def met(self) -> bool:
        return self.target.meets(self.value, self.corner)

    def shown(self, v: float | None = None) -> str:
        v = self.value if v is None else v
        u = self.target.unit
        return {"%": f"{v * 100:.2f} %", "x": f"{v:.2f}x", "GHz": f"{v / 1e9:.2f} GHz",
                "mV": f"{v * 1e3:.0f} mV", "uA": f"{v:.0f} uA", "s": f"{v:.2f} core-s"}[u]

    def row(self) -> str:
        t = self.target
        where = self.item + (f" {self.corner}" if self.corner else "")
        return (f"| {t.figure} | {where} | {t.sense} {self.shown(t.limit(self.corner))} | {self.shown()} "
                f"| `{t.command}` ({t.source}) |")


# ---- readers: the committed reports and views --------------------------------------

def md_cells(line: str) -> list[str]:
    """The cells of one table line; an escaped pipe (\\|) stays in its cell."""
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def md_tables(text: str) -> list[list[dict]]:
    """Every Markdown table of `text`: its rows as {header: cell} dicts."""
    out, lines = [], text.splitlines()
    k = 0
    while k < len(lines) - 1:
        if lines[k].startswith("|") and re.match(r"^\|[-| :]+\|$", lines[k + 1].strip()):
            head = md_cells(lines[k])
            rows, k = [], k + 2
            while k < len(lines) and lines[k].startswith("|"):
                cells = md_cells(lines[k])
                rows.append(dict(zip(head, cells)))
                k += 1
            out.append(rows)
        else:
            k += 1
    return out


def table_with(text: str, *columns: str) -> list[dict]:
    for t in md_tables(text):
        if t and all(c in t[0] for c in columns):
            return t
    raise JlcError(None, f"no table with columns {columns} in the report")


class Unparsed(JlcError):
    """A table cell whose number does not parse: `figures` names the report and line."""

    def __init__(self, value: str, why: str):
        self.value = value
        super().__init__(None, f"{why} in {value!r}")

    def __reduce__(self):
        return Unparsed, (self.value, self.message)


# A report's figure: a decimal number with its exponent, then the end of the cell, a space
# (what follows it is a note: "150 / 600 (1 stage)") or its unit sign.
NUMBER = re.compile(r"^\s*([-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?)(?=$|\s|x$|%)")


def number(s: str) -> float:
    """The figure a report's table cell states ("2.40x", "+0.123", "1.5e-3", "150 / 600 (1 stage)");
    anything else -- no number first, or one that runs on into other characters ("2.4O",
    "1.2.3") -- is an error, never a guess."""
    m = NUMBER.match(s)
    if not m:
        raise Unparsed(s, "no number" if not re.search(r"\d", s) else "a number that does not parse")
    return float(m.group(1))


def shown(path) -> str:
    """A file as an error names it: from the repository's root where it lies inside."""
    return str(path.relative_to(paths.ROOT) if path.is_relative_to(paths.ROOT) else path)


def read_figures(reader, path) -> list:
    """reader(the text of `path`); a missing file, a missing table or a cell that does not
    parse is an error naming the file (and the line of the cell)."""
    rel = shown(path)
    if not path.is_file():
        raise JlcError(None, f"{rel}: no such report (its figures cannot be read)")
    text = path.read_text()
    try:
        return reader(text)
    except Unparsed as e:
        line = next((k for k, ln in enumerate(text.splitlines(), 1) if e.value in ln), "?")
        raise JlcError(None, f"{rel} line {line}: {e.message}") from None
    except JlcError as e:
        raise JlcError(e.cell, f"{rel}: {e.message}") from None


def area_figures(text: str) -> list[Figure]:
    return [Figure("area", r["cell"], None, number(r["ratio"]))
            for r in table_with(text, "cell", "kit nearest", "ratio") if r["ratio"] not in ("-", "")]


def buffer_arc(lib_text: str, cell: str) -> tuple[dict, dict]:
    """(timing arc, A->X internal_power) of a one-input buffer in a Liberty text."""
    from .views import libparse as lp
    d = lp.cell_data(lib_text, cell)
    if d is None or not d["arcs"] or not d["power"]:
        raise JlcError(cell, "no timing arc or internal power in the Liberty")
    return d["arcs"][0], d["power"][0]


def liberty_skew(lib_text: str, cell: str, drive: int) -> float:
    """Worst |cell_rise - cell_fall| / mean of a buffer's arc in a Liberty text over
    SKEW_REGION: its table entries themselves (no interpolation).  The tables must be on the
    cell's own load axis (the drive's), so the region is the one SKEW_REGION states."""
    a, _ = buffer_arc(lib_text, cell)
    want = spec.loads(drive)[:SKEW_REGION[1]]
    if a["cell_rise"][1][:SKEW_REGION[1]] != want or a["cell_fall"][1][:SKEW_REGION[1]] != want:
        raise JlcError(cell, f"load axis {a['cell_rise'][1]} is not drive {drive}'s {spec.loads(drive)}")
    grid = skew_grid(a)
    return max(grid[i][j] for i in range(SKEW_REGION[0]) for j in range(SKEW_REGION[1]))


def skew_grid(arc: dict) -> list[list[float]]:
    """|cell_rise - cell_fall| / mean at every table point of a timing arc."""
    return [[abs(r - f) / ((r + f) / 2) for r, f in zip(rr, ff)]
            for rr, ff in zip(arc["cell_rise"][2], arc["cell_fall"][2])]


def clkbufs() -> list:
    """Every clock buffer of the library (any drive: clkbuf_16 too)."""
    from . import cells
    return [c for c in cells.all_cells() if c.name.startswith("clkbuf_")]


def liberty_text(corner: str) -> str:
    from .views.liberty import lib_path
    path = lib_path(corner)
    if not path.is_file():
        raise JlcError(None, f"{shown(path)}: no such Liberty (its figures cannot be read)")
    return path.read_text()


def liberty_skew_figures(libs: dict[str, str] | None = None) -> list[Figure]:
    out = []
    for corner in spec.used("liberty"):
        text = libs[corner] if libs else liberty_text(corner)
        for c in clkbufs():
            out.append(Figure("clkbuf_skew_liberty", c.full_name, corner,
                              liberty_skew(text, c.full_name, spec.drive(c.name))))
    return out


def mid_point(lib_text: str, cell: str) -> dict:
    """A buffer's slew and load at KIT_MID of its own axes, its delay there (mean of cell_rise
    and cell_fall, ns) and its internal energy per transition (mean of rise_power and
    fall_power, pJ)."""
    from .views import libparse as lp
    a, p = buffer_arc(lib_text, cell)
    s, c = a["cell_rise"][0][KIT_MID[0]], a["cell_rise"][1][KIT_MID[1]]
    return {"slew": s, "load": c,
            "delay": (lp.lookup(a["cell_rise"], s, c) + lp.lookup(a["cell_fall"], s, c)) / 2,
            "energy": (lp.lookup(p["rise_power"], s, c) + lp.lookup(p["fall_power"], s, c)) / 2}


def kit_mid(lib_text: str, cell: str, kit_text: str, kit_cell: str) -> dict:
    """Delay (mean of cell_rise and cell_fall, ns) and internal energy per transition (mean of
    rise_power and fall_power, pJ) of ours and of the kit's cell at the kit's mid table point
    KIT_MID, with their ratios.  The two tables must share the slew and load there."""
    out = {"ours": mid_point(lib_text, cell), "kit": mid_point(kit_text, kit_cell)}
    if (out["ours"]["slew"], out["ours"]["load"]) != (out["kit"]["slew"], out["kit"]["load"]):
        raise JlcError(cell, f"mid table point {out['ours']['slew']} ns / {out['ours']['load']} pF is not "
                             f"{kit_cell}'s {out['kit']['slew']} ns / {out['kit']['load']} pF")
    for k in ("delay", "energy"):
        out[k] = out["ours"][k] / out["kit"][k]
    return out


def kit_figures(libs: dict[str, str] | None = None, kits: dict[str, str] | None = None) -> list[Figure]:
    from .views import libparse as lp
    out = []
    for corner in spec.used("liberty"):
        text = libs[corner] if libs else liberty_text(corner)
        kit = kits[corner] if kits else lp.kit_text(corner)
        for c in clkbufs():
            m = kit_mid(text, c.full_name, kit, c.kit_cell)
            out += [Figure("clkbuf_kit_delay", c.full_name, corner, m["delay"]),
                    Figure("clkbuf_kit_energy", c.full_name, corner, m["energy"])]
    return out


BLOCK_EDGE = "rising vs falling clock edge at a sink, worst |difference| (ps)"


def ratio(ours: float, kit: float) -> float:
    return ours / kit if kit else (0.0 if ours == 0 else float("inf"))


def block_figures(text: str) -> list[Figure]:
    """Ours over the kit block's rising-vs-falling edge difference at the sinks, per corner
    of reports/block.md that the target names (typ and slow)."""
    from .block.report import CORNER_NAMES
    corner_of = {v: k for k, v in CORNER_NAMES.items()}
    t = target("block_clock_edge")
    out = [Figure("block_clock_edge", "jlc_block", corner_of[r["corner"]],
                  ratio(number(r["jlc_sg13g2"]), number(r["sg13g2_stdcell"])))
           for r in table_with(text, "corner", "quantity", "jlc_sg13g2", "sg13g2_stdcell")
           if r["quantity"] == BLOCK_EDGE and corner_of.get(r["corner"]) in t.limits]
    if sorted(f.corner for f in out) != sorted(t.limits):
        raise JlcError(None, f"reports/block.md: {BLOCK_EDGE!r} at {[f.corner for f in out]}, "
                             f"the target names {list(t.limits)}")
    return out


def cml_figures(text: str) -> list[Figure]:
    out = []
    rows = table_with(text, "cell", "corner", "swing (mV)", "tail per stage / total (uA)")
    for r in rows:
        out.append(Figure("cml_swing", r["cell"], r["corner"], number(r["swing (mV)"]) / 1e3))
        out.append(Figure("cml_tail", r["cell"], r["corner"], number(r["tail per stage / total (uA)"])))
    for r in table_with(text, "cell", "corner", "rppd", "swing at the floor (mV)"):
        out.append(Figure("cml_swing", f"{r['cell']} at {r['rppd']}", r["corner"],
                          number(r["swing at the floor (mV)"]) / 1e3))
    for r in table_with(text, "cell", "corner", "toggle with Q >= 300 mV (GHz)"):
        out.append(Figure("cml_toggle", r["cell"], r["corner"], number(r["toggle with Q >= 300 mV (GHz)"]) * 1e9))
    return out


def kit_over_ours(kit: float, ours: float) -> float:
    return abs(kit) / abs(ours) if ours else float("inf")


def matching_row(r: dict) -> list[Figure]:
    """One row of reports/matching.md (a clock-buffer chain at one load and corner): our
    |DCD| (fraction of the period), the kit's |DCD| over ours (its kit/ours column), our
    highest passing rate over the kit's, and the same two DCD figures with each chain at its
    own highest rail-to-rail rate; the item is the cell and the load."""
    item, corner = f"{r['cell']} {r['load']}", r["corner"]
    ours = abs(number(r["our DCD (%)"])) / 100
    vs_kit = float("inf") if r["kit/ours"].startswith("inf") else number(r["kit/ours"])
    rate = number(r["our highest rate (GHz)"]) / number(r["kit highest rate (GHz)"])
    at_o, at_k = number(r["our DCD there (%)"]) / 100, number(r["kit DCD there (%)"]) / 100
    return [Figure("chain_dcd", item, corner, ours), Figure("chain_dcd_vs_kit", item, corner, vs_kit),
            Figure("chain_rate", item, corner, rate), Figure("chain_dcd_at_rate", item, corner, abs(at_o)),
            Figure("chain_dcd_vs_kit_at_rate", item, corner, kit_over_ours(at_k, at_o))]


def _x(cell: str) -> float:
    """A ratio cell ("0.850x", "infx")."""
    return float("inf") if cell.startswith("inf") else number(cell)


def jitter_ripple_row(r: dict) -> list[Figure]:
    return [Figure("jitter_ripple", f"{r['cell']} ripple {r['ripple']}", r["corner"], _x(r["ours/kit"]))]


def jitter_noise_row(r: dict) -> list[Figure]:
    return [Figure("jitter_noise", f"{r['cell']} noise", r["corner"], _x(r["ours/kit"]))]


def jitter_delay_row(r: dict) -> list[Figure]:
    return [Figure("jitter_per_delay", f"{r['cell']} {r['jitter']} per ns", r["corner"], _x(r["ours/kit"]))]


def dcd_figures(text: str) -> list[Figure]:
    """The chains' DCD table of reports/matching.md."""
    rows = table_with(text, "cell", "corner", "load", "our DCD (%)", "kit/ours", "our highest rate (GHz)",
                      "kit highest rate (GHz)", "our DCD there (%)", "kit DCD there (%)")
    return [f for r in rows for f in matching_row(r)]


def jitter_figures(text: str) -> list[Figure]:
    """The chains' jitter tables of reports/matching.md: ripple, noise, per ns of delay."""
    from .char import jitter
    out = []
    for head, reader in ((jitter.RIPPLE_HEAD, jitter_ripple_row), (jitter.NOISE_HEAD, jitter_noise_row),
                         (jitter.DELAY_HEAD, jitter_delay_row)):
        out += [f for r in table_with(text, *head) for f in reader(r)]
    return out


def matching_figures(text: str) -> list[Figure]:
    return dcd_figures(text) + jitter_figures(text)


def hardening_row(r: dict) -> list[Figure]:
    """One row of the least-critical-charge table of reports/hardening.md: ours over the
    kit's; none where the kit's value is not a number ('-')."""
    if r["ours/kit"] == "-":
        return []
    return [Figure("qcrit_vs_kit", f"{r['cell']} {r['node']} {r['strike']}", r["corner"], _x(r["ours/kit"]))]


def hardening_figures(text: str) -> list[Figure]:
    from .char import upset
    return [f for r in table_with(text, *upset.LEAST_HEAD) for f in hardening_row(r)]


def bench_figures(text: str) -> list[Figure]:
    """The characterizer's core-seconds per timing table in reports/bench.md (`jlc bench`)."""
    rows = [r for r in table_with(text, "run", "core-s per table") if r["run"].startswith("ours")]
    if len(rows) != 1:
        raise JlcError(None, f"reports/bench.md: {len(rows)} rows of ours, one expected")
    return [Figure("char_cost", "jlc char", TYP, number(rows[0]["core-s per table"]))]


def figures() -> list[Figure]:
    """Every stated figure, as the committed reports and views give it."""
    return [*read_figures(area_figures, ROWCELLS), *liberty_skew_figures(), *kit_figures(),
            *read_figures(block_figures, BLOCK), *read_figures(cml_figures, CML),
            *read_figures(matching_figures, MATCHING), *read_figures(bench_figures, BENCH),
            *read_figures(hardening_figures, HARDENING)]


def unmet(figs: list[Figure] | None = None) -> list[Figure]:
    return [f for f in (figures() if figs is None else figs) if not f.met]


HEAD = ["| figure | where | target | measured | measured by (read from) |", "|---|---|---|---|---|"]


def render(rows: list[Figure], unbuilt: list | None = None) -> str:
    """reports/unmet.md: the figures that miss their target, then the deliverables not built
    (src/jlc/deliverables.py); both count alike."""
    from . import deliverables
    unbuilt = unbuilt or []
    lines = ["# Unmet figures and deliverables not built (generated by `jlc unmet --write`)", "",
             "Every target the project states and does not yet meet, read from the committed reports "
             "and views (targets and limits: src/jlc/targets.py), then every deliverable the "
             "specification names whose evidence does not exist yet (src/jlc/deliverables.py). No "
             "release is cut while this list holds a row.", "",
             f"## Figures that miss their target: {len(rows)}", ""]
    lines += HEAD + [f.row() for f in rows] if rows else ["None: every stated target is met."]
    lines += ["", f"## Deliverables not built: {len(unbuilt)}", ""]
    lines += deliverables.HEAD + [u.row() for u in unbuilt] if unbuilt else ["None: every deliverable is built."]
    return "\n".join(lines) + "\n"


def marked_misses(text: str) -> list[str]:
    """The lines of a report that call a figure missed."""
    return [l for l in text.splitlines() if any(m in l for m in MISS_MARKS)]


def uncovered(text: str, rows: list[Figure]) -> list[str]:
    """Lines marked missed in a report for which the list has no row: a row covers a line
    that names its cell and, where it has one, its corner."""
    def covered(line: str) -> bool:
        return any(f.item.split()[0] in line and (f.corner is None or f.corner in line) for f in rows)
    return [l for l in marked_misses(text) if not covered(l)]
