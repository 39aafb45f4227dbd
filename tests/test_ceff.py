import dataclasses
import hashlib
import math
import os
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from urban_pi import cache, ceff, kit, liberty, measure, netbench, nets, ngspice, reduce, wire
from urban_pi.ceff import CeffError, Source
from urban_pi.reduce import PiModel
from urban_pi.table import Table, TableError
from urban_pi.testbench import net as net_deck

ROOT = Path(__file__).parent.parent
OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))

LEVELS = ceff.levels(measure.Thresholds(), "rise")

# An arc's tables, input slew down the rows and load across, every corner of every cell unequal. At the input slew
# of 40 ps, halfway between the last two rows, the delay reads 14, 21.5 and 57 ps at 4, 12 and 60 fF and the slew
# 18.5, 36 and 138 ps.
SLEWS = [10.0, 30.0, 50.0]
LOADS = [4.0, 12.0, 60.0]
DELAYS = [[9.0, 15.0, 49.0], [12.0, 19.0, 54.0], [16.0, 24.0, 60.0]]
TRANSITIONS = [[12.0, 28.0, 127.0], [16.0, 33.0, 134.0], [21.0, 39.0, 142.0]]
INPUT_SLEW_PS = 40.0

# At 40 ps the delay is 21.5 + 35.5 (C - 12) / 48 ps in the last load interval: 34.8125 ps at 30 fF, 35.5520833 ps
# at 31 fF, a slope of 0.7395833 ps/fF. The slew is 36 + 102 (C - 12) / 48 ps, 74.25 ps at 30 fF.
TOTAL_FF = 30.0
DELAY_AT_TOTAL_PS = 34.8125
SLEW_AT_TOTAL_PS = 74.25

# A transfer with two real poles, b1 = 12.5 ps and b2 = 25 ps^2
TRANSFER = (-12.5, 12.5 ** 2 - 25.0)
ELMORE_PS = 12.5


def _tables(delays=DELAYS, transitions=TRANSITIONS, loads=LOADS, input_slew_ps=INPUT_SLEW_PS):
    return ceff.ArcTables(Table(SLEWS, loads, delays), Table(SLEWS, loads, transitions), input_slew_ps)


def _solve(pi, tables=None):
    return ceff.solve(tables or _tables(), pi, TRANSFER, ELMORE_PS, LEVELS)


def _single(load, source, transfer):
    """One source's response on the load and the transfer, joined to itself."""
    return ceff.Joined(load, source, source, transfer, LEVELS)


def _capacitor_voltage(source, load, time):
    """The voltage of a capacitor charged from rest by the source's ramp behind its resistance."""
    tau = source.resistance * load
    elapsed = time - source.start
    if elapsed <= 0.0:
        return 0.0
    if source.duration == 0.0:
        return -math.expm1(-elapsed / tau)
    if elapsed <= source.duration:
        return (elapsed + tau * math.expm1(-elapsed / tau)) / source.duration
    return 1.0 - tau / source.duration * math.expm1(source.duration / tau) * math.exp(-elapsed / tau)


def _capacitor_crossing(source, load, level):
    end = source.start + source.duration + 50.0 * source.resistance * load
    return optimize.brentq(lambda time: _capacitor_voltage(source, load, time) - level, source.start, end,
                           xtol=1e-12)


# DRIVER RESISTANCE

def test_lookups_of_the_hand_sums():
    tables = _tables()

    assert tables.delay(30.0) == pytest.approx(21.5 + 35.5 * 18.0 / 48.0)
    assert tables.delay(31.0) == pytest.approx(21.5 + 35.5 * 19.0 / 48.0)
    assert tables.slew(30.0) == pytest.approx(36.0 + 102.0 * 18.0 / 48.0)
    assert (DELAY_AT_TOTAL_PS, SLEW_AT_TOTAL_PS) == (21.5 + 35.5 * 18.0 / 48.0, 36.0 + 102.0 * 18.0 / 48.0)


@pytest.mark.parametrize("output_rise, resistance", [
    # ln 2 x 0.7395833 ps/fF
    (50.0, 0.5126401),
    # ln (1 / (1 - 0.6)) x 0.7395833 ps/fF
    (60.0, 0.6776734),
])
def test_slope_resistance_is_the_delay_slope_at_the_total_over_1_ff(output_rise, resistance):
    levels = ceff.levels(measure.Thresholds(output_rise=output_rise), "rise")

    assert ceff.slope_resistance(_tables(), TOTAL_FF, levels) == pytest.approx(resistance, rel=1e-6)


def test_source_behind_the_slope_resistance_meets_the_table_into_a_lumped_load():
    # The largest resistance whose step meets the slew is 74.25 / (30 x ln 9) = 1.126421 kohm, above the slope's.
    source = ceff.driver_source(_tables(), TOTAL_FF, TOTAL_FF, LEVELS)

    assert source.resistance == pytest.approx(0.5126401, rel=1e-6)
    assert source.duration > 0.0
    assert _capacitor_crossing(source, TOTAL_FF, 0.5) == pytest.approx(DELAY_AT_TOTAL_PS, abs=1e-6)
    slew = _capacitor_crossing(source, TOTAL_FF, 0.9) - _capacitor_crossing(source, TOTAL_FF, 0.1)
    assert slew == pytest.approx(SLEW_AT_TOTAL_PS, abs=1e-6)


def test_source_reads_the_slope_at_the_total_capacitance_not_at_the_load():
    # In the first load interval the delay grows by 7.5 ps over 8 fF, which would give ln 2 x 0.9375 = 0.6498 kohm.
    source = ceff.driver_source(_tables(), 8.0, TOTAL_FF, LEVELS)

    assert source.resistance == pytest.approx(0.5126401, rel=1e-6)


# A faster edge: at 40 ps the slew reads 7, 12 and 35 ps, 12 + 23 x 18 / 48 = 20.625 ps at 30 fF
FAST_TRANSITIONS = [[5.0, 9.0, 30.0], [6.0, 11.0, 33.0], [8.0, 13.0, 37.0]]


def test_resistance_is_clamped_to_the_largest_whose_step_meets_the_slew():
    # 20.625 / (30 x ln 9) = 0.3128947 kohm is below the slope's 0.5126401 kohm. Its step starts at
    # 34.8125 - ln 2 x 0.3128947 x 30 = 28.306037 ps to meet the delay.
    source = ceff.driver_source(_tables(transitions=FAST_TRANSITIONS), TOTAL_FF, TOTAL_FF, LEVELS)

    assert source.duration == 0.0
    assert source.resistance == pytest.approx(0.3128947, rel=1e-6)
    assert source.start == pytest.approx(28.306037, abs=1e-6)


@pytest.mark.parametrize("share, clamped", [(1.001, False), (0.999, True)])
def test_clamp_begins_where_the_step_just_meets_the_slew(share, clamped):
    # The step behind 0.5126401 kohm into 30 fF spans 0.5126401 x 30 x ln 9 = 33.7916 ps, the derated slew of
    # 74.25 ps at a derate of 0.455105.
    derate = share * 0.5126401 * 30.0 * math.log(9.0) / SLEW_AT_TOTAL_PS
    levels = dataclasses.replace(LEVELS, derate=derate)

    source = ceff.driver_source(_tables(), TOTAL_FF, TOTAL_FF, levels)

    if clamped:
        assert source.duration == 0.0
        assert source.resistance == pytest.approx(SLEW_AT_TOTAL_PS * derate / (30.0 * math.log(9.0)), rel=1e-9)
    else:
        assert source.duration > 0.0
        assert source.resistance == pytest.approx(0.5126401, rel=1e-6)


def test_steps_are_counted_in_the_result():
    assert _solve(PiModel(TOTAL_FF, 0.0, 0.0), _tables(transitions=FAST_TRANSITIONS)).steps == 2
    assert _solve(PiModel(TOTAL_FF, 0.0, 0.0)).steps == 0


# LOADS

@pytest.mark.parametrize("pi, expected", [
    (PiModel(10.0, 0.0, 20.0), 10.0 + 20.0),
    (PiModel(20.0, 500.0, 0.0), 20.0),
])
def test_pi_without_resistance_or_far_capacitance_is_lumped(pi, expected):
    result = _solve(pi)

    assert (result.ceff1_ff, result.ceff2_ff) == (expected, expected)
    assert (result.iterations1, result.iterations2) == (1, 1)
    assert result.total_ff == expected


def test_pi_behind_a_very_large_resistance_shows_its_near_capacitance():
    result = _solve(PiModel(20.0, 1e9, 10.0))

    assert result.ceff1_ff == pytest.approx(20.0, rel=1e-3)
    assert result.total_ff == 30.0
    assert result.shielded


@pytest.mark.parametrize("pi, message", [
    (PiModel(-1.0, 500.0, 30.0), "the pi model's C1 is -1"),
    (PiModel(10.0, -500.0, 30.0), "the pi model's R is -0.5"),
    (PiModel(10.0, 500.0, -1.0), "the pi model's C2 is -1"),
    (PiModel(0.0, 500.0, 0.0), "the pi model has no capacitance"),
    (PiModel(0.0, 500.0, 30.0), "with C2 and no C1"),
])
def test_bad_pi_is_refused(pi, message):
    with pytest.raises(CeffError, match=message):
        _solve(pi)


@pytest.mark.parametrize("ceff1, shielded", [(0.8 * 0.999 * TOTAL_FF, True), (0.8 * TOTAL_FF, False)])
def test_shielded_below_80_percent_of_the_total(ceff1, shielded):
    result = dataclasses.replace(_solve(PiModel(TOTAL_FF, 0.0, 0.0)), ceff1_ff=ceff1)

    assert result.shielded == shielded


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


class ScriptedLoad(ceff.LumpedLoad):
    """A 30 fF capacitor whose matched capacitances, from 30 fF for Ceff1 and from ceff1 for Ceff2, rise by a share
    at each of their first calls and then hold. It keeps the sources it is handed."""

    def __init__(self, early=(0, 0.0), late=(0, 0.0), ceff1=None):
        super().__init__(TOTAL_FF)
        self.scripts = {"early": early, "late": late}
        changes, share = early
        self.starts = {"early": TOTAL_FF, "late": ceff1 or TOTAL_FF * (1.0 + share) ** changes}
        self.sources = {"early": [], "late": []}

    def _matched(self, part, source):
        self.sources[part].append(source)
        changes, share = self.scripts[part]
        return self.starts[part] * (1.0 + share) ** min(len(self.sources[part]), changes)

    def matched_early(self, source, levels):
        return self._matched("early", source)

    def matched_late(self, source, levels):
        return self._matched("late", source)


def _iterate(part, load):
    if part == "early":
        return ceff.first_ceff(_tables(), load, TOTAL_FF, LEVELS)
    return ceff.second_ceff(_tables(), load, TOTAL_FF, load.starts["late"], LEVELS)


@pytest.mark.parametrize("part", ["early", "late"])
@pytest.mark.parametrize("share, iterations", [(1.01 * ceff.TOLERANCE, 2), (0.99 * ceff.TOLERANCE, 1)])
def test_each_ceff_iterates_once_more_on_a_change_just_above_the_tolerance(part, share, iterations):
    load = ScriptedLoad(**{part: (1, share)}, ceff1=24.0)

    value, count = _iterate(part, load)

    assert count == iterations
    assert value == pytest.approx(load.starts[part] * (1.0 + share))


@pytest.mark.parametrize("part", ["early", "late"])
def test_each_ceff_fails_on_needing_51_iterations(part):
    with pytest.raises(CeffError, match="each of 50 iterations"):
        _iterate(part, ScriptedLoad(**{part: (50, 1e-3)}, ceff1=24.0))


@pytest.mark.parametrize("part", ["early", "late"])
def test_each_ceff_converges_at_50_iterations(part):
    load = ScriptedLoad(**{part: (49, 1e-3)}, ceff1=24.0)

    assert _iterate(part, load) == (pytest.approx(load.starts[part] * 1.001 ** 49), 50)


@pytest.mark.parametrize("part, start", [("early", TOTAL_FF), ("late", 24.0)])
def test_each_ceff_starts_from_the_source_fitted_where_it_starts(part, start):
    load = ScriptedLoad(**{part: (2, 1e-3)}, ceff1=24.0)

    _iterate(part, load)

    assert load.sources[part][0] == ceff.driver_source(_tables(), start, TOTAL_FF, LEVELS)
    assert load.sources[part][1] == ceff.driver_source(_tables(), start * (1.0 + 1e-3), TOTAL_FF, LEVELS)


@pytest.mark.parametrize("early, late", [(3, 1), (1, 3)])
def test_result_carries_both_iteration_counts(monkeypatch, early, late):
    load = ScriptedLoad(early=(early, 1e-3), late=(late, 1e-3))
    monkeypatch.setattr(ceff, "load_of", lambda pi: load)

    result = _solve(PiModel(TOTAL_FF, 0.0, 0.0))

    assert (result.iterations1, result.iterations2) == (early + 1, late + 1)
    assert result.ceff1_ff == pytest.approx(TOTAL_FF * 1.001 ** early)
    assert result.ceff2_ff == pytest.approx(TOTAL_FF * 1.001 ** (early + late))


@pytest.mark.parametrize("part", ["early", "late"])
def test_ceff_out_of_iterations_gives_the_net_no_result(monkeypatch, part):
    monkeypatch.setattr(ceff, "load_of", lambda pi: ScriptedLoad(**{part: (50, 1e-3)}))

    with pytest.raises(CeffError, match="each of 50 iterations"):
        _solve(PiModel(TOTAL_FF, 0.0, 0.0))


# LOOKUPS OUTSIDE THE INDEX

@pytest.mark.parametrize("loads, outside, ceff1_inside", [
    # Each final source looks up the delay and slew at 30 fF and the delay at 30 and 31 fF.
    ([4.0, 12.0, 31.0], 0, True),
    ([4.0, 12.0, 30.99], 2, True),
    ([4.0, 12.0, 29.99], 8, False),
    ([30.0, 40.0, 60.0], 0, True),
    ([30.01, 40.0, 60.0], 6, False),
])
def test_final_lookups_outside_the_load_index_are_counted(loads, outside, ceff1_inside):
    result = _solve(PiModel(TOTAL_FF, 0.0, 0.0), _tables(loads=loads))

    assert (result.ceff1_ff, result.ceff2_ff) == (TOTAL_FF, TOTAL_FF)
    assert result.outside == outside
    assert result.ceff1_inside == ceff1_inside


def test_lookups_of_the_iterations_are_not_counted():
    # Every iteration looks up the delay at 31 fF, past the index. The final sources count that lookup once each,
    # and the delay and slew at Ceff2, which lies past the total capacitance.
    result = _solve(PiModel(10.0, 500.0, 20.0), _tables(loads=[4.0, 12.0, 30.99]))

    assert result.ceff1_ff < TOTAL_FF < 30.99 < result.ceff2_ff
    assert min(result.iterations1, result.iterations2) > 1
    assert result.outside == 1 + 3


@pytest.mark.parametrize("input_slew_ps, outside", [(5.0, 1), (40.0, 0), (60.0, 1)])
def test_input_slew_outside_index_1_is_counted(input_slew_ps, outside):
    tables = _tables(input_slew_ps=input_slew_ps)

    tables.delay(TOTAL_FF)

    assert tables.outside == outside


def test_input_slew_outside_index_1_leaves_ceff1_outside():
    result = _solve(PiModel(TOTAL_FF, 0.0, 0.0), _tables(input_slew_ps=60.0))

    assert result.outside == 8
    assert not result.ceff1_inside


# BAD TABLES

def test_missing_table_is_refused():
    table = Table(SLEWS, LOADS, DELAYS)
    with pytest.raises(CeffError, match="the arc has no delay table"):
        ceff.ArcTables(None, table, INPUT_SLEW_PS)
    with pytest.raises(CeffError, match="the arc has no slew table"):
        ceff.ArcTables(table, None, INPUT_SLEW_PS)


@pytest.mark.parametrize("which, name, index", [
    ("delay", "index_2", [4.0, 60.0, 12.0]),
    ("delay", "index_2", [4.0, 12.0, 12.0]),
    ("slew", "index_1", [10.0, 50.0, 30.0]),
])
def test_index_that_does_not_increase_is_refused(which, name, index):
    tables = {"delay": Table(SLEWS, LOADS, DELAYS), "slew": Table(SLEWS, LOADS, TRANSITIONS)}
    setattr(tables[which], name, np.array(index))

    with pytest.raises(CeffError, match=f"the {which} table's {name} does not increase strictly"):
        ceff.ArcTables(tables["delay"], tables["slew"], INPUT_SLEW_PS)


@pytest.mark.parametrize("row", [[16.0, 33.0, 33.0], [16.0, 33.0, 32.0]])
def test_slew_that_does_not_grow_with_load_is_refused(row):
    with pytest.raises(CeffError, match="the slew table does not grow with load in every row"):
        _tables(transitions=[TRANSITIONS[0], row, TRANSITIONS[2]])


@pytest.mark.parametrize("delays", [
    # At 40 ps the delay reads 14, 21.5 and 21.5 ps
    [DELAYS[0], [12.0, 19.0, 20.0], [16.0, 24.0, 23.0]],
    # and 14, 21.5 and 19.5 ps
    [DELAYS[0], [12.0, 19.0, 18.0], [16.0, 24.0, 21.0]],
])
def test_delay_that_does_not_grow_with_load_is_refused(delays):
    with pytest.raises(CeffError, match="does not grow from 30 to 31 fF"):
        ceff.slope_resistance(_tables(delays=delays), TOTAL_FF, LEVELS)


@pytest.mark.parametrize("load", [-1.0, -1e-9, math.nan])
def test_lookup_at_a_negative_load_is_refused(load):
    with pytest.raises(CeffError, match="a load must not be negative"):
        _tables().delay(load)


@pytest.mark.parametrize("load", [0.0, -1.0])
def test_source_at_no_load_is_refused(load):
    with pytest.raises(CeffError, match="the load must be positive"):
        ceff.driver_source(_tables(), load, TOTAL_FF, LEVELS)


@pytest.mark.parametrize("input_slew_ps", [0.0, -20.0, math.inf])
def test_input_slew_that_is_not_positive_is_refused(input_slew_ps):
    with pytest.raises(CeffError, match="must be positive"):
        _tables(input_slew_ps=input_slew_ps)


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


def test_missing_table_in_a_liberty_is_refused(small_library):
    with pytest.raises(ValueError, match="has 0 cell_fall tables"):
        liberty.timing_table(small_library, "INVx2_ASAP7_75t_R", "Y", "A", None, "cell_fall")


def test_falling_load_index_in_a_liberty_is_refused(small_library):
    with pytest.raises(TableError, match="index_2 does not increase strictly"):
        liberty.timing_table(small_library, "INVx2_ASAP7_75t_R", "Y", "A", None, "cell_rise")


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


# FAR END OF A STEP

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

    joined = _single(STEP_LOAD, STEP_SOURCE, TRANSFER)

    assert joined.crossing(joined.sink, 0.5) - 5.0 == pytest.approx(expected, rel=0.001)


@pytest.mark.parametrize("second", [64.0, 80.0])
def test_one_pole_far_end_of_a_step(second):
    # b2 = 8^2 - m2 is not positive, so the transfer is 1 / (1 + 8 s)
    joined = _single(STEP_LOAD, STEP_SOURCE, (-8.0, second))

    assert joined.crossing(joined.sink, 0.5) - 5.0 == pytest.approx(8.0 * math.log(2.0), rel=0.001)


# THE DESIGN STUDY'S NET

# The design study read its figures on the R tt Liberty of the clean CI run of 7dc4195, whose bytes these are
SAMPLE_LIBERTY = ROOT / "tests" / "cases" / "tables" / "urban_pi_R_tt.lib"
SAMPLE_SHA256 = "459a470657a5c06893d04caba4c58fe91a15f05f081ef58bf94094010087079b"
STUDY_NET = "BUFx4.A.Y.none.rise.thin.1000"


@dataclasses.dataclass(frozen=True)
class StudyNet:
    group: object
    net: nets.Net
    input_slew_ps: float
    receiver_ff: float
    thresholds: measure.Thresholds
    chain: wire.Chain
    pi: PiModel
    transfer: tuple
    elmore_ps: float

    def tables(self):
        return ceff.ArcTables(liberty.state_table(self.group, "Y", "A", self.net.state, "cell_rise"),
                              liberty.state_table(self.group, "Y", "A", self.net.state, "rise_transition"),
                              self.input_slew_ps)

    def solve(self, pi=None):
        return ceff.solve(self.tables(), pi or self.pi, self.transfer, self.elmore_ps, LEVELS)

    def joined(self, result, pi=None):
        return ceff.Joined(ceff.load_of(pi or self.pi), result.source1, result.source2, self.transfer, LEVELS)


@pytest.fixture(scope="module")
def study():
    library = liberty.read_library(SAMPLE_LIBERTY)
    net_list = nets.read(ROOT / "benches" / "nets.toml")
    net = next(net for net in net_list.sample if net.name == STUDY_NET)
    receiver_ff = liberty.pin_capacitance(library, "INVx2_ASAP7_75t_R", "A")["rise"]
    chain = wire.chain(net.wire, net.length_um)
    tree = reduce.tree_of(chain, receiver_ff)
    return StudyNet(netbench.own_cell(library, str(SAMPLE_LIBERTY), "BUFx4_ASAP7_75t_R"), net,
                    net_list.input_slew_ps, receiver_ff, kit.Kit().thresholds("R", "tt"), chain,
                    reduce.pi_model(tree), reduce.transfer_moments(tree)["far"], reduce.elmore(tree)["far"])


@pytest.fixture(scope="module")
def study_result(study):
    return study.solve()


def test_sample_liberty_is_the_one_of_the_study():
    assert hashlib.sha256(SAMPLE_LIBERTY.read_bytes()).hexdigest() == SAMPLE_SHA256


def test_study_figures_of_bufx4_into_1000_um_of_thin_wire(study):
    # BUFx4 does not invert, so its output rises with its input
    assert (study.net.driver, study.net.edge) == ("BUFx4", "rise")
    assert study.receiver_ff == 1.173854

    result = netbench.calculate(study.group, "Y", "A", study.net.state, "rise", study.input_slew_ps, study.chain,
                                study.receiver_ff, study.thresholds)

    assert result.ceff1_ff == pytest.approx(108.2, rel=0.005)
    assert result.ceff2_ff == pytest.approx(188.4, rel=0.005)
    assert result.driver_delay_ps == pytest.approx(146.8, rel=0.005)
    assert result.far_delay_ps == pytest.approx(242.5, rel=0.005)
    assert result.far_slew_ps == pytest.approx(450.8, rel=0.005)


def test_study_net_is_shielded_and_its_ceff2_lies_past_the_index(study, study_result):
    tables = study.tables()

    # Ceff2's delay and slew lookups past the last load of 184.32 fF
    assert study_result.total_ff < tables.delay_table.index_2[-1] < study_result.ceff2_ff
    assert study_result.outside == 2
    assert study_result.ceff1_inside
    assert study_result.shielded


def test_driver_delay_is_the_crossing_on_the_pi_not_the_table_at_ceff1(study, study_result):
    # The table at Ceff1 reads 140.0 ps, 4.6 % below the Ceff1 source's crossing on the pi load
    joined = study.joined(study_result)
    first = ceff.Response(*ceff.load_of(study.pi).system(study_result.source1.resistance), study_result.source1)

    assert study_result.driver_delay_ps == joined.joint == pytest.approx(first.crossing(0, 0.5), abs=1e-6)
    assert study_result.driver_delay_ps > 1.04 * study.tables().delay(study_result.ceff1_ff)


# JOINED WAVEFORM

def test_joined_waveform_is_continuous_and_rising_at_the_joint(study, study_result):
    joined = study.joined(study_result)
    joint, rows = joined.joint, (0, joined.sink, joined.sink + 1)

    # The study net's second source starts 47 ps earlier to meet the first at the joint
    assert joined.shift == pytest.approx(-47.0, abs=0.1)

    before, after = joined.early.state(joint), joined.late.state(joint)
    assert before[0] == pytest.approx(0.5, abs=1e-9)
    assert after[list(rows)] == pytest.approx(before[list(rows)], abs=1e-9)

    # Both rise by about 3e-6 in 1e-3 ps on either side
    step = 1e-3
    for row in (0, joined.sink):
        rises = [joined.state(joint)[row] - joined.state(joint - step)[row],
                 joined.state(joint + step)[row] - joined.state(joint)[row]]
        assert 0.0 < min(rises) and max(rises) < 1e-5


# FAR END OF THE STUDY NET

# The study net's transfer to its sink, H = 1 + m1 s + m2 s^2, with m1 = -89.884053 ps and m2 = 6733.7384 ps^2.
# b1 = 89.884053 ps and b2 = 89.884053^2 - 6733.7384 = 1345.4046 ps^2, and 1 + b1 s + b2 s^2 =
# (1 + 70.910877 s) (1 + 18.973176 s).
STUDY_TRANSFER = (-89.884053, 6733.7384)
SLOW_PS, FAST_PS = 70.910877, 18.973176


def _two_pole_ramp(time, duration, slow=SLOW_PS, fast=FAST_PS):
    """The response of 1 / ((1 + slow s) (1 + fast s)) to a ramp from 0 to 1 from time 0 over duration."""
    def ramp(time):
        # The integral of the step response 1 - (slow e^(-t/slow) - fast e^(-t/fast)) / (slow - fast)
        if time <= 0.0:
            return 0.0
        return time - slow - fast + (slow ** 2 * math.exp(-time / slow) - fast ** 2 * math.exp(-time / fast)) / (
            slow - fast)
    return (ramp(time) - ramp(time - duration)) / duration


def _two_pole_ramp_figures(duration, slow=SLOW_PS, fast=FAST_PS):
    crossings = [optimize.brentq(lambda time: _two_pole_ramp(time, duration, slow, fast) - level, 0.0, 5000.0,
                                 xtol=1e-9) for level in (0.1, 0.5, 0.9)]
    return crossings[1], crossings[2] - crossings[0]


def test_study_transfer_is_the_hand_one(study):
    assert study.transfer == pytest.approx(STUDY_TRANSFER, rel=1e-7)
    assert (SLOW_PS + FAST_PS, SLOW_PS * FAST_PS) == pytest.approx((89.884053, 1345.4046), rel=1e-7)


def test_far_end_of_a_ramp_against_the_two_pole_closed_form():
    # A ramp over 500 ps behind 1 ohm into 1 fF, so the driver output follows it within 1e-3 ps
    duration = 500.0
    source = Source(0.0, duration, 1e-3)
    delay, slew = _two_pole_ramp_figures(duration)

    def far_figures(transfer):
        joined = _single(ceff.LumpedLoad(1.0), source, transfer)
        early, middle, late = (joined.crossing(joined.sink, level) for level in (0.1, 0.5, 0.9))
        return middle, late - early

    assert far_figures(STUDY_TRANSFER) == pytest.approx((delay, slew), rel=1e-4)

    # A transfer twice as slow
    first, second = STUDY_TRANSFER
    misses = [abs(model / reference - 1.0) for model, reference in zip(far_figures((2.0 * first, 4.0 * second)),
                                                                       (delay, slew))]
    assert min(misses) > 1e-4


# Samples of the joined driver waveform for the convolution and the ngspice run, ps
SAMPLE_STEP_PS = 0.25
SAMPLE_SPAN_PS = 1600.0


@pytest.fixture(scope="module")
def driver_samples(study, study_result):
    joined = study.joined(study_result)
    times = study_result.source1.start + np.arange(0.0, SAMPLE_SPAN_PS, SAMPLE_STEP_PS)
    return times, np.array([joined.state(time)[0] for time in times])


def _far_figures(result):
    return result.far_delay_ps, result.far_slew_ps


def test_far_end_against_a_sampled_convolution_of_the_joined_waveform(study, study_result, driver_samples):
    times, driver = driver_samples
    assert driver[0] == 0.0

    # The impulse response of 1 / ((1 + slow s) (1 + fast s)), on the net's own transfer
    b1, b2 = -study.transfer[0], study.transfer[0] ** 2 - study.transfer[1]
    root = math.sqrt(b1 * b1 - 4.0 * b2)
    slow, fast = (b1 + root) / 2.0, (b1 - root) / 2.0
    assert (slow, fast) == pytest.approx((SLOW_PS, FAST_PS), rel=1e-6)
    elapsed = times - times[0]
    impulse = (np.exp(-elapsed / slow) - np.exp(-elapsed / fast)) / (slow - fast)

    # The impulse response is 0 at 0 and so is the driver, so the trapezoid sum is the plain one
    far = SAMPLE_STEP_PS * np.convolve(driver, impulse)[:times.size]
    delay = measure.crossing(times, far, 0.5, "rise")
    slew = measure.crossing(times, far, 0.9, "rise") - measure.crossing(times, far, 0.1, "rise")

    assert _far_figures(study_result) == pytest.approx((delay, slew), rel=1e-4)

    # Near and far capacitances swapped
    swapped = study.solve(PiModel(study.pi.c_far, study.pi.resistance, study.pi.c_near))
    misses = [abs(model / reference - 1.0) for model, reference in zip(_far_figures(swapped), (delay, slew))]
    assert min(misses) > 1e-4


# AGAINST NGSPICE

def _ngspice(tmp_path, lines, probes, stop_ps):
    """Delays from v(in) and slews of the probes in a deck of the given elements, measured by the nets bench."""
    deck = "\n".join(["* driver into a segment chain", "vdd vdd 0 1", "rload vdd 0 1k", *lines,
                      ".control", "set filetype=binary", f"tran 0.1p {stop_ps:g}p 0 0.1p",
                      f"write out.raw v(in) {' '.join(f'v({probe})' for probe in probes)} i(vdd)", "quit", ".endc",
                      ".end", ""])
    runner = ngspice.Runner(tmp_path / "build", OSDI, workers=1, progress=lambda text: None)
    request = {"vdd": 1.0, "thresholds": dataclasses.asdict(measure.Thresholds()), "input_edge": "rise",
               "output_edge": "rise", "probes": list(probes), "stop_ps": stop_ps}
    job = ngspice.Job("ceff", deck, str(tmp_path), cache.measurement_name(net_deck.measure_raw), request)
    record = runner.run([job])[0]
    assert record["ok"], record.get("message")
    assert record["values"]["settled"]
    return record["values"]


# ngspice's time axis starts this much before the calculator's, whose sources start before the input crosses
OFFSET_PS = 100.0


@pytest.mark.ngspice
def test_ceff1_source_into_the_study_net_against_ngspice(tmp_path, study, study_result):
    source = study_result.source1
    chain_lines = net_deck.chain_lines(study.chain, "out", "", "far")
    begin = OFFSET_PS + source.start
    values = _ngspice(tmp_path, [f"vin in 0 pwl(0 0 {begin:.6f}p 0 {begin + source.duration:.6f}p 1)",
                                 f"rdriver in out {source.resistance * reduce.OHM_PER_KOHM:.9g}", *chain_lines,
                                 f"creceiver far 0 {study.receiver_ff:.9g}f"], ["out", "far"], 2000.0)
    measured = [values[name][probe] for probe in ("out", "far") for name in ("delay_ps", "slew_ps")]

    # The input crosses 50 % halfway up its ramp
    def figures(pi):
        joined = _single(ceff.load_of(pi), source, study.transfer)
        crossings = [joined.crossing(row, level) for row in (0, joined.sink) for level in (0.1, 0.5, 0.9)]
        middle = source.start + source.duration / 2.0
        return [crossings[1] - middle, crossings[2] - crossings[0], crossings[4] - middle, crossings[5] - crossings[3]]

    assert figures(study.pi) == pytest.approx(measured, rel=0.01)

    # Near and far capacitances swapped
    swapped = figures(PiModel(study.pi.c_far, study.pi.resistance, study.pi.c_near))
    assert all(abs(model / reference - 1.0) > 0.01 for model, reference in zip(swapped, measured))


@pytest.mark.ngspice
def test_far_end_of_the_joined_waveform_against_ngspice(tmp_path, study, study_result, driver_samples):
    times, driver = driver_samples
    pairs = [f"{OFFSET_PS + time:.6f}p {value:.9f}" for time, value in zip(times, driver)]
    wave = ["vin in 0 pwl(0 0"] + ["+ " + " ".join(pairs[place:place + 8]) for place in range(0, len(pairs), 8)]
    values = _ngspice(tmp_path, [*wave, "+ )", *net_deck.chain_lines(study.chain, "in", "", "far"),
                                 f"creceiver far 0 {study.receiver_ff:.9g}f"], ["far"], 1600.0)
    measured = (values["delay_ps"]["far"], values["slew_ps"]["far"])

    def figures(result):
        return result.far_delay_ps - result.driver_delay_ps, result.far_slew_ps

    assert figures(study_result) == pytest.approx(measured, rel=0.01)

    # Near and far capacitances swapped
    swapped = figures(study.solve(PiModel(study.pi.c_far, study.pi.resistance, study.pi.c_near)))
    assert all(abs(model / reference - 1.0) > 0.01 for model, reference in zip(swapped, measured))
