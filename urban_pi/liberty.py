import dataclasses
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclasses.dataclass
class ArcModel:
    related: str
    sense: str
    when: str | None
    index_1: list
    index_2: list
    tables: dict


@dataclasses.dataclass
class OutputModel:
    function: str
    max_capacitance: float
    arcs: list


@dataclasses.dataclass
class CellModel:
    name: str
    area: float
    inputs: dict
    outputs: dict


def _quoted(text):
    return EscapedString(text)


def _numbers(values):
    return _quoted(", ".join(f"{value:g}" for value in values))


def _template_name(index_1, index_2):
    return f"delay_template_{len(index_1)}x{len(index_2)}"


def _attributes(pairs):
    return [Attribute(name, value) for name, value in pairs]


# HEADER

def header(name, corner, thresholds):
    condition = f"PVT_{corner.vdd:.2f}V_{corner.temp:g}C".replace(".", "P").replace("-", "M")
    library = Group("library", [name])
    library.attributes += _attributes([
        ("comment", _quoted("Characterised by urban-pi in ngspice with the kit's BSIM-CMG models; generated file")),
        ("delay_model", "table_lookup"),
        ("time_unit", _quoted("1ps")),
        ("voltage_unit", _quoted("1V")),
        ("current_unit", _quoted("1mA")),
        ("leakage_power_unit", _quoted("1pW")),
        ("pulling_resistance_unit", _quoted("1kohm")),
        ("capacitive_load_unit", [1.0, "ff"]),
        ("voltage_map", ["VDD", corner.vdd]),
        ("voltage_map", ["VSS", 0.0]),
        ("input_threshold_pct_rise", thresholds.input_rise),
        ("input_threshold_pct_fall", thresholds.input_fall),
        ("output_threshold_pct_rise", thresholds.output_rise),
        ("output_threshold_pct_fall", thresholds.output_fall),
        ("slew_lower_threshold_pct_rise", thresholds.slew_lower_rise),
        ("slew_lower_threshold_pct_fall", thresholds.slew_lower_fall),
        ("slew_upper_threshold_pct_rise", thresholds.slew_upper_rise),
        ("slew_upper_threshold_pct_fall", thresholds.slew_upper_fall),
        ("slew_derate_from_library", thresholds.slew_derate),
        ("nom_process", 1.0),
        ("nom_temperature", corner.temp),
        ("nom_voltage", corner.vdd),
        ("default_operating_conditions", condition),
    ])
    library.groups.append(Group("operating_conditions", [condition], _attributes([
        ("process", 1.0), ("temperature", corner.temp), ("voltage", corner.vdd)])))
    return library


# CELLS

def _table(kind, arc):
    group = Group(kind, [_template_name(arc.index_1, arc.index_2)])
    group.attributes += [Attribute("index_1", [_numbers(arc.index_1)]),
                         Attribute("index_2", [_numbers(arc.index_2)])]
    values = np.asarray(arc.tables[kind], dtype=float)
    if values.shape != (len(arc.index_1), len(arc.index_2)) or not np.all(np.isfinite(values)):
        raise ValueError(f"table {kind} of arc from {arc.related} has shape {values.shape} or a non-finite value")
    group.attributes.append(Attribute("values", [_numbers(row) for row in values]))
    return group


def _timing(arc):
    timing = Group("timing", [])
    timing.attributes += _attributes([("related_pin", _quoted(arc.related)),
                                      ("timing_sense", arc.sense),
                                      ("timing_type", "combinational")])
    if arc.when:
        timing.attributes.append(Attribute("when", _quoted(arc.when)))
    timing.groups += [_table(kind, arc) for kind in TABLES]
    return timing


def cell_group(cell):
    group = Group("cell", [cell.name])
    group.attributes.append(Attribute("area", cell.area))
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        group.groups.append(Group("pg_pin", [supply], _attributes([
            ("voltage_name", supply), ("pg_type", kind)])))
    for pin, (capacitance, rise, fall) in cell.inputs.items():
        group.groups.append(Group("pin", [pin], _attributes([
            ("direction", "input"), ("related_power_pin", "VDD"), ("related_ground_pin", "VSS"),
            ("capacitance", round(capacitance, 6)), ("rise_capacitance", round(rise, 6)),
            ("fall_capacitance", round(fall, 6))])))
    for pin, output in cell.outputs.items():
        group.groups.append(Group("pin", [pin], _attributes([
            ("direction", "output"), ("related_power_pin", "VDD"), ("related_ground_pin", "VSS"),
            ("function", _quoted(output.function)), ("max_capacitance", output.max_capacitance)]),
            [_timing(arc) for arc in output.arcs]))
    return group


def write_library(path, name, corner, thresholds, cells):
    library = header(name, corner, thresholds)
    shapes = {}
    for cell in cells:
        for output in cell.outputs.values():
            for arc in output.arcs:
                shapes.setdefault(_template_name(arc.index_1, arc.index_2), arc)
    for template, arc in sorted(shapes.items()):
        library.groups.append(Group("lu_table_template", [template], [
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [_numbers(arc.index_1)]),
            Attribute("index_2", [_numbers(arc.index_2)])]))
    library.groups += [cell_group(cell) for cell in cells]
    text = str(library) + "\n"
    parse_liberty(text)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
