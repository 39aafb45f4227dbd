import dataclasses
from pathlib import Path

import numpy as np

from . import deck, kit, liberty, logic, measure, rawfile
from . import grid as grids
from .ngspice import Job
from .table import Table

START_PS = 5.0
STEPS_PER_SLEW = 25
RAMP_STEPS = 4
RETRIES = 2
STALLS = ["timestep too small", "simulation(s) aborted"]

# Integration rule (ngspice method and maxord) and steps a slew, as multiples of STEPS_PER_SLEW, for a point
# at its first run and after each stall
LADDER = [("trapezoidal", 2, 1.0), ("gear", 2, 2.0), ("gear", 2, 16.0), ("gear", 1, 16.0)]
PINCAP_SLEW_PS = 20.0
PINCAP_HOLD_PS = 200.0

# Convergence is limited by iteration counts. A shunt of 1e13 ohm from every node lets Newton converge from the
# nodesets in a few iterations; it draws 0.07 pA at 0.7 V. The node currents of FAx1 never settled to ngspice's
# default tolerance of 1 pA, so we take 100 pA. KLU ran FAx1 faster than Sparse.
OPTIONS = "itl1=500 itl4=100 rshunt=1e13 abstol=1e-10 klu"


class CharacterizeError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Series:
    cell: str
    output: str
    related: str
    state: tuple
    sense: str
    input_edge: str

    @property
    def output_edge(self):
        return logic.output_edge(self.sense, self.input_edge)

    @property
    def label(self):
        side = logic.when(self.state) or "none"
        return f"{self.cell}/{self.output}/{self.related}/{side}/{self.input_edge}"


# CELL DESCRIPTION

@dataclasses.dataclass
class CellSetup:
    name: str
    flavour: str
    ports: list
    inputs: list
    outputs: dict
    kit_arcs: dict
    area: float
    max_capacitance: dict = dataclasses.field(default_factory=dict)


def cell_setup(kit_access, flavour, corner_name, name):
    kit_cell = kit_access.liberty_cell(flavour, corner_name, name)
    inputs, outputs, kit_arcs, limits = [], {}, {}, {}

    # The kit's FAx1 has an arc from its output CON to SN; we time only arcs from inputs.
    input_names = {str(pin.args[0]).strip('"') for pin in kit_cell.get_groups("pin") if str(pin["direction"]) == "input"}
    for pin in kit_cell.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        direction = str(pin["direction"])
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            outputs[pin_name] = str(pin["function"]).strip('"')
            if pin["max_capacitance"] is not None:
                limits[pin_name] = float(pin["max_capacitance"])
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                if related not in input_names:
                    continue
                tables = kit_arcs.setdefault((pin_name, related), {})
                for kind, table in _kit_tables(timing).items():
                    tables.setdefault(kind, table)
    ports = kit_access.cell_ports(flavour, name)
    for pin in inputs + list(outputs):
        if pin not in ports:
            raise CharacterizeError(f"pin {pin} of {name} in the kit Liberty is not a port of its netlist")
    return CellSetup(name, flavour, ports, inputs, outputs, kit_arcs, kit_access.area(flavour, name), limits)


def _kit_tables(timing):
    tables = {}
    for kind in liberty.TABLES:
        for group in timing.get_groups(kind):
            tables[kind] = liberty.table_of(group)
    return tables


def series_of(setup):
    found = []
    for output, function in setup.outputs.items():
        for related in setup.inputs:
            for state, sense in logic.side_states(function, related, setup.inputs):
                for edge in ("rise", "fall"):
                    found.append(Series(setup.name, output, related, state, sense, edge))
    return found


def cell_arcs(setup):
    """The (output, input) arcs that some side state sensitises, which a grid must index."""
    return sorted({(series.output, series.related) for series in series_of(setup)})


# DECKS

def _voltage(value, corner):
    return corner.vdd if value else 0.0


def _ports(setup, series, pin_node):
    nodes = []
    for port in setup.ports:
        if port.upper() == "VSS":
            nodes.append("vss")
        elif port.upper() == "VDD":
            nodes.append("vdd")
        elif port in pin_node:
            nodes.append(pin_node[port])
        elif port in setup.outputs:
            nodes.append(f"open_{port}")
        else:
            raise CharacterizeError(f"port {port} of {setup.name} has no connection")
    return " ".join(nodes)


def _side_sources(state, corner):
    return "\n".join(f"vside_{pin} side_{pin} 0 {_voltage(value, corner)}" for pin, value in state) or "* no side pins"


def _pin_nodes(series):
    return {series.related: "in", series.output: "out"} | {pin: f"side_{pin}" for pin, _ in series.state}


def other_outputs(setup, series):
    return [output for output in setup.outputs if output != series.output]


def _arc_nodes(setup, series):
    """The arc deck's nodes, where every output carries a load and not only the measured one."""
    return _pin_nodes(series) | {output: f"other_{output}" for output in other_outputs(setup, series)}


def _arc_nodesets(voltages):
    return {(f"other_{node[len('open_'):]}" if node.startswith("open_") else node): value
            for node, value in voltages.items()}


def estimate(setup, series, slew, load):
    tables = setup.kit_arcs[(series.output, series.related)]
    for kind in (f"cell_{series.output_edge}", f"{series.output_edge}_transition"):
        if kind not in tables:
            raise CharacterizeError(f"the kit has no {kind} table for {series.label}, so no stop time")
    delay = tables[f"cell_{series.output_edge}"].lookup(slew, load)
    transition = tables[f"{series.output_edge}_transition"].lookup(slew, load)
    return max(abs(delay), 1.0), max(transition, 1.0)


def models(card, corner):
    return f".include {card}\n.temp {corner.temp:g}"


def operating_point_job(setup, series, corner, card, cell_netlist, header=None):
    """The starting state's operating point; a header file, where given, stands for the card and temperature."""
    level = 0.0 if series.input_edge == "rise" else corner.vdd
    text = deck.render("op.sp", cell=setup.name, related=series.related, input_level=f"{level:g}",
                       side=logic.when(series.state) or "none", cell_netlist=cell_netlist,
                       models=f".include {header}" if header else models(card, corner),
                       options=OPTIONS, vdd=f"{corner.vdd:g}",
                       side_sources=_side_sources(series.state, corner),
                       ports=_ports(setup, series, _pin_nodes(series)))
    return Job(f"{series.label}/{corner.name}/op", text, str(Path(cell_netlist).parent),
               "urban_pi.characterize:measure_operating_point", {})


def nodesets(voltages):
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())) or "* no nodes"


def arc_job(setup, series, corner, card, thresholds, points, cell_netlist, scales=None, voltages=None, rungs=None):
    share = thresholds.ramp_share(series.input_edge)
    start, end = (0.0, corner.vdd) if series.input_edge == "rise" else (corner.vdd, 0.0)
    scales = scales or [1.0] * len(points)
    rungs = rungs or [LADDER[0]] * len(points)

    # Every output carries the point's load while one is measured, as the kit's tables have it. FAx1's SN arcs in
    # which CON switches too came out up to 45 % faster with CON open.
    others = other_outputs(setup, series)
    loads = ["cload out 0 1f"] + [f"cload_{output} other_{output} 0 1f" for output in others]
    lines, stops = [], []
    for (slew, load), scale, (method, order, density) in zip(points, scales, rungs):
        ramp = slew / share
        delay, transition = estimate(setup, series, slew, load)
        stop = START_PS + ramp + scale * (delay + 2.0 * transition)
        stops.append(round(stop, 6))

        # The ramp is written in equal pieces so that ngspice steps at least that often on it. A step longer
        # than a quarter of the ramp stalled ngspice (timestep too small) on NAND2xp33.
        step = transition / (STEPS_PER_SLEW * density)
        corners = " ".join(f"{START_PS + ramp * fraction:.6g}e-12 {start + (end - start) * fraction:.6g}"
                           for fraction in np.linspace(0.0, 1.0, RAMP_STEPS + 1))
        lines += [f"alter cload {load:.6g}e-15"] + [f"alter cload_{output} {load:.6g}e-15" for output in others]
        lines += [f"alter @vin[pwl] = [ 0 {start} {corners} ]",
                  f"option method={method} maxord={order}",
                  f"tran {step:.4g}p {stop:.6f}p 0 {step:.4g}p",
                  "write out.raw v(in) v(out)"]
    text = deck.render("arc.sp", cell=setup.name, related=series.related, output=series.output,
                       input_edge=series.input_edge, side=logic.when(series.state) or "none",
                       card=card, cell_netlist=cell_netlist, temp=f"{corner.temp:g}",
                       options=OPTIONS, vdd=f"{corner.vdd:g}",
                       nodesets=nodesets(_arc_nodesets(voltages or {})), loads="\n".join(loads),
                       side_sources=_side_sources(series.state, corner), input_start=start, input_end=end,
                       ports=_ports(setup, series, _arc_nodes(setup, series)), points="\n".join(lines))
    request = {"vdd": corner.vdd, "thresholds": dataclasses.asdict(thresholds), "input_edge": series.input_edge,
               "output_edge": series.output_edge, "points": len(points), "stops_ps": stops, "tolerate": STALLS}
    return Job(f"{series.label}/{corner.name}", text, str(Path(cell_netlist).parent), "urban_pi.characterize:measure_arc",
               request)


def pincap_job(setup, pin, corner, card, cell_netlist, header=None):
    state = _pincap_state(setup, pin)
    ramp = PINCAP_SLEW_PS / 0.8
    rise_at, fall_at = 10.0, 10.0 + ramp + PINCAP_HOLD_PS
    stop = fall_at + ramp + PINCAP_HOLD_PS
    waveform = (f"0 0 {rise_at:g}p 0 {rise_at + ramp:g}p {corner.vdd:g} {fall_at:g}p {corner.vdd:g} "
                f"{fall_at + ramp:g}p 0")
    pin_node = {pin: "in"} | {side: f"side_{side}" for side, _ in state}
    series = Series(setup.name, "", pin, state, "", "rise")
    text = deck.render("pincap.sp", cell=setup.name, pin=pin, side=logic.when(state) or "none",
                       cell_netlist=cell_netlist, models=f".include {header}" if header else models(card, corner),
                       options=OPTIONS, vdd=f"{corner.vdd:g}",
                       side_sources=_side_sources(state, corner), waveform=waveform, step="0.25p",
                       stop=f"{stop:g}p", ports=_ports(setup, series, pin_node))
    return Job(f"{setup.name}/{pin}/pincap/{corner.name}", text, str(Path(cell_netlist).parent),
               "urban_pi.characterize:measure_pincap", {"vdd": corner.vdd, "split_ps": fall_at})


def _pincap_state(setup, pin):
    for function in setup.outputs.values():
        states = logic.side_states(function, pin, setup.inputs)
        if states:
            return states[0][0]
    raise CharacterizeError(f"no output of {setup.name} follows pin {pin}")


# MEASUREMENTS

def measure_arc(raw_path, request):
    plots = rawfile.read_raw(raw_path)
    if len(plots) != request["points"]:
        raise measure.MeasureError(f"{len(plots)} plots for {request['points']} points")
    thresholds = measure.Thresholds(**request["thresholds"])
    vdd = request["vdd"]
    delays, slews, settled, stalled = [], [], [], []
    for plot, stop in zip(plots, request["stops_ps"]):
        time, vin, vout = plot["time"], plot["v(in)"], plot["v(out)"]

        # A transient that stalled leaves a plot that ends before its stop time.
        if time[-1] < stop * 1e-12 * (1.0 - 1e-6):
            delays.append(None)
            slews.append(None)
            settled.append(False)
            stalled.append(True)
            continue
        delays.append(1e12 * measure.delay(time, vin, vout, vdd, request["input_edge"], request["output_edge"],
                                           thresholds))
        slews.append(1e12 * measure.slew(time, vout, vdd, request["output_edge"], thresholds))
        settled.append(measure.settled(vout, vdd, request["output_edge"]))
        stalled.append(False)
    return {"delay_ps": delays, "slew_ps": slews, "settled": settled, "stalled": stalled}


def measure_operating_point(raw_path, request):
    plot = rawfile.read_raw(raw_path)[0]
    if plot.points != 1:
        raise measure.MeasureError(f"an operating point has {plot.points} points")
    voltages = {}
    for name in plot.variables:
        node = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else None

        # Nodes with '#' are internal to an OSDI device; a nodeset cannot name them.
        if node is None or "#" in node or node.lower() in ("in", "vdd", "vss") or node.lower().startswith("side_"):
            continue
        voltages[node] = float(plot[name][0])
    return {"voltages": voltages}


def measure_pincap(raw_path, request):
    plot = rawfile.read_raw(raw_path)[0]
    time, current = plot["time"], plot["i(vin)"]
    split = request["split_ps"] * 1e-12
    rising = time <= split
    falling = time >= split

    # The source's branch current is negative while it charges the pin.
    charge_rise = -np.trapezoid(current[rising], time[rising])
    charge_fall = np.trapezoid(current[falling], time[falling])
    return {"rise_capacitance_ff": 1e15 * charge_rise / request["vdd"],
            "fall_capacitance_ff": 1e15 * charge_fall / request["vdd"]}


# RUNS

def write_cell_netlist(kit_access, flavour, name, build):
    path = Path(build) / "cells" / flavour / f"{name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = f"* {name} from the kit's {flavour} netlist, devices renamed for OSDI\n" + kit_access.cell_netlist(flavour, name)
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path.resolve()


def run_series(runner, setup, series_list, corner, card, thresholds, points_of, cell_netlist):
    """Simulate each series on its points; a point that did not settle or stalled runs again."""
    voltages, spent = {}, {}
    jobs = [operating_point_job(setup, series, corner, card, cell_netlist) for series in series_list]
    for series, record in zip(series_list, runner.run(jobs, stage=f"{corner.name} operating point")):
        if not record["ok"]:
            raise CharacterizeError(f"{record['name']} failed: {record.get('message')}")
        voltages[series] = record["values"]["voltages"]
        spent[series] = record["cpu_s"]

    # An unsettled point runs again at twice the stop time, at most twice. A point that stalled with "timestep
    # too small" climbs the ladder of integration rules.
    points = {series: points_of(series) for series in series_list}
    scale = {series: [1.0] * len(points[series]) for series in series_list}
    rung = {series: [0] * len(points[series]) for series in series_list}
    found = {series: [None] * len(points[series]) for series in series_list}
    remaining = {series: list(range(len(points[series]))) for series in series_list}
    names = {}
    while any(remaining.values()):
        waiting = [series for series in series_list if remaining[series]]
        jobs = [arc_job(setup, series, corner, card, thresholds,
                        [points[series][index] for index in remaining[series]], cell_netlist,
                        [scale[series][index] for index in remaining[series]], voltages[series],
                        [LADDER[rung[series][index]] for index in remaining[series]])
                for series in waiting]
        for series, record in zip(waiting, runner.run(jobs, stage=f"{corner.name} arcs")):
            names[series] = record["name"]
            spent[series] += record["cpu_s"]
            if not record["ok"]:
                raise CharacterizeError(f"{record['name']} failed: {record.get('message')}")
            values = record["values"]
            again = []
            for position, index in enumerate(remaining[series]):
                point = points[series][index]
                if values["stalled"][position]:
                    rung[series][index] += 1
                    if rung[series][index] == len(LADDER):
                        raise CharacterizeError(f"{record['name']} stalled at (slew ps, load fF) {point} under "
                                                f"every integration rule")
                    again.append(index)
                elif not values["settled"][position]:
                    scale[series][index] *= 2.0
                    if scale[series][index] > 2.0 ** RETRIES:
                        raise CharacterizeError(f"{record['name']} did not settle within 1 % of the rail at "
                                                f"(slew ps, load fF) {point} after {RETRIES} retries")
                    again.append(index)
                else:
                    found[series][index] = (values["delay_ps"][position], values["slew_ps"][position])
            remaining[series] = again

    results = {}
    for series in series_list:
        results[series] = {"name": names[series], "ok": True, "cpu_s": spent[series],
                           "values": {"delay_ps": [delay for delay, _ in found[series]],
                                      "slew_ps": [slew for _, slew in found[series]]}}
    return results


def slowest(tables_by_state):
    """The default arc: at every point the table values of the state with the largest delay."""
    merged, chosen = {}, {}
    for edge in ("rise", "fall"):
        delays = np.array([tables[f"cell_{edge}"] for tables in tables_by_state])
        transitions = np.array([tables[f"{edge}_transition"] for tables in tables_by_state])
        worst = np.argmax(delays, axis=0)
        merged[f"cell_{edge}"] = np.take_along_axis(delays, worst[None], axis=0)[0]
        merged[f"{edge}_transition"] = np.take_along_axis(transitions, worst[None], axis=0)[0]
        chosen[edge] = worst
    return merged, chosen


def characterize_cell(runner, kit_access, flavour, corner_name, name, build, grid):
    """One cell at one corner on a grid that grid.load_grid has checked."""
    corner = kit.corner(corner_name)
    thresholds = kit_access.thresholds(flavour, corner_name)
    setup = cell_setup(kit_access, flavour, corner_name, name)
    cell_netlist = write_cell_netlist(kit_access, flavour, name, build)
    series_list = series_of(setup)
    for series in series_list:
        if (series.output, series.related) not in grid:
            raise CharacterizeError(f"no grid for arc {series.output}/{series.related} of {name}")

    def points_of(series):
        index_1, index_2 = grid[(series.output, series.related)]
        return [(slew, load) for slew in index_1 for load in index_2]

    card = kit_access.card(corner_name)
    results = run_series(runner, setup, series_list, corner, card, thresholds, points_of, cell_netlist)
    pincaps = runner.run([pincap_job(setup, pin, corner, card, cell_netlist) for pin in setup.inputs],
                         stage=f"{corner_name} pin capacitance")

    inputs = {}
    for pin, record in zip(setup.inputs, pincaps):
        if not record["ok"]:
            raise CharacterizeError(f"{record['name']} failed: {record.get('message')}")
        rise, fall = record["values"]["rise_capacitance_ff"], record["values"]["fall_capacitance_ff"]
        inputs[pin] = ((rise + fall) / 2.0, rise, fall)

    outputs, slowest_states = {}, {}
    for output, function in setup.outputs.items():
        arcs = []
        for related in setup.inputs:
            index_1, index_2 = grid[(output, related)]
            shape = (len(index_1), len(index_2))
            states = {}
            for series in series_list:
                if series.output != output or series.related != related:
                    continue
                values = results[series]["values"]
                tables = states.setdefault((series.state, series.sense), {})
                tables[f"cell_{series.output_edge}"] = np.reshape(values["delay_ps"], shape)
                tables[f"{series.output_edge}_transition"] = np.reshape(values["slew_ps"], shape)
            for (state, sense), tables in states.items():
                if not state:
                    continue
                arcs.append(liberty.ArcModel(related, sense, logic.when(state) or None, index_1, index_2, tables))
            for sense in sorted({sense for _, sense in states}):
                members = [(state, tables) for (state, kind), tables in states.items() if kind == sense]
                merged, chosen = slowest([tables for _, tables in members])
                arcs.append(liberty.ArcModel(related, sense, None, index_1, index_2, merged))
                slowest_states[f"{output}/{related}/{sense}"] = {
                    logic.when(state) or "none": {edge: int(np.count_nonzero(chosen[edge] == position))
                                                  for edge in ("rise", "fall")}
                    for position, (state, _) in enumerate(members)}
        load_limit = max(index_2[-1] for (out, _), (_, index_2) in grid.items() if out == output)
        outputs[output] = liberty.OutputModel(function, float(load_limit), arcs)

    cpu = sum(record["cpu_s"] for record in results.values()) + sum(record["cpu_s"] for record in pincaps)
    points = sum(len(points_of(series)) for series in series_list)
    model = liberty.CellModel(name, setup.area, inputs, outputs)
    kit_points = {f"{output}/{related}": len(tables["cell_rise"].index_1) * len(tables["cell_rise"].index_2)
                  for (output, related), tables in setup.kit_arcs.items() if "cell_rise" in tables}
    added = sum(len(index_1) * len(index_2) - kit_points.get(f"{output}/{related}", 0)
                for (output, related), (index_1, index_2) in grid.items())
    return model, {"cell": name, "corner": corner_name, "series": len(series_list), "points": points, "cpu_s": cpu,
                   "added_index_points": added, "slowest": slowest_states,
                   "grid": {f"{output}/{related}": f"{len(index_1)}x{len(index_2)}"
                            for (output, related), (index_1, index_2) in sorted(grid.items())}}


# REFINEMENT

REFINE_PERCENT = 2.5
REFINE_PS = 1.0
REFINE_PASSES = 3
REFINE_LIMIT = grids.LIMIT


def _midpoints(index):
    return [(index[position] + index[position + 1]) / 2.0 for position in range(len(index) - 1)]


def interpolation_misses(index_1, index_2, tables, probes, probe_values):
    """Probes where bilinear interpolation of the grid misses the simulated value by more than both bounds."""
    misses = []
    for kind, values in tables.items():
        table = Table(index_1, index_2, values)
        for (slew, load), simulated in zip(probes, probe_values[kind]):
            error = table.lookup(slew, load) - simulated
            percent = 100.0 * abs(error) / abs(simulated) if simulated else float("inf")
            if abs(error) > REFINE_PS and percent > REFINE_PERCENT:
                misses.append({"kind": kind, "slew": slew, "load": load, "error_ps": error, "error_pct": percent})
    return misses


def _insert(index, values, limit):
    merged = sorted(set(index) | set(values))
    return merged if len(merged) <= limit else None


def refine_cell(runner, kit_access, flavour, name, corners, build, grid_root, grid, progress=print):
    """Refine a checked grid at the corners and write it to grid_root, marked with the arcs that still miss."""
    setup = cell_setup(kit_access, flavour, corners[0], name)
    cell_netlist = write_cell_netlist(kit_access, flavour, name, build)
    grid = dict(grid)
    series_list = series_of(setup)
    misses = {}
    for attempt in range(REFINE_PASSES + 1):
        misses = {}
        for corner_name in corners:
            corner = kit.corner(corner_name)
            thresholds = kit_access.thresholds(flavour, corner_name)
            card = kit_access.card(corner_name)
            corner_setup = cell_setup(kit_access, flavour, corner_name, name)

            def grid_points(series):
                index_1, index_2 = grid[(series.output, series.related)]
                return [(slew, load) for slew in index_1 for load in index_2]

            def probe_points(series):
                index_1, index_2 = grid[(series.output, series.related)]
                return [(slew, load) for slew in _midpoints(index_1) for load in _midpoints(index_2)]

            on_grid = run_series(runner, corner_setup, series_list, corner, card, thresholds, grid_points, cell_netlist)
            probed = run_series(runner, corner_setup, series_list, corner, card, thresholds, probe_points, cell_netlist)
            for series in series_list:
                index_1, index_2 = grid[(series.output, series.related)]
                shape = (len(index_1), len(index_2))
                edge = series.output_edge
                tables = {f"cell_{edge}": np.reshape(on_grid[series]["values"]["delay_ps"], shape),
                          f"{edge}_transition": np.reshape(on_grid[series]["values"]["slew_ps"], shape)}
                probe_values = {f"cell_{edge}": probed[series]["values"]["delay_ps"],
                                f"{edge}_transition": probed[series]["values"]["slew_ps"]}
                found = interpolation_misses(index_1, index_2, tables, probe_points(series), probe_values)
                for miss in found:
                    miss.update(series=series.label, corner=corner_name)
                misses.setdefault((series.output, series.related), []).extend(found)

        missed = {arc: found for arc, found in misses.items() if found}
        progress(f"{name} pass {attempt}: {sum(len(found) for found in missed.values())} probes miss in "
                 f"{len(missed)} arcs")
        if not missed or attempt == REFINE_PASSES:
            break
        grown = False
        for arc, found in missed.items():
            index_1, index_2 = grid[arc]
            ranked = sorted(found, key=lambda miss: -miss["error_pct"])
            for miss in ranked:
                wider_1 = _insert(index_1, [miss["slew"]], REFINE_LIMIT)
                wider_2 = _insert(index_2, [miss["load"]], REFINE_LIMIT)
                if wider_1 is not None and wider_1 != index_1:
                    index_1, grown = wider_1, True
                if wider_2 is not None and wider_2 != index_2:
                    index_2, grown = wider_2, True
            grid[arc] = (index_1, index_2)
        if not grown:
            break

    remaining = {f"{output}/{related}": max(found, key=lambda miss: miss["error_pct"])
                 for (output, related), found in misses.items() if found}
    grids.save_grid(setup, grid, grid_root, remaining)
    return grid, remaining
