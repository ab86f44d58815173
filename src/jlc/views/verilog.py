"""Verilog functional models with specify blocks, one path per input-to-output arc."""
import re

from .. import LIBRARY
from ..cells.base import Cell


def verilog_expr(liberty_function: str) -> str:
    """Liberty function syntax (! * + ^) to a Verilog expression."""
    if liberty_function in ("0", "1"):
        return f"1'b{liberty_function}"
    return liberty_function.replace("!", "~").replace("*", "&").replace("+", "|")


def support(function: str) -> list[str]:
    return sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)))


def specify_paths(cell: Cell) -> list[str]:
    """One path per Liberty arc: state-dependent (`if`) where the Liberty arc has a
    `when`, i.e. where more than one state of the other inputs sensitizes the pin."""
    from ..char.liberty import arcs        # the Liberty's own arc list, so the two agree
    out = []
    all_arcs = arcs(cell)
    for a in all_arcs:
        several = sum(1 for b in all_arcs if (b.pin, b.out) == (a.pin, a.out)) > 1
        cond = f"if ({verilog_expr(a.when.replace(' & ', ' * '))}) " if several else ""
        line = f"    {cond}({a.pin} => {a.out}) = (0.0, 0.0);"
        if line not in out:
            out.append(line)
    return out


def header(name: str, description: str, signals: list[tuple[str, str]], power: list[str]) -> list[str]:
    """`celldefine, the port list with the supplies behind USE_POWER_PINS, the comment and
    the declarations; `signals` are (direction, name)."""
    names = ", ".join(n for _, n in signals)
    lines = ["`celldefine"]
    if power:
        lines.append(f"module {name} ({names}\n`ifdef USE_POWER_PINS\n  " + (", " if signals else "")
                     + f"{', '.join(power)}\n`endif\n);")
    else:
        lines.append(f"module {name} ({names});")
    lines.append(f"  // {description}")
    lines += [f"  {d} {n};" for d, n in signals]
    if power:
        lines.append(f"`ifdef USE_POWER_PINS\n  inout {', '.join(power)};\n`endif")
    return lines


def module(cell: Cell) -> str:
    lines = header(cell.full_name, cell.description,
                   [(p.direction, p.name) for p in cell.pins if p.use == "signal"], ["VDD", "VSS"])
    for out, fn in cell.function.items():
        lines.append(f"  assign {out} = {verilog_expr(fn)};")
    paths = specify_paths(cell)
    if paths:
        lines += ["  specify", *paths, "  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def library_verilog(cells: list[Cell]) -> str:
    head = (f"// {LIBRARY} -- functional models, generated from src/jlc/cells by jlc; do not edit.\n"
            "// Path delays in the specify blocks are placeholders: timing comes from the Liberty views.\n"
            "`timescale 1ns / 1ps\n\n")
    return head + "\n".join(module(c) for c in cells)
