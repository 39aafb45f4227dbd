import pytest
from liberty.parser import LibertyParserError

from urban_pi import liberty


CELL = "XOR2xp5_ASAP7_75t_R"
SLEWS = "10, 30"
LOADS = "1, 2, 6"

# Rows are slews, columns loads; every corner of every table differs
A_WHEN_NOT_B = [[11.0, 13.0, 19.0], [17.0, 23.0, 41.0]]
A_DEFAULT = [[12.0, 15.0, 24.0], [20.0, 29.0, 52.0]]
A_WHEN_B = [[14.0, 18.0, 30.0], [25.0, 36.0, 66.0]]
A_WHEN_B_FALL = [[8.0, 9.0, 11.0], [13.0, 15.0, 21.0]]
B_WHEN_NOT_A = [[9.0, 10.0, 12.0], [16.0, 19.0, 27.0]]


def _table(kind, values):
    rows = ", \\\n".join(f'"{", ".join(f"{value:g}" for value in row)}"' for row in values)
    return (f"        {kind} (delay_template_2x3) {{\n"
            f'          index_1 ("{SLEWS}");\n'
            f'          index_2 ("{LOADS}");\n'
            f"          values ({rows});\n"
            f"        }}\n")


def _timing(related, when, *tables):
    condition = f'        when : "{when}";\n' if when else ""
    return (f"      timing () {{\n"
            f'        related_pin : "{related}";\n'
            f"{condition}"
            + "".join(_table(kind, values) for kind, values in tables)
            + "      }\n")


# The default arc of A sits between its two conditional arcs, so a reader that ignored the when condition and
# took the first or the last arc of A would return the wrong table for one of the three.
LIBERTY = (
    "library (small) {\n"
    "  delay_model : table_lookup;\n"
    "  capacitive_load_unit (1, ff);\n"
    "  lu_table_template (delay_template_2x3) {\n"
    "    variable_1 : input_net_transition;\n"
    "    variable_2 : total_output_net_capacitance;\n"
    f'    index_1 ("{SLEWS}");\n'
    f'    index_2 ("{LOADS}");\n'
    "  }\n"
    f"  cell ({CELL}) {{\n"
    "    area : 0.08748;\n"
    "    pin (A) {\n"
    "      direction : input;\n"
    "      capacitance : 0.5;\n"
    "      rise_capacitance : 0.52;\n"
    "      fall_capacitance : 0.48;\n"
    "    }\n"
    "    pin (B) {\n"
    "      direction : input;\n"
    "      capacitance : 0.59;\n"
    "      rise_capacitance : 0.61;\n"
    "      fall_capacitance : 0.57;\n"
    "    }\n"
    "    pin (Y) {\n"
    "      direction : output;\n"
    '      function : "(A ^ B)";\n'
    "      max_capacitance : 23.04;\n"
    + _timing("A", "!B", ("cell_rise", A_WHEN_NOT_B))
    + _timing("A", None, ("cell_rise", A_DEFAULT))
    + _timing("A", "B", ("cell_rise", A_WHEN_B), ("cell_fall", A_WHEN_B_FALL))
    + _timing("B", "!A", ("cell_rise", B_WHEN_NOT_A))
    + "    }\n"
    "  }\n"
    "}\n"
)


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIBERTY)
    return liberty.read_library(path)


# PIN CAPACITANCE

def test_pin_capacitance(library):
    assert liberty.pin_capacitance(library, CELL, "A") == {"rise": 0.52, "fall": 0.48}
    assert liberty.pin_capacitance(library, CELL, "B") == {"rise": 0.61, "fall": 0.57}


def test_pin_capacitance_missing_cell(library):
    with pytest.raises(ValueError, match="no cell NAND2xp33_ASAP7_75t_R"):
        liberty.pin_capacitance(library, "NAND2xp33_ASAP7_75t_R", "A")


def test_pin_capacitance_of_pin_without_one(library):
    with pytest.raises(ValueError):
        liberty.pin_capacitance(library, CELL, "Y")


def test_pin_capacitance_missing_pin(library):
    with pytest.raises(ValueError, match=f"cell {CELL} has no pin CI"):
        liberty.pin_capacitance(library, CELL, "CI")


def test_read_library_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(ValueError, match=f"Liberty file {path} does not exist"):
        liberty.read_library(path)


def test_read_library_garbled_file(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(LIBERTY[:LIBERTY.index("    pin (B)")] + "    pin (B) {\n      direction :\n")
    with pytest.raises(LibertyParserError):
        liberty.read_library(path)


# TIMING TABLES

def test_table_axes(library):
    table = liberty.timing_table(library, CELL, "Y", "A", "!B", "cell_rise")

    assert table.index_1.tolist() == [10.0, 30.0]
    assert table.index_2.tolist() == [1.0, 2.0, 6.0]
    assert table.values.tolist() == A_WHEN_NOT_B


@pytest.mark.parametrize("related, when, kind, corners", [
    ("A", "!B", "cell_rise", A_WHEN_NOT_B),
    ("A", None, "cell_rise", A_DEFAULT),
    ("A", "B", "cell_rise", A_WHEN_B),
    ("A", "B", "cell_fall", A_WHEN_B_FALL),
    ("B", "!A", "cell_rise", B_WHEN_NOT_A),
])
def test_arc_choice_at_the_grid(library, related, when, kind, corners):
    table = liberty.timing_table(library, CELL, "Y", related, when, kind)

    assert table.lookup(10.0, 1.0) == corners[0][0]
    assert table.lookup(10.0, 6.0) == corners[0][2]
    assert table.lookup(30.0, 1.0) == corners[1][0]
    assert table.lookup(30.0, 6.0) == corners[1][2]


def test_lookup_off_grid_first_load_interval(library):
    table = liberty.timing_table(library, CELL, "Y", "A", "!B", "cell_rise")

    # slew 15 is 1/4 of 10..30, load 1.5 is 1/2 of 1..2
    expected = 0.75 * 0.5 * 11.0 + 0.25 * 0.5 * 17.0 + 0.75 * 0.5 * 13.0 + 0.25 * 0.5 * 23.0
    assert expected == pytest.approx(14.0)
    assert table.lookup(15.0, 1.5) == pytest.approx(expected)


@pytest.mark.parametrize("related, when, kind, expected", [
    # slew 15 is 1/4 of 10..30, load 5 is 3/4 of the last interval 2..6
    ("A", "!B", "cell_rise", 0.75 * 0.25 * 13.0 + 0.25 * 0.25 * 23.0 + 0.75 * 0.75 * 19.0 + 0.25 * 0.75 * 41.0),
    ("A", None, "cell_rise", 0.75 * 0.25 * 15.0 + 0.25 * 0.25 * 29.0 + 0.75 * 0.75 * 24.0 + 0.25 * 0.75 * 52.0),
    ("A", "B", "cell_rise", 0.75 * 0.25 * 18.0 + 0.25 * 0.25 * 36.0 + 0.75 * 0.75 * 30.0 + 0.25 * 0.75 * 66.0),
    ("A", "B", "cell_fall", 0.75 * 0.25 * 9.0 + 0.25 * 0.25 * 15.0 + 0.75 * 0.75 * 11.0 + 0.25 * 0.75 * 21.0),
    ("B", "!A", "cell_rise", 0.75 * 0.25 * 10.0 + 0.25 * 0.25 * 19.0 + 0.75 * 0.75 * 12.0 + 0.25 * 0.75 * 27.0),
])
def test_lookup_off_grid_last_load_interval(library, related, when, kind, expected):
    table = liberty.timing_table(library, CELL, "Y", related, when, kind)

    assert table.lookup(15.0, 5.0) == pytest.approx(expected)
    assert table.extrapolated == 0


@pytest.mark.parametrize("related, when", [
    ("B", "A"),
    ("B", None),
    ("A", "!A"),
    ("CI", None),
])
def test_missing_arc_refused(library, related, when):
    with pytest.raises(ValueError, match=f"cell {CELL} has no cell_rise arc from {related} to Y when {when}"):
        liberty.timing_table(library, CELL, "Y", related, when, "cell_rise")


def test_missing_table_of_existing_arc_refused(library):
    with pytest.raises(ValueError):
        liberty.timing_table(library, CELL, "Y", "A", "!B", "cell_fall")


def test_missing_output_pin_refused(library):
    with pytest.raises(ValueError, match=f"cell {CELL} has no pin Z"):
        liberty.timing_table(library, CELL, "Z", "A", None, "cell_rise")


def test_missing_cell_refused(library):
    with pytest.raises(ValueError, match="no cell FAx1_ASAP7_75t_R"):
        liberty.timing_table(library, "FAx1_ASAP7_75t_R", "SN", "A", None, "cell_rise")


# TABLE OF A SIDE STATE

@pytest.mark.parametrize("related, state, corners", [
    ("A", (("B", 0),), A_WHEN_NOT_B),
    ("A", (("B", 1),), A_WHEN_B),
    ("B", (("A", 0),), B_WHEN_NOT_A),
])
def test_state_selects_the_arc_whose_when_holds(library, related, state, corners):
    cell = library.get_groups("cell", CELL)[0]
    assert liberty.state_table(cell, "Y", related, state, "cell_rise").values.tolist() == corners


def test_default_arc_serves_a_state_that_no_condition_holds():
    text = LIBERTY.replace('when : "B"', 'when : "!B"')
    cell = liberty.parse_liberty(text).get_groups("cell", CELL)[0]
    assert liberty.state_table(cell, "Y", "A", (("B", 1),), "cell_rise").values.tolist() == A_DEFAULT


def test_condition_naming_a_pin_the_state_does_not_set_fails():
    cell = liberty.parse_liberty(LIBERTY.replace('when : "!B"', 'when : "!B & A"')).get_groups("cell", CELL)[0]
    with pytest.raises(ValueError, match="names pins that the state !B does not set"):
        liberty.state_table(cell, "Y", "A", (("B", 0),), "cell_rise")


def test_several_arcs_for_one_state_fail():
    text = LIBERTY.replace('        when : "!B";\n', "").replace('        when : "B";\n', "")
    assert text != LIBERTY
    cell = liberty.parse_liberty(text).get_groups("cell", CELL)[0]
    with pytest.raises(ValueError, match="has 3 arcs from A to Y for the state !B"):
        liberty.state_table(cell, "Y", "A", (("B", 0),), "cell_rise")


def test_state_arc_without_the_table_kind_fails(library):
    cell = library.get_groups("cell", CELL)[0]
    with pytest.raises(ValueError, match="has 0 cell_fall tables"):
        liberty.state_table(cell, "Y", "A", (("B", 0),), "cell_fall")
