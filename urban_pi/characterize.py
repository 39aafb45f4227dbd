import dataclasses

import numpy as np

from . import cell, kit, liberty, logic
from .grid import GridError
from .ngspice import DeckFailed
from .testbench import arc, common, operating_point, pincap


# SERIES ON THEIR POINTS

def run_series(runner, setup, series_list, corner, card, thresholds, points_of, cell_netlist):
    """Simulate each series on its points; a point that did not settle or stalled runs again."""
    # Starting states
    voltages, spent = {}, {}
    jobs = [operating_point.job(setup, series, corner, card, cell_netlist) for series in series_list]
    for series, record in zip(series_list, runner.run(jobs, stage=f"{corner.name} operating point")):
        if not record["ok"]:
            raise DeckFailed(f"{record['name']} failed: {record.get('message')}")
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
        jobs = [arc.job(setup, series, corner, card, thresholds,
                        [points[series][index] for index in remaining[series]], cell_netlist,
                        [scale[series][index] for index in remaining[series]], voltages[series],
                        [arc.LADDER[rung[series][index]] for index in remaining[series]])
                for series in waiting]
        for series, record in zip(waiting, runner.run(jobs, stage=f"{corner.name} arcs")):
            names[series] = record["name"]
            spent[series] += record["cpu_s"]
            if not record["ok"]:
                raise DeckFailed(f"{record['name']} failed: {record.get('message')}")
            values = record["values"]

            # Points to run again
            again = []
            for position, index in enumerate(remaining[series]):
                point = points[series][index]
                if values["stalled"][position]:
                    rung[series][index] += 1
                    if rung[series][index] == len(arc.LADDER):
                        raise DeckFailed(f"{record['name']} stalled at (slew ps, load fF) {point} under "
                                         f"every integration rule")
                    again.append(index)
                elif not values["settled"][position]:
                    scale[series][index] *= 2.0
                    if scale[series][index] > 2.0 ** common.RETRIES:
                        raise DeckFailed(f"{record['name']} did not settle within 1 % of the rail at "
                                         f"(slew ps, load fF) {point} after {common.RETRIES} retries")
                    again.append(index)
                else:
                    found[series][index] = (values["delay_ps"][position], values["slew_ps"][position])
            remaining[series] = again

    # One record a series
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


# ARCS LEFT OUT OF THE WRITTEN LIBERTY
# SN of FAx1 waits for CON, so its delay follows the load on CON, and our tables take CON at SN's load. OpenSTA 3.1
# follows a related output's load only through a timing group from CON, on which it warns, so every arc into SN
# stays in the tables that the benches read and out of the written Liberty.
LEFT_OUT = {"FAx1": ("SN",)}


def written(model):
    """The cell as the written Liberty holds it: an output that LEFT_OUT names keeps its pin and loses every arc."""
    left_out = {kit.cell_name(base, flavour): outputs for base, outputs in LEFT_OUT.items() for flavour in kit.FLAVOURS}
    outputs = {name: dataclasses.replace(output, arcs=[]) if name in left_out.get(model.name, ()) else output
               for name, output in model.outputs.items()}
    return dataclasses.replace(model, outputs=outputs)


def characterize_cell(runner, kit_access, flavour, corner_name, name, build, grid):
    """One cell at one corner on a grid that grid.load_grid has checked."""
    corner = kit.corner(corner_name)
    thresholds = kit_access.thresholds(flavour, corner_name)
    setup = cell.cell_setup(kit_access, flavour, corner_name, name)
    cell_netlist = cell.write_cell_netlist(kit_access, flavour, name, build)
    series_list = cell.series_of(setup)
    for series in series_list:
        if (series.output, series.related) not in grid:
            raise GridError(f"no grid for arc {series.output}/{series.related} of {name}")

    def points_of(series):
        index_1, index_2 = grid[(series.output, series.related)]
        return [(slew, load) for slew in index_1 for load in index_2]

    # Arcs and pin capacitance
    card = kit_access.card(corner_name)
    results = run_series(runner, setup, series_list, corner, card, thresholds, points_of, cell_netlist)
    pincaps = runner.run([pincap.job(setup, pin, corner, card, cell_netlist) for pin in setup.inputs],
                         stage=f"{corner_name} pin capacitance")

    # Input pins
    inputs = {}
    for pin, record in zip(setup.inputs, pincaps):
        if not record["ok"]:
            raise DeckFailed(f"{record['name']} failed: {record.get('message')}")
        rise, fall = record["values"]["rise_capacitance_ff"], record["values"]["fall_capacitance_ff"]
        inputs[pin] = ((rise + fall) / 2.0, rise, fall)

    # Conditional and default arcs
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

    # Cost and grid figures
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
