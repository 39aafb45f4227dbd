from pathlib import Path

from .. import cache, deck, logic, measure, rawfile
from ..ngspice import Job
from . import common


# DECK

def job(setup, series, corner, card, cell_netlist, header=None, options=""):
    """The starting state's operating point; a header file, where given, stands for the card and temperature."""
    level = 0.0 if series.input_edge == "rise" else corner.vdd
    text = deck.render("op.sp", cell=setup.name, related=series.related, input_level=f"{level:g}",
                       side=logic.when(series.state) or "none", cell_include=deck.include_line(cell_netlist),
                       models=common.models(card, corner, header), options=common.options(options),
                       vdd=f"{corner.vdd:g}",
                       side_sources=common.side_sources(series.state, corner),
                       ports=common.ports(setup, common.pin_nodes(series)))
    return Job(f"{series.label}/{corner.name}/op", text, str(Path(cell_netlist).parent),
               cache.measurement_name(measure_raw), {})


# MEASUREMENT

def measure_raw(raw_path, request):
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


# RECORD CHECK

def check_values(values, request):
    cache.fields(values, ("voltages",))
    voltages = values["voltages"]
    if not isinstance(voltages, dict) or not voltages:
        raise cache.RecordError(f"voltages is {voltages!r}, not an object of node voltages")
    for node, value in voltages.items():
        cache.number(value, f"voltages[{node}]")


cache.register(measure_raw, check_values)
