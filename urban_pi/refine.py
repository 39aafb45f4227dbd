import numpy as np

from . import cell, kit
from . import grid as grids
from .characterize import run_series
from .table import Table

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
    setup = cell.cell_setup(kit_access, flavour, corners[0], name)
    cell_netlist = cell.write_cell_netlist(kit_access, flavour, name, build)
    grid = dict(grid)
    series_list = cell.series_of(setup)
    misses = {}
    for attempt in range(REFINE_PASSES + 1):
        misses = {}
        for corner_name in corners:
            corner = kit.corner(corner_name)
            thresholds = kit_access.thresholds(flavour, corner_name)
            card = kit_access.card(corner_name)
            corner_setup = cell.cell_setup(kit_access, flavour, corner_name, name)

            def grid_points(series):
                index_1, index_2 = grid[(series.output, series.related)]
                return [(slew, load) for slew in index_1 for load in index_2]

            def probe_points(series):
                index_1, index_2 = grid[(series.output, series.related)]
                return [(slew, load) for slew in _midpoints(index_1) for load in _midpoints(index_2)]

            # Grid points and midpoints
            on_grid = run_series(runner, corner_setup, series_list, corner, card, thresholds, grid_points, cell_netlist)
            probed = run_series(runner, corner_setup, series_list, corner, card, thresholds, probe_points, cell_netlist)

            # Interpolation misses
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

        # Index values at the worst probes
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

    # Grid file marked with the misses left
    remaining = {f"{output}/{related}": max(found, key=lambda miss: miss["error_pct"])
                 for (output, related), found in misses.items() if found}
    grids.save_grid(setup, grid, grid_root, remaining)
    return grid, remaining
