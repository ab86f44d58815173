"""Every deliverable the specification names besides its measured figures: the analyses, the
planted faults and damaged copies that must be caught, the checks and the cells still to come,
each with the evidence that shows it built.

A deliverable is built when every item of its evidence exists:
- `tests/<file>.py::<test>[<id>]`: a test that pytest collects under that node id (a node
  without an id stands for the function, with or without parameters);
- `<file>.md#<heading>`: a Markdown heading of that title with something under it;
- `<file>`: a file that exists and is not empty.
`jlc unmet` lists every deliverable not built, after the figures that miss their targets
(src/jlc/targets.py); reports/unmet.md and `make release` count both kinds of row alike.
Evidence that cannot be read -- a malformed item, a test file pytest cannot collect -- is an
error, never "built" and never "not built".
"""
import os
import re
import subprocess
import sys
from dataclasses import dataclass

from . import JlcError, paths

TYP, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"
MATCHING = "tests/test_16_matching.py"        # the clock-buffer chains' benches
HARDENING = "tests/test_19_hardening.py"      # the critical-charge bench
CHAPTER = "tests/test_22_chapter.py"          # the textbook chapter's analyses
FAULTS = "tests/test_20_faults.py"          # where the planted faults and damaged copies go


@dataclass(frozen=True)
class Deliverable:
    key: str
    kind: str               # analysis, planted fault, damaged copy, check, cell
    what: str
    evidence: tuple         # every item must exist for it to count as built
    command: str            # what shows it

    def row(self, missing: list[str]) -> str:
        shown = "; ".join(f"`{e}`" for e in missing)
        return f"| {self.what} | {self.kind} | not built | `{self.command}` (missing: {shown}) |"


def row_cell(name: str, what: str, function: bool = True, kit_lvs: bool = True) -> Deliverable:
    """A row cell through the spine: kit DRC, both LVS, function after extraction at typ and
    slow (the routed block and the abutment array take every registered cell: test_08, test_01),
    its datasheet."""
    ev = [f"tests/test_01_drc.py::test_kit_drc_clean[{name}]",
          f"tests/test_02_lvs.py::test_netgen_matches_uniquely[{name}]"]
    if kit_lvs:
        ev.append(f"tests/test_02_lvs.py::test_kit_lvs_matches[{name}]")
    if function:
        ev += [f"tests/test_04_function.py::test_function_after_extraction[{name}-{c}]" for c in (TYP, SLOW)]
    ev.append(f"docs/datasheets/jlc_{name}.md")
    return Deliverable(f"cell_{name}", "cell", what, tuple(ev), "make")


DELIVERABLES = {d.key: d for d in (
    # ---- analyses
    Deliverable("jitter_ripple", "analysis", "clock-buffer chains: period jitter from supply ripple, ours and "
                "the kit's buf_N, typ and slow", ("reports/matching.md#Period jitter from supply ripple",
                                                  f"{MATCHING}::test_ripple_jitter_is_as_reported",
                                                  f"{MATCHING}::test_quiet_supply_shows_no_ripple_jitter"),
                "jlc matching"),
    Deliverable("jitter_noise", "analysis", "clock-buffer chains: period jitter from transient device noise, "
                "ours and the kit's buf_N, typ and slow",
                ("reports/matching.md#Period jitter from transient device noise",
                 f"{MATCHING}::test_noise_repeats_with_its_seed_and_scales_with_its_amplitude",
                 f"{MATCHING}::test_noise_source_gives_its_stated_density",
                 f"{MATCHING}::test_noise_density_is_thermal_noise_of_the_gm"), "jlc matching"),
    Deliverable("jitter_per_delay", "analysis", "clock-buffer chains: period jitter per ns of insertion delay, "
                "ours and the kit's", ("reports/matching.md#Jitter per ns of insertion delay",
                                       f"{MATCHING}::test_one_jitter_row_past_its_limit_is_the_one_listed"),
                "jlc matching"),
    Deliverable("critical_charge", "analysis", "critical charge of every storage and output node by bisection "
                "(double-exponential pulses), per cell, typ and slow, the kit's nearest cell beside",
                ("reports/hardening.md#Critical charge", f"{HARDENING}::test_inverter_output_is_as_committed",
                 f"{HARDENING}::test_a_bench_of_its_own_sees_the_same_threshold",
                 f"{HARDENING}::test_output_capacitance_moves_the_critical_charge",
                 f"{HARDENING}::test_a_strike_of_the_wrong_polarity_upsets_nothing"), "jlc hardening"),
    Deliverable("cml_latch_spacing", "analysis", "differential-node spacing of each CML latch (jlc_cml_latch, "
                "both latches of jlc_cml_dff) measured from the layout",
                ("reports/hardening.md#CML latch differential-node spacing",
                 f"{HARDENING}::test_spacing_is_read_from_the_gds_and_a_moved_drain_changes_it"), "jlc hardening"),
    Deliverable("chapter_nand4_cap", "analysis", "the textbook chapter's output-capacitance breakdown of a "
                "four-input NAND (Table 4.1 form) on jlc_nand4_1, against the simulated total",
                ("reports/chapter.md#Output capacitance of a four-input NAND",
                 f"{CHAPTER}::test_nand4_capacitance_sum_holds_and_a_dropped_term_breaks_it"), "jlc chapter"),
    Deliverable("chapter_short_circuit", "analysis", "the textbook chapter's short-circuit energy against the "
                "input/output slew ratio (Fig. 4.52 form), jlc_inv_1 and jlc_inv_4, typ and slow",
                ("reports/chapter.md#Short-circuit energy against the slew ratio",
                 f"{CHAPTER}::test_short_circuit_share_at_r_one_and_a_slow_input"), "jlc chapter"),
    Deliverable("chapter_nor2_activity", "analysis", "the textbook chapter's NOR2 0->1 switching probability "
                "3/16 under uniform inputs, against the simulated power of jlc_nor2_1",
                ("reports/chapter.md#NOR2 switching activity",
                 f"{CHAPTER}::test_a_biased_generator_moves_the_count_out",
                 f"{CHAPTER}::test_simulated_rises_and_power_against_the_model"), "jlc chapter"),
    # ---- planted faults, each caught by the check named
    Deliverable("fault_guard_ring", "planted fault", "a guard-ring segment removed: caught by the template check",
                ("tests/test_03_template_check.py::test_catches_a_removed_ring_segment",), "make test"),
    Deliverable("fault_cml_latch_pairs", "planted fault", "jlc_cml_latch's data and clock pairs swapped: "
                "caught by LVS and by the post-layout function check",
                (f"{FAULTS}::test_cml_latch_data_and_clock_pairs_swapped_is_caught",), "make faults"),
    Deliverable("fault_mux2i_select", "planted fault", "jlc_mux2i_1's select swapped with a data input: caught "
                "by LVS and by the function check", (f"{FAULTS}::test_mux2i_select_swapped_with_data_is_caught",),
                "make faults"),
    Deliverable("fault_nand4_order", "planted fault", "jlc_nand4_1's stack order reversed: drawn, extracted and "
                "re-characterized, the fastest input per output edge moves",
                (f"{FAULTS}::test_nand4_reversed_stack_moves_the_fastest_pin",), "make faults"),
    Deliverable("kit_xor", "check", "a KLayout XOR of Activ, GatPoly and Metal1 against every kit cell: no cell "
                "of ours equal to a kit cell (its twin: a kit cell itself found equal)",
                ("reports/kit_xor.md", f"{FAULTS}::test_kit_xor_finds_no_cell_equal_to_a_kit_cell",
                 f"{FAULTS}::test_kit_xor_finds_a_kit_cell_equal_to_itself"), "make faults"),
    # ---- damaged copies, each caught by the check named
    Deliverable("damage_spacing_cell", "damaged copy", "a spacing cut below its rule on a cell (Metal1 one grid "
                "step under M1.b on jlc_inv_1): caught by the kit DRC",
                ("tests/test_01_drc.py::test_kit_drc_m1_space_one_grid_step",), "make test"),
    Deliverable("damage_spacing_array", "damaged copy", "a spacing cut below its rule inside the abutment array: "
                "caught by the kit DRC", (f"{FAULTS}::test_spacing_cut_in_the_array_is_caught",), "make faults"),
    Deliverable("damage_contact", "damaged copy", "the only contact of a node removed: caught by LVS and the "
                "extraction's connectivity", (f"{FAULTS}::test_only_contact_of_a_node_removed_is_caught",),
                "make faults"),
    Deliverable("damage_inputs_swapped", "damaged copy", "two inputs of an asymmetric cell swapped: caught by "
                "LVS and the function check", (f"{FAULTS}::test_inputs_of_an_asymmetric_cell_swapped_are_caught",),
                "make faults"),
    Deliverable("damage_inner_node", "damaged copy", "an inner node cut: caught by LVS and the function check",
                (f"{FAULTS}::test_inner_node_cut_is_caught",), "make faults"),
    Deliverable("damage_lef_pin", "damaged copy", "a LEF pin moved one grid step off its drawn shape: caught by "
                "the LEF-vs-GDS check", ("tests/test_07_lef.py::test_lef_check_catches_a_pin_one_grid_step_off",),
                "make test"),
    Deliverable("damage_liberty_halved", "damaged copy", "a Liberty delay halved: caught by the re-simulation "
                "check", ("tests/test_06_liberty.py::test_resimulation_gate_catches_a_halved_delay",), "make check"),
    # ---- checks
    Deliverable("liberty_independent", "check", "every Liberty entry type of every cell against a bench that "
                "shares no code with the characterizer, typ and slow", ("reports/liberty_check.md",),
                "make test (reports/liberty_check.md)"),
    Deliverable("second_paths", "check", "every figure type of reports/ and docs/datasheets/ checked by a second "
                "path that shares no code with the first", ("reports/liberty_check.md#Second paths",),
                "make test (reports/liberty_check.md)"),
    Deliverable("interpolation", "check", "Liberty tables that hold between their points: the interpolation "
                "error at mid-interval points of every logic cell, typ and slow",
                ("reports/rowcells.md#Interpolation error between table points",), "jlc report"),
    Deliverable("orfs_platform", "check", "an OpenROAD-flow-scripts platform for the library: a clocked design "
                "of ours synth to finish, the final GDS clean in the kit's DRC and deep LVS",
                ("tests/test_21_orfs.py::test_orfs_design_is_clean",), "make test"),
    Deliverable("fixed_resim_list", "check", "the re-simulation that gates runs a fixed list of arcs (every logic "
                "cell at typ and slow, every input pin, both edges); nothing that gates reads the commit",
                ("tests/test_06_liberty.py::test_listed_arc_resimulates_within_10_percent",
                 "tests/test_06_liberty.py::test_arc_list_coverage_catches_a_removed_entry",
                 "tests/test_13_spec.py::test_no_gate_reads_the_commit"), "make check"),
    Deliverable("lvs_port_order", "check", "two ports swapped in a .subckt line fail LVS: a logic cell, the tap "
                "and a fill cell (VDD and VSS), every CML block",
                ("tests/test_02_lvs.py::test_swapped_ports_fail_lvs",
                 "tests/test_10_cml_layout.py::test_swapped_ports_fail_netgen"), "make test"),
    Deliverable("lvs_one_step", "check", "one device's W or L one grid step past the setup's tolerance fails LVS "
                "(netgen and the kit deck)", ("tests/test_02_lvs.py::test_netgen_catches_one_grid_step",
                                              "tests/test_02_lvs.py::test_kit_lvs_catches_one_grid_step"), "make test"),
    Deliverable("gate_inputs", "check", "every gate fails, naming its file, on a removed or garbled input: the LEF "
                "check, the kit DRC report and LVS log, netgen's report, Magic's DRC count, the template deck, "
                "OpenSTA, the block's STA log and DEF, the waveform readers, the reports' figures",
                ("tests/test_18_gate_inputs.py::test_lef_check_fails_an_empty_lef",
                 "tests/test_18_gate_inputs.py::test_lef_check_fails_a_gds_without_macro",
                 "tests/test_18_gate_inputs.py::test_drc_report_without_items_fails",
                 "tests/test_18_gate_inputs.py::test_lvs_log_without_outcome_fails",
                 "tests/test_02_lvs.py::test_netgen_garbled_report_fails_naming_it",
                 "tests/test_18_gate_inputs.py::test_magic_log_without_its_count_fails",
                 "tests/test_18_gate_inputs.py::test_template_deck_without_the_cell_fails",
                 "tests/test_18_gate_inputs.py::test_opensta_fails_a_missing_liberty",
                 "tests/test_18_gate_inputs.py::test_block_sta_log_with_a_garbled_line_fails",
                 "tests/test_18_gate_inputs.py::test_waveform_reader_fails_a_garbled_line",
                 "tests/test_13_spec.py::test_a_garbled_figure_names_the_report_and_line"), "make test"),
    Deliverable("minmax_cml", "check", "the CML report's tightest headroom, largest tail, swing floor and highest "
                "rate, and the chain's highest rate: each on unequal made inputs in both orders",
                ("tests/test_12_cml_report.py::test_cml_extremes_keep_their_places",
                 "tests/test_16_matching.py::test_highest_rate_keeps_its_place"), "make test"),
    Deliverable("one_bad_point_state", "check", "the skew bench with one region point off and the leakage check "
                "with one state off among good ones: that item alone is named",
                ("tests/test_05_clkbuf.py::test_skew_bench_names_the_one_point_off",
                 "tests/test_15_liberty_entries.py::test_leakage_names_the_one_state_off"), "make test"),
    Deliverable("just_past_cml_block", "check", "just past and just inside: the chain-DCD tolerance, the CML "
                "mirror (3 %) and rppd (1 %), the CML extracted swing (300 mV), the block's M2.a",
                ("tests/test_16_matching.py::test_dcd_tolerance_just_past",
                 "tests/test_09_cml.py::test_mirror_and_rppd_just_past",
                 "tests/test_10_cml_layout.py::test_extracted_swing_just_past",
                 "tests/test_08_block.py::test_block_m2a_just_past"), "make test"),
    Deliverable("named_runs", "check", "reports/cml.md, cml_sizing.md, block.md and the CML datasheets name the "
                "command and commit their results were measured at; README's older times name their run",
                ("tests/test_13_spec.py::test_every_report_names_its_run",), "make test"),
    # ---- cells still to come
    row_cell("dfrbp_1", "jlc_dfrbp_1: positive-edge D flip-flop, active-low reset, Q and QN"),
    row_cell("dlhq_1", "jlc_dlhq_1: transparent-high latch"),
    row_cell("div2_1", "jlc_div2_1: divide-by-two, its output buffered for the clock tree"),
    row_cell("maj3_1", "jlc_maj3_1: majority voter, rise/fall matched"),
    row_cell("clkbuf_tmr_4", "jlc_clkbuf_tmr_4: triplicated clock buffer with a voter"),
    Deliverable("cell_cml2cmos", "cell", "jlc_cml2cmos: CML-to-CMOS converter, duty cycle kept",
                ("tests/test_10_cml_layout.py::test_drc_clean[cml2cmos]",
                 "tests/test_10_cml_layout.py::test_lvs_netgen_and_kit[cml2cmos]", "docs/datasheets/jlc_cml2cmos.md"),
                "make"),
    row_cell("buf_1", "jlc_buf_1: data buffer"),
    row_cell("buf_2", "jlc_buf_2: data buffer"),
    row_cell("buf_4", "jlc_buf_4: data buffer"),
    row_cell("antenna", "jlc_antenna: antenna diode (LEF CLASS CORE ANTENNACELL)", function=False),
    row_cell("decap_4", "jlc_decap_4: MOS decap", function=False),
    row_cell("decap_8", "jlc_decap_8: MOS decap", function=False),
)}


# ---- evidence -------------------------------------------------------------------------

TEST = re.compile(r"^(tests/test_\w+\.py)::(test_\w+)(\[[^\]]+\])?$")
SECTION = re.compile(r"^((?:reports|docs)/[\w./-]+\.md)#(.+)$")
FILE = re.compile(r"^((?:reports|docs)/[\w./-]+)$")


def kind_of(item: str) -> tuple[str, str, str]:
    """(test | section | file, the file, the node or heading) of one evidence item."""
    if m := TEST.match(item):
        return "test", m.group(1), item.split("::", 1)[1]
    if m := SECTION.match(item):
        return "section", m.group(1), m.group(2)
    if m := FILE.match(item):
        return "file", m.group(1), ""
    raise JlcError(None, f"evidence {item!r} is none of tests/<file>.py::<test>[<id>], "
                         f"reports|docs/<file>.md#<heading>, reports|docs/<file>")


def collect(files: list[str], root=paths.ROOT) -> set[str]:
    """The node ids pytest collects in `files` (those that exist), without running the
    suite's conftest hooks (they draw every cell).  A file pytest cannot collect is an error."""
    files = sorted({f for f in files if (root / f).is_file()})
    if not files:
        return set()
    env = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", str(paths.PDK_ROOT))}
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "--noconftest",
                        "-p", "no:cacheprovider", *files], cwd=root, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, env=env)
    ids = {ln.strip() for ln in p.stdout.splitlines() if re.match(r"^tests/\S+\.py::\S", ln.strip())}
    ok = (p.returncode == 0 and re.search(r"^\d+ tests? collected", p.stdout, re.M)) or \
        (p.returncode == 5 and "no tests collected" in p.stdout)
    if not ok:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-15:])
        raise JlcError(None, f"pytest cannot collect {' '.join(files)} (exit {p.returncode}):\n{tail}")
    return ids


def has_section(text: str, heading: str) -> bool:
    """A Markdown heading titled `heading` with a non-blank line under it before the next
    heading of its level or above."""
    lines = text.splitlines()
    for k, line in enumerate(lines):
        m = re.match(r"^(#{1,6})\s+(.*?)\s*$", line)
        if m and m.group(2) == heading:
            level = len(m.group(1))
            for nxt in lines[k + 1:]:
                h = re.match(r"^(#{1,6})\s", nxt)
                if h and len(h.group(1)) <= level:
                    break
                if nxt.strip() and not h:
                    return True
            return False
    return False


def present(item: str, collected: set[str], root=paths.ROOT) -> bool:
    kind, path, rest = kind_of(item)
    if kind == "test":
        return item in collected or (("[" not in rest) and any(c.startswith(item + "[") for c in collected))
    f = root / path
    if not f.is_file():
        return False
    if kind == "file":
        return f.stat().st_size > 0
    return has_section(f.read_text(), rest)


def missing(table: dict | None = None, root=paths.ROOT) -> dict[str, list[str]]:
    """Each deliverable not built, with the evidence items that do not exist yet."""
    table = DELIVERABLES if table is None else table
    items = [e for d in table.values() for e in d.evidence]
    kinds = [kind_of(e) for e in items]           # every item well formed, or an error
    collected = collect([p for k, p, _ in kinds if k == "test"], root)
    out = {}
    for d in table.values():
        gone = [e for e in d.evidence if not present(e, collected, root)]
        if gone:
            out[d.key] = gone
    return out


@dataclass(frozen=True)
class Unbuilt:
    deliverable: Deliverable
    missing: tuple

    def row(self) -> str:
        return self.deliverable.row(list(self.missing))


def unbuilt(table: dict | None = None, root=paths.ROOT) -> list[Unbuilt]:
    table = DELIVERABLES if table is None else table
    return [Unbuilt(table[k], tuple(v)) for k, v in missing(table, root).items()]


HEAD = ["| deliverable | kind | status | shown by |", "|---|---|---|---|"]
