"""Effective capacitance of a driver into a pi load, after F. Dartu, N. Menezes and L. T. Pileggi, "Performance
computation for precharacterized CMOS gates with RC loads", IEEE Trans. CAD, vol. 15, no. 5, 1996, pp. 544-553.

The driver is a saturated ramp behind a resistance, the resistance taken from the table's delay slope as OpenSTA's
dmp calculators take it. One effective capacitance times the edge up to its delay threshold and a second one its
late part, since one Ceff matched at the delay threshold loses the tail that the wire resistance holds back.

Times are in ps, capacitances in fF and resistances in kohm, so that R C is in ps. Voltages are fractions of the
swing, with every output edge taken as rising."""
import dataclasses
import math

import numpy as np
from scipy import linalg, optimize

from . import measure
from .reduce import OHM_PER_KOHM

# Relative change of each Ceff that ends its iteration (1.0 = 100 %)
TOLERANCE = 1e-4
ITERATIONS = 50

# The load step over which the delay slope is read, fF
SLOPE_STEP_FF = 1.0

# A net is resistively shielded when Ceff1 is below this share of its total capacitance
SHIELDED_SHARE = 0.8

# Crossing times are solved to this, in ps
TIME_TOLERANCE_PS = 1e-9

# Slews that differ by less than this share are taken as equal (1.0 = 100 %)
RELATIVE_TOLERANCE = 1e-12

# Steps of the scan for a first crossing, within the ramp and the slowest time constant
SCAN_STEPS = 32
SCAN_LIMIT = 64 * SCAN_STEPS


class CeffError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Levels:
    """Crossing levels of an output edge as fractions of a rising swing, early and late as crossed in time."""
    delay: float
    early: float
    late: float
    derate: float


def levels(thresholds, edge):
    measure.check_edge(edge)
    if edge == "rise":
        return Levels(thresholds.output_rise / 100.0, thresholds.slew_lower_rise / 100.0,
                      thresholds.slew_upper_rise / 100.0, thresholds.slew_derate)

    # A falling edge crosses its upper slew threshold first.
    return Levels(1.0 - thresholds.output_fall / 100.0, 1.0 - thresholds.slew_upper_fall / 100.0,
                  1.0 - thresholds.slew_lower_fall / 100.0, thresholds.slew_derate)


# TABLES OF THE ARC

def _check_table(table, what):
    if table is None:
        raise CeffError(f"the arc has no {what} table")
    for name in ("index_1", "index_2"):
        index = np.asarray(getattr(table, name), dtype=float)
        if index.ndim != 1 or index.size < 2 or not np.all(np.isfinite(index)) or np.any(np.diff(index) <= 0.0):
            raise CeffError(f"the {what} table's {name} does not increase strictly")


class ArcTables:
    """The delay and slew tables of one arc and edge at one input slew; counts lookups outside the index."""

    def __init__(self, delay, slew, input_slew_ps):
        _check_table(delay, "delay")
        _check_table(slew, "slew")
        if not math.isfinite(input_slew_ps) or input_slew_ps <= 0.0:
            raise CeffError(f"input slew {input_slew_ps} ps must be positive")

        # A slew that does not grow with load leaves no driver resistance to bound
        if np.any(np.diff(np.asarray(slew.values, dtype=float), axis=1) <= 0.0):
            raise CeffError("the slew table does not grow with load in every row")
        self.delay_table = delay
        self.slew_table = slew
        self.input_slew_ps = input_slew_ps
        self.outside = 0

    def inside(self, load):
        """Whether a lookup at load lies inside both indices of the tables."""
        return all(table.index_2[0] <= load <= table.index_2[-1]
                   and table.index_1[0] <= self.input_slew_ps <= table.index_1[-1]
                   for table in (self.delay_table, self.slew_table))

    def _lookup(self, table, load):
        if not math.isfinite(load) or load < 0.0:
            raise CeffError(f"a lookup at {load} fF; a load must not be negative")
        if not self.inside(load):
            self.outside += 1
        return table.lookup(self.input_slew_ps, load)

    def delay(self, load):
        return self._lookup(self.delay_table, load)

    def slew(self, load):
        return self._lookup(self.slew_table, load)


# DRIVER

@dataclasses.dataclass(frozen=True)
class Source:
    """A ramp from 0 to 1 that starts at start and lasts duration, behind resistance (kohm)."""
    start: float
    duration: float
    resistance: float

    def shifted(self, time):
        return dataclasses.replace(self, start=self.start + time)


def lumped_crossing(level, duration, tau):
    """Time after the ramp's start at which the ramp behind tau = R C brings the capacitor to level."""
    if tau <= 0.0:
        return level * duration
    if duration <= 0.0:
        return -tau * math.log1p(-level)

    # While the ramp rises, the capacitor is at (x - 1 + e^-x) tau / duration with x = t / tau.
    ramp = duration / tau
    if level * ramp <= ramp + math.expm1(-ramp):
        target = level * ramp
        return tau * optimize.brentq(lambda x: x + math.expm1(-x) - target, 0.0, ramp, xtol=1e-15, rtol=1e-15)

    # After the ramp, 1 - v decays from its value at the ramp's end.
    return tau * (math.log(math.expm1(ramp) / ramp) - math.log1p(-level))


def lumped_slew(duration, tau, levels):
    return lumped_crossing(levels.late, duration, tau) - lumped_crossing(levels.early, duration, tau)


def step_factor(levels):
    """The slew span of a step behind R into C, in units of R C."""
    return math.log((1.0 - levels.early) / (1.0 - levels.late))


def slope_resistance(tables, total, levels):
    """ln(1 / (1 - v)) times the table's delay slope at the total capacitance, read over SLOPE_STEP_FF."""
    slope = (tables.delay(total + SLOPE_STEP_FF) - tables.delay(total)) / SLOPE_STEP_FF
    if not slope > 0.0:
        raise CeffError(f"the table's delay does not grow from {total:.4g} to {total + SLOPE_STEP_FF:.4g} fF")
    return -math.log1p(-levels.delay) * slope


def source_for(delay, span, load, resistance, levels):
    """The ramp behind resistance that meets a delay and a slew span (t_late - t_early) into a lumped load."""
    if not span > 0.0:
        raise CeffError(f"a slew of {span / levels.derate:.4g} ps at {load:.4g} fF")
    if not math.isfinite(resistance) or resistance < 0.0:
        raise CeffError(f"a driver resistance of {resistance} kohm")

    # A step behind the resistance is the slowest edge it gives, a ramp lasting span / (late - early) the fastest
    tau = resistance * load
    step_slew = tau * step_factor(levels)
    if step_slew > span * (1.0 + RELATIVE_TOLERANCE):
        raise CeffError(f"a step behind {resistance:.4g} kohm into {load:.4g} fF is slower than the table's slew")
    widest = span / (levels.late - levels.early)
    if step_slew >= span * (1.0 - RELATIVE_TOLERANCE):
        duration = 0.0
    elif tau == 0.0 or lumped_slew(widest, tau, levels) <= span:
        duration = widest
    else:
        duration = optimize.brentq(lambda duration: lumped_slew(duration, tau, levels) - span, 0.0, widest,
                                   xtol=TIME_TOLERANCE_PS)
    return Source(delay - lumped_crossing(levels.delay, duration, tau), duration, resistance)


def driver_source(tables, load, total, levels):
    """The source that meets the table's delay and slew into a lumped load, behind the slope resistance at the
    total capacitance, clamped to the largest resistance whose step still meets the table's slew at the load."""
    if not load > 0.0:
        raise CeffError(f"a source fitted at {load} fF; the load must be positive")
    delay, span = tables.delay(load), tables.slew(load) * levels.derate
    if not span > 0.0:
        raise CeffError(f"the table's slew at {load:.4g} fF is {span / levels.derate:.4g} ps")
    largest = span / (load * step_factor(levels))
    return source_for(delay, span, load, min(slope_resistance(tables, total, levels), largest), levels)


# LOADS

class LumpedLoad:
    def __init__(self, capacitance):
        self.capacitance = capacitance
        self.nodes = (capacitance,)

    def system(self, resistance):
        return np.array([[-1.0 / (resistance * self.capacitance)]]), np.array([1.0 / (resistance * self.capacitance)])

    def matched_early(self, source, levels):
        return self.capacitance

    def matched_late(self, source, levels):
        return self.capacitance


class PiLoad:
    """C1 at the driver, R to C2; resistance in kohm."""

    def __init__(self, c_near, resistance, c_far):
        self.c_near, self.resistance, self.c_far = c_near, resistance, c_far
        self.capacitance = c_near + c_far
        self.nodes = (c_near, c_far)

    def system(self, resistance):
        near, far, wire = self.c_near, self.c_far, self.resistance
        matrix = np.array([[-(1.0 / resistance + 1.0 / wire) / near, 1.0 / (wire * near)],
                           [1.0 / (wire * far), -1.0 / (wire * far)]])
        return matrix, np.array([1.0 / (resistance * near), 0.0])

    def matched_early(self, source, levels):
        """The capacitance that takes the pi's charge up to the driver output's delay level."""
        response = Response(*self.system(source.resistance), source)
        time = response.crossing(0, levels.delay)
        return self.c_near + self.c_far * response.state(time)[1] / levels.delay

    def matched_late(self, source, levels):
        """The capacitance that takes the pi's charge between the delay level and the late level."""
        response = Response(*self.system(source.resistance), source)
        middle, late = response.crossing(0, levels.delay), response.crossing(0, levels.late)
        far = response.state(late)[1] - response.state(middle)[1]
        return self.c_near + self.c_far * far / (levels.late - levels.delay)


def load_of(pi):
    """The load a pi model presents, a capacitor where its resistance or its far capacitance is nil."""
    resistance = pi.resistance / OHM_PER_KOHM
    for name, value in (("C1", pi.c_near), ("R", resistance), ("C2", pi.c_far)):
        if not math.isfinite(value) or value < 0.0:
            raise CeffError(f"the pi model's {name} is {value}; it must not be negative")
    if pi.c_near + pi.c_far <= 0.0:
        raise CeffError("the pi model has no capacitance")
    if resistance == 0.0 or pi.c_far == 0.0:
        return LumpedLoad(pi.c_near + pi.c_far)
    if pi.c_near == 0.0:
        raise CeffError("a pi model with C2 and no C1 has no node at the driver")
    return PiLoad(pi.c_near, resistance, pi.c_far)


# RESPONSE TO THE SOURCE

class Response:
    """States of a linear system x' = A x + b u driven by the source's ramp u, from rest before the ramp, or from
    the state given at a start time."""

    def __init__(self, matrix, vector, source, initial=None):
        size = len(vector)
        self.source = source
        self.matrix = matrix
        self.augmented = np.zeros((size + 2, size + 2))
        self.augmented[:size, :size] = matrix
        self.augmented[:size, size] = vector
        self.augmented[size, size + 1] = 1.0
        self.size = size
        rates = np.abs(np.linalg.eigvals(matrix).real)
        if not np.all(rates > 0.0):
            raise CeffError("the load has a mode that does not decay")
        self.scale = source.duration + 1.0 / rates.min()
        self.begin = source.start
        self.correction = None
        if initial is not None:
            time, state = initial
            self.begin = time
            self.correction = np.asarray(state, dtype=float) - self._forced(time)

    def _integral(self, time):
        """The states for a unit ramp that starts at time 0, or for a unit step where the ramp has no duration."""
        if time <= 0.0:
            return np.zeros(self.size)
        if self.source.duration > 0.0:
            return linalg.expm(self.augmented * time)[:self.size, -1]
        return linalg.expm(self.augmented[:-1, :-1] * time)[:self.size, -1]

    def _forced(self, time):
        start, duration = self.source.start, self.source.duration
        if duration > 0.0:
            return (self._integral(time - start) - self._integral(time - start - duration)) / duration
        return self._integral(time - start)

    def state(self, time):
        forced = self._forced(time)
        if self.correction is None:
            return forced

        # From a given state, the free response of its difference from the forced one decays
        return forced + linalg.expm(self.matrix * (time - self.begin)) @ self.correction

    def crossing(self, row, level):
        return crossing(self.state, row, level, self.begin, self.scale)


def crossing(state, row, level, begin, scale):
    """The first time after begin at which state row reaches level."""
    step = scale / SCAN_STEPS
    earlier = begin
    for _ in range(SCAN_LIMIT):
        later = earlier + step
        if state(later)[row] >= level:
            return optimize.brentq(lambda time: state(time)[row] - level, earlier, later, xtol=TIME_TOLERANCE_PS)
        earlier = later
    raise CeffError(f"the response does not reach {level:g} of the swing within {SCAN_LIMIT * step:.4g} ps")


def with_transfer(load, resistance, transfer):
    """The load behind the source and the two-pole model of the transfer to a sink, 1 / (1 + b1 s + b2 s^2), fitted
    to the transfer's moments H = 1 + m1 s + m2 s^2; the sink is the last state."""
    first, second = transfer
    matrix, vector = load.system(resistance)
    size = len(vector)
    poles = np.zeros((size + 2, size + 2))
    poles[:size, :size] = matrix
    inputs = np.zeros(size + 2)
    inputs[:size] = vector

    b1, b2 = -first, first * first - second
    if not b1 > 0.0:
        raise CeffError(f"a transfer whose first moment is {first:.4g} ps has no delay")
    if b2 > 0.0:
        poles[size, size + 1] = 1.0
        poles[size + 1, 0] = 1.0 / b2
        poles[size + 1, size] = -1.0 / b2
        poles[size + 1, size + 1] = -b1 / b2
    else:
        poles[size, 0] = 1.0 / b1
        poles[size, size] = -1.0 / b1
        poles[size + 1, size + 1] = -1.0 / b1
    return poles, inputs, size


# JOINED DRIVER WAVEFORM

class Joined:
    """The Ceff1 source's response up to the joint, where the driver output crosses its delay level, and the Ceff2
    source's response after it, shifted so that both cross the delay level at the joint. The transfer to the sink
    carries its state across the joint."""

    def __init__(self, load, first, second, transfer, levels):
        matrix, vector, self.sink = with_transfer(load, first.resistance, transfer)
        self.early = Response(matrix, vector, first)
        self.joint = self.early.crossing(0, levels.delay)

        # The second source on the load alone, moved in time to cross the delay level at the joint
        alone = Response(*load.system(second.resistance), second)
        self.shift = self.joint - alone.crossing(0, levels.delay)
        moved = second.shifted(self.shift)
        state = self.early.state(self.joint)
        state[:len(load.nodes)] = alone.state(self.joint - self.shift)
        matrix, vector, _ = with_transfer(load, second.resistance, transfer)
        self.late = Response(matrix, vector, moved, initial=(self.joint, state))
        self.scale = max(self.early.scale, self.late.scale)

    def state(self, time):
        return self.early.state(time) if time <= self.joint else self.late.state(time)

    def crossing(self, row, level):
        return crossing(self.state, row, level, self.early.begin, self.scale)


# ITERATION

def converge(update, start, tolerance=TOLERANCE, limit=ITERATIONS):
    """A fixed point of update from start, with the iteration count; the change must fall below tolerance."""
    value = start
    for iteration in range(1, limit + 1):
        new = update(value)
        if not math.isfinite(new) or new <= 0.0:
            raise CeffError(f"Ceff reached {new} fF at iteration {iteration}")
        if abs(new - value) < tolerance * abs(value):
            return new, iteration
        value = new
    raise CeffError(f"Ceff changed by more than {100.0 * tolerance:g} % at each of {limit} iterations")


@dataclasses.dataclass(frozen=True)
class Result:
    total_ff: float
    ceff1_ff: float
    ceff2_ff: float
    iterations1: int
    iterations2: int
    source1: Source
    source2: Source
    driver_delay_ps: float
    driver_slew_ps: float
    far_delay_ps: float
    far_slew_ps: float
    elmore_ps: float
    ceff1_inside: bool
    outside: int
    steps: int

    @property
    def shielded(self):
        return self.ceff1_ff < SHIELDED_SHARE * self.total_ff


def first_ceff(tables, load, total, levels):
    """Ceff1, charge-matched up to the delay level, with its iteration count."""
    return converge(lambda ceff: load.matched_early(driver_source(tables, ceff, total, levels), levels), total)


def second_ceff(tables, load, total, ceff1, levels):
    """Ceff2, charge-matched between the delay level and the late level, with its iteration count."""
    return converge(lambda ceff: load.matched_late(driver_source(tables, ceff, total, levels), levels), ceff1)


def solve(tables, pi, transfer, elmore_ps, levels):
    """Ceff1 and Ceff2 of the pi load on the arc's tables, and the driver and far-end delay and slew they give."""
    load = load_of(pi)
    total = load.capacitance
    ceff1, iterations1 = first_ceff(tables, load, total, levels)
    ceff2, iterations2 = second_ceff(tables, load, total, ceff1, levels)

    # Delays and slews from the sources at the final Ceffs, whose lookups alone are counted
    tables.outside = 0
    first, second = (driver_source(tables, ceff, total, levels) for ceff in (ceff1, ceff2))
    joined = Joined(load, first, second, transfer, levels)
    driver_early, driver_late = (joined.crossing(0, level) for level in (levels.early, levels.late))
    far_early, far_middle, far_late = (joined.crossing(joined.sink, level)
                                       for level in (levels.early, levels.delay, levels.late))
    return Result(total, ceff1, ceff2, iterations1, iterations2, first, second, joined.joint,
                  (driver_late - driver_early) / levels.derate, far_middle, (far_late - far_early) / levels.derate,
                  elmore_ps, tables.inside(ceff1), tables.outside,
                  sum(source.duration == 0.0 for source in (first, second)))
