"""Level 18: checks that cannot run.  Each gate, given its input removed or garbled, fails
with a message naming the file (and the line where there is one): a missing report, an
empty or garbled one is never a pass, a zero or a skip.

The parsers are fed copies or small files made here; no kit DRC, LVS or simulation runs
(the template deck and OpenSTA run, on inputs they refuse at once)."""
import importlib.util
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from jlc import JlcError, cells, cli, paths
from jlc.block import checks
from jlc.char import bench, dcd, finestep, function, libcheck, waveform
from jlc.cml import sim
from jlc.flow import klayout
from jlc.signoff import template_check, template_verdict


def _script(name: str):
    """A checks/ script as a module (its functions called in this process)."""
    spec = importlib.util.spec_from_file_location(name, paths.CHECKS / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


lef_check = _script("lef_check")


def _gds(path: Path, cell: str) -> Path:
    """A GDS holding one cell `cell` with one Metal1 box."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    ly.write(str(path))
    return path


def _line_of(text: str, needle: str, start: str = "") -> int:
    """1-based number of the first line holding `needle` after the first holding `start`."""
    k = text.index(needle, text.index(start) if start else 0)
    return text.count("\n", 0, k) + 1


# ------------------------------------------------------------------ LEF against GDS

LEF = lambda: cli.view_paths()["lef"]
GDS_DIR = lambda: paths.BUILD / "gds"


def test_lef_check_passes_the_library_lef():
    assert lef_check.check(str(LEF()), str(GDS_DIR())) == []


def test_lef_check_fails_an_empty_lef(tmp_path):
    lef = tmp_path / "empty.lef"
    lef.write_text("")
    report = tmp_path / "report.txt"
    p = subprocess.run([sys.executable, str(paths.CHECKS / "lef_check.py"), str(lef), str(GDS_DIR()), str(report)],
                       capture_output=True, text=True)
    assert p.returncode == 1 and report.read_text() == f"{lef}: no MACRO parsed\nRESULT: FAIL 1\n", report.read_text()


def test_lef_check_fails_a_missing_lef(tmp_path):
    lef = tmp_path / "none.lef"
    assert lef_check.check(str(lef), str(GDS_DIR())) == [f"{lef}: no such LEF"]


# a line of jlc_inv_1 damaged three ways: each is named by file and line, not skipped
GARBLED = {
    "rect": ("  PIN A\n", "RECT 0.640 1.350 0.830 3.030 ;", "RECT 0.640 1.350 0.830 ;",
             "jlc_inv_1: line in PIN A PORT does not parse"),
    "keyword": ("  PIN A\n", "DIRECTION INPUT ;", "DIRECTOIN INPUT ;", "jlc_inv_1: line in PIN A does not parse"),
    "macro": ("MACRO jlc_inv_1\n", "ORIGIN 0.000 0.000 ;", "ORIGIN 0.000 ;",
              "jlc_inv_1: line in the MACRO does not parse"),
}


@pytest.mark.parametrize("how", GARBLED)
def test_lef_check_fails_a_garbled_line(tmp_path, how):
    after, old, new, what = GARBLED[how]
    text = LEF().read_text()
    i = text.index(old, text.index(after, text.index("MACRO jlc_inv_1\n")))
    bad = tmp_path / "bad.lef"
    bad.write_text(text[:i] + new + text[i + len(old):])
    n = text.count("\n", 0, i) + 1
    errors = lef_check.check(str(bad), str(GDS_DIR()))
    assert errors and errors[0].startswith(f"{bad}:{n}: {what}"), errors


def test_lef_check_fails_a_macro_without_size(tmp_path):
    text = LEF().read_text()
    i = text.index("  SIZE ", text.index("MACRO jlc_inv_1\n"))
    bad = tmp_path / "nosize.lef"
    bad.write_text(text[:i] + text[text.index("\n", i) + 1:])
    n = _line_of(bad.read_text(), "END jlc_inv_1\n")
    errors = lef_check.check(str(bad), str(GDS_DIR()))
    assert f"{bad}:{n}: jlc_inv_1: no SIZE in the MACRO" in errors, errors


def test_lef_check_fails_a_lef_cut_inside_a_macro(tmp_path):
    text = LEF().read_text()
    bad = tmp_path / "cut.lef"
    bad.write_text(text[:text.index("  END A\n", text.index("MACRO jlc_inv_2\n"))])
    n = len(bad.read_text().splitlines())
    errors = lef_check.check(str(bad), str(GDS_DIR()))
    assert f"{bad}:{n}: jlc_inv_2: the file ends inside the MACRO (no END jlc_inv_2)" in errors, errors


def test_lef_check_fails_a_gds_without_macro(tmp_path):
    text = LEF().read_text()
    i = text.index("MACRO jlc_inv_1\n")
    bad = tmp_path / "no_inv_1.lef"
    bad.write_text(text[:i] + text[text.index("END jlc_inv_1\n", i) + len("END jlc_inv_1\n"):])
    errors = lef_check.check(str(bad), str(GDS_DIR()))
    assert errors == [f"jlc_inv_1: no MACRO in {bad} for {GDS_DIR() / 'jlc_inv_1.gds'}"], errors


def _gds_dir(tmp_path, instead: dict) -> Path:
    """A GDS folder of links to the built cells, with `instead` {name: path or None} in place."""
    d = tmp_path / "gds"
    d.mkdir()
    for g in GDS_DIR().glob("*.gds"):
        if g.stem not in instead:
            (d / g.name).symlink_to(g)
    for name, path in instead.items():
        if path is not None:
            (d / f"{name}.gds").symlink_to(path)
    return d


def test_lef_check_fails_a_macro_without_gds(tmp_path):
    d = _gds_dir(tmp_path, {"jlc_inv_1": None})
    assert lef_check.check(str(LEF()), str(d)) == [f"jlc_inv_1: no GDS {d / 'jlc_inv_1.gds'}"]


def test_lef_check_fails_a_gds_without_its_cell(tmp_path):
    d = _gds_dir(tmp_path, {"jlc_inv_1": _gds(tmp_path / "other.gds", "jlc_other")})
    assert lef_check.check(str(LEF()), str(d)) == [f"jlc_inv_1: {d / 'jlc_inv_1.gds'} has no cell jlc_inv_1"]


def test_lef_check_fails_a_gds_that_does_not_read(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a GDS file at all")
    d = _gds_dir(tmp_path, {"jlc_inv_1": junk})
    errors = lef_check.check(str(LEF()), str(d))
    assert len(errors) == 1 and errors[0].startswith(f"jlc_inv_1: {d / 'jlc_inv_1.gds'} does not read"), errors


# ------------------------------------------------------------------ kit DRC report

CLEAN_LYRDB = "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <categories>\n </categories>\n" \
              " <items>\n </items>\n</report-database>\n"
ONE_ITEM = CLEAN_LYRDB.replace(" <items>\n", " <items>\n  <item>\n   <category>'M1.b'</category>\n"
                                             "   <cell>jlc_inv_1</cell>\n   <values>\n"
                                             "    <value>edge-pair: (0.1,0.2;0.3,0.2)/(0.1,0.3;0.3,0.3)</value>\n"
                                             "   </values>\n  </item>\n")


def test_drc_report_reads(tmp_path):
    clean, one = tmp_path / "clean.lyrdb", tmp_path / "one.lyrdb"
    clean.write_text(CLEAN_LYRDB)
    one.write_text(ONE_ITEM)
    assert klayout.drc_violations(clean) == Counter() and klayout.drc_items(clean) == []
    assert klayout.drc_violations(one) == Counter({"M1.b": 1})
    assert klayout.drc_items(one) == [("M1.b", "jlc_inv_1", [0.1, 0.3, 0.1, 0.3])]


@pytest.mark.parametrize("reader", [klayout.drc_violations, klayout.drc_items])
def test_drc_report_without_items_fails(tmp_path, reader):
    bad = tmp_path / "noitems.lyrdb"
    bad.write_text(CLEAN_LYRDB.replace(" <items>\n </items>\n", ""))
    with pytest.raises(JlcError, match=re.escape(f"{bad}: the DRC report has no <items> element")):
        reader(bad)


@pytest.mark.parametrize("reader", [klayout.drc_violations, klayout.drc_items])
def test_drc_report_that_does_not_parse_fails(tmp_path, reader):
    bad = tmp_path / "cut.lyrdb"
    bad.write_text(ONE_ITEM[:ONE_ITEM.index("</category>")])       # cut inside an item
    with pytest.raises(JlcError, match=re.escape(f"{bad}:") + r"\d+: the DRC report does not parse"):
        reader(bad)


@pytest.mark.parametrize("reader", [klayout.drc_violations, klayout.drc_items])
def test_missing_drc_report_fails(tmp_path, reader):
    with pytest.raises(JlcError, match=re.escape(f"no DRC report {tmp_path / 'none.lyrdb'}")):
        reader(tmp_path / "none.lyrdb")


# ------------------------------------------------------------------ kit LVS log

OUTCOME = "17-Dec-2026 16:29:07 | INFO    | | Outcome          | Comparison mode: PASS (netlists match).      |\n"


def test_lvs_outcome_reads(tmp_path):
    log = tmp_path / "lvs.log"
    log.write_text("start\n" + OUTCOME + "end\n")
    assert klayout.lvs_outcome(log) == "Comparison mode: PASS (netlists match)."


def test_lvs_log_without_outcome_fails(tmp_path):
    log = tmp_path / "lvs.log"
    log.write_text("start\n17-Dec-2026 16:29:07 | ERROR   | LVS run failed\n")
    with pytest.raises(JlcError, match=re.escape(f"{log}: no Outcome line in the kit LVS log")):
        klayout.lvs_outcome(log)


def test_lvs_garbled_outcome_line_fails(tmp_path):
    log = tmp_path / "lvs.log"
    log.write_text("start\n" + OUTCOME.split("Comparison")[0] + "\n")
    with pytest.raises(JlcError, match=re.escape(f"{log}:2: the kit LVS Outcome line does not parse")):
        klayout.lvs_outcome(log)


def test_missing_lvs_log_fails(tmp_path):
    with pytest.raises(JlcError, match=re.escape(f"no kit LVS log {tmp_path / 'none.log'}")):
        klayout.lvs_outcome(tmp_path / "none.log")


# ------------------------------------------------------------------ template deck

def test_template_deck_without_the_cell_fails(tmp_path):
    gds = _gds(tmp_path / "other.gds", "jlc_other")
    with pytest.raises(JlcError) as e:
        template_check(gds, "jlc_inv_1", tmp_path / "r.txt")
    assert f"{gds} has no cell jlc_inv_1" in str(e.value) and "exited 2" in str(e.value), e.value
    assert not (tmp_path / "r.txt").exists()


def test_template_deck_without_the_gds_fails(tmp_path):
    with pytest.raises(JlcError, match=re.escape(f"no GDS {tmp_path / 'none.gds'}")):
        template_check(tmp_path / "none.gds", "jlc_inv_1", tmp_path / "r.txt")


def test_template_report_reads(tmp_path):
    r = tmp_path / "r.txt"
    r.write_text("TPL.ring jlc_inv_1@r0 *1 0,0: p+ ring left side not fully drawn\nRESULT: FAIL 1\n")
    assert template_verdict(r, 1) == {"passed": False, "result": "RESULT: FAIL 1",
                                      "violations": [r.read_text().splitlines()[0]]}
    r.write_text("RESULT: PASS\n")
    assert template_verdict(r, 0)["passed"]


@pytest.mark.parametrize("text,what", [
    ("", ":0: no RESULT line"),
    ("TPL.ring jlc_inv_1@r0 *1 0,0: p+ ring left side not fully drawn\n", ":1: no RESULT line"),
    ("TPL.ring a: b\nRESULT: PAS\n", ":2: no RESULT line"),
    ("TPL.ring a: b\nRESULT: PASS\n", ":2: 'RESULT: PASS' but 1 violation lines"),
    ("Traceback (most recent call last):\nRESULT: FAIL 1\n", ":1: not a template deck violation"),
])
def test_template_report_without_a_verdict_fails(tmp_path, text, what):
    r = tmp_path / "r.txt"
    r.write_text(text)
    with pytest.raises(JlcError, match=re.escape(f"{r}{what}")):
        template_verdict(r)


def test_missing_template_report_fails(tmp_path):
    with pytest.raises(JlcError, match=re.escape(f"no template deck report {tmp_path / 'none.txt'}")):
        template_verdict(tmp_path / "none.txt", 0)


# ------------------------------------------------------------------ OpenSTA

def test_opensta_fails_a_missing_liberty(tmp_path):
    lib = tmp_path / "none.lib"
    assert libcheck.sta_problems(lib, tmp_path / "sta") == [f"no Liberty file {lib}"]


def test_opensta_fails_a_garbled_liberty(tmp_path):
    lib = tmp_path / "bad.lib"
    lib.write_text("library (bad) {\n  cell (a) { garbage ;; }\n")
    problems = libcheck.sta_problems(lib, tmp_path / "sta")
    assert f"OpenSTA did not reach the end of {tmp_path / 'sta' / 'read_liberty.tcl'} (reading {lib})" in problems, \
        problems
    assert any(str(lib) in p and "line 2" in p for p in problems), problems


# report_checks -path_delay max, then min (block/sta.tcl), as OpenSTA prints them
STA_LOG = """Startpoint: clk (clock source 'clk')
Endpoint: gclk[3] (output port clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   1.0000    1.0000   clock clk (fall edge)
   0.4791    1.4791   clock network delay
             1.4791 v gclk[3] (out)
             1.4791   data arrival time
-------------------------------------------------------------
             0.3209   slack (MET)


Startpoint: d[3] (input port clocked by clk)
Endpoint: any_n (output port clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   0.2000    0.2000 ^ input external delay
   0.0576    0.2576 v u_any/Y (jlc_nor2_1)
            -0.2576   data arrival time
-------------------------------------------------------------
             0.4576   slack (MET)

"""


def test_block_sta_log_reads(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text(STA_LOG)
    assert checks.sta_clean(log) == [] and checks.sta_clean(STA_LOG) == []


def test_block_sta_log_without_its_min_section_fails(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text(STA_LOG[:STA_LOG.index("Startpoint: d[3]")])
    assert checks.sta_clean(log) == [f"{log}: OpenSTA reported no min path (report_checks -path_delay min)"]


def test_block_sta_log_cut_inside_a_path_fails(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text(STA_LOG[:STA_LOG.index("             0.4576   slack")])
    assert f"{log}: OpenSTA: the last path has no slack line (the log ends inside it)" in checks.sta_clean(log)


def test_block_sta_log_with_a_garbled_line_fails(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text(STA_LOG.replace("   0.4791    1.4791   clock network delay", "   O.4791 clock network delay"))
    n = _line_of(STA_LOG, "clock network delay")
    assert checks.sta_clean(log) == [f"{log}:{n}: OpenSTA log line does not parse: 'O.4791 clock network delay'"]


def test_block_sta_log_missing_fails(tmp_path):
    assert checks.sta_clean(tmp_path / "none.log") == [f"no OpenSTA log {tmp_path / 'none.log'}"]


DEF = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 jlc_sg13g2_site 0 0 N DO 8 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - t0 jlc_tap + PLACED ( 0 0 ) N ;
    - u0 jlc_inv_1
      + PLACED ( 960 0 ) N ;
END COMPONENTS
END DESIGN
"""


def test_block_def_reads(tmp_path):
    d = tmp_path / "b.def"
    d.write_text(DEF)
    assert [c.master for c in checks.components(d)] == ["jlc_tap", "jlc_inv_1"]
    assert checks.rows(d) == [checks.Row(0, 0, 8, 480)] and checks.dbu(d) == 1000


def test_block_def_without_components_fails(tmp_path):
    d = tmp_path / "b.def"
    d.write_text(DEF[:DEF.index("COMPONENTS")])
    with pytest.raises(JlcError, match=re.escape(f"{d}: DEF has no COMPONENTS section")):
        checks.components(d)
    assert checks.every_row_cell(d) == [f"DEF: {d}: DEF has no COMPONENTS section"]


@pytest.mark.parametrize("old,new,line,what", [
    ("DO 8 BY 1", "DO 8 BY", 3, "ROW does not parse"),
    ("+ PLACED ( 960 0 )", "+ PLACED ( 960 )", 6, "unplaced or unreadable component"),
])
def test_block_def_with_a_garbled_line_fails(tmp_path, old, new, line, what):
    d = tmp_path / "b.def"
    d.write_text(DEF.replace(old, new))
    lef = cli.view_paths()["lef"]
    with pytest.raises(JlcError, match=re.escape(f"{d}:{line}: {what}")):
        checks.row_sites(d, checks.lef_widths(lef))
    assert checks.tap_policy(d, lef)[0].startswith(f"DEF: {d}:{line}: {what}")


def test_block_def_missing_fails(tmp_path):
    d = tmp_path / "none.def"
    assert checks.tap_policy(d, cli.view_paths()["lef"]) == [f"DEF: no DEF {d}"]


def test_block_lef_without_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    text = cli.view_paths()["lef"].read_text()
    i = text.index("  SIZE ", text.index("MACRO jlc_inv_2\n"))
    lef.write_text(text[:i] + text[text.index("\n", i) + 1:])
    n = _line_of(text, "MACRO jlc_inv_2\n")
    with pytest.raises(JlcError, match=re.escape(f"{lef}:{n}: MACRO jlc_inv_2 has no SIZE")):
        checks.lef_widths(lef)


def test_block_report_says_not_run_without_sta():
    from jlc.block.report import sta_cell
    assert sta_cell([]) == "NOT RUN" and sta_cell([{"failures": []}]) == "no warning"


# ------------------------------------------------------------------ waveform readers

ROWS4 = " 0.00000000e+00  1.00000000e-01  0.00000000e+00 -2.00000000e-06 \n" \
        " 1.00000000e-12  1.10000000e-01  1.00000000e-12 -2.10000000e-06 \n"

# (reader, a good file's text, what it reads, the line to garble, how)
READERS = {
    "bench": (bench._waveform, ROWS4 * 2,
              [(0.0, 0.1, -2e-06), (1e-12, 0.11, -2.1e-06)] * 2, 3, " 0.00000000e+00  1.00000000e-01  0.0 \n"),
    "finestep": (finestep._read, ROWS4 * 5, [[0.0, 0.1, -2e-06], [1e-12, 0.11, -2.1e-06]] * 5, 4,
                 " 1.0e-12 0.1 1.0e-12 nan- \n"),
    "dcd": (dcd._read, " 0.0 0.1 1.2\n 1e-12 0.2 1.1\n", [(0.0, 0.1, 1.2), (1e-12, 0.2, 1.1)], 2,
            " 1e-12 0.2\n"),
    "cml": (lambda p: sim.read_rows(p, 3), " time  v(a)  v(b) \n 0.0 0.1 1.2\n 1e-12 0.2 1.1\n",
            [[0.0, 0.1, 1.2], [1e-12, 0.2, 1.1]], 3, " 1e-12 0.2 1.1 0.0\n"),
}


@pytest.mark.parametrize("name", READERS)
def test_waveform_reader_reads(tmp_path, name):
    read, text, want, _, _ = READERS[name]
    f = tmp_path / "w.txt"
    f.write_text(text)
    assert read(f) == want


@pytest.mark.parametrize("name", READERS)
def test_waveform_reader_fails_a_garbled_line(tmp_path, name):
    read, text, _, n, bad = READERS[name]
    lines = text.splitlines(keepends=True)
    lines[n - 1] = bad
    f = tmp_path / "w.txt"
    f.write_text("".join(lines))
    with pytest.raises(JlcError, match=re.escape(f"{f}:{n}: not a waveform row")):
        read(f)


@pytest.mark.parametrize("name", READERS)
def test_waveform_reader_fails_a_missing_file(tmp_path, name):
    with pytest.raises(JlcError, match=re.escape(f"no waveform file {tmp_path / 'none.txt'}")):
        READERS[name][0](tmp_path / "none.txt")


def test_cml_waveform_without_its_names_line_fails(tmp_path):
    f = tmp_path / "w.dat"
    f.write_text(" 0.0 0.1 1.2\n 1e-12 0.2 1.1\n")
    with pytest.raises(JlcError, match=re.escape(f"{f}:1: no line of vector names")):
        sim.read_rows(f, 3)


def test_slew_sweep_fails_a_garbled_line(tmp_path):
    log = tmp_path / "typ_rise.log"
    good = "".join(f"JLC_SLEW {k} 1.0e-10 {1.5e-10 + k * 1e-12:.4e}\n" for k in range(len(waveform.SWEEP)))
    assert len(waveform.slew_points(good, log)) == len(waveform.SWEEP)
    bad = good.replace("JLC_SLEW 3 1.0e-10", "JLC_SLEW 3 failed")
    with pytest.raises(JlcError, match=re.escape(f"{log}:4: JLC_SLEW line does not parse")):
        waveform.slew_points(bad, log)
    with pytest.raises(JlcError, match=re.escape(f"{log}: pre-driver calibration: 39 of 40 JLC_SLEW points")):
        waveform.slew_points("".join(good.splitlines(keepends=True)[:3] + good.splitlines(keepends=True)[4:]), log)


def test_function_measurement_missing_fails(tmp_path):
    log = tmp_path / "func_typ.log"
    assert function.measured({"v_y_0": 1.2}, "V_Y_0", cells.get("inv_1"), log) == 1.2
    with pytest.raises(JlcError, match=re.escape(f"{log}: no measurement v_y_1")):
        function.measured({"v_y_0": 1.2}, "v_Y_1", cells.get("inv_1"), log)


def test_operating_point_fails_a_garbled_line(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "simulate_text", lambda *a: "Note: x\nJLCOP p0 1.5\nJLCOP p1 nope\n")
    with pytest.raises(JlcError, match=re.escape(f"{tmp_path / 'op.log'}:3: JLCOP line does not parse")):
        sim.operating_point("jlc_cml_buf", "", "typ_1p20V_25C", ["v(a)", "v(b)"], tmp_path, "op", "t")


def test_leakage_bench_fails_a_garbled_current(tmp_path, monkeypatch):
    from jlc.flow import ngspice
    monkeypatch.setattr(ngspice, "simulate_text", lambda *a: "i(vdd) = -1.0e-12\ni(vi_a) = nan?\n")
    with pytest.raises(JlcError, match=re.escape(f"{tmp_path / 'leak_1'}.log:2: leakage bench current does not parse")):
        bench.leakage(cells.get("inv_1"), {"A": 1}, "typ_1p20V_25C", tmp_path)


# ------------------------------------------------------------------ Magic's DRC count

MAGIC_LOG = "Loading ...\nJLC_MAGIC_DRC 2\nJLC_MAGIC_DRC_WHY a rule\nJLC_MAGIC_DONE\n"


def test_magic_drc_count_reads(tmp_path):
    from jlc.flow import magic
    assert magic.drc_of(MAGIC_LOG, tmp_path / "magic.log") == (2, ["a rule"])


@pytest.mark.parametrize("text,message", [
    (MAGIC_LOG.replace("JLC_MAGIC_DONE\n", ""), "stopped before the end of its script"),   # cut short
    (MAGIC_LOG.replace("JLC_MAGIC_DRC 2\n", ""), "no 'JLC_MAGIC_DRC <count>' line"),       # count removed
    (MAGIC_LOG.replace("JLC_MAGIC_DRC 2", "JLC_MAGIC_DRC two"), r"magic.log:2: the Magic DRC count does not parse"),
])
def test_magic_log_without_its_count_fails(tmp_path, text, message):
    from jlc.flow import magic
    log = tmp_path / "magic.log"
    with pytest.raises(JlcError, match=message) as e:
        magic.drc_of(text, log, "jlc_inv_1")
    assert str(log) in str(e.value)


# ---- the LEF check: one bad macro, pin or label among good ones ------------------------------

def _inv_1_gds(tmp_path, edit) -> Path:
    """A copy of jlc_inv_1's GDS with edit(layout, top cell) applied."""
    ly = db.Layout()
    ly.read(str(GDS_DIR() / "jlc_inv_1.gds"))
    edit(ly, ly.cell("jlc_inv_1"))
    out = tmp_path / "jlc_inv_1.gds"
    ly.write(str(out))
    return out


def _label_a(ly, top):
    """The Metal1 label text shape of pin A."""
    shapes = top.shapes(ly.layer(8, 25))
    found = [s for s in shapes.each() if s.is_text() and s.text_string == "A"]
    assert len(found) == 1, "jlc_inv_1 has no single Metal1 label A"
    return shapes, found[0]


def test_lef_check_names_the_one_macro_whose_size_is_off(tmp_path):
    """jlc_inv_1's SIZE one grid step wider, every other macro as built: one error, its."""
    text = cli.view_paths()["lef"].read_text()
    i = text.index("  SIZE ", text.index("MACRO jlc_inv_1\n"))
    e = text.index(" BY ", i)
    bad = tmp_path / "size.lef"
    bad.write_text(text[:i] + f"  SIZE {float(text[i + 7:e]) + 0.005:.3f}" + text[e:])
    errors = lef_check.check(str(bad), str(GDS_DIR()))
    assert len(errors) == 1 and errors[0].startswith("jlc_inv_1: SIZE"), errors


def test_lef_check_names_a_pin_whose_label_is_missing(tmp_path):
    def drop(ly, top):
        shapes, s = _label_a(ly, top)
        shapes.erase(s)
    d = _gds_dir(tmp_path, {"jlc_inv_1": _inv_1_gds(tmp_path, drop)})
    assert lef_check.check(str(cli.view_paths()["lef"]), str(d)) == ["jlc_inv_1: pin A has no label in the GDS"]


def test_lef_check_names_a_label_off_its_shape(tmp_path):
    """Pin A's label moved 0.5 um off A's Metal1 (onto nothing of A's LEF shapes)."""
    def move(ly, top):
        shapes, s = _label_a(ly, top)
        t = s.text
        shapes.erase(s)
        shapes.insert(t.moved(int(round(-0.5 / ly.dbu)), 0))
    d = _gds_dir(tmp_path, {"jlc_inv_1": _inv_1_gds(tmp_path, move)})
    assert lef_check.check(str(cli.view_paths()["lef"]), str(d)) == \
        ["jlc_inv_1: the GDS label of pin A is not on its LEF shapes"]
