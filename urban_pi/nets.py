import dataclasses
import math
import re
import tomllib
from pathlib import Path

from . import kit, logic, wire

NET_LIST = Path("benches/nets.toml")
LENGTHS_UM = (50.0, 100.0, 250.0, 500.0, 1000.0)
INPUT_SLEW_PS = 20.0
RECEIVER_LOAD_FF = 1.0
EDGES = ("rise", "fall")
STATE = re.compile(r"^(none|[A-Za-z][A-Za-z0-9]*=[01](_[A-Za-z][A-Za-z0-9]*=[01])*)$")

# The unmeasured output of a driver with two outputs carries a copy of the measured net in the net deck, of its pi
# model in the pi deck and of its Ceff in the lumped deck, as the arc decks load every output with the point's load.
OTHER_OUTPUT = "copy"


class NetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Net:
    """A driver arc in one side state and input edge, into one wire of one length."""
    driver: str
    input: str
    output: str
    state: tuple
    edge: str
    wire: str
    length_um: float

    @property
    def name(self):
        state = "_".join(f"{pin}={level}" for pin, level in self.state) or "none"
        return f"{self.driver}.{self.input}.{self.output}.{state}.{self.edge}.{self.wire}.{self.length_um:g}"

    @property
    def when(self):
        return logic.when(self.state)


def parse(name):
    fields = name.split(".")
    if len(fields) != 7:
        raise NetError(f"net {name!r} does not read as DRIVER.INPUT.OUTPUT.STATE.EDGE.WIRE.LENGTH")
    driver, pin, output, state, edge, kind, length = fields
    if not all((driver, pin, output)):
        raise NetError(f"net {name!r} has an empty driver, input or output field")
    if not STATE.match(state):
        raise NetError(f"net {name}: the state {state!r} is neither 'none' nor side pins as PIN=0 or PIN=1 "
                       f"joined by '_'")
    if edge not in EDGES:
        raise NetError(f"net {name}: the edge {edge!r} is neither rise nor fall")
    try:
        wire.wire(kind)
    except wire.WireError as error:
        raise NetError(f"net {name}: {error}") from None
    try:
        length_um = float(length)
        wire.chain(kind, length_um)
    except ValueError as error:
        raise NetError(f"net {name}: the length {length!r} is not a length of whole segments: {error}") from None
    levels = () if state == "none" else tuple((field.split("=")[0], int(field.split("=")[1]))
                                              for field in state.split("_"))
    if len({pin for pin, _ in levels}) != len(levels):
        raise NetError(f"net {name}: the state names a side pin twice")
    net = Net(driver, pin, output, levels, edge, kind, length_um)
    if net.name != name:
        raise NetError(f"net {name} is not written as the net list writes it ({net.name})")
    return net


# DRIVER LIMITS

@dataclasses.dataclass(frozen=True)
class Arc:
    inputs: tuple
    function: str
    max_capacitance_ff: float


def sense(arc, pin, state):
    """The timing sense of the arc from pin in this side state; a state that does not sensitise it is refused."""
    if pin not in arc.inputs:
        raise NetError(f"{pin} is not an input; the inputs are {', '.join(arc.inputs)}")
    states = dict(logic.side_states(arc.function, pin, list(arc.inputs)))
    if state not in states:
        allowed = ", ".join(logic.when(state) or "none" for state in states) or "no state"
        raise NetError(f"side state {logic.when(state) or 'none'} does not sensitise {pin}; it allows {allowed}")
    return states[state]


def total_capacitance(kind, length_um, receiver_ff):
    return wire.chain(kind, length_um).total_capacitance_ff + receiver_ff


def fits(kind, length_um, arc, receiver_ff):
    return total_capacitance(kind, length_um, receiver_ff) <= arc.max_capacitance_ff


def check(net, arc, receiver_ff):
    """Refuse a net whose side state does not sensitise the arc or whose load passes the driver's limit."""
    try:
        timing_sense = sense(arc, net.input, net.state)
    except NetError as error:
        raise NetError(f"net {net.name}: {error}") from None
    if not math.isfinite(arc.max_capacitance_ff) or not fits(net.wire, net.length_um, arc, receiver_ff):
        total = total_capacitance(net.wire, net.length_um, receiver_ff)
        raise NetError(f"net {net.name}: {total:.2f} fF with the receiver pin is over the max_capacitance of "
                       f"{net.driver} {net.output}, {arc.max_capacitance_ff:g} fF")
    return timing_sense


def full_set(arcs, receiver_ff):
    """Every series of every driver on every wire and length that its max_capacitance allows."""
    found = []
    for (driver, output), arc in arcs.items():
        for pin in arc.inputs:
            for state, _ in logic.side_states(arc.function, pin, list(arc.inputs)):
                for edge in EDGES:
                    for kind in wire.WIRES:
                        for length in LENGTHS_UM:
                            if fits(kind, length, arc, receiver_ff):
                                found.append(Net(driver, pin, output, state, edge, kind, length))
    return found


# CI SAMPLE

def longest(kind, arc, receiver_ff):
    allowed = [length for length in LENGTHS_UM if fits(kind, length, arc, receiver_ff)]
    if not allowed:
        raise NetError(f"no {kind} wire fits under a max_capacitance of {arc.max_capacitance_ff:g} fF")
    return allowed[-1]


def sample_set(arcs, receiver_ff, delay, slew_ps):
    """Each driver's first input in its slowest side state for each edge, on its longest thin and thick net.

    delay(driver, output, pin, state, edge, slew, load) gives the delay of that side state's arc."""
    found = []
    for (driver, output), arc in arcs.items():
        pin = arc.inputs[0]
        states = [state for state, _ in logic.side_states(arc.function, pin, list(arc.inputs))]
        for kind in ("thin", "thick"):
            length = longest(kind, arc, receiver_ff)
            load = total_capacitance(kind, length, receiver_ff)
            for edge in EDGES:
                state = max(states, key=lambda state: delay(driver, output, pin, state, edge, slew_ps, load))
                found.append(Net(driver, pin, output, state, edge, kind, length))
    return found


# NET LIST FILE

@dataclasses.dataclass(frozen=True)
class NetList:
    receiver: str
    receiver_load_ff: float
    input_slew_ps: float
    nets: tuple
    sample: tuple
    other_output: str = OTHER_OUTPUT


def text(net_list, source):
    lines = [f"# Generated by `urban-pi net-list` {source}; do not edit.",
             "# Net names are DRIVER.INPUT.OUTPUT.STATE.EDGE.WIRE.LENGTH, with the input edge and the length in um.",
             f'receiver = "{net_list.receiver}"',
             f"receiver_load_ff = {net_list.receiver_load_ff:g}",
             f"input_slew_ps = {net_list.input_slew_ps:g}",
             "",
             "# Load on the unmeasured output of FAx1: a copy of the measured net, of its pi model or of its Ceff",
             f'other_output = "{net_list.other_output}"',
             "",
             "# Every series of every driver on every wire and length within its max_capacitance",
             "nets = ["]
    lines += [f'    "{net.name}",' for net in net_list.nets]
    lines += ["]", "", "# The CI sample", "sample = ["]
    lines += [f'    "{net.name}",' for net in net_list.sample]
    lines += ["]"]
    return "\n".join(lines) + "\n"


def _names(path, data, key):
    names = data[key]
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise NetError(f"net list {path}: {key} must be a list of net names")
    seen = set()
    for name in names:
        if name in seen:
            raise NetError(f"net list {path}: net {name} is given twice in {key}")
        seen.add(name)
    try:
        return tuple(parse(name) for name in names)
    except NetError as error:
        raise NetError(f"net list {path}: {error}") from None


def read(path=NET_LIST):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise NetError(f"net list {path} does not read: {error}") from None
    expected = {"receiver", "receiver_load_ff", "input_slew_ps", "other_output", "nets", "sample"}
    if unknown := set(data) - expected:
        raise NetError(f"net list {path} has unknown keys {', '.join(sorted(unknown))}")
    if missing := expected - set(data):
        raise NetError(f"net list {path} lacks {', '.join(sorted(missing))}")
    if data["receiver"] != kit.RECEIVER:
        raise NetError(f"net list {path}: the receiver is {kit.RECEIVER}, not {data['receiver']}")
    for key in ("receiver_load_ff", "input_slew_ps"):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.0 < value < math.inf:
            raise NetError(f"net list {path}: {key} = {value!r} must be a positive number")
    if data["other_output"] != OTHER_OUTPUT:
        raise NetError(f"net list {path}: other_output = {data['other_output']!r}, but the unmeasured output "
                       f"carries a copy of the measured load ({OTHER_OUTPUT!r}), as in the arc decks")
    every, sample = _names(path, data, "nets"), _names(path, data, "sample")
    if outside := [net.name for net in sample if net not in every]:
        raise NetError(f"net list {path}: the sample holds nets that are not in the net list: {', '.join(outside)}")
    return NetList(data["receiver"], float(data["receiver_load_ff"]), float(data["input_slew_ps"]), every, sample,
                   data["other_output"])
