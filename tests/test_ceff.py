import dataclasses
import math
import os
from pathlib import Path

import pytest
from scipy import optimize

from urban_pi import cache, ceff, liberty, measure, ngspice, reduce, wire
from urban_pi.ceff import CeffError, Source
from urban_pi.reduce import PiModel
from urban_pi.table import Table, TableError
from urban_pi.testbench import net as net_deck

OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))

LEVELS = ceff.levels(measure.Thresholds(), "rise")
SLEWS = [10.0, 50.0]
INPUT_SLEW_PS = 20.0

# The exact driver, a ramp behind a resistance
START_PS = 12.0
DURATION_PS = 60.0
RESISTANCE = 1.0
LOADS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0, 256.0]

# A transfer with two real poles, b1 = 12.5 ps and b2 = 25 ps^2
TRANSFER = (-12.5, 12.5 ** 2 - 25.0)


def _exact_tables(loads, input_slew_ps=INPUT_SLEW_PS):
    """Delay and slew of the exact driver at each load, equal at both input slews."""
    delays = [START_PS + ceff.lumped_crossing(LEVELS.delay, DURATION_PS, RESISTANCE * load) for load in loads]
    slews = [ceff.lumped_slew(DURATION_PS, RESISTANCE * load, LEVELS) / LEVELS.derate for load in loads]
    return ceff.ArcTables(Table(SLEWS, loads, [delays, delays]), Table(SLEWS, loads, [slews, slews]), input_slew_ps)


def _tables(delays, slews):
    """Delay and slew at 8 and 10 fF, equal at both input slews."""
    return ceff.ArcTables(Table(SLEWS, [8.0, 10.0], [delays, delays]), Table(SLEWS, [8.0, 10.0], [slews, slews]),
                          INPUT_SLEW_PS)


# SOURCE FROM AN EXACT DRIVER

@pytest.mark.parametrize("load", [5.0, 40.0])
def test_fit_recovers_the_exact_driver(load):
    tables = _exact_tables([ceff.SECOND_LOAD * load, load])

    source = ceff.fit_source(tables, load, LEVELS)

    assert source.resistance == pytest.approx(RESISTANCE, rel=0.01)
    assert source.start == pytest.approx(START_PS, rel=0.01)
    assert source.duration == pytest.approx(DURATION_PS, rel=0.01)
    assert source.second_miss == pytest.approx(0.0, abs=1e-9)


def test_delay_slope_misreads_the_exact_driver_at_40_ff():
    tables = _exact_tables([32.0, 40.0])

    # Resistance read from the delay slope alone
    slope_read = math.log(2.0) * (tables.delay(40.0) - tables.delay(32.0)) / (0.2 * 40.0)

    assert abs(slope_read / RESISTANCE - 1.0) > 0.1


# NO RAMP BEHIND A RESISTANCE MEETS THE TABLE

def test_fit_falls_back_to_the_step_behind_the_largest_resistance():
    # The delay grows by 10 ps from 8 to 10 fF. A step behind a resistance that meets the slew of 20 ps, derated
    # to 10 ps, grows it by ln 2 / ln 9 x 10 ps / 10 fF x 2 fF = 0.63 ps.
    levels = ceff.levels(measure.Thresholds(slew_derate=0.5), "rise")
    tables = _tables([30.0, 40.0], [16.0, 20.0])

    source = ceff.fit_source(tables, 10.0, levels)

    resistance = 20.0 * 0.5 / (10.0 * math.log(9.0))
    start = 40.0 - math.log(2.0) * resistance * 10.0
    assert source.duration == 0.0
    assert source.resistance == pytest.approx(resistance)
    assert source.start == pytest.approx(start)
    assert source.second_miss == pytest.approx(start + math.log(2.0) * resistance * 8.0 - 30.0)
    assert source.second_miss == pytest.approx(10.0 - 0.2 * 20.0 * 0.5 * math.log(2.0) / math.log(9.0))
    assert source.second_miss > 0.0


# LOADS

@pytest.mark.parametrize("pi, expected", [
    (PiModel(10.0, 0.0, 30.0), 10.0 + 30.0),
    (PiModel(10.0, 500.0, 0.0), 10.0),
])
def test_pi_without_resistance_or_far_capacitance_is_lumped(pi, expected):
    result = ceff.solve(_exact_tables(LOADS), pi, TRANSFER, LEVELS)

    assert result.ceff_ff == expected
    assert result.iterations == 1


def test_pi_behind_a_very_large_resistance_shows_its_near_capacitance():
    result = ceff.solve(_exact_tables(LOADS), PiModel(10.0, 1e9, 30.0), TRANSFER, LEVELS)

    assert result.ceff_ff == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("pi, name", [
    (PiModel(-1.0, 500.0, 30.0), "C1"),
    (PiModel(10.0, -500.0, 30.0), "R"),
    (PiModel(10.0, 500.0, -1.0), "C2"),
])
def test_negative_pi_element_is_refused(pi, name):
    with pytest.raises(CeffError, match=f"the pi model's {name} is -"):
        ceff.solve(_exact_tables(LOADS), pi, TRANSFER, LEVELS)


# ITERATION

def _update(changes, share):
    """An update that raises Ceff by share at each of its first changes calls and then holds it."""
    calls = []

    def update(value):
        calls.append(value)
        return value * (1.0 + share) if len(calls) <= changes else value
    return update


def test_iteration_needing_one_more_than_the_limit_fails():
    with pytest.raises(CeffError, match="each of 50 iterations"):
        ceff.converge(_update(50, 1e-3), 10.0)


def test_iteration_at_the_limit_converges():
    assert ceff.converge(_update(49, 1e-3), 10.0) == (pytest.approx(10.0 * 1.001 ** 49), 50)


@pytest.mark.parametrize("share, iterations", [(1.01 * ceff.TOLERANCE, 2), (0.99 * ceff.TOLERANCE, 1)])
def test_change_near_the_tolerance(share, iterations):
    value, count = ceff.converge(_update(1, share), 10.0)

    assert count == iterations
    assert value == pytest.approx(10.0 * (1.0 + share))


@pytest.mark.parametrize("bad", [math.nan, math.inf, 0.0, -1.0])
def test_bad_update_fails(bad):
    with pytest.raises(CeffError, match="Ceff reached"):
        ceff.converge(lambda value: bad, 10.0)


# LOOKUPS OUTSIDE THE INDEX

def test_final_lookups_outside_the_load_index_are_counted():
    # The final fit looks up the delay and slew at the Ceff of 20 fF and the delay at 16 fF, all below 50 fF. The
    # lookups of the iteration before it are not counted.
    result = ceff.solve(_exact_tables([50.0, 100.0]), PiModel(20.0, 0.0, 0.0), TRANSFER, LEVELS)

    assert result.ceff_ff == 20.0
    assert result.outside == 3


def test_lookups_inside_the_index_are_not_counted():
    result = ceff.solve(_exact_tables([10.0, 50.0]), PiModel(20.0, 0.0, 0.0), TRANSFER, LEVELS)

    assert result.outside == 0


@pytest.mark.parametrize("input_slew_ps, outside", [(5.0, 1), (20.0, 0), (60.0, 1)])
def test_input_slew_outside_index_1_is_counted(input_slew_ps, outside):
    tables = _exact_tables([10.0, 50.0], input_slew_ps)

    tables.delay(20.0)

    assert tables.outside == outside


# BAD TABLES

SMALL_LIBERTY = (
    "library (small) {\n"
    "  delay_model : table_lookup;\n"
    "  capacitive_load_unit (1, ff);\n"
    "  cell (INVx2_ASAP7_75t_R) {\n"
    "    pin (A) {\n"
    "      direction : input;\n"
    "      capacitance : 0.5;\n"
    "    }\n"
    "    pin (Y) {\n"
    "      direction : output;\n"
    '      function : "(!A)";\n'
    "      timing () {\n"
    '        related_pin : "A";\n'
    "        cell_rise (delay_template_2x3) {\n"
    '          index_1 ("10, 30");\n'
    '          index_2 ("1, 6, 2");\n'
    '          values ("11, 13, 19", \\\n'
    '                  "17, 23, 41");\n'
    "        }\n"
    "      }\n"
    "    }\n"
    "  }\n"
    "}\n"
)


@pytest.fixture
def small_library(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBERTY)
    return liberty.read_library(path)


def test_missing_table_is_refused(small_library):
    with pytest.raises(ValueError, match="has 0 cell_fall tables"):
        liberty.timing_table(small_library, "INVx2_ASAP7_75t_R", "Y", "A", None, "cell_fall")


def test_table_with_a_falling_load_index_is_refused(small_library):
    with pytest.raises(TableError, match="index_2 does not increase strictly"):
        liberty.timing_table(small_library, "INVx2_ASAP7_75t_R", "Y", "A", None, "cell_rise")


@pytest.mark.parametrize("delays", [[40.0, 40.0], [40.0, 30.0]])
def test_delay_that_does_not_grow_with_load_is_refused(delays):
    with pytest.raises(CeffError, match="does not grow from 8 to 10 fF"):
        ceff.fit_source(_tables(delays, [16.0, 20.0]), 10.0, LEVELS)


# EDGES AND THRESHOLDS

UNEQUAL = measure.Thresholds(output_rise=60.0, slew_lower_rise=30.0, slew_upper_rise=80.0, output_fall=40.0,
                             slew_lower_fall=20.0, slew_upper_fall=70.0, slew_derate=0.5)


def test_rising_levels():
    assert ceff.levels(UNEQUAL, "rise") == ceff.Levels(0.60, 0.30, 0.80, 0.5)


def test_falling_levels_cross_the_upper_threshold_first():
    levels = ceff.levels(UNEQUAL, "fall")

    assert levels.delay == pytest.approx(1.0 - 0.40)
    assert levels.early == pytest.approx(1.0 - 0.70)
    assert levels.late == pytest.approx(1.0 - 0.20)
    assert levels.derate == 0.5


def test_unknown_edge_is_refused():
    with pytest.raises(measure.MeasureError, match="unknown edge"):
        ceff.levels(UNEQUAL, "both")


# FAR END AGAINST THE CLOSED FORM

# A 1e-3 ps ramp behind 1 ohm into 1 fF, so the driver output is a unit step at 5 ps within about 2e-3 ps
STEP_LOAD = ceff.LumpedLoad(1.0)
STEP_SOURCE = Source(5.0, 1e-3, 1e-3)


def test_two_pole_far_end_of_a_step():
    # 1 + 12.5 s + 25 s^2 = (1 + s / 0.1) (1 + s / 0.4)
    slow, fast = 0.1, 0.4
    assert (1.0 / slow + 1.0 / fast, 1.0 / (slow * fast)) == pytest.approx((12.5, 25.0))

    def step_response(time):
        return 1.0 - (fast * math.exp(-slow * time) - slow * math.exp(-fast * time)) / (fast - slow)

    expected = optimize.brentq(lambda time: step_response(time) - 0.5, 0.0, 100.0, xtol=1e-12)

    response, row = ceff.far_end(STEP_LOAD, STEP_SOURCE, TRANSFER)

    assert response.crossing(row, 0.5) - 5.0 == pytest.approx(expected, rel=0.001)


@pytest.mark.parametrize("second", [64.0, 80.0])
def test_one_pole_far_end_of_a_step(second):
    # b2 = 8^2 - m2 is not positive, so the transfer is 1 / (1 + 8 s)
    response, row = ceff.far_end(STEP_LOAD, STEP_SOURCE, (-8.0, second))

    assert response.crossing(row, 0.5) - 5.0 == pytest.approx(8.0 * math.log(2.0), rel=0.001)


# FAR END AGAINST NGSPICE

@pytest.mark.ngspice
def test_far_end_of_a_thin_wire_against_ngspice(tmp_path):
    # A 0.3 kohm resistor behind an 80 ps ramp from 10 ps into 1000 um of thin wire and a 1.2 fF receiver pin
    chain = wire.chain("thin", 1000.0)
    tree = reduce.tree_of(chain, 1.2)
    deck = "\n".join(["* ramp behind a resistor into a segment chain", "vdd vdd 0 1", "rload vdd 0 1k",
                      "vin in 0 pwl(0 0 10p 0 90p 1)", "rdriver in out 300",
                      *net_deck.chain_lines(chain, "out", "", "far"), "creceiver far 0 1.2f",
                      ".control", "set filetype=binary", "tran 0.1p 1500p 0 0.1p",
                      "write out.raw v(in) v(out) v(far) i(vdd)", "quit", ".endc", ".end", ""])
    runner = ngspice.Runner(tmp_path / "build", OSDI, workers=1, progress=lambda text: None)
    request = {"vdd": 1.0, "thresholds": dataclasses.asdict(measure.Thresholds()), "input_edge": "rise",
               "output_edge": "rise", "probes": ["out", "far"], "stop_ps": 1500.0}
    job = ngspice.Job("ceff", deck, str(tmp_path), cache.measurement_name(net_deck.measure_raw), request)
    record = runner.run([job])[0]
    assert record["ok"], record.get("message")

    # The input crosses 50 % at 10 ps + 80 ps / 2.
    source = Source(10.0, 80.0, 0.3)
    pi = reduce.pi_model(tree)
    transfer = reduce.transfer_moments(tree)["far"]

    def far_delay(load):
        response, row = ceff.far_end(load, source, transfer)
        return response.crossing(row, 0.5) - (10.0 + 80.0 / 2.0)

    delay = far_delay(ceff.load_of(pi))
    swapped = far_delay(ceff.load_of(PiModel(pi.c_far, pi.resistance, pi.c_near)))
    assert delay == pytest.approx(record["values"]["delay_ps"]["far"], rel=0.02)
    assert abs(swapped / delay - 1.0) > 0.02
