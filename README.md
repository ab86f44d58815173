# jacketed-logic-cells (`jlc_sg13g2`)

A small, hardened standard-cell library for the IHP SG13G2 130 nm open kit, generated in Python.
Every row cell sits on our own 5.04 um template with a closed p+ guard ring around its NMOS
devices and a closed n+ ring around its PMOS devices, tied to the rails by a tap in every cell.
Each cell counts only once it is clean in the kit's DRC and LVS, works after extraction, and
abuts its neighbours; `reports/signoff.md` holds the measured results.

## Two commands
```
make         # venv + package, copy the reference documents, draw/extract/check every cell,
             # write the views (LEF, Verilog, CDL, docs/template.md), abutment array, Liberty, report;
             # the CML blocks: draw/extract/check, extracted function, views, reports/cml.md
make test    # the test suite (draws the cells itself, runs every check and its damaged-copy twin)
make block   # a routed block of every row cell (OpenSTA, OpenROAD, kit DRC/LVS, kit comparison): reports/block.md
make bench   # core-seconds per Liberty timing table, ours beside a plain-batch floor: reports/bench.md
make char-accuracy   # the Liberty against a fine-step reference at a fixed list of points: reports/char_accuracy.md
make unmet   # the figures that miss their stated target and the deliverables not built (printed at the end of every CI run)
make release VERSION=x.y.z   # version + tag vX.Y.Z; refused while the unmet list holds a row
```
`.ci/run` installs what a package manager serves (`apt-get install -y` of make, python3, python3-venv,
ca-certificates and git where missing; the venv), checks the EDA tools and the kit where they lie
(`python -m jlc.flow.tools` names whatever is missing and where it looked), calls `make test`, and
always ends by printing the unmet list (`jlc unmet`) and the time of each stage; it passes with an
empty HOME. `JLC_CI_STAGES="install venv tools"` runs some stages alone. Both run their work on all
cores `nproc` gives. The Python packages (jinja2, klayout, pytest, pytest-xdist) go into `.venv/` in
the repo; the EDA tools and the kit are used where they lie on the machine. The `jlc` command (in `.venv/bin`) does the same steps
one by one: `jlc draw|signoff [CELL ...]`, `jlc views`, `jlc array`, `jlc char [--compare]`,
`jlc report`, `jlc all`, `jlc block`, `jlc tune-clkbuf DRIVE` (sizes a clock buffer on the Liberty's bench and its chains; writes its schematic),
`jlc matching` (`make matching`: 8-stage chains of each clock buffer, extracted, beside the kit's buf_N: duty-cycle distortion at 1 GHz and at the highest passing rate, period jitter from a supply ripple and from device noise, and jitter per ns of insertion delay, at typ and slow, `reports/matching.md` and its plot `reports/matching_jitter.svg`) and
`jlc faults` (`make faults`, also the last step of `make test`: every planted fault and damaged copy -- a guard-ring segment removed, Metal1 one grid step under M1.b in a cell and in a window of the abutment array, the only contact of a node removed, a LEF pin off its shape, a Liberty delay halved, jlc_cml_latch's data and clock pairs swapped, jlc_mux2i_1's select swapped with a data input, two inputs of jlc_a21oi_1 swapped, an inner node of jlc_xor2_1 cut, jlc_nand4_1 drawn with its stack reversed -- through the check that must catch it, on copies in its own folders; one table, exit 1 if one is missed; and the KLayout XOR of Activ, GatPoly and Metal1 of every cell of ours against every kit cell, `reports/kit_xor.md`) and
`jlc chapter` (`make chapter`: the textbook chapter's analyses on our extracted cells -- the four-input NAND's output capacitance term by term against the supply's charge with Table 4.2's figures, the NOR2's switching activity against 3/16 and its power against C_L V^2 f P(0->1), and the short-circuit energy of jlc_inv_1 and jlc_inv_4 against the slew ratio -- `reports/chapter.md` and its plot) and
`jlc hardening` (`make hardening`: the critical charge of every output, inner node and CML storage pair, by bisection, ours extracted beside the kit's nearest cells and its latch sg13g2_dlhq_1, at typ and slow, and the CML latch pairs' spacing read from the GDS, `reports/hardening.md`) and
`jlc cml-size` (sizes the CML cells' schematics by simulation; `reports/cml_sizing.md`) and
`jlc cml-draw` (draws the seven CML blocks: Magic and kit DRC, netgen and kit LVS, extracted function
and swing at typ and slow), `jlc cml-views` (their LEF, CLASS BLOCK, in views/lef/jlc_sg13g2_cml.lef,
and Verilog in views/verilog/jlc_sg13g2_cml.v) and `jlc cml-report` (measures the extracted blocks:
`reports/cml.md` and `docs/datasheets/jlc_cml_*.md` beside the nearest kit cells); `make cml` runs the last three.
`jlc bench` characterizes jlc_inv_1, nand2_1, a21oi_1 and clkbuf_4 at typ in one process, then
the same timing tables with a minimal plain-batch deck (one ngspice per arc and edge, a linear ramp,
`alter` over the 49 points, the step scaled per point, delay and transition only), three times,
and writes the core-seconds per table of each (the median run, every run listed) and their ratio
to `reports/bench.md` (its figure is a row of the unmet list while above 1.5; one run's CPU time
moves by 10-20 % on these machines). `jlc char-accuracy` runs a fine-step reference (`src/jlc/char/finestep.py`,
no code shared with the characterizer) at a fixed list of table points and writes the Liberty's
deviation from it, before this characterizer and now, to `reports/char_accuracy.md`.
`jlc unmet [--write]` reads every stated figure from the committed reports and views and lists those
that miss their target (figure, target, measured, the command that measures it), then every
deliverable the specification names (`src/jlc/deliverables.py`: analyses, planted faults, damaged
copies, checks, cells to come) whose evidence -- a test pytest collects, a report section, a file --
does not exist yet; `--write` keeps the list in `reports/unmet.md`. The list is the whole to-do: it is
empty only when every target is met and every deliverable built. `make check` runs the view checks alone (LEF/Liberty current, LEF pins on their GDS shapes,
OpenSTA reads the Liberty clean, every arc present, and a fixed list of 36 arcs re-simulated within
10 % of their tables: `src/jlc/char/resim_arcs.txt`, every logic cell at typ and slow, every input pin,
both input and output edges of every cell; the same list at every commit). Its cost, measured at 0ed9d67
on 4 cores of a machine other runs kept at a load average of 5-7: `taskset -c 0-3 .venv/bin/python -m
pytest -n 4 tests/test_06_liberty.py -k test_listed_arc` took 25-35 s for the 36 arcs, against 23-32 s
for 32 arcs drawn one per logic cell per corner with the same test body (the gate before the list);
in each of four back-to-back pairs the list took 1.7-3.5 s longer (pytest's own time, the cells drawn
before it). A random draw is a score, not a gate: `jlc check --seed N` draws one arc per logic cell
per corner from N, re-simulates them (run folders in `build/check/seed_N`), prints each arc with its
worst deviation and how many are within 10 %, and exits 0 whatever they are (2 for a bad seed or a
missing Liberty, 1 when a cell does not draw or an arc cannot be simulated).

## CI time (measured: fresh clone, `taskset -c 0,1 env HOME=$(mktemp -d) CI=true bash .ci/run`)
Budget: 60 minutes on 2 cores, aim 30. Measured on 2 cores at commit 3b40ff9, 26 min 27 s in all (the
other six cores ran another CI run for ten of those minutes, idle the rest):

| stage | 2 cores | what |
|---|---|---|
| install | 2 s | apt-get update; make, python3, python3-venv, ca-certificates, git were there |
| venv | 11 s | `.venv` with jinja2, klayout, pytest, pytest-xdist |
| tools | 0 s | `python -m jlc.flow.tools`: the EDA tools and the kit |
| test | 26 min 11 s | `make test`: 1049 passed on 2 xdist workers (24 min 20 s), then `jlc faults`: 17 of 17 caught (84 s) |
| unmet | 3 s | `jlc unmet` (it collects the test files the deliverables name: about 2 s) |

Before (0c90a1a, the other cores idle): 26 min 34 s, 967 tests. The longest tests at 0c90a1a (`make test`'s `--durations=10`): `jlc char --compare` (test_06, every cell, arc and corner characterized again) 623 s, the abutment array's kit DRC 209 s, the CML layout fixture (draw, kit DRC and LVS of the seven blocks) 199 s, the routed block 145 s, the block DRC's damaged twin on the whole block 115 s, the template check on the array 56 s, clkbuf_16's skew bench 39-47 s per corner.
The run before (fa5ae62) took 24 min 18 s with the block DRC's damaged twin on a 20 um corner clip
of the block; the kit DRC crashed once (signal 11) on such a clip under 8 threads, so the twin is
back on the whole block.
Before the characterizer ran at its floor (89fae4b) the test stage took 63 min 44 s on 2 cores: `jlc char --compare`
alone 2082 s, the CML report measured afresh 619 s, every cell's kit DRC in a run of its own.

What a cell adds (`pytest -n 6 --durations=0` at 3f546ef, each figure its test's wall time on a loaded machine): a logic cell
about 20-35 s of tests of its own (kit LVS and its twins 6-7 s, the re-simulated arcs 6-28 s,
function 1-2 s) and 50-65 core-s of `jlc char --compare` (three corners); a clock buffer also
its skew bench (40 s for clkbuf_4, 300 s for clkbuf_16 over three corners) and chains (20 s).
The abutment array grows with the square of the cell count (every ordered pair of variants
side by side: 1946 instances for 22 cells; its kit DRC 273 s), so one more cell adds about
9 % there; the one kit DRC run over the gallery of all cells (30 s) barely grows.

`make` (`jlc all`) on 8 cores: 11 min 32 s at 349066b on a fresh clone with an empty HOME,
the machine otherwise idle (61 CPU-minutes): signoff of the 22 cells 71 s, the abutment array
95 s (its kit DRC, template check and LVS side by side), `jlc char` 135 s, `jlc matching` 195 s,
`jlc cml-report` 69 s; every committed view and report came out identical but for the seconds
in reports/signoff.md.  Before this change it took over 35 min on 8 cores.  On 2 cores
(`taskset -c 0,1 make`, fresh clone at 0d6278e): 34 min 12 s, rc 0 (signoff 274 s, array 135 s,
`jlc char` 406 s, `jlc matching` 709 s, then the CML blocks and their report).  `jlc matching -j 4` alone: 417 s on 4 cores (563 ngspice
runs where there were 1002: one run per rate, a run holds every shorter settling, a chain that
lost the clock stops there, our cells written flat with their parallel fingers merged).
Since the chains' jitter joined it, `jlc matching` takes longer: 1321 s on 8 cores at b9c7915
(`jlc matching`, the machine otherwise idle; 176 runs: the 48 DCD chains with both rate searches,
and 128 jitter runs, of which the 80 noise runs take 60-100 s each), 1821 s with `-j 6` at
a9ca05e while a test run shared the machine. `jlc all` also runs `jlc hardening` (309 s on 8 cores at
46abe2d, 78 jobs) and `jlc chapter` (24 s on 8 cores at 52164f5); `make test` ends with `jlc faults`
(63 s on 8 cores at 365c444, 84 s on 2 cores at 3b40ff9).

## Tools and kit (as measured on this machine kind)
- IHP SG13G2 open PDK 0.3.0 at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT=/opt/pdk`; the Makefile exports
  `PDK=ihp-sg13g2`, which the kit's `.spiceinit` needs).
- Magic 8.3.629 (draw, Magic DRC, extraction), netgen 1.5.321 (LVS against our schematics, with
  the kit's setup made exact on W and L: `src/jlc/flow/netgen_setup.tcl`; the kit's allows 1 %),
  KLayout 0.30.8 via `/opt/eda/bin/python` for the kit's `run_drc.py` / `run_lvs.py`,
  ngspice 45 with the kit's PSP OSDI models, Icarus Verilog 13.
- Python 3.11 for the package; KLayout's Python module from PyPI (`klayout` 0.30.x) for our
  template deck and the abutment arrays. Every package the specification names was available;
  none was replaced.

## Where things are
| path | what |
|---|---|
| `src/jlc/spec.toml` | the spec, one place: corners with their resistor/capacitor pairs, table axes, thresholds, Liberty limits, the block's SDC values and derates (`src/jlc/spec.py` reads it; `tests/test_13_spec.py` holds every consumer to it) |
| `src/jlc/targets.py` | every stated target (limit, <= or >=, the command that measures it) and the readers of the committed figures: `jlc unmet`, `reports/unmet.md`, `make release` |
| `src/jlc/deliverables.py` | every deliverable the specification names besides its figures (analyses, planted faults, damaged copies, checks, cells to come), each with its evidence; those without it are rows of the unmet list |
| `src/jlc/template.py` | every number of the row template (one place); `docs/template.md` is generated from it |
| `src/jlc/cells/` | each cell as data (`inv_1.py`: devices, sizes, placement, routing) with its `.spice` schematic, written as source |
| `src/jlc/layout/templates/cell.tcl.j2` | the Magic Tcl every cell is drawn and extracted with |
| `src/jlc/flow/` | thin wrappers: magic, netgen, kit KLayout DRC/LVS (verdicts read from their reports), ngspice |
| `src/jlc/char/` | post-layout function check (ngspice vs Icarus), delay benches, the skew bench apart from the characterizer (`skew.py`), pre-driver calibration, Liberty characterization (`liberty.py`, the flat merged netlist `flatnet.py`), the fine-step reference (`finestep.py`), the cost bench (`benchmark.py`), clock-buffer sizing (`tune.py`) and chains (`dcd.py`) |
| `src/jlc/views/` | LEF, Verilog, CDL, template doc and report writers |
| `checks/template_check.py` | our KLayout Python deck for the template rules the kit deck does not know |
| `checks/lef_check.py` | LEF against GDS: SIZE = prBoundary, pin shapes on drawn Metal1, labels on their pins; every line of the LEF parsed, every cell of the library a MACRO and a GDS (a LEF with no MACRO, a GDS with no MACRO or a MACRO with no GDS fails, naming the cell) |
| `views/` | committed LEF, Verilog, CDL and Liberty for three corners (rebuilt by `make`, compared in `make test`) |
| `docs/reference/` | the reference documents, copied by `make reference` from `../shared/reference` |
| `src/jlc/block/` | `jlc block`: `flow.tcl` (OpenROAD on our rows, policy taps, fillers, routing, timing), DEF+GDS merge, checkers, `reports/block.md`; the block netlist and constraints in `tests/cases/`, its tests in `tests/test_08_block.py` |
| `src/jlc/cml/` | CML blocks: schematics written as source, benches (swing, tail, headroom, delay, bit rate, divide-by-two), `jlc cml-size`; `layout/` draws all seven (`jlc cml-draw`), `views.py` (`jlc cml-views`), `report.py` (`jlc cml-report`) |
| `reports/signoff.md` | per-cell sign-off numbers from the last `make` |
| `reports/rowcells.md` | sizes, ring overhead, kit comparison, clock-buffer rise/fall skew over the Liberty region, delay and energy beside the kit's buf_N |
| `reports/chapter.md` | the textbook chapter's analyses on our extracted cells (Example 4.5's Tables 4.1 and 4.2 for jlc_nand4_1, the NOR2 switching activity, the short-circuit energy against the slew ratio), beside the chapter's figures |
| `reports/kit_xor.md` | no cell of ours equals a kit cell: each cell's nearest kit cell by a KLayout XOR of Activ, GatPoly and Metal1 |
| `reports/hardening.md` | critical charge of every row cell's outputs and inner nodes in every input state and of the CML storage pairs in hold, ours beside the kit's; the CML latch pair spacing from the GDS |
| `reports/matching.md` | 8-stage chains of each clock buffer at 1 GHz: duty-cycle distortion, highest rate and the DCD there, period jitter from supply ripple and device noise (per ns of insertion delay too), ours beside the kit's; its plot `reports/matching_jitter.svg` |
| `reports/char_accuracy.md`, `reports/bench.md` | the Liberty against the fine-step reference (`jlc char-accuracy`); characterization cost per timing table beside a plain-batch floor (`jlc bench`) |
| `reports/cml.md`, `reports/cml.json`, `reports/cml_sizing.md` | the CML table measured on the extracted blocks, rendered from the results in `cml.json` (with the sha256 of the netlists they were measured on); the sizing search at schematic level |
| `tests/` | by level: 00 template and views, 01 DRC (every cell alone, all in one kit DRC run over a gallery GDS; the abutment array), 02 LVS, 03 template deck, 04 function and output drive, 05 clock-buffer skew (Liberty against a bench apart from the characterizer) and sizing, 06 Liberty, 07 LEF, 08 routed block, 09 CML schematics and benches, 10 CML layout, 11 CML views, 12 CML report, 13 spec, targets, deliverables, unmet list, release, nothing skipped, 14 reproducible (tool check, no wall-clock limits), 15 Liberty entries (pin capacitance per state and leakage against benches apart from the characterizer, TG chains against OpenSTA; the characterizer's own slew and energy checks on made inputs), 16 clock-buffer chains (DCD, rate and jitter against reports/matching.md; the jitter bench's short forms with their quiet and noiseless twins, its noise source against its stated density, each node's density against the devices' gm), 17 characterization numerics (merged fingers, the Liberty against the fine-step reference, the cost bench's floor), 18 checks that cannot run (each gate's input removed and garbled: an error naming the file and line, never a pass), 19 hardening (the committed critical charge against the bench now and a bench of its own, its twins: more and less output capacitance, the wrong polarity, a pair that does not hold; the CML pair spacing from the GDS and a moved drain), 20 planted faults (each fault of `jlc faults` caught by its check, which passes the undamaged input; the kit XOR and its twin; the command exits 1 when one is missed), 22 the textbook chapter's analyses (the NAND4 sum within 10 % and a dropped term outside, the NOR2 count within 1/16 of 3/16 and a biased generator outside, the power against the model and a halved C_L outside, the short-circuit share at r = 1 under 20 %) |
| `build/` | rebuilt, git-ignored: `gds/jlc_<cell>.gds`, `cells/<cell>/` (Magic files, netlists, logs), DRC/LVS runs, `array/` |

## Library contract
Library `jlc_sg13g2`, cells `jlc_<cell>`. Corners (as the kit names them): `typ_1p20V_25C`,
`slow_1p08V_125C`, `fast_1p32V_m40C`. Cells: inv_1/2/4/8, clkbuf_2/4/8/16, nand2_1, nand4_1, nor2_1, a21oi_1, xor2_1 (static, 12 T),
xor2tg_1 (transmission gate, 6 T; dont_use: X is passed from its inputs), xor2tgb_1 (transmission-gate
XNOR and an output inverter, 8 T), mux2i_1 (transmission-gate inverting mux), tiehi, tielo, tap,
fill_1/2/4 (all `jlc_`).
Liberty conventions (stated in each file's header): every table point measured at its index slew
(within 2 %, else `jlc char` stops naming the point); a drive-N cell's load axis is N x the drive-1
axis beyond its first point, max_capacitance its last load; pin capacitance in every state and
table point (capacitance the largest, rise/fall ranges min..max); internal energy per edge half of
the cycle's, never negative; leakage from VDD and the inputs held high.
How `jlc char` simulates (src/jlc/char/liberty.py): one ngspice process per table and edge, the
points by `alter`; the cell and the pre-driver written flat with their parallel fingers merged into
one device with m fingers (src/jlc/char/flatnet.py: the same circuit, a drive-8 buffer's 26 devices
become 4; tests/test_17 holds a merged sweep to the unmerged one within 0.5 % and sees one finger
10 % narrow); a largest step of a tenth of the slower edge with ngspice's error control made tight
(`ngspice.LTE`: charge tolerance 1e-18 C, trtol 1, reltol 2e-4) instead of a fixed step of a tenth
of the faster edge over the whole span; the charge from VDD (and through pass inputs) integrated by
the simulator on a capacitor node, so that the cell's charge balance holds in the energy.
`reports/char_accuracy.md` holds the Liberty against a fine-step reference before and after that
change; `reports/bench.md` its cost.
An input on a channel to the output (xor2tg_1's A and B) carries the load it passes, so its
capacitance is bounded by the largest load of the table: STA of a chain of five bare xor2tg_1 is
never optimistic but 8-17x pessimistic, of five xor2tgb_1 1.1-1.3x (`reports/rowcells.md`, the
transistor-level chain against OpenSTA; tests/test_15). Synthesis takes xor2tgb_1; xor2tg_1 is
dont_use and kept for comparison (in `jlc block` its inputs come from ports).
CML blocks (library `jlc_sg13g2_cml`, LEF CLASS BLOCK, VDD = 1.2 V, differential pins X/XN,
every tail mirrored from `jlc_cml_bias`'s VBN, whose reference current IREF comes from outside):
cml_bias, cml_buf, cml_and2, cml_xor2, cml_mux2, cml_latch, cml_dff. No Liberty for them (why: reports/cml.md).
Known limit, not yet fixed: the CML bit-rate and divider searches step at 1/80 of the period with
no check at half the step. Runs at 1/160, made while this change was tested, gave the other
verdict at seven bracket ends: xor2 typ 7.28 Gb/s, buf slow 8.94 Gb/s, dff typ 6.07 GHz, dff slow
4.58 GHz, dff slow 300 mV 5.76 GHz, dff ideal clock slow 6.76 GHz and typ 9.12 GHz. The swing at
1/80 is 0.05-0.5 mV under its floor there. A rule checked at half the step moved those figures
by up to one grid step (buf slow 8.64 -> 8.94 Gb/s, xor2 typ 7.04 -> 7.28 Gb/s). It made
`jlc cml-report` 3.5 times as costly (853 s against 236 s on 3 cores), so it was not taken here.

Metal2 inside cells: poly never crosses a guard ring, so where nets must swap sides between the
NMOS and PMOS rows (the select and its inverse in mux2i_1, B/Bn and A in xor2tg_1 and xor2tgb_1, the inputs and
their inverses in xor2_1) they run as short horizontal Metal2 trunks between the rings
(`src/jlc/cells/jumpers.py`), kept 0.105 um off the cell edge and listed as Metal2 OBS in the LEF.
Every other cell is Metal1 only; pins are always Metal1.
