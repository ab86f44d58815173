"""ngspice benches for the CML cells: a deck around a netlist, waveforms read back.

Corners as in the row library, each with the resistor and capacitor sections the spec
pairs with it (slow: res_wcs, the highest rppd, for delay).  A bench corner may name
another resistor section after an '@' ("slow_1p08V_125C@res_bcs"): the swing floor is
measured where the load resistance is lowest.
"""
import os
import threading
from dataclasses import dataclass
from pathlib import Path

from .. import spec
from ..flow.ngspice import simulate_text

CORNERS = spec.used("cml")


def with_res(corner_name: str, res: str) -> str:
    """A bench corner: `corner_name`'s MOS, supply and temperature with rppd at `res`."""
    return f"{corner_name}@{res}"


def rc(corner_name: str) -> tuple[spec.Corner, str, str]:
    """(the spec corner, its cornerRES section, its cornerCAP section) of a bench corner."""
    base, _, res = corner_name.partition("@")
    c = spec.corner(base)
    return c, res or c.res, c.cap


def header(corner_name: str, title: str) -> tuple[str, float]:
    c, res, cap = rc(corner_name)
    return (f"* {title} at {corner_name}\n.lib cornerMOSlv.lib {c.mos}\n.lib cornerRES.lib {res}\n"
            f".lib cornerCAP.lib {cap}\n.temp {c.temperature}\n.option method=gear\n", c.vdd)


@dataclass
class Waves:
    t: list[float]
    v: dict            # node -> samples (lists, same length as t)

    def diff(self, p: str, n: str) -> list[float]:
        return [a - b for a, b in zip(self.v[p], self.v[n])]


def transient(cell: str, deck_body: str, corner_name: str, nodes: list[str], stop: float,
              step: float, work: Path, name: str, title: str, probes: list[str] = ()) -> Waves:
    """Run a transient; sample the voltages of `nodes` and the vectors `probes` (currents:
    "i(v.xdut.vamt)"; plain vectors, wrdata takes no expression) on a uniform grid of
    `step` (interpolated)."""
    head, _ = header(corner_name, title)
    out_file = f"{name}.{os.getpid()}.{threading.get_ident()}.dat"    # the same bench twice at once: two files
    deck = (head + deck_body + f"\n.control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
            f"linearize\nwrdata {out_file} " + " ".join([f"v({n})" for n in nodes] + list(probes))
            + "\nquit\n.endc\n.end\n")
    simulate_text(cell, deck, work, name)
    rows = read_rows(work / out_file, 1 + len(nodes) + len(probes))
    (work / out_file).unlink()          # raw waveforms stay out of the build tree (kept when unread)
    return Waves([r[0] for r in rows], {n: [r[k + 1] for r in rows] for k, n in enumerate([*nodes, *probes])})


def read_rows(path: Path, width: int) -> list[list[float]]:
    """The rows of a wrdata file written with wr_singlescale and wr_vecnames: a line of
    names, then `width` numbers a line; any other line is an error naming the file and line."""
    from ..char.waveform import read_wrdata
    return read_wrdata(path, width, header=True)


def operating_point(cell: str, deck_body: str, corner_name: str, prints: list[str], work: Path,
                    name: str, title: str) -> dict[str, float]:
    """DC operating point; `prints` are ngspice expressions, returned by position name."""
    head, _ = header(corner_name, title)
    lines = "\n".join(f"let p{k} = {e}\necho JLCOP p{k} $&p{k}" for k, e in enumerate(prints))
    deck = head + deck_body + f"\n.control\nop\n{lines}\nquit\n.endc\n.end\n"
    out = simulate_text(cell, deck, work, name)
    vals = {}
    for n, line in enumerate(out.splitlines(), 1):
        w = line.split()
        if w and w[0] == "JLCOP":
            k = w[1][1:] if len(w) == 3 and w[1][:1] == "p" and w[1][1:].isdigit() else ""
            try:
                value = float(w[2]) if k and int(k) < len(prints) else None
            except ValueError:
                value = None
            if value is None:
                from .. import JlcError
                raise JlcError(cell, f"{work / (name + '.log')}:{n}: JLCOP line does not parse: {line.strip()!r}")
            vals[prints[int(k)]] = value
    missing = [p for p in prints if p not in vals]
    if missing:
        from .. import JlcError
        raise JlcError(cell, f"operating point lacks {missing} (log {work / (name + '.log')})")
    return vals
