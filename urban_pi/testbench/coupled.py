import dataclasses

from .. import cache, deck, kit, measure, rawfile, reduce, wire
from ..ngspice import Job
from . import common
from . import net as net_deck

CASES = ("same", "quiet", "opposite")
NEIGHBOURS = ("left", "right")


def check_case(case):
    if case not in CASES:
        raise common.TestbenchError(f"{case!r} is not a coupled case; the cases are {', '.join(CASES)}")


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


def neighbour_series(series, case):
    """The series whose starting state a neighbour's driver holds: the victim's own, or the other input edge when the
    neighbours switch opposite."""
    check_case(case)
    if case == "opposite":
        return dataclasses.replace(series, input_edge=other_edge(series.input_edge))
    return series


def single_net_plan(plan, beta):
    """The victim alone, its couplings counted beta times to ground. The driver's estimate stays the plan's."""
    chain = wire.chain(plan.chain.wire.name, plan.chain.length_um, beta)
    tree = reduce.tree_of(chain, plan.receiver_ff)
    return dataclasses.replace(plan, chain=chain, pi=reduce.pi_model(tree), elmore_ps=reduce.elmore(tree)["far"])


# LINES

def chain_nodes(chain, near, prefix, far):
    """The nodes of chain_lines of the net deck, near end first."""
    return [near] + [f"{prefix}w{position}" for position in range(1, chain.segments)] + [far]


def neighbour_operating_point(voltages, side):
    """An operating point of the net deck's driver under the node names of a neighbour's driver."""
    renamed = {}
    for node, value in voltages.items():
        if node.lower() == "out":
            renamed[f"{side}_out"] = value
        elif node.startswith("open_"):
            renamed[f"{side}_out_{node[len('open_'):]}"] = value
        elif node.lower().startswith("xdut."):
            renamed[f"x{side}.{node[len('xdut.'):]}"] = value
        else:
            raise common.TestbenchError(f"the operating point's node {node} has no place on the {side} neighbour")
    return renamed


def output_nodes(setup, series, side):
    """The node of each output of a line's driver: the victim's as in the net deck, a neighbour's after its side."""
    if side is None:
        return common.output_nodes(setup, series, "out_")
    return {output: f"{side}_out" if output == series.output else f"{side}_out_{output}" for output in setup.outputs}


def input_nodes(series, side):
    """The switching input of a line's driver on a node of its own, the side pins on the sources all lines share."""
    return {series.related: "in" if side is None else f"{side}_in"} | {pin: f"side_{pin}" for pin, _ in series.state}


# DECK

def job(case, plan, setting, setup, thresholds, files, voltages, neighbour_voltages, net_list, scale=1.0):
    """The victim net between two neighbours of its wire, each line with its own driver and receiver; the
    neighbours switch with the victim, against it, or stay quiet. voltages is the victim's operating point and
    neighbour_voltages that of neighbour_series(plan.series, case)."""
    check_case(case)

    # Ramps, stop time and step as in the net deck
    series, corner = plan.series, setting.corner
    start, end = common.ramp_levels(series.input_edge, corner.vdd)
    ramp_ps = net_list.input_slew_ps / thresholds.ramp_share(series.input_edge)
    ramps = {"same": f"pwl(0 {start:g} {common.ramp_corners(start, end, ramp_ps, 'p')})",
             "opposite": f"pwl(0 {end:g} {common.ramp_corners(end, start, ramp_ps, 'p')})",
             "quiet": f"{start:g}"}
    stop = net_deck.stop_ps(plan, ramp_ps, scale)
    step = min(plan.transition_ps, net_list.input_slew_ps) / common.STEPS_PER_SLEW

    # Drivers
    drivers = []
    for side in (None, *NEIGHBOURS):
        pins = input_nodes(series, side) | output_nodes(setup, series, side)
        source = f"vin in 0 {ramps['same']}" if side is None else f"v{side}_in {side}_in 0 {ramps[case]}"
        drivers += [source, f"x{side or 'dut'} {common.ports(setup, pins)} {setup.name}"]

    # Each line's own ground capacitance, and the single net on every unmeasured output
    grounded = wire.chain(plan.chain.wire.name, plan.chain.length_um, 0.0)
    single = wire.chain(plan.chain.wire.name, plan.chain.length_um)
    receiver_ports = kit.subckt_ports(files[net_list.receiver].read_text(), net_list.receiver)
    loads, nodes = [], {}
    for side in (None, *NEIGHBOURS):
        line = "" if side is None else f"{side}_"
        for output, near in output_nodes(setup, series, side).items():
            prefix = line if output == series.output else f"{line}{output}_"
            far = f"{prefix}far"
            if output == series.output:
                loads += net_deck.chain_lines(grounded, near, prefix, far)
                nodes[side] = chain_nodes(grounded, near, prefix, far)
            else:
                loads += net_deck.chain_lines(single, near, prefix, far)
            loads += net_deck.receiver_lines(receiver_ports, net_list.receiver, far, prefix,
                                             net_list.receiver_load_ff)

    # Victim to each neighbour, and each neighbour's far side to its quiet line
    couplings = []
    for side in NEIGHBOURS:
        couplings += [f"ccouple_{side}{position} {victim} {other} {share:.9g}f"
                      for position, (victim, other, share) in enumerate(zip(nodes[None], nodes[side],
                                                                             grounded.coupling_ff))]
        couplings += [f"cquiet_{side}{position} {other} 0 {share:.9g}f"
                      for position, (other, share) in enumerate(zip(nodes[side], grounded.coupling_ff))]

    # Operating points
    nodesets = [common.nodesets(voltages, "out_")]
    nodesets += [common.nodesets(neighbour_operating_point(neighbour_voltages, side)) for side in NEIGHBOURS]

    # Deck and request
    output_edge = series.output_edge
    probes = ["out", "far", "receiver_out"]
    cells = [setup.name, net_list.receiver]
    text = deck.render("coupled.sp", case=case, net=plan.net.name,
                       header_include=deck.include_line(setting.header),
                       cell_includes="\n".join(deck.include_line(files[name]) for name in cells),
                       options=common.options(setting.options), vdd=f"{corner.vdd:g}",
                       side_sources=common.side_sources(series.state, corner), drivers="\n".join(drivers),
                       loads="\n".join(loads), couplings="\n".join(couplings), nodesets="\n".join(nodesets),
                       step=f"{step:.4g}", stop=f"{stop:.6f}",
                       vectors=" ".join(["v(in)"] + [f"v({probe})" for probe in probes]
                                        + [f"v({side}_far)" for side in NEIGHBOURS]))
    request = {"vdd": corner.vdd, "thresholds": dataclasses.asdict(thresholds), "input_edge": series.input_edge,
               "output_edge": output_edge, "neighbour_edge": output_edge if case == "same" else other_edge(output_edge),
               "probes": probes, "stop_ps": round(stop, 6)}
    return Job(f"{plan.net.name}/{corner.name}/coupled/{case}", text, str(setting.header.parent),
               cache.measurement_name(measure_raw), request)


# MEASUREMENT

def measure_raw(raw_path, request):
    """Delay and slew from the victim's input to each of its probes, once the victim and both neighbours' far ends
    have settled."""
    plot = rawfile.read_raw(raw_path)[0]
    time, vin = plot["time"], plot["v(in)"]
    if time[-1] < request["stop_ps"] * 1e-12 * (1.0 - 1e-6):
        raise measure.MeasureError(f"the transient ended at {time[-1] * 1e12:.3f} ps, before its stop time of "
                                   f"{request['stop_ps']} ps")
    thresholds = measure.Thresholds(**request["thresholds"])
    vdd, output_edge = request["vdd"], request["output_edge"]
    edges = {probe: output_edge for probe in request["probes"]}
    if "receiver_out" in edges:
        edges["receiver_out"] = other_edge(output_edge)

    # A quiet neighbour settles back to the level it started from
    settled = all(measure.settled(plot[f"v({probe})"], vdd, edge) for probe, edge in edges.items())
    settled = settled and all(measure.settled(plot[f"v({side}_far)"], vdd, request["neighbour_edge"])
                              for side in NEIGHBOURS)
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

    # An unsettled deck stops before its delays and slews are measured.
    if not values["settled"]:
        cache.fields(values, ("settled",))
        return
    cache.fields(values, ("settled", *measured))
    for field in measured:
        cache.numbers_by_name(values[field], field, tuple(request["probes"]))


cache.register(measure_raw, check_values)
