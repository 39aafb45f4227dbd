import dataclasses

from .. import cache, deck, kit, measure, rawfile, wire
from ..cell import Series
from ..ngspice import Job
from . import common
from . import net as net_deck

ELMORE_DELAYS = 3.0
INPUT = "in"
END = "end"
RECEIVER_OUT = "receiver_out"


@dataclasses.dataclass(frozen=True)
class StagePlan:
    """One stage as the path deck needs it: its arc and input edge, its wire, and the kit's delay and slew."""
    series: Series
    chain: wire.Chain
    elmore_ps: float
    delay_ps: float
    transition_ps: float


@dataclasses.dataclass(frozen=True)
class Plan:
    """A path from one launch edge, fixed before the first deck is rendered."""
    path: str
    launch: str
    stages: tuple
    end_edge: str

    @property
    def name(self):
        return f"{self.path}.{self.launch}"


# NODES

def stage_input(position):
    return INPUT if position == 0 else f"s{position + 1}_in"


def stage_output(position):
    return f"s{position + 1}_out"


def wire_end(plan, position):
    return END if position == len(plan.stages) - 1 else stage_input(position + 1)


def probes(plan):
    """The edge of every measured node: each stage output, each stage input after the first, the end of the last
    wire and the receiver output."""
    edges = {}
    for position, stage in enumerate(plan.stages):
        if position:
            edges[stage_input(position)] = stage.series.input_edge
        edges[stage_output(position)] = stage.series.output_edge
    edges[END] = plan.end_edge
    edges[RECEIVER_OUT] = "fall" if plan.end_edge == "rise" else "rise"
    return edges


# CIRCUIT

def _side_node(position, pin):
    return f"side_s{position + 1}_{pin}"


def _instance(name, setup, series, position, input_node, outputs):
    pins = {series.related: input_node} | {pin: _side_node(position, pin) for pin, _ in series.state} | outputs
    return f"{name} {common.ports(setup, pins)} {setup.name}"


def side_sources(plan, corner):
    lines = [f"vside_s{position + 1}_{pin} {_side_node(position, pin)} 0 {corner.vdd if level else 0.0}"
             for position, stage in enumerate(plan.stages) for pin, level in stage.series.state]
    return "\n".join(lines) or "* no side pins"


def circuit(plan, setups, receiver, receiver_ports, receiver_load_ff):
    """Every stage with its wire, and the receiver with its load at the end of the last wire.

    An output that the path does not take carries a copy of the stage's wire and of what the wire drives, as the
    arc decks load every output with the point's load."""
    lines = []
    last = len(plan.stages) - 1
    for position, stage in enumerate(plan.stages):
        series, setup = stage.series, setups[stage.series.cell]
        prefix = f"s{position + 1}_"
        outputs = {series.output: stage_output(position)}
        outputs |= {other: f"{prefix}{other}" for other in setup.outputs if other != series.output}
        lines += [f"* stage {position + 1}: {series.cell} {series.related} to {series.output}",
                  _instance(f"xs{position + 1}", setup, series, position, stage_input(position), outputs)]
        lines += net_deck.chain_lines(stage.chain, stage_output(position), prefix, wire_end(plan, position))

        # Copies on the outputs not taken
        for other in setup.outputs:
            if other == series.output:
                continue
            copy = f"{prefix}{other}_"
            lines += net_deck.chain_lines(stage.chain, outputs[other], copy, f"{copy}far")
            if position == last:
                lines += net_deck.receiver_lines(receiver_ports, receiver, f"{copy}far", copy, receiver_load_ff)
                continue
            following = plan.stages[position + 1].series
            following_setup = setups[following.cell]
            lines.append(_instance(f"x{copy}copy", following_setup, following, position + 1, f"{copy}far",
                                   {pin: f"{copy}copy_{pin}" for pin in following_setup.outputs}))

    lines.append("* receiver")
    lines += net_deck.receiver_lines(receiver_ports, receiver, END, "", receiver_load_ff)
    return "\n".join(lines)


def receiver_series(plan, receiver):
    return Series(receiver, "Y", "A", (), "negative_unate", plan.end_edge)


def nodesets(plan, stage_voltages, receiver_voltages):
    """The operating point of each stage and of the receiver, each from its own deck, on the path's nodes."""
    found = {}
    named = [(f"xs{position + 1}", stage_output(position), f"s{position + 1}_") for position in range(len(plan.stages))]
    named.append(("xreceiver", RECEIVER_OUT, None))
    for (instance, output, prefix), voltages in zip(named, [*stage_voltages, receiver_voltages]):
        for node, value in voltages.items():
            if node == "out":
                found[output] = value
            elif node.startswith("open_") and prefix:
                found[f"{prefix}{node[len('open_'):]}"] = value
            elif node.startswith("xdut."):
                found[f"{instance}.{node[len('xdut.'):]}"] = value
            else:
                raise common.TestbenchError(f"path {plan.name}: the operating point of {instance} has a node {node} "
                                            f"that the path deck does not have")
    return common.nodesets(found)


def _cells(plan, receiver, files):
    names = dict.fromkeys([stage.series.cell for stage in plan.stages] + [receiver])
    return "\n".join(deck.include_line(files[name]) for name in names)


# DECKS

def stop_ps(plan, ramp_ps, scale):
    return common.START_PS + ramp_ps + scale * sum(
        stage.delay_ps + 2.0 * stage.transition_ps + ELMORE_DELAYS * stage.elmore_ps for stage in plan.stages)


def job(plan, setting, setups, thresholds, files, voltages, path_list, receiver, scale=1.0):
    """The whole path from a straight input ramp, measured at every stage and at the end of the last wire.

    voltages holds the operating point of each stage and then of the receiver, as the operating-point deck of
    each cell gives it."""
    # Ramp, stop time and step
    corner = setting.corner
    start, end = common.ramp_levels(plan.launch, corner.vdd)
    ramp_ps = path_list.input_slew_ps / thresholds.ramp_share(plan.launch)
    ramp = f"0 {start:g} {common.ramp_corners(start, end, ramp_ps, 'p')}"
    stop = stop_ps(plan, ramp_ps, scale)
    step = min([stage.transition_ps for stage in plan.stages] + [path_list.input_slew_ps]) / common.STEPS_PER_SLEW

    # Deck and request
    receiver_ports = kit.subckt_ports(files[receiver].read_text(), receiver)
    edges = probes(plan)
    text = deck.render("path.sp", path=plan.path, launch=plan.launch,
                       header_include=deck.include_line(setting.header), cell_includes=_cells(plan, receiver, files),
                       options=common.options(setting.options), vdd=f"{corner.vdd:g}",
                       side_sources=side_sources(plan, corner), ramp=ramp,
                       circuit=circuit(plan, setups, receiver, receiver_ports, path_list.receiver_load_ff),
                       nodesets=nodesets(plan, voltages[:-1], voltages[-1]), step=f"{step:.4g}", stop=f"{stop:.6f}",
                       vectors=" ".join(f"v({node})" for node in [INPUT, *edges]))
    request = {"vdd": corner.vdd, "thresholds": dataclasses.asdict(thresholds), "input_edge": plan.launch,
               "edges": edges, "stop_ps": round(stop, 6)}
    return Job(f"{plan.name}/{corner.name}/path", text, str(setting.header.parent),
               cache.measurement_name(measure_raw), request)


# MEASUREMENT

def measure_raw(raw_path, request):
    """Delay from the path input and slew at every probe, once every probe has settled."""
    plot = rawfile.read_raw(raw_path)[0]
    time, vin = plot["time"], plot[f"v({INPUT})"]
    if time[-1] < request["stop_ps"] * 1e-12 * (1.0 - 1e-6):
        raise measure.MeasureError(f"the transient ended at {time[-1] * 1e12:.3f} ps, before its stop time of "
                                   f"{request['stop_ps']} ps")
    thresholds = measure.Thresholds(**request["thresholds"])
    vdd, edges = request["vdd"], request["edges"]
    settled = all(measure.settled(plot[f"v({probe})"], vdd, edge) for probe, edge in edges.items())
    if not settled:
        return {"settled": False}
    return {"settled": True,
            "delay_ps": {probe: 1e12 * measure.delay(time, vin, plot[f"v({probe})"], vdd, request["input_edge"],
                                                     edge, thresholds)
                         for probe, edge in edges.items()},
            "slew_ps": {probe: 1e12 * measure.slew(time, plot[f"v({probe})"], vdd, edge, thresholds)
                        for probe, edge in edges.items()}}


# RECORD CHECK

def check_values(values, request):
    measured = ("delay_ps", "slew_ps")
    cache.fields(values, ("settled",), optional=measured)
    cache.boolean(values["settled"], "settled")

    # An unsettled path stops before its delays and slews are measured.
    if not values["settled"]:
        cache.fields(values, ("settled",))
        return
    cache.fields(values, ("settled", *measured))
    for field in measured:
        cache.numbers_by_name(values[field], field, tuple(request["edges"]))


cache.register(measure_raw, check_values)
