"""A chain of cells at transistor level against OpenSTA: a user's STA must never be optimistic.

STAGES copies of a two-input cell in series (X of one into A of the next, B of each held by
a constant), driven by jlc_inv_1 whose input edge the pre-driver shapes, ending in C_END.
ngspice runs the extracted netlists; OpenSTA times the same netlist with our Liberty, the B
inputs set by case analysis and the measured input slew given (no wires on either side).
For a cell whose output is passed from its inputs, each stage is driven through the one
before it, which no table measured with one driver describes: the check shows which cells
STA may time.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from .. import JlcError, cells, spec
from ..flow import ngspice
from ..flow.openroad import sta as run_sta
from . import waveform
from .function import header, pex_netlist

STAGES = 5
C_END = 0.005            # pF on the chain's output
DRIVER = "inv_1"
SLEW = 0.0966            # ns: the pre-driver's target slew at the driver's input
T_RISE, T_FALL = 1e-9, 6e-9


@dataclass
class Edge:
    edge: str            # the chain input's edge: rise | fall
    spice: float         # ns, input 50 % to output 50 %
    sta: float           # ns, OpenSTA's max arrival for that input edge

    @property
    def ratio(self) -> float:
        return self.sta / self.spice


def optimistic(edges: list[Edge]) -> list[str]:
    """Edges where STA says less than the transistors do (empty: never optimistic)."""
    return [f"input {e.edge}: STA {e.sta:.4f} ns < transistor level {e.spice:.4f} ns ({e.ratio:.3f}x)"
            for e in edges if not e.sta >= e.spice]


def _names(n: int) -> list[str]:
    return [f"n{k}" for k in range(n + 1)]


def simulate(cell_name: str, b: list[int], corner: str, work: Path) -> tuple[dict[str, float], float]:
    """({edge: delay ns}, the driver's measured input slew ns) of the chain at transistor level."""
    cell, drv = cells.get(cell_name), cells.get(DRIVER)
    head, vdd = header(pex_netlist(cell), corner)
    pre = cells.get(waveform.PRE)
    head += "".join(f".include {pex_netlist(c).resolve()}\n" for c in (drv, pre))
    cpre = waveform.load_for(waveform.calibrate(corner)["rise"], SLEW * 1e-9)
    n = _names(STAGES)
    lines = [head, f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"VIN in 0 PWL(0 {vdd} {T_RISE} {vdd} {T_RISE + 20e-12} 0 {T_FALL} 0 {T_FALL + 20e-12} {vdd})",
             f"XPRE in a VDD VSS {pre.full_name}", f"CPRE a 0 {cpre:.4e}",
             f"XDRV a {n[0]} VDD VSS {drv.full_name}"]
    pins = [p.name for p in cell.pins]
    for k in range(STAGES):
        nets = {"A": n[k], "B": f"b{k}", "X": n[k + 1]}
        lines += [f"VB{k} b{k} 0 {vdd * b[k]}",
                  f"XS{k} {' '.join(nets.get(p, p) for p in pins)} {cell.full_name}"]
    mid, lo, hi = (vdd * spec.threshold(k) / 100 for k in ("delay", "slew_lower", "slew_upper"))
    # the driver inverts, a stage with B = 1 inverts: the output's edge for a rising input
    up, down = ("rise", "fall") if (1 + sum(b)) % 2 == 0 else ("fall", "rise")
    lines += [f"CEND {n[-1]} 0 {C_END * 1e-12}", f".tran 1p {T_FALL + 5e-9}",
              f".meas tran d_rise trig v(a) val={mid} rise=1 targ v({n[-1]}) val={mid} {up}=1",
              f".meas tran d_fall trig v(a) val={mid} fall=1 targ v({n[-1]}) val={mid} {down}=1",
              f".meas tran s20 when v(a)={lo} rise=1", f".meas tran s80 when v(a)={hi} rise=1", ".end"]
    m = ngspice.simulate(cell.full_name, "\n".join(lines) + "\n", work, f"chain_{corner}")
    return {"rise": m["d_rise"] * 1e9, "fall": m["d_fall"] * 1e9}, abs(m["s80"] - m["s20"]) * 1e9


def verilog(cell_name: str) -> str:
    n = _names(STAGES)
    bs = [f"b{k}" for k in range(STAGES)]
    lines = [f"module chain (a, {', '.join(bs)}, x);", "  input a;", f"  input {', '.join(bs)};",
             "  output x;", f"  wire {', '.join(n)};", f"  jlc_{DRIVER} u_drv (.A(a), .Y({n[0]}));"]
    lines += [f"  jlc_{cell_name} u{k} (.A({n[k]}), .B(b{k}), .X({n[k + 1]}));" for k in range(STAGES)]
    lines += [f"  assign x = {n[-1]};", "endmodule", ""]
    return "\n".join(lines)


def time_sta(cell_name: str, b: list[int], lib: Path, slew: float, work: Path) -> dict[str, float]:
    """OpenSTA's max arrival (ns) at the chain's output for each input edge."""
    work.mkdir(parents=True, exist_ok=True)
    (work / "chain.v").write_text(verilog(cell_name))
    tcl = [f"read_liberty {lib.resolve()}", f"read_verilog {(work / 'chain.v').resolve()}",
           "link_design chain", "create_clock -name vclk -period 100",
           "set_input_delay 0 -clock vclk [get_ports a]", "set_output_delay 0 -clock vclk [get_ports x]",
           f"set_input_transition {slew:.5f} [get_ports a]", f"set_load {C_END} [get_ports x]"]
    tcl += [f"set_case_analysis {v} [get_ports b{k}]" for k, v in enumerate(b)]
    for e in ("rise", "fall"):
        tcl += [f'puts "JLC_EDGE {e}"',
                f"report_checks -{e}_from [get_ports a] -to [get_ports x] -path_delay max -digits 5"]
    (work / "chain.tcl").write_text("\n".join(tcl) + "\n")
    text = run_sta(work / "chain.tcl", work, work / "sta.log")
    got = {}
    for part in text.split("JLC_EDGE ")[1:]:
        edge = part.split()[0]
        m = re.search(r"^\s*([-\d.]+)\s+data arrival time", part, re.M)
        if m:
            got[edge] = float(m.group(1))
    if set(got) != {"rise", "fall"}:
        raise JlcError(f"jlc_{cell_name}", f"OpenSTA gave no arrival for {sorted({'rise', 'fall'} - set(got))} "
                       f"(log {work / 'sta.log'})")
    return got


def compare(cell_name: str, b: list[int], corner: str, lib: Path, work: Path) -> list[Edge]:
    """The chain at transistor level and in OpenSTA, edge by edge."""
    spice, slew = simulate(cell_name, b, corner, work)
    st = time_sta(cell_name, b, lib, slew, work / "sta")
    return [Edge(e, spice[e], st[e]) for e in ("rise", "fall")]
