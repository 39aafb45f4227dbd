import dataclasses
import math
import re
from pathlib import Path

from . import files

VERSION = "3.0"
DIVIDER = "/"
TIMESCALE = "1ps"

# Every delay is written with this many decimals of a ps
DECIMALS = 4

# A hierarchical instance or a pin path with the divider between plain identifiers
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*(?:/[A-Za-z_][A-Za-z0-9_]*)*$")


class SdfError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Delays:
    """The delay in ps to a rising and to a falling edge at the arc's end."""
    rise: float
    fall: float


@dataclasses.dataclass(frozen=True)
class IoPath:
    instance: str
    cell: str
    input: str
    output: str
    delays: Delays


@dataclasses.dataclass(frozen=True)
class Interconnect:
    """A wire delay from a driver's output pin to a sink's input pin, both given as instance/pin."""
    source: str
    sink: str
    delays: Delays


def _name(text, what):
    if not isinstance(text, str) or not NAME.match(text):
        raise SdfError(f"{what} {text!r} is not a name that SDF takes unescaped")
    return text


def _triple(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0.0:
        raise SdfError(f"{where}: the delay {value!r} ps is not a number of zero or more")
    number = f"{value:.{DECIMALS}f}"
    return f"({number}:{number}:{number})"


def _pair(delays, where):
    return f"{_triple(delays.rise, f'{where}, rise')} {_triple(delays.fall, f'{where}, fall')}"


def _cell(celltype, instance, entries):
    """One CELL of absolute delays; entries holds (key, where, text) of each entry, and a key may stand once."""
    lines = ["  (CELL", f'    (CELLTYPE "{celltype}")', f"    (INSTANCE{f' {instance}' if instance else ''})",
             "    (DELAY", "      (ABSOLUTE"]
    seen = set()
    for key, where, entry in entries:
        if key in seen:
            raise SdfError(f"{where} is given twice")
        seen.add(key)
        lines.append(f"        ({entry})")
    return lines + ["      )", "    )", "  )"]


def text(design, iopaths, interconnects):
    """SDF 3.0 of a design: its wires in the top cell, then one CELL an instance with its IOPATH entries.

    Every delay is absolute, the same in all three values of its triple."""
    lines = ["(DELAYFILE", f'  (SDFVERSION "{VERSION}")', f'  (DESIGN "{_name(design, "design")}")',
             '  (VENDOR "urban_pi")', '  (PROGRAM "urban_pi")', f"  (DIVIDER {DIVIDER})", f"  (TIMESCALE {TIMESCALE})"]

    # Wires
    if interconnects:
        entries = []
        for wire in interconnects:
            where = f"INTERCONNECT {wire.source} {wire.sink}"
            entries.append(((wire.source, wire.sink), where, f"INTERCONNECT {_name(wire.source, 'source')} "
                            f"{_name(wire.sink, 'sink')} {_pair(wire.delays, where)}"))
        lines += _cell(design, None, entries)

    # Cells, one CELL an instance
    by_instance = {}
    for arc in iopaths:
        by_instance.setdefault(_name(arc.instance, "instance"), []).append(arc)
    for instance, arcs in by_instance.items():
        cells = {arc.cell for arc in arcs}
        if len(cells) != 1:
            raise SdfError(f"instance {instance} is given as {', '.join(sorted(cells))}")
        entries = []
        for arc in arcs:
            where = f"IOPATH {arc.input} {arc.output} of {instance}"
            entries.append(((arc.input, arc.output), where, f"IOPATH {_name(arc.input, 'pin')} "
                            f"{_name(arc.output, 'pin')} {_pair(arc.delays, where)}"))
        lines += _cell(_name(arcs[0].cell, "cell"), instance, entries)
    return "\n".join(lines + [")", ""])


def write(path, design, iopaths, interconnects):
    return files.replace(Path(path), text(design, iopaths, interconnects))
