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
UNMET = paths.REPORTS / "unmet.md"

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
    Target("clkbuf_skew_bench", "clock-buffer rise/fall skew, extracted bench (linear ramp)", "<=",
           {"*": 0.02}, "%", "jlc signoff clkbuf_N && jlc report", "reports/rowcells.md"),
    Target("clkbuf_skew_liberty", "clock-buffer rise/fall skew in the committed Liberty (what STA reads)",
           "<=", {"*": 0.02}, "%", "jlc char", "views/lib/jlc_sg13g2_<corner>.lib"),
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
                "mV": f"{v * 1e3:.0f} mV", "uA": f"{v:.0f} uA"}[u]

    def row(self) -> str:
        t = self.target
        where = self.item + (f" {self.corner}" if self.corner else "")
        return (f"| {t.figure} | {where} | {t.sense} {self.shown(t.limit(self.corner))} | {self.shown()} "
                f"| `{t.command}` ({t.source}) |")


# ---- readers: the committed reports and views --------------------------------------

def md_tables(text: str) -> list[list[dict]]:
    """Every Markdown table of `text`: its rows as {header: cell} dicts."""
    out, lines = [], text.splitlines()
    k = 0
    while k < len(lines) - 1:
        if lines[k].startswith("|") and re.match(r"^\|[-| :]+\|$", lines[k + 1].strip()):
            head = [h.strip() for h in lines[k].strip().strip("|").split("|")]
            rows, k = [], k + 2
            while k < len(lines) and lines[k].startswith("|"):
                cells = [c.strip() for c in lines[k].strip().strip("|").split("|")]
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


def number(s: str) -> float:
    m = re.search(r"[-+]?\d+(?:\.\d+)?", s)
    if not m:
        raise JlcError(None, f"no number in {s!r}")
    return float(m.group(0))


def area_figures(text: str) -> list[Figure]:
    return [Figure("area", r["cell"], None, number(r["ratio"]))
            for r in table_with(text, "cell", "kit nearest", "ratio") if r["ratio"] not in ("-", "")]


def bench_skew_figures(text: str) -> list[Figure]:
    return [Figure("clkbuf_skew_bench", r["cell"], r["corner"], number(r["worst skew (ours)"]) / 100)
            for r in table_with(text, "cell", "corner", "worst skew (ours)")]


def liberty_skew(lib_text: str, cell: str, drive: int) -> float:
    """Worst |cell_rise - cell_fall| / mean of a buffer's arc in a Liberty text, over the
    middle of the table (the skew bench's points, read by bilinear lookup)."""
    from .char import skew
    from .views import libparse as lp
    d = lp.cell_data(lib_text, cell)
    if d is None or not d["arcs"]:
        raise JlcError(cell, "no timing arc in the Liberty")
    a = d["arcs"][0]
    worst = 0.0
    for s, c in skew.points(drive):
        r, f = lp.lookup(a["cell_rise"], s * 1e9, c * 1e12), lp.lookup(a["cell_fall"], s * 1e9, c * 1e12)
        worst = max(worst, abs(r - f) / ((r + f) / 2))
    return worst


def liberty_skew_figures(libs: dict[str, str] | None = None) -> list[Figure]:
    from . import cells
    from .views.liberty import lib_path
    out = []
    for corner in spec.used("function"):
        text = libs[corner] if libs else lib_path(corner).read_text()
        for c in cells.all_cells():
            if c.name.startswith("clkbuf_"):
                out.append(Figure("clkbuf_skew_liberty", c.full_name, corner,
                                  liberty_skew(text, c.full_name, spec.drive(c.name))))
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


def figures() -> list[Figure]:
    """Every stated figure, as the committed reports and views give it."""
    rc = ROWCELLS.read_text()
    return [*area_figures(rc), *bench_skew_figures(rc), *liberty_skew_figures(), *cml_figures(CML.read_text())]


def unmet(figs: list[Figure] | None = None) -> list[Figure]:
    return [f for f in (figures() if figs is None else figs) if not f.met]


HEAD = ["| figure | where | target | measured | measured by (read from) |", "|---|---|---|---|---|"]


def render(rows: list[Figure]) -> str:
    lines = ["# Unmet figures (generated by `jlc unmet --write`)", "",
             "Every target the project states and does not yet meet, read from the committed reports "
             "and views (targets and limits: src/jlc/targets.py). No release is cut while this list "
             "holds a row.", ""]
    lines += HEAD + [f.row() for f in rows] if rows else ["None: every stated target is met."]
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
