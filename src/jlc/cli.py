"""jlc: build and check the jlc_sg13g2 library.

  jlc draw [CELL ...]      draw and extract every (or the named) cell with Magic
  jlc signoff [CELL ...]   draw every (or the named) cell and run its whole spine
  jlc views                write views/lef, views/verilog, views/cdl from the cell data
  jlc array                abutment array: kit DRC, template check, kit LVS (deep)
  jlc char [CORNER ...]    characterize every cell, write views/lib/*.lib
  jlc check --seed N       a score, not a gate: one arc per logic cell per corner drawn from N,
                           re-simulated against the committed Liberty (exit 0 whatever it finds)
  jlc report               reports/signoff.md, reports/rowcells.md, docs/datasheets/*.md
  jlc matching             8-stage chains of each clock buffer (extracted) beside the kit's buf_N:
                           duty-cycle distortion, highest passing rate, period jitter from supply
                           ripple and device noise; reports/matching.md
  jlc chapter              the textbook chapter's NOR2 switching activity and short-circuit energy
                           against the slew ratio, on our extracted cells; reports/chapter.md
  jlc faults               planted faults and damaged copies, each through the check that must catch
                           it: one table, exit 1 if one is missed; reports/kit_xor.md
  jlc hardening            critical charge of every output, inner node and storage pair, ours beside
                           the kit's; the CML latch pair spacing from the GDS; reports/hardening.md
  jlc all                  views, signoff of every cell, array, char, report; CML draw, views, report
  jlc cml-size [--write [--best]]   size the CML cells (src/jlc/cml) by simulating their schematics
  jlc cml-draw [CELL ...]  draw the seven CML blocks, kit DRC, netgen and kit LVS, extracted swing
  jlc cml-views            write views/lef/jlc_sg13g2_cml.lef, views/verilog/jlc_sg13g2_cml.v (drawn blocks)
  jlc cml-report [--schematic]   reports/cml.md, docs/datasheets/jlc_cml_*.md (extracted CML blocks)
  jlc block                a routed block of every row cell: OpenSTA, OpenROAD, kit DRC/LVS,
                           the same block on the kit's cells; reports/block.md
  jlc unmet [--write]      the figures that miss their stated target, read from the committed
                           reports and views, then the deliverables not built (--write: reports/unmet.md)
  jlc release VERSION      tag vVERSION and set the package version; refused while a target is unmet
"""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import JlcError, LIBRARY, cells, nproc, paths, signoff
from .views.cdl import library_cdl
from .views.common import write_atomic
from .views.lef import library_lef
from .views import template_doc
from .views.verilog import library_verilog


def view_paths() -> dict[str, Path]:
    return {"lef": paths.VIEWS / "lef" / f"{LIBRARY}.lef",
            "verilog": paths.VIEWS / "verilog" / f"{LIBRARY}.v",
            "cdl": paths.VIEWS / "cdl" / f"{LIBRARY}.cdl",
            "template": paths.DOCS / "template.md"}


def render_views(cs) -> dict[str, str]:
    return {"lef": library_lef(cs), "verilog": library_verilog(cs), "cdl": library_cdl(cs),
            "template": template_doc.render()}


def cmd_views(args) -> int:
    cs = cells.all_cells()
    for kind, text in render_views(cs).items():
        print(f"wrote {write_atomic(view_paths()[kind], text).relative_to(paths.ROOT)}")
    return 0


def _one(name: str) -> dict:
    """Worker: one cell's spine.  Errors come back as data, not tracebacks."""
    try:
        return signoff.run_cell(cells.get(name), view_paths()["verilog"])
    except JlcError as e:
        return {"cell": f"jlc_{name.removeprefix('jlc_')}", "failures": [str(e)], "error": True}


def _draw(name: str) -> dict:
    try:
        res = signoff.draw(cells.get(name))
        return {"cell": f"jlc_{name}", "failures": [], **res}
    except JlcError as e:
        return {"cell": f"jlc_{name}", "failures": [str(e)], "error": True}


def cmd_draw(args) -> int:
    return _parallel("draw", _draw, args)


def cmd_signoff(args) -> int:
    if not view_paths()["verilog"].exists():
        cmd_views(args)
    return _parallel("signoff", _one, args)


def _parallel(what: str, worker, args) -> int:
    """Run worker over the cells on nproc processes, one progress line per cell."""
    names = args.cells or cells.NAMES
    for n in names:
        cells.get(n)            # unknown or invalid cells fail here, before any work
    jobs = min(args.jobs or nproc(), len(names))
    print(f"{what}: {len(names)} cell(s) on {jobs} process(es)", flush=True)
    failed, t0 = 0, time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(worker, n): n for n in names}
        for done, fut in enumerate(as_completed(futures), 1):
            res = fut.result()
            status = "ok" if not res["failures"] else "FAIL"
            extra = ""
            if "kit_drc" in res:
                extra = (f" DRC {res['kit_drc']['errors']} ({res['kit_drc']['seconds']} s),"
                         f" LVS {res['kit_lvs']['seconds']} s")
            print(f"[{done}/{len(names)}] {res['cell']}: {status}{extra} "
                  f"({time.monotonic() - t0:.0f} s)", flush=True)
            for f in res["failures"]:
                print(f"    {f}", flush=True)
            failed += bool(res["failures"])
    return 1 if failed else 0


def cmd_array(args) -> int:
    from . import abutment
    res = abutment.run(cells.all_cells())
    for f in res["failures"]:
        print(f"    {f}")
    print(f"array {res['top']}: {res['instances']} instances, kit DRC {res['kit_drc']['errors']} "
          f"({res['kit_drc']['seconds']} s), template {res['template']['result']}, "
          f"kit LVS {res['kit_lvs']['outcome']}")
    return 1 if res["failures"] else 0


def cmd_block(args) -> int:
    from . import block
    if _parallel("draw", _draw, args) != 0:      # the merged GDS takes the cells as drawn now
        return 1
    res = block.run(report=True, log=lambda m: print(m, flush=True))
    for f in res["failures"]:
        print(f"    {f}")
    o = res["ours"]
    print(f"block {res['top']}: router {o['route_violations']} violations, kit DRC "
          f"{res['kit_drc']['errors']}, kit LVS {res['kit_lvs']['outcome']}, "
          + ", ".join(f"{c} skew {t['skew_rise_ps']} ps" for c, t in o["timing"].items()))
    return 1 if res["failures"] else 0


def cmd_report(args) -> int:
    from .views import datasheet, rowcells
    from .views.report import write_signoff
    run = _commit()
    for path in (write_signoff(run), rowcells.write(run), *datasheet.write_all(run=run)):
        print(f"wrote {path.relative_to(paths.ROOT)}")
    return 0


def _matching(job: tuple) -> dict:
    """Worker: one clock-buffer chain's DCD and rate (("dcd", buffer, side, load, corner)) or
    one jitter run (("jitter", buffer, side, corner, kind, what)); errors come back as data."""
    from .char import dcd, jitter
    t0 = time.monotonic()
    try:
        got = dcd.measure(*job[1:]) if job[0] == "dcd" else jitter.measure(*job[1:])
        return {"job": job, "failures": [], **got, "seconds": time.monotonic() - t0}
    except Exception as e:      # any worker error comes back as data, named, not as a lost traceback
        return {"job": job, "failures": [f"{type(e).__name__}: {e}"], "error": True}


def _matching_line(r: dict) -> str:
    from .char import jitter
    kind, name, side, *rest = r["job"]
    if kind == "jitter":        # corner, run kind, what: the ripple's Hz, the noise's seed
        corner, run, what = rest
        rest = [corner, {"ripple": f"ripple {jitter.hz_label(what)}", "noise": f"noise seed {what}"}.get(run, run)]
    head = f"jlc_{name} ({side}) {' '.join(map(str, rest))}"
    if kind == "dcd":
        return (f"{head}: DCD {r['dcd']:+.3%} at {r['step'] * 1e12:g} ps ({r['dcd_half_step']:+.3%} at half "
                f"of it), highest rate {r['rate'] / 1e9:.4f} GHz, rail to rail {r['rail_rate'] / 1e9:.4f} GHz "
                f"(DCD {r['dcd_at_rate']:+.3%} there)")
    return f"{head}: period jitter {r['stages'][-1][0] * 1e12:.3f} ps rms at the last stage"


def cmd_matching(args) -> int:
    """Every clock buffer's chain and its kit buf_N's: DCD at 1 GHz and highest passing rate
    (light, nominal, heavy loads), period jitter from supply ripple and device noise (nominal
    load); typ and slow; in parallel: reports/matching.md and its plot."""
    import json
    from .char import dcd, jitter
    args.cells = dcd.buffers()
    if not getattr(args, "drawn", False) and _parallel("draw", _draw, args) != 0:
        return 1                # ours run the extracted netlists of the cells as drawn now
    jit = [("jitter", *j) for j in jitter.jobs()]
    # the longest first: the noise runs, the DCD chains (their rate searches), the rest
    jobs = [j for j in jit if j[4] == "noise"] + [("dcd", *j) for j in dcd.jobs()] + \
        [j for j in jit if j[4] != "noise"]
    t0 = time.monotonic()
    n = min(args.jobs or nproc(), len(jobs))
    print(f"matching: {len(jobs)} run(s) on {n} process(es)", flush=True)
    res, failed = {}, 0
    with ProcessPoolExecutor(max_workers=n) as pool:
        futures = [pool.submit(_matching, j) for j in jobs]
        for done, fut in enumerate(as_completed(futures), 1):
            r = fut.result()
            head = f"[{done}/{len(jobs)}]"
            if r["failures"]:
                failed += 1
                print(f"{head} {' '.join(map(str, r['job']))}: FAIL ({time.monotonic() - t0:.0f} s)\n    "
                      + "\n    ".join(r["failures"]), flush=True)
                continue
            res[r["job"]] = r
            print(f"{head} {_matching_line(r)} ({r['seconds']:.0f} s; {time.monotonic() - t0:.0f} s)", flush=True)
    if failed:
        print(f"matching: {failed} run(s) failed; reports/matching.md left as it was")
        return 1
    write_atomic(paths.BUILD / "matching" / "results.json",
                 json.dumps([{**v, "job": list(k)} for k, v in res.items()], indent=1) + "\n")
    d = {k[1:]: v for k, v in res.items() if k[0] == "dcd"}
    j = {k[1:]: v for k, v in res.items() if k[0] == "jitter"}
    text = dcd.render(d) + "\n" + jitter.render(j, "jlc matching", _commit())
    print(f"wrote {write_atomic(jitter.PLOT, jitter.plot(j)).relative_to(paths.ROOT)}")
    print(f"wrote {write_atomic(dcd.REPORT, text).relative_to(paths.ROOT)}")
    print(f"matching: {time.monotonic() - t0:.0f} s on {n} process(es)")
    return 0


def _commit() -> str:
    """The commit a report names: HEAD, and whether the sources differ from it (the run was
    made with changes not committed yet)."""
    import subprocess
    git = lambda *a: subprocess.run(["git", *a], cwd=paths.ROOT, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD").stdout.strip() or "(no commit)"
    dirty = git("status", "--porcelain", "--", "src", "Makefile").stdout.strip()
    return head + (" with changes to src/ not committed" if dirty else "")


def _hardening(job: tuple) -> dict:
    """Worker: the critical charge of one cell's nodes at one corner; errors come back as data."""
    from .char import upset
    t0 = time.monotonic()
    try:
        return {"job": job, "failures": [], "results": upset.measure(job), "seconds": time.monotonic() - t0}
    except Exception as e:      # any worker error comes back as data, named, not as a lost traceback
        return {"job": job, "failures": [f"{type(e).__name__}: {e}"], "error": True}


def cmd_hardening(args) -> int:
    """Critical charge of every row cell's outputs and inner nodes and of the storage pairs
    in hold, ours beside the kit's (typ and slow); the CML latch pair spacing from the GDS:
    reports/hardening.md."""
    import json
    from .char import upset
    from .cml.report import extracted
    if not getattr(args, "drawn", False):
        args.cells = []
        if _parallel("draw", _draw, args) != 0:
            return 1            # ours run the extracted netlists of the cells as drawn now
        extracted(draw=True)    # and the CML blocks as drawn now
    jobs, t0 = upset.jobs(), time.monotonic()
    n = min(args.jobs or nproc(), len(jobs))
    print(f"hardening: {len(jobs)} job(s) on {n} process(es)", flush=True)
    res, failed = [], 0
    with ProcessPoolExecutor(max_workers=n) as pool:
        futures = [pool.submit(_hardening, j) for j in jobs]
        for done, fut in enumerate(as_completed(futures), 1):
            r = fut.result()
            head = f"[{done}/{len(jobs)}] {' '.join(r['job'])}"
            if r["failures"]:
                failed += 1
                print(f"{head}: FAIL ({time.monotonic() - t0:.0f} s)\n    " + "\n    ".join(r["failures"]), flush=True)
                continue
            got = [q["qcrit"] for q in r["results"] if q["qcrit"] is not None]
            print(f"{head}: {len(r['results'])} case(s), least {min(got) * 1e15 if got else float('nan'):.2f} fC "
                  f"({r['seconds']:.0f} s; {time.monotonic() - t0:.0f} s)", flush=True)
            res += r["results"]
    if failed:
        print(f"hardening: {failed} job(s) failed; reports/hardening.md left as it was")
        return 1
    write_atomic(paths.BUILD / "hardening" / "results.json", json.dumps(res, indent=1) + "\n")
    gaps = upset.spacings()
    text = upset.render([upset.Result(**r) for r in res], gaps, "jlc hardening", _commit())
    print(f"wrote {write_atomic(upset.REPORT, text).relative_to(paths.ROOT)}")
    print(f"hardening: {time.monotonic() - t0:.0f} s on {n} process(es)")
    return 0


def _chapter(job: tuple) -> dict:
    """Worker: one of the textbook chapter's benches; errors come back as data."""
    from .char import chapter
    try:
        return {"job": job, "failures": [], **chapter.measure(job)}
    except Exception as e:      # any worker error comes back as data, named, not as a lost traceback
        return {"job": job, "failures": [f"{type(e).__name__}: {e}"]}


def cmd_chapter(args) -> int:
    """The textbook chapter's analyses on our extracted cells: reports/chapter.md and its plot."""
    from .char import chapter
    from .targets import shown
    if not getattr(args, "drawn", False):
        args.cells = []
        if _parallel("draw", _draw, args) != 0:
            return 1
    jobs, t0 = chapter.jobs(), time.monotonic()
    n = min(args.jobs or nproc(), len(jobs))
    print(f"chapter: {len(jobs)} job(s) on {n} process(es)", flush=True)
    with ProcessPoolExecutor(max_workers=n) as pool:
        done, failed = _collect([pool.submit(_chapter, j) for j in jobs], lambda r: " ".join(r["job"]), t0)
    res = {r["job"]: r for r in done}
    if failed:
        print(f"chapter: {failed} job(s) failed; reports/chapter.md left as it was")
        return 1
    print(f"wrote {shown(write_atomic(chapter.PLOT, chapter.plot(res)))}")
    print(f"wrote {shown(write_atomic(chapter.REPORT, chapter.render(res, 'jlc chapter', _commit())))}")
    return 0


def _fault(name: str) -> dict:
    """Worker: one planted fault through its checks; errors come back as data."""
    from . import faults
    try:
        return {"name": name, "outcomes": faults.run(name), "failures": []}
    except Exception as e:      # any worker error comes back as data, named, not as a lost traceback
        return {"name": name, "outcomes": [], "failures": [f"{type(e).__name__}: {e}"]}


def cmd_faults(args) -> int:
    """Every planted fault and damaged copy through the check that must catch it, one table;
    reports/kit_xor.md (no cell of ours equals a kit cell).  Exit 1 when a fault goes
    uncaught, a check cannot run, or a cell of ours equals a kit cell."""
    from . import faults, kitxor
    from .cml.report import extracted
    from .layout import array
    if not getattr(args, "drawn", False):
        args.cells = []
        if _parallel("draw", _draw, args) != 0:
            return 1
        extracted(draw=True)
        array.build(cells.all_cells(), paths.BUILD / "array" / f"{array.TOP}.gds")
    t0, names = time.monotonic(), list(faults.FAULTS)
    n = min(args.jobs or nproc(), len(names))
    print(f"faults: {len(names)} fault(s) on {n} process(es)", flush=True)
    outcomes, failed = [], []
    with ProcessPoolExecutor(max_workers=n) as pool:
        for done, fut in enumerate(as_completed([pool.submit(_fault, f) for f in names]), 1):
            r = fut.result()
            print(f"[{done}/{len(names)}] {r['name']}: "
                  f"{'could not run' if r['failures'] else 'caught' if all(o.caught for o in r['outcomes']) else 'MISSED'}"
                  f" ({time.monotonic() - t0:.0f} s)", flush=True)
            failed += [f"{r['name']}: {f}" for f in r["failures"]]
            outcomes += r["outcomes"]
    matches = kitxor.check()
    from .targets import shown
    print(f"wrote {shown(write_atomic(kitxor.REPORT, kitxor.render(matches, 'jlc faults', _commit())))}")
    equal = [m for m in matches if m.equal]
    outcomes.append(faults.Outcome("none (every cell of ours as drawn)", "kit XOR (Activ, GatPoly, Metal1)",
                                   not equal, ("equal to a kit cell: " + ", ".join(f"{m.cell} = {m.kit_cell}"
                                                                                 for m in equal)) if equal else
                                   f"no cell equal to a kit cell ({len(matches)} cells)"))
    print(faults.table(outcomes), end="")
    for f in failed:
        print(f"could not run: {f}")
    missed = [o for o in outcomes if not o.caught]
    print(f"faults: {len(outcomes) - len(missed)} of {len(outcomes)} caught, {len(failed)} could not run "
          f"({time.monotonic() - t0:.0f} s)")
    return 1 if missed or failed else 0


def cmd_tune(args) -> int:
    """Size a clock buffer on the Liberty's bench; write its schematic (the sizes' one place)."""
    from .cells import clkbuf
    from .char import tune
    if clkbuf.schematic_path(args.drive).exists():
        start = list(clkbuf.sizes(args.drive))
    else:           # fingers are counts
        start = [int(v) if k in (0, 3) else v for k, v in enumerate(args.start or [])]
    if not start:
        print(f"jlc tune-clkbuf: no clkbuf_{args.drive}.spice yet: give --start F1 WN1 WP1 F2 WN2 WP2 LN1 LP1")
        return 2
    best, res, history = tune.tune(args.drive, start, log=lambda m: print(m, flush=True))
    path = write_atomic(clkbuf.schematic_path(args.drive), clkbuf.schematic_text(args.drive, tuple(best)))
    print(f"clkbuf_{args.drive}: sizes {best}; {tune.summary(res, tune.kit_mid(args.drive))}; wrote {path}")
    return 0


def cmd_cml_size(args) -> int:
    """CML sizing: the smallest tail current meeting swing, tail and toggle targets, or the
    best trade-off if none does; writes reports/cml_sizing.md either way."""
    import json
    from .cml import size
    best, res, done = size.search(args.jobs or nproc(), log=lambda m: print(m, flush=True))
    print(f"chosen: {size.line(best, res)}")
    rooms = size.headrooms(best, paths.BUILD / "cml" / "size" / "headroom")
    print("alternative latch topologies (other cells at the chosen sizes):", flush=True)
    alts = size.alternatives(best, args.jobs or nproc(), log=lambda m: print(m, flush=True))
    write_atomic(size.REPORT, size.report(best, res, done, rooms, alts))
    print(f"wrote {size.REPORT.relative_to(paths.ROOT)}")
    if args.write and (res["meets"] or args.best):
        write_atomic(size.SIZES_FILE, json.dumps(best | {"meets": res["meets"]}, indent=1) + "\n")
        for p in size.write_schematics(best):
            print(f"wrote {p.relative_to(paths.ROOT)}")
    elif args.write:
        print("targets not met: sizes.json and the schematics left as they are (--best writes the trade-off)")
    return 0 if res["meets"] else 1


def cmd_cml_draw(args) -> int:
    """CML block layout: draw, Magic and kit DRC, netgen and kit LVS; the buffer's extracted
    single-ended swing, and each drawn logic block's function and swing extracted (driver,
    fan-out and bias extracted too), at typ and slow."""
    from .cml.layout import NAMES, flow
    names = [n.removeprefix("jlc_") for n in args.cells] or NAMES
    with ProcessPoolExecutor(min(len(names), nproc())) as ex:
        results = list(ex.map(flow.run, names))
    bad = 0
    for r in results:
        print(f"{r.cell}: Magic DRC {r.magic_drc}, kit DRC {r.kit_drc}; netgen: {r.netgen}; kit LVS: {r.kit_lvs}")
        bad += bool(r.failures())
    for corner, swing in flow.swings().items():
        print(f"jlc_cml_buf extracted swing {corner}: {swing * 1e3:.0f} mV")
    for f in flow.functions([n for n in names if n != "cml_bias"], jobs=nproc()):
        print(f"{f.cell} extracted {f.corner}: swing {f.swing * 1e3:.0f} mV, "
              f"function {'ok' if f.ok else 'WRONG at vectors ' + str(f.wrong)}")
        bad += not f.ok or f.swing < flow.SWING_MIN
    return 1 if bad else 0


def cmd_cml_views(args) -> int:
    """Block LEF and Verilog models of the drawn CML blocks, from the block data."""
    from .cml import views as cv
    for kind, text in cv.render().items():
        print(f"wrote {write_atomic(cv.view_paths()[kind], text).relative_to(paths.ROOT)}")
    return 0


def cmd_cml_report(args) -> int:
    """reports/cml.md and docs/datasheets/jlc_cml_*.md, measured on the extracted netlists
    of every CML block (--schematic: a schematic-level draft, marked so in its title)."""
    from .cml import report
    t0 = time.monotonic()
    # `jlc all` has just drawn every block (cml-draw): measure those, do not draw them again
    res = report.run(args.schematic, args.jobs or nproc(), draw=not getattr(args, "drawn", False),
                     log=lambda m: print(m, flush=True))
    for p in report.write(res, args.schematic):
        print(f"wrote {p.relative_to(paths.ROOT)}")
    print(f"cml-report: {time.monotonic() - t0:.0f} s")
    return 0


def _collect(futures: list, name, t0: float) -> tuple[list[dict], int]:
    """Each worker's result as it comes, one progress line each (its failures under it):
    (the results, how many failed)."""
    results, failed = [], 0
    for done, fut in enumerate(as_completed(futures), 1):
        r = fut.result()
        print(f"[{done}/{len(futures)}] {name(r)}: {'FAIL' if r['failures'] else 'ok'} "
              f"({time.monotonic() - t0:.0f} s)", flush=True)
        for f in r["failures"]:
            print(f"    {f}", flush=True)
        failed += bool(r["failures"])
        results.append(r)
    return results, failed


def _char(job: tuple[str, str]) -> dict:
    from .char import liberty
    name, corner = job
    try:
        liberty.store(cells.get(name), corner)
        return {"cell": f"jlc_{name} {corner}", "failures": []}
    except Exception as e:      # any worker error comes back as data, named, not as a lost traceback
        return {"cell": f"jlc_{name} {corner}", "failures": [f"{type(e).__name__}: {e}"], "error": True}


def _calibrate(corner: str) -> str:
    from .char import waveform
    waveform.calibrate(corner)
    return corner


def cmd_char(args) -> int:
    """Characterize every cell at every corner (parallel), then write the Liberty views."""
    from .flow.ngspice import CORNERS
    from .views import liberty as lv
    corners = args.corners or list(CORNERS)
    jobs = [(n, c) for c in corners for n in cells.NAMES]
    t0 = time.monotonic()
    with ProcessPoolExecutor(max_workers=nproc()) as pool:
        for c in pool.map(_calibrate, corners):
            print(f"pre-driver calibrated at {c} ({time.monotonic() - t0:.0f} s)", flush=True)
        _, failed = _collect([pool.submit(_char, j) for j in jobs], lambda r: r["cell"], t0)
    if failed:
        return 1
    if args.compare:
        from .char import libcheck
        stale = {c: d for c in corners
                 if (d := libcheck.differences(lv.lib_path(c).read_text(), lv.library(c), limit=10))}
        for c, diff in stale.items():
            print(f"{lv.lib_path(c).relative_to(paths.ROOT)} differs from a fresh characterization:")
            for d in diff:
                print(f"    {d}")
        print(f"characterization: {time.monotonic() - t0:.0f} s; committed Liberty "
              + ("STALE" if stale else "matches"))
        return 1 if stale else 0
    for c in corners:
        print(f"wrote {write_atomic(lv.lib_path(c), lv.library(c)).relative_to(paths.ROOT)}")
    print(f"characterization: {time.monotonic() - t0:.0f} s on {nproc()} cores")
    return 0


def cmd_check(args) -> int:
    """The score: one arc of every logic cell at each corner of spec.used("function") drawn from
    --seed, re-simulated (cells drawn afresh, run folders in build/check) and compared with the
    committed Liberty.  Exit 0 whatever the deviations: `make check` gates on a fixed list."""
    from .char import libcheck
    drawn = libcheck.draw(args.seed)
    libcheck.need_liberty({e.corner for e in drawn})        # before any drawing or simulation
    args.cells = list(dict.fromkeys(e.cell for e in drawn))
    if _parallel("draw", _draw, args) != 0:                 # the extracted netlists as drawn now
        return 1
    t0 = time.monotonic()
    res = libcheck.score(drawn, paths.BUILD / "check" / f"seed_{args.seed}", args.jobs or nproc(),
                         log=lambda m: print(m, flush=True))
    done = [r for r in res if "dev" in r]
    within = sum(not libcheck.over_limit(r["dev"]) for r in done)
    print(f"seed {args.seed}: {within} of {len(drawn)} drawn arcs within {libcheck.LIMIT:.0%} "
          f"({time.monotonic() - t0:.0f} s); a score, not a gate")
    for r in res:
        if "dev" in r and libcheck.over_limit(r["dev"]):
            print(f"    over: {r['arc'].describe()}: {', '.join(libcheck.over_limit(r['dev']))}")
    return 1 if len(done) < len(res) else 0          # an arc that could not be simulated


def _finestep(job: tuple) -> dict:
    from .char import finestep
    try:
        return finestep.measure(job) | {"failures": []}
    except Exception as e:      # any worker error comes back as data, named
        return {"job": list(job), "failures": [f"{type(e).__name__}: {e}"]}


def cmd_char_accuracy(args) -> int:
    """The fixed list of table points against the fine-step reference: reports/char_accuracy.md."""
    import json
    import subprocess
    from .char import finestep
    from .views import liberty as lv
    jobs, t0 = finestep.jobs(), time.monotonic()
    n = min(args.jobs or nproc(), len(jobs))
    print(f"char-accuracy: {len(jobs)} point(s) on {n} process(es)", flush=True)
    with ProcessPoolExecutor(max_workers=n) as pool:
        results, failed = _collect([pool.submit(_finestep, j) for j in jobs],
                                   lambda r: "jlc_" + " ".join(map(str, r["job"])), t0)
    if failed:
        return 1
    write_atomic(paths.BUILD / "finestep" / "results.json", json.dumps(results, indent=1) + "\n")
    git = lambda *a: subprocess.run(["git", *a], cwd=paths.ROOT, capture_output=True, text=True, check=True).stdout
    corners = {c for _, c, _, _ in jobs}
    before = {c: git("show", f"{finestep.BASE}:{lv.lib_path(c).relative_to(paths.ROOT)}") for c in corners}
    now = {c: lv.lib_path(c).read_text() for c in corners}
    text = finestep.render(results, before, now, "jlc char-accuracy", git("rev-parse", "--short", "HEAD").strip())
    print(f"wrote {write_atomic(finestep.REPORT, text).relative_to(paths.ROOT)} ({time.monotonic() - t0:.0f} s)")
    return 0


def cmd_bench(args) -> int:
    """Core-seconds per timing table: the characterizer beside a plain-batch floor."""
    from .char import benchmark
    import os
    import subprocess
    res = benchmark.repeated(args.runs, log=lambda m: print(m, flush=True))
    print(benchmark.summary(res))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.ROOT, capture_output=True,
                            text=True).stdout.strip() or "(no commit)"
    host = f"{nproc()} cores, load average {os.getloadavg()[0]:.1f} at the end"
    print(f"wrote {write_atomic(benchmark.REPORT, benchmark.render(res, 'jlc bench', commit, host)).relative_to(paths.ROOT)}")
    return 0


def cmd_unmet(args) -> int:
    """Print the unmet figures, then the deliverables not built (exit 0: the list is
    information, not a failure; evidence that cannot be read is an error)."""
    from . import deliverables, targets
    rows = targets.unmet()
    print(f"unmet figures: {len(rows) or 'none'} (targets in src/jlc/targets.py)")
    for f in rows:
        print(f.row())
    todo = deliverables.unbuilt()
    print(f"deliverables not built: {len(todo) or 'none'} (src/jlc/deliverables.py)")
    for u in todo:
        print(u.row())
    if args.write:
        print(f"wrote {write_atomic(targets.UNMET, targets.render(rows, todo)).relative_to(paths.ROOT)}")
    return 0


def cmd_release(args) -> int:
    from . import release
    release.release(args.version, log=lambda m: print(m, flush=True))
    return 0


def cmd_all(args) -> int:
    rc = cmd_views(args)
    rc |= cmd_signoff(args)
    rc |= cmd_array(args)
    args.corners, args.compare = [], False
    rc |= cmd_char(args)
    rc |= cmd_report(args)
    args.drawn = True           # every cell signed off (drawn) above
    rc |= cmd_matching(args)
    # the CML blocks: sign-off and extracted function, their views, the measured table
    args.cells, args.schematic = [], False
    rc |= cmd_cml_draw(args)
    args.drawn = True
    rc |= cmd_cml_views(args)
    rc |= cmd_cml_report(args)
    rc |= cmd_hardening(args)   # every cell drawn above, the CML blocks too
    rc |= cmd_chapter(args)
    args.write = True
    rc |= cmd_unmet(args)
    return rc


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="jlc", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name, fn in (("draw", cmd_draw), ("signoff", cmd_signoff), ("views", cmd_views), ("array", cmd_array),
                     ("report", cmd_report), ("all", cmd_all), ("block", cmd_block)):
        p = sub.add_parser(name)
        p.set_defaults(fn=fn, cells=[], jobs=0)
        if name in ("draw", "signoff"):
            p.add_argument("cells", nargs="*", help="cell names (default: all)")
        if name in ("draw", "signoff", "all"):
            p.add_argument("-j", "--jobs", type=int, default=0, help="processes (default: nproc)")
    p = sub.add_parser("chapter", help="the textbook chapter's analyses on our extracted cells: reports/chapter.md")
    p.add_argument("-j", "--jobs", type=int, default=0, help="processes (default: nproc)")
    p.set_defaults(fn=cmd_chapter)
    p = sub.add_parser("faults", help="planted faults and damaged copies through the checks that must catch "
                                      "them, one table; reports/kit_xor.md")
    p.add_argument("-j", "--jobs", type=int, default=0, help="processes (default: nproc)")
    p.add_argument("--drawn", action="store_true", help="the cells, CML blocks and array as the build folder "
                                                         "holds them (not drawn again)")
    p.set_defaults(fn=cmd_faults)
    p = sub.add_parser("hardening", help="critical charge of every node, ours beside the kit's; the CML latch "
                                         "pair spacing: reports/hardening.md")
    p.add_argument("-j", "--jobs", type=int, default=0, help="processes (default: nproc)")
    p.set_defaults(fn=cmd_hardening)
    p = sub.add_parser("matching", help="clock-buffer chains' duty-cycle distortion, rate and jitter beside "
                                        "the kit's: reports/matching.md")
    p.add_argument("-j", "--jobs", type=int, default=0, help="processes (default: nproc)")
    p.set_defaults(fn=cmd_matching)
    p = sub.add_parser("char", help="characterize every cell and write the Liberty views")
    p.add_argument("corners", nargs="*", help="corners (default: all three)")
    p.add_argument("--compare", action="store_true",
                   help="compare the committed Liberty with a fresh characterization, write nothing")
    p.set_defaults(fn=cmd_char)
    p = sub.add_parser("check", help="a score, not a gate: one arc per logic cell per corner drawn from "
                                     "--seed, re-simulated against the committed Liberty")
    p.add_argument("--seed", type=int, required=True, help="the draw's seed (an integer)")
    p.add_argument("-j", "--jobs", type=int, default=0, help="processes (default: nproc)")
    p.set_defaults(fn=cmd_check)
    p = sub.add_parser("char-accuracy", help="the Liberty's numerics against a fine-step reference at a fixed "
                                             "list of points: reports/char_accuracy.md")
    p.add_argument("-j", "--jobs", type=int, default=0, help="processes (default: nproc)")
    p.set_defaults(fn=cmd_char_accuracy)
    p = sub.add_parser("bench", help="core-seconds per timing table of the characterizer and of a "
                                     "plain-batch floor, one process")
    p.add_argument("--runs", type=int, default=3, help="runs; the figure is their median (default 3)")
    p.set_defaults(fn=cmd_bench)
    p = sub.add_parser("tune-clkbuf", help="size a clock buffer for equal rise/fall (writes its schematic)")
    p.add_argument("drive", type=int, choices=(2, 4, 8, 16))
    p.add_argument("--start", type=float, nargs=8, help="first sizes of a buffer with no schematic yet")
    p.set_defaults(fn=cmd_tune)
    p = sub.add_parser("cml-size", help="size the CML cells by simulation of their schematics")
    p.add_argument("-j", "--jobs", type=int, default=0, help="processes (default: nproc)")
    p.add_argument("--write", action="store_true", help="write sizes.json and the schematics' numbers")
    p.add_argument("--best", action="store_true",
                   help="with --write: write the best trade-off even if it misses the targets")
    p.set_defaults(fn=cmd_cml_size)
    p = sub.add_parser("cml-draw", help="draw and check the CML blocks' layout")
    p.add_argument("cells", nargs="*", help="cml_bias, cml_buf, cml_and2, cml_xor2, cml_mux2, cml_latch, "
                                            "cml_dff (default: all)")
    p.set_defaults(fn=cmd_cml_draw)
    p = sub.add_parser("cml-views", help="write the CML blocks' LEF and Verilog views")
    p.set_defaults(fn=cmd_cml_views)
    p = sub.add_parser("cml-report", help="measure the CML blocks (extracted): reports/cml.md, datasheets")
    p.add_argument("-j", "--jobs", type=int, default=0, help="processes (default: nproc)")
    p.add_argument("--schematic", action="store_true",
                   help="development only: measure the schematics; the report says so in its title")
    p.set_defaults(fn=cmd_cml_report)
    p = sub.add_parser("unmet", help="list the figures that miss their target (committed reports and views) "
                                     "and the deliverables not built")
    p.add_argument("--write", action="store_true", help="also write reports/unmet.md")
    p.set_defaults(fn=cmd_unmet)
    p = sub.add_parser("release", help="tag a release; refused while the unmet list holds a row")
    p.add_argument("version", help="e.g. 0.2.0")
    p.set_defaults(fn=cmd_release)
    args = ap.parse_args(argv)
    try:
        return args.fn(args)
    except JlcError as e:
        print(f"jlc: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
