import dataclasses
import hashlib
import os
from pathlib import Path

import numpy as np

from . import characterize, deck, kit, measure, nets, rawfile, reduce, wire
from .characterize import Series
from .ngspice import Job

START_PS = characterize.START_PS
STEPS_PER_SLEW = characterize.STEPS_PER_SLEW
RAMP_STEPS = characterize.RAMP_STEPS
RETRIES = 2
ELMORE_DELAYS = 3.0
SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class TransientError(Exception):
    pass


# MODELS AND CELLS

@dataclasses.dataclass(frozen=True)
class Setting:
    """Where a run takes its card, temperature, supply and cell netlists from."""
    corner: kit.Corner
    flavour: str
    header: Path
    netlist: Path


def signoff_setting(flavour="R", environment=None):
    """Card, temperature, supply and cells only from the files and values that signoff hands a bench."""
    environment = os.environ if environment is None else environment
    missing = [name for name in SIGNOFF_VARIABLES if not environment.get(name)]
    if missing:
        raise TransientError(f"a signoff bench needs {', '.join(missing)} in its environment")
    name = environment["SIGNOFF_CORNER"]
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise TransientError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                             f"{environment['SIGNOFF_TEMP']!r} is not a number") from None
    corner = dataclasses.replace(kit.corner(name), card="", vdd=vdd, temp=temp)
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise TransientError(f"signoff's file {path} does not exist")
    return Setting(corner, flavour, header.resolve(), netlist.resolve())


def kit_setting(kit_access, flavour, corner_name, build):
    """The kit's card and netlist at one of its corners, for runs outside signoff."""
    corner = kit.corner(corner_name)
    header = Path(build) / "nets" / corner_name / "header.sp"
    header.parent.mkdir(parents=True, exist_ok=True)
    _write_if_changed(header, f"* kit corner {corner_name}\n.include {kit_access.card(corner_name)}\n"
                              f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    return Setting(corner, flavour, header.resolve(), kit_access.netlist(flavour))


def _write_if_changed(path, text):
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)


def cell_file(setting, cell, build):
    """One cell out of the setting's netlist, devices renamed for OSDI, in a file named by its content."""
    text = kit.extract_cell(kit.subckt_blocks(setting.netlist), cell, setting.netlist)
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    path = Path(build) / "nets" / "cells" / f"{cell}-{digest}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    _write_if_changed(path, f"* {cell} from {setting.netlist.name}, devices renamed for OSDI\n{text}")
    return path.resolve()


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
        raise TransientError(f"receiver {receiver} has ports {', '.join(missing)} that the net deck does not wire")
    return [f"x{prefix}receiver {' '.join(nodes[port.upper()] for port in receiver_ports)} {receiver}",
            f"c{prefix}receiver_load {prefix}receiver_out 0 {load_ff:g}f"]


# JOBS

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


def _ramp(edge, vdd, slew_ps, share):
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    ramp = slew_ps / share
    corners = " ".join(f"{START_PS + ramp * fraction:.6g}p {start + (end - start) * fraction:.6g}"
                       for fraction in np.linspace(0.0, 1.0, RAMP_STEPS + 1))
    return f"0 {start:g} {corners}", ramp


def stop_ps(plan, ramp_ps, scale):
    return START_PS + ramp_ps + scale * (plan.delay_ps + 2.0 * plan.transition_ps + ELMORE_DELAYS * plan.elmore_ps)


def net_job(kind, plan, setting, setup, thresholds, files, voltages, net_list, scale=1.0):
    """The driver into the segment chain and receiver (kind 'net') or into the pi model (kind 'pi')."""
    series, corner = plan.series, setting.corner
    ramp, ramp_ps = _ramp(series.input_edge, corner.vdd, net_list.input_slew_ps,
                          thresholds.ramp_share(series.input_edge))
    stop = stop_ps(plan, ramp_ps, scale)
    step = min(plan.transition_ps, net_list.input_slew_ps) / STEPS_PER_SLEW

    # The unmeasured output of a cell with two carries a copy of the measured load.
    receiver_ports = kit.subckt_ports(files[net_list.receiver].read_text(), net_list.receiver)
    pin_node = {series.related: "in"} | {pin: f"side_{pin}" for pin, _ in series.state}
    loads = []
    for output in setup.outputs:
        near, prefix = ("out", "") if output == series.output else (f"out_{output}", f"{output}_")
        pin_node[output] = near
        far = f"{prefix}far"
        if kind == "net":
            loads += chain_lines(plan.chain, near, prefix, far)
            loads += receiver_lines(receiver_ports, net_list.receiver, far, prefix, net_list.receiver_load_ff)
        else:
            loads += pi_lines(plan.pi, near, prefix, far)

    probes = ["out", "far"] + (["receiver_out"] if kind == "net" else [])
    renamed = {(f"out_{node[len('open_'):]}" if node.startswith("open_") else node): value
               for node, value in voltages.items()}
    cells = [setup.name] + ([net_list.receiver] if kind == "net" else [])
    text = deck.render(f"{kind}.sp", net=plan.net.name, header=setting.header,
                       cell_includes="\n".join(f".include {files[cell]}" for cell in cells),
                       options=characterize.OPTIONS, vdd=f"{corner.vdd:g}",
                       side_sources=characterize._side_sources(series.state, corner), ramp=ramp,
                       ports=characterize._ports(setup, series, pin_node), cell=setup.name,
                       loads="\n".join(loads), nodesets=characterize.nodesets(renamed),
                       step=f"{step:.4g}", stop=f"{stop:.6f}",
                       vectors=" ".join(["v(in)"] + [f"v({probe})" for probe in probes] + ["i(vdd)"]))
    request = {"vdd": corner.vdd, "thresholds": dataclasses.asdict(thresholds), "input_edge": series.input_edge,
               "output_edge": series.output_edge, "probes": probes, "stop_ps": round(stop, 6)}
    return Job(f"{plan.net.name}/{corner.name}/{kind}", text, str(setting.header.parent),
               "urban_pi.transient:measure_net", request)


# MEASUREMENT

def measure_net(raw_path, request):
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


# RUNS

def run_settled(runner, make_job, plans, stage=None):
    """Run one deck a plan; an unsettled deck runs again at twice its stop time, at most twice."""
    scale = {plan.net.name: 1.0 for plan in plans}
    found = {}
    remaining = list(plans)
    while remaining:
        records = runner.run([make_job(plan, scale[plan.net.name]) for plan in remaining], stage=stage)
        again = []
        for plan, record in zip(remaining, records):
            if not record["ok"]:
                raise TransientError(f"{record['name']} failed: {record.get('message')}")
            if record["values"]["settled"]:
                found[plan.net.name] = record
                continue
            scale[plan.net.name] *= 2.0
            if scale[plan.net.name] > 2.0 ** RETRIES:
                raise TransientError(f"{record['name']} did not settle within 1 % of the rail after {RETRIES} "
                                     f"retries at twice the stop time")
            again.append(plan)
        remaining = again
    return found


def receiver_capacitance(runner, kit_access, setting, receiver, files):
    """Rise and fall pin capacitance of the receiver, measured on the setting's own netlist."""
    setup = characterize.cell_setup(kit_access, setting.flavour, setting.corner.name, receiver)
    pin = setup.inputs[0]
    record = runner.run([characterize.pincap_job(setup, pin, setting.corner, None, files[receiver],
                                                 header=setting.header)],
                        stage=f"{setting.corner.name} receiver pin capacitance")[0]
    if not record["ok"]:
        raise TransientError(f"{record['name']} failed: {record.get('message')}")
    values = record["values"]
    return {"rise": values["rise_capacitance_ff"], "fall": values["fall_capacitance_ff"]}


def driver_setups(kit_access, flavour, corner_name):
    return {base: characterize.cell_setup(kit_access, flavour, corner_name, kit.cell_name(base, flavour))
            for base in kit.DRIVERS}


def driver_arcs(setups):
    """Inputs, function and the kit's max_capacitance of every output of every driver."""
    arcs = {}
    for base, setup in setups.items():
        for output, function in setup.outputs.items():
            if output not in setup.max_capacitance:
                raise TransientError(f"the kit's {setup.name} pin {output} has no max_capacitance")
            arcs[(base, output)] = nets.Arc(tuple(setup.inputs), function, setup.max_capacitance[output])
    return arcs


def plan_nets(kit_access, setting, net_list, receiver_ff):
    """Check every net against its driver and reduce its wire, before any deck of the nets is rendered."""
    drivers = driver_setups(kit_access, setting.flavour, setting.corner.name)
    arcs = driver_arcs(drivers)
    setups, plans = {}, []
    senses = {}
    for net in net_list.nets:
        if (net.driver, net.output) not in arcs:
            raise nets.NetError(f"net {net.name}: {net.driver} with output {net.output} is not a driver of the bench")
        senses[net] = nets.check(net, arcs[(net.driver, net.output)], max(receiver_ff.values()))
    for net in net_list.sample:
        sense = senses[net]
        name = kit.cell_name(net.driver, setting.flavour)
        setups[name] = drivers[net.driver]
        series = Series(name, net.output, net.input, net.state, sense, net.edge)
        chain = wire.chain(net.wire, net.length_um)
        tree = reduce.tree_of(chain, receiver_ff[series.output_edge])
        total = chain.total_capacitance_ff + receiver_ff[series.output_edge]
        delay, transition = characterize.estimate(setups[name], series, net_list.input_slew_ps, total)
        plans.append(Plan(net, series, chain, reduce.pi_model(tree), reduce.elmore(tree)["far"],
                          receiver_ff[series.output_edge], delay, transition))
    return setups, plans


def simulate_nets(runner, kit_access, setting, net_list, build):
    """The distributed net and its pi playback for every net of the list, measured at the driver output."""
    thresholds = kit_access.thresholds(setting.flavour, setting.corner.name)
    receiver = kit.cell_name(net_list.receiver, setting.flavour)
    files = {receiver: cell_file(setting, receiver, build)}
    receiver_ff = receiver_capacitance(runner, kit_access, setting, receiver, files)
    setups, plans = plan_nets(kit_access, setting, net_list, receiver_ff)
    for name in setups:
        files[name] = cell_file(setting, name, build)
    deck_list = dataclasses.replace(net_list, receiver=receiver)

    # One operating point a driver, side state and input edge serves all its nets.
    def start(series):
        return series.cell, series.related, series.state, series.input_edge

    starts = {}
    for plan in plans:
        starts.setdefault(start(plan.series), plan)
    jobs = [characterize.operating_point_job(setups[plan.series.cell], plan.series, setting.corner, None,
                                             files[plan.series.cell], header=setting.header)
            for plan in starts.values()]
    voltages = {}
    for key, record in zip(starts, runner.run(jobs, stage=f"{setting.corner.name} operating point")):
        if not record["ok"]:
            raise TransientError(f"{record['name']} failed: {record.get('message')}")
        voltages[key] = record["values"]["voltages"]

    def job_maker(kind):
        def make(plan, scale):
            return net_job(kind, plan, setting, setups[plan.series.cell], thresholds, files,
                           voltages[start(plan.series)], deck_list, scale)
        return make

    distributed = run_settled(runner, job_maker("net"), plans, f"{setting.corner.name} nets")
    playback = run_settled(runner, job_maker("pi"), plans, f"{setting.corner.name} pi models")
    results = []
    for plan in plans:
        net_values = distributed[plan.net.name]["values"]
        pi_values = playback[plan.net.name]["values"]
        results.append({
            "net": plan.net.name, "corner": setting.corner.name, "output_edge": plan.series.output_edge,
            "total_capacitance_ff": plan.chain.total_capacitance_ff + plan.receiver_ff,
            "receiver_ff": plan.receiver_ff, "c_near_ff": plan.pi.c_near, "resistance_ohm": plan.pi.resistance,
            "c_far_ff": plan.pi.c_far, "elmore_ps": plan.elmore_ps,
            "net_delay_ps": net_values["delay_ps"]["out"], "net_slew_ps": net_values["slew_ps"]["out"],
            "far_delay_ps": net_values["delay_ps"]["far"], "far_slew_ps": net_values["slew_ps"]["far"],
            "peak_supply_ma": net_values["peak_supply_ma"],
            "pi_delay_ps": pi_values["delay_ps"]["out"], "pi_slew_ps": pi_values["slew_ps"]["out"],
            "net_cpu_s": distributed[plan.net.name]["cpu_s"], "pi_cpu_s": playback[plan.net.name]["cpu_s"],
        })
    return results


# FIGURES

FLOOR_PS = 2.0


def worst_error_pct(pairs, floor_ps=FLOOR_PS):
    """The worst relative error of model against reference over the pairs off by more than the floor, else 0."""
    if not pairs:
        raise TransientError("no delay pair to compare")
    worst = 0.0
    for model, reference in pairs:
        if not (np.isfinite(model) and np.isfinite(reference)) or reference <= 0.0:
            raise TransientError(f"a delay pair ({model}, {reference}) ps cannot be compared")
        if abs(model - reference) > floor_ps:
            worst = max(worst, 100.0 * abs(model - reference) / reference)
    return worst
