import numpy as np
import pytest
from liberty.parser import parse_liberty

from urban_pi.kit import CORNERS
from urban_pi.liberty import TABLES, ArcModel, CellModel, OutputModel, write_library
from urban_pi.measure import Thresholds


THRESHOLDS = Thresholds(input_rise=40.0, input_fall=60.0, output_rise=55.0, output_fall=45.0,
                        slew_lower_rise=20.0, slew_lower_fall=30.0, slew_upper_rise=80.0, slew_upper_fall=70.0,
                        slew_derate=0.6)
SLEWS = [5.0, 40.0]
LOADS = [0.5, 1.5, 4.0]
NAND_SLEWS = [5.0, 20.0, 80.0]
NAND_LOADS = [0.25, 2.0]


def tables(base, rows, columns):
    return {kind: [[base + 100 * number + 10 * row + column for column in range(columns)] for row in range(rows)]
            for number, kind in enumerate(TABLES)}


def inverter(arc_tables=None):
    arc = ArcModel("A", "negative_unate", None, SLEWS, LOADS, arc_tables or tables(1000, 2, 3))
    return CellModel("INVx2_ASAP7_75t_R", 0.05832, {"A": (0.6, 0.61, 0.59)},
                     {"Y": OutputModel("(!A)", 12.0, [arc])})


def nand():
    conditional = ArcModel("A", "negative_unate", "B", NAND_SLEWS, NAND_LOADS, tables(2000, 3, 2))
    default = ArcModel("A", "negative_unate", None, NAND_SLEWS, NAND_LOADS, tables(3000, 3, 2))
    return CellModel("NAND2xp33_ASAP7_75t_R", 0.08748, {"A": (0.5, 0.52, 0.48), "B": (0.55, 0.56, 0.54)},
                     {"Y": OutputModel("(!(A * B))", 8.0, [conditional, default])})


@pytest.fixture
def library(tmp_path):
    path = write_library(tmp_path / "urban.lib", "urban", CORNERS["ss"], THRESHOLDS, [inverter(), nand()])
    return parse_liberty(path.read_text())


def timings(library, cell):
    return library.get_group("cell", cell).get_group("pin", "Y").get_groups("timing")


# HEADER

def test_header_units(library):
    assert library["time_unit"] == "1ps"
    assert library["capacitive_load_unit"] == [1.0, "ff"]


def test_header_thresholds(library):
    expected = {
        "input_threshold_pct_rise": 40.0, "input_threshold_pct_fall": 60.0,
        "output_threshold_pct_rise": 55.0, "output_threshold_pct_fall": 45.0,
        "slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 30.0,
        "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 70.0,
        "slew_derate_from_library": 0.6,
    }

    assert {name: library[name] for name in expected} == expected


def test_header_operating_conditions(library):
    conditions = library.get_group("operating_conditions")

    assert library["nom_voltage"] == 0.63
    assert library["nom_temperature"] == 100.0
    assert conditions["voltage"] == 0.63
    assert conditions["temperature"] == 100.0
    assert library["default_operating_conditions"] == conditions.args[0]


# TABLES

def test_values_keep_orientation(library):
    timing = timings(library, "INVx2_ASAP7_75t_R")[0]
    expected = tables(1000, 2, 3)

    for kind in TABLES:
        table = timing.get_group(kind)
        assert table.get_array("index_1").ravel().tolist() == SLEWS
        assert table.get_array("index_2").ravel().tolist() == LOADS
        assert table.get_array("values").tolist() == expected[kind]
    assert timing.get_group("cell_rise").get_array("values")[1, 0] == 1010.0


def test_when_only_on_conditional_arc(library):
    conditional, default = timings(library, "NAND2xp33_ASAP7_75t_R")

    assert conditional["when"] == "B"
    assert "when" not in default
    assert "when" not in timings(library, "INVx2_ASAP7_75t_R")[0]
    assert default.get_group("cell_fall").get_array("values").tolist() == tables(3000, 3, 2)["cell_fall"]


def test_template_for_each_shape(library):
    templates = {group.args[0]: group for group in library.get_groups("lu_table_template")}

    assert len(templates) == 2
    for cell in ("INVx2_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R"):
        for timing in timings(library, cell):
            for kind in TABLES:
                table = timing.get_group(kind)
                template = templates[table.args[0]]
                assert template["variable_1"] == "input_net_transition"
                assert template["variable_2"] == "total_output_net_capacitance"
                assert template.get_array("index_1").size == table.get_array("values").shape[0]
                assert template.get_array("index_2").size == table.get_array("values").shape[1]


# BAD TABLES

def test_transposed_table_fails(tmp_path):
    transposed = tables(1000, 2, 3)
    transposed["cell_fall"] = np.transpose(transposed["cell_fall"]).tolist()

    with pytest.raises(ValueError, match="cell_fall"):
        write_library(tmp_path / "urban.lib", "urban", CORNERS["ss"], THRESHOLDS, [inverter(transposed)])
    assert not (tmp_path / "urban.lib").exists()


def test_table_with_nan_fails(tmp_path):
    holed = tables(1000, 2, 3)
    holed["fall_transition"][1][2] = float("nan")

    with pytest.raises(ValueError, match="fall_transition"):
        write_library(tmp_path / "urban.lib", "urban", CORNERS["ss"], THRESHOLDS, [inverter(holed)])
    assert not (tmp_path / "urban.lib").exists()
