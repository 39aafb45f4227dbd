import dataclasses
from pathlib import Path

from . import files, kit, liberty, logic


class CellError(Exception):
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


# KIT CELL

def cell_setup(kit_access, flavour, corner_name, name):
    kit_cell = kit_access.liberty_cell(flavour, corner_name, name)
    inputs, outputs, kit_arcs, limits = [], {}, {}, {}

    # The kit's FAx1 has an arc from its output CON to SN; we time only arcs from inputs.
    input_names = {str(pin.args[0]).strip('"') for pin in kit_cell.get_groups("pin")
                   if str(pin["direction"]) == "input"}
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
            raise CellError(f"pin {pin} of {name} in the kit Liberty is not a port of its netlist")
    return CellSetup(name, flavour, ports, inputs, outputs, kit_arcs, kit_access.area(flavour, name), limits)


def _kit_tables(timing):
    tables = {}
    for kind in liberty.TABLES:
        for group in timing.get_groups(kind):
            tables[kind] = liberty.table_of(group)
    return tables


def driver_setups(kit_access, flavour, corner_name):
    return {base: cell_setup(kit_access, flavour, corner_name, kit.cell_name(base, flavour)) for base in kit.DRIVERS}


def write_cell_netlist(kit_access, flavour, name, build):
    path = Path(build) / "cells" / flavour / f"{name}.sp"
    text = (f"* {name} from the kit's {flavour} netlist, devices renamed for OSDI\n"
            + kit_access.cell_netlist(flavour, name))
    if not path.is_file() or path.read_text() != text:
        files.replace(path, text)
    return path.resolve()


# SERIES AND ARCS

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


def other_outputs(setup, series):
    return [output for output in setup.outputs if output != series.output]


def follow_state(setup, pin):
    """The first side state in which some output follows pin."""
    for function in setup.outputs.values():
        states = logic.side_states(function, pin, setup.inputs)
        if states:
            return states[0][0]
    raise CellError(f"no output of {setup.name} follows pin {pin}")


# KIT-TABLE ESTIMATES

def estimate(setup, series, slew, load):
    """The kit's delay and slew of the series at a point, extrapolated outside its index, at least 1 ps each."""
    tables = setup.kit_arcs[(series.output, series.related)]
    for kind in (f"cell_{series.output_edge}", f"{series.output_edge}_transition"):
        if kind not in tables:
            raise CellError(f"the kit has no {kind} table for {series.label}, so no stop time")
    delay = tables[f"cell_{series.output_edge}"].lookup(slew, load)
    transition = tables[f"{series.output_edge}_transition"].lookup(slew, load)
    return max(abs(delay), 1.0), max(transition, 1.0)
