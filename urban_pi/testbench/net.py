import dataclasses

import numpy as np

from .. import cache, deck, kit, measure, nets, rawfile, reduce, wire
from ..cell import Series
from ..ngspice import Job
from . import common

ELMORE_DELAYS = 3.0


@dataclasses.dataclass(frozen=True)
class Plan:
    """Everything about one net that its decks need, fixed before the first deck is rendered."""
    net: nets.Net
    series: Series
    chain: wire.Chain
    pi: reduce.PiModel
    elmore_ps: float
    receiver_ff: float
    delay_ps: float
    transition_ps: float


# LOADS

def chain_lines(chain, near, prefix, far):
    """The segment chain from near to far, with its inner nodes and elements named after prefix."""
    nodes = [near] + [f"{prefix}w{position}" for position in range(1, chain.segments)] + [far]
    lines = [f"r{prefix}{position} {nodes[position]} {nodes[position + 1]} {resistance:.9g}"
             for position, resistance in enumerate(chain.resistances_ohm)]
    lines += [f"c{prefix}{position} {node} 0 {capacitance:.9g}f"
              for position, (node, capacitance) in enumerate(zip(nodes, chain.capacitances_ff))]
    return lines


def pi_lines(pi, near, prefix, far):
    return [f"c{prefix}near {near} 0 {pi.c_near:.9g}f",
            f"r{prefix}pi {near} {far} {pi.resistance:.9g}",
            f"c{prefix}far {far} 0 {pi.c_far:.9g}f"]


def receiver_lines(receiver_ports, receiver, far, prefix, load_ff):
    nodes = {"VSS": "vss", "VDD": "vdd", "A": far, "Y": f"{prefix}receiver_out"}
    missing = [port for port in receiver_ports if port.upper() not in nodes]
    if missing:
        raise common.TestbenchError(f"receiver {receiver} has ports {', '.join(missing)} that the net deck does "
                                    f"not wire")
    return [f"x{prefix}receiver {' '.join(nodes[port.upper()] for port in receiver_ports)} {receiver}",
            f"c{prefix}receiver_load {prefix}receiver_out 0 {load_ff:g}f"]


# DECK

def stop_ps(plan, ramp_ps, scale):
    return common.START_PS + ramp_ps + scale * (plan.delay_ps + 2.0 * plan.transition_ps
                                                + ELMORE_DELAYS * plan.elmore_ps)


def job(kind, plan, setting, setup, thresholds, files, voltages, net_list, scale=1.0):
    """The driver into the segment chain and receiver (kind 'net') or into the pi model (kind 'pi')."""
    # Ramp, stop time and step
    series, corner = plan.series, setting.corner
    start, end = common.ramp_levels(series.input_edge, corner.vdd)
    ramp_ps = net_list.input_slew_ps / thresholds.ramp_share(series.input_edge)
    ramp = f"0 {start:g} {common.ramp_corners(start, end, ramp_ps, 'p')}"
    stop = stop_ps(plan, ramp_ps, scale)
    step = min(plan.transition_ps, net_list.input_slew_ps) / common.STEPS_PER_SLEW

    # A copy of the load on every output
    receiver_ports = kit.subckt_ports(files[net_list.receiver].read_text(), net_list.receiver)
    nodes = common.output_nodes(setup, series, "out_")
    loads = []
    for output, near in nodes.items():
        prefix = "" if output == series.output else f"{output}_"
        far = f"{prefix}far"
        if kind == "net":
            loads += chain_lines(plan.chain, near, prefix, far)
            loads += receiver_lines(receiver_ports, net_list.receiver, far, prefix, net_list.receiver_load_ff)
        else:
            loads += pi_lines(plan.pi, near, prefix, far)

    # Deck and request
    probes = ["out", "far"] + (["receiver_out"] if kind == "net" else [])
    cells = [setup.name] + ([net_list.receiver] if kind == "net" else [])
    text = deck.render(f"{kind}.sp", net=plan.net.name, header_include=deck.include_line(setting.header),
                       cell_includes="\n".join(deck.include_line(files[name]) for name in cells),
                       options=common.options(setting.options), vdd=f"{corner.vdd:g}",
                       side_sources=common.side_sources(series.state, corner), ramp=ramp,
                       ports=common.ports(setup, common.pin_nodes(series) | nodes), cell=setup.name,
                       loads="\n".join(loads), nodesets=common.nodesets(voltages, "out_"),
                       step=f"{step:.4g}", stop=f"{stop:.6f}",
                       vectors=" ".join(["v(in)"] + [f"v({probe})" for probe in probes] + ["i(vdd)"]))
    request = {"vdd": corner.vdd, "thresholds": dataclasses.asdict(thresholds), "input_edge": series.input_edge,
               "output_edge": series.output_edge, "probes": probes, "stop_ps": round(stop, 6)}
    return Job(f"{plan.net.name}/{corner.name}/{kind}", text, str(setting.header.parent),
               cache.measurement_name(measure_raw), request)


# MEASUREMENT

def measure_raw(raw_path, request):
    """Delay and slew from the input to each probe, whether every probe settled, and the peak supply current."""
    plot = rawfile.read_raw(raw_path)[0]
    time, vin = plot["time"], plot["v(in)"]
    if time[-1] < request["stop_ps"] * 1e-12 * (1.0 - 1e-6):
        raise measure.MeasureError(f"the transient ended at {time[-1] * 1e12:.3f} ps, before its stop time of "
                                   f"{request['stop_ps']} ps")
    thresholds = measure.Thresholds(**request["thresholds"])
    vdd, output_edge = request["vdd"], request["output_edge"]
    edges = {probe: output_edge for probe in request["probes"]}
    if "receiver_out" in edges:
        edges["receiver_out"] = "fall" if output_edge == "rise" else "rise"
    settled = all(measure.settled(plot[f"v({probe})"], vdd, edge) for probe, edge in edges.items())
    values = {"settled": settled, "peak_supply_ma": float(1e3 * np.max(np.abs(plot["i(vdd)"])))}
    if not settled:
        return values
    values["delay_ps"] = {probe: 1e12 * measure.delay(time, vin, plot[f"v({probe})"], vdd, request["input_edge"],
                                                      edge, thresholds)
                          for probe, edge in edges.items()}
    values["slew_ps"] = {probe: 1e12 * measure.slew(time, plot[f"v({probe})"], vdd, edge, thresholds)
                         for probe, edge in edges.items()}
    return values


# RECORD CHECK

def check_values(values, request):
    measured = ("delay_ps", "slew_ps")
    cache.fields(values, ("settled", "peak_supply_ma"), optional=measured)
    cache.boolean(values["settled"], "settled")
    cache.number(values["peak_supply_ma"], "peak_supply_ma")

    # An unsettled net stops before its delays and slews are measured.
    if not values["settled"]:
        cache.fields(values, ("settled", "peak_supply_ma"))
        return
    cache.fields(values, ("settled", "peak_supply_ma", *measured))
    for field in measured:
        cache.numbers_by_name(values[field], field, tuple(request["probes"]))


cache.register(measure_raw, check_values)
