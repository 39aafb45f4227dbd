import dataclasses
import math
import re
import tomllib
from pathlib import Path

from . import kit, logic, nets, wire

PATH_LIST = Path("benches/paths.toml")
CELLS = (*kit.DRIVERS, kit.RECEIVER)
LEAST_STAGES = 4
LAUNCH_EDGES = ("rise", "fall")

# A path name is a Verilog module and the first field of its wires' SPEF names, so it takes letters and digits,
# with single underscores between words.
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9]*(?:_[A-Za-z][A-Za-z0-9]*)*$")
STAGE_KEYS = ("cell", "input", "output", "state", "wire", "length_um")


class PathError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Stage:
    """One cell of a path from its input pin to its output pin, the side pins at their state, and its wire."""
    cell: str
    input: str
    output: str
    state: tuple
    wire: str
    length_um: float

    @property
    def label(self):
        return f"{self.cell} {self.input} to {self.output} with {logic.when(self.state) or 'no side pin'}"


@dataclasses.dataclass(frozen=True)
class TimedPath:
    name: str
    stages: tuple


@dataclasses.dataclass(frozen=True)
class PathList:
    receiver: str
    receiver_load_ff: float
    input_slew_ps: float
    paths: tuple


def stage_name(path, position):
    """How a report names a stage, counting from 1."""
    return f"path {path.name} stage {position + 1} ({path.stages[position].label})"


# READER

def _state(text, where):
    if not isinstance(text, str) or not nets.STATE.fullmatch(text):
        raise PathError(f"{where}: the state {text!r} is neither 'none' nor side pins as PIN=0 or PIN=1 joined by '_'")
    if text == "none":
        return ()
    levels = tuple((field.split("=")[0], int(field.split("=")[1])) for field in text.split("_"))
    if len({pin for pin, _ in levels}) != len(levels):
        raise PathError(f"{where}: the state {text} names a side pin twice")
    return levels


def _stage(entry, where):
    if not isinstance(entry, dict):
        raise PathError(f"{where} is {entry!r}, not a table of {', '.join(STAGE_KEYS)}")
    if unknown := set(entry) - set(STAGE_KEYS):
        raise PathError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
    if missing := [key for key in STAGE_KEYS if key not in entry]:
        raise PathError(f"{where} lacks {', '.join(missing)}")
    if entry["cell"] not in CELLS:
        raise PathError(f"{where}: unknown cell {entry['cell']!r}; the cells are {', '.join(CELLS)}")
    for key in ("input", "output"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise PathError(f"{where}: the {key} pin {entry[key]!r} is not a pin name")
    length = entry["length_um"]
    if isinstance(length, bool) or not isinstance(length, (int, float)):
        raise PathError(f"{where}: the length {length!r} is not a number of um")
    try:
        wire.chain(entry["wire"], float(length))
    except (wire.WireError, TypeError) as error:
        raise PathError(f"{where}: {error}") from None
    return Stage(entry["cell"], entry["input"], entry["output"], _state(entry["state"], where), entry["wire"],
                 float(length))


def _path(entry, where):
    if not isinstance(entry, dict):
        raise PathError(f"{where} is {entry!r}, not a table with a name and stages")
    if unknown := set(entry) - {"name", "stages"}:
        raise PathError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
    if missing := [key for key in ("name", "stages") if key not in entry]:
        raise PathError(f"{where} lacks {', '.join(missing)}")
    name = entry["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise PathError(f"{where}: the name {name!r} must be letters and digits with single underscores between "
                        f"words, starting with a letter")
    stages = entry["stages"]
    if not isinstance(stages, list) or len(stages) < LEAST_STAGES:
        count = len(stages) if isinstance(stages, list) else "no list of"
        raise PathError(f"path {name} has {count} stages; a timed path has {LEAST_STAGES} or more")
    return TimedPath(name, tuple(_stage(stage, f"path {name} stage {position}")
                                 for position, stage in enumerate(stages, 1)))


def read(path=PATH_LIST):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"path list {path} does not read: {error}") from None
    expected = {"receiver", "receiver_load_ff", "input_slew_ps", "path"}
    if unknown := set(data) - expected:
        raise PathError(f"path list {path} has unknown keys {', '.join(sorted(unknown))}")
    if missing := expected - set(data):
        raise PathError(f"path list {path} lacks {', '.join(sorted(missing))}")
    if data["receiver"] != kit.RECEIVER:
        raise PathError(f"path list {path}: the receiver is {kit.RECEIVER}, not {data['receiver']}")
    for key in ("receiver_load_ff", "input_slew_ps"):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.0 < value < math.inf:
            raise PathError(f"path list {path}: {key} = {value!r} must be a positive number")
    entries = data["path"]
    if not isinstance(entries, list) or not entries:
        raise PathError(f"path list {path}: path must be a list of [[path]] tables")
    try:
        found = tuple(_path(entry, f"path table {position}") for position, entry in enumerate(entries, 1))
    except PathError as error:
        raise PathError(f"path list {path}: {error}") from None
    seen = set()
    for timed in found:
        if timed.name in seen:
            raise PathError(f"path list {path}: path {timed.name} is given twice")
        seen.add(timed.name)
    return PathList(data["receiver"], float(data["receiver_load_ff"]), float(data["input_slew_ps"]), found)


# CHECKS

def load_ff(path, position, pin_ff, receiver):
    """The wire of a stage with the next stage's input pin, or the receiver's pin after the last stage."""
    stage = path.stages[position]
    if position + 1 < len(path.stages):
        following = path.stages[position + 1]
        pin = pin_ff(following.cell, following.input)
    else:
        pin = pin_ff(receiver, "A")
    return wire.chain(stage.wire, stage.length_um).total_capacitance_ff + pin


def check(path, arcs, pin_ff, receiver=kit.RECEIVER):
    """The timing sense of every stage; a stage with an unknown cell or pin, a side state that does not sensitise
    it, or a load over its driver's max_capacitance is refused.

    arcs maps (cell, output) to a nets.Arc of the kit's Liberty, and pin_ff(cell, pin) gives an input pin's
    capacitance in fF."""
    senses = []
    for position, stage in enumerate(path.stages):
        where = stage_name(path, position)
        if stage.cell not in CELLS:
            raise PathError(f"{where}: unknown cell {stage.cell}; the cells are {', '.join(CELLS)}")
        if (stage.cell, stage.output) not in arcs:
            outputs = [output for cell, output in arcs if cell == stage.cell]
            raise PathError(f"{where}: {stage.output} is not an output of {stage.cell}; the outputs are "
                            f"{', '.join(outputs) or 'unknown'}")
        arc = arcs[(stage.cell, stage.output)]
        try:
            senses.append(nets.sense(arc, stage.input, stage.state))
        except nets.NetError as error:
            raise PathError(f"{where}: {error}") from None

    # Loads, once every pin is known
    for position, stage in enumerate(path.stages):
        arc = arcs[(stage.cell, stage.output)]
        total = load_ff(path, position, pin_ff, receiver)
        if not math.isfinite(arc.max_capacitance_ff) or not total <= arc.max_capacitance_ff:
            raise PathError(f"{stage_name(path, position)}: {total:.2f} fF of wire and input pin is over the "
                            f"max_capacitance of {stage.cell} {stage.output}, {arc.max_capacitance_ff:g} fF")
    return tuple(senses)


def input_edges(senses, launch):
    """The input edge of every stage and the edge at the end of the path, for a launch edge at the path input."""
    if launch not in LAUNCH_EDGES:
        raise PathError(f"the launch edge {launch!r} is neither rise nor fall")
    edges = [launch]
    for sense in senses:
        edges.append(logic.output_edge(sense, edges[-1]))
    return tuple(edges[:-1]), edges[-1]
