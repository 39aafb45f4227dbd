"""Effective capacitance of a driver into a pi load, after F. Dartu, N. Menezes and L. T. Pileggi, "Performance
computation for precharacterized CMOS gates with RC loads", IEEE Trans. CAD, vol. 15, no. 5, 1996, pp. 544-553.

The driver is a saturated ramp behind a resistance. We fit the resistance together with the ramp's start and
duration to three table values, the delay and slew at Ceff and the delay at a second load near it, since a
resistance read from the delay slope alone is off by up to 40 % on a ramp driver.

Times are in ps, capacitances in fF and resistances in kohm, so that R C is in ps. Voltages are fractions of the
swing, with every output edge taken as rising."""
import dataclasses
import math

import numpy as np
from scipy import linalg, optimize

from . import measure
from .reduce import OHM_PER_KOHM

# Relative change of Ceff that ends the iteration (1.0 = 100 %)
TOLERANCE = 1e-4
ITERATIONS = 50

# The second load of the fit, as a share of Ceff
SECOND_LOAD = 0.8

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

class ArcTables:
    """The delay and slew tables of one arc and edge at one input slew; counts lookups outside the index."""

    def __init__(self, delay, slew, input_slew_ps):
        if not math.isfinite(input_slew_ps) or input_slew_ps <= 0.0:
            raise CeffError(f"input slew {input_slew_ps} ps must be positive")
        self.delay_table = delay
        self.slew_table = slew
        self.input_slew_ps = input_slew_ps
        self.outside = 0

    def _lookup(self, table, load):
        if load < table.index_2[0] or load > table.index_2[-1] or not \
                table.index_1[0] <= self.input_slew_ps <= table.index_1[-1]:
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
    second_miss: float = 0.0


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


def source_for(delay, span, ceff, resistance, levels):
    """The ramp behind resistance that meets a delay and a slew span (t_late - t_early) at Ceff, or None."""
    if not span > 0.0:
        raise CeffError(f"a slew of {span / levels.derate:.4g} ps at {ceff:.4g} fF")
    if not math.isfinite(resistance) or resistance < 0.0:
        raise CeffError(f"a driver resistance of {resistance} kohm")

    # A step behind the resistance is the slowest edge it gives; a ramp lasting span / (late - early) the fastest.
    tau = resistance * ceff
    step_slew = tau * math.log((1.0 - levels.early) / (1.0 - levels.late))
    if step_slew > span * (1.0 + RELATIVE_TOLERANCE):
        return None
    widest = span / (levels.late - levels.early)
    if step_slew >= span * (1.0 - RELATIVE_TOLERANCE):
        duration = 0.0
    elif tau == 0.0 or lumped_slew(widest, tau, levels) <= span:
        duration = widest
    else:
        duration = optimize.brentq(lambda duration: lumped_slew(duration, tau, levels) - span, 0.0, widest,
                                   xtol=TIME_TOLERANCE_PS)
    return Source(delay - lumped_crossing(levels.delay, duration, tau), duration, resistance)


def fit_source(tables, ceff, levels):
    """Start, duration and resistance that meet the table's delay and slew at Ceff and its delay at a second load.

    Where no ramp behind a resistance meets all three, the source is the one that meets the first two and comes
    nearest the third. That is a step behind the largest resistance the slew allows, and its miss at the second
    load is kept in the source. Where several resistances meet all three, the root search takes one of them."""
    second = SECOND_LOAD * ceff
    delay, span = tables.delay(ceff), tables.slew(ceff) * levels.derate
    second_delay = tables.delay(second)
    if not span > 0.0:
        raise CeffError(f"the table's slew at {ceff:.4g} fF is {span / levels.derate:.4g} ps")
    largest = span / (ceff * math.log((1.0 - levels.early) / (1.0 - levels.late)))

    def miss(resistance):
        source = source_for(delay, span, ceff, resistance, levels)
        return source.start + lumped_crossing(levels.delay, source.duration, resistance * second) - second_delay

    # The delay at the second load equals the table's delay at Ceff behind no resistance.
    if miss(0.0) <= 0.0:
        raise CeffError(f"the table's delay does not grow from {second:.4g} to {ceff:.4g} fF")
    if miss(largest) > 0.0:
        resistance = largest
    else:
        resistance = optimize.brentq(miss, 0.0, largest, xtol=1e-12, rtol=1e-12)
    source = source_for(delay, span, ceff, resistance, levels)
    return dataclasses.replace(source, second_miss=miss(resistance))


# LOADS

class LumpedLoad:
    def __init__(self, capacitance):
        self.capacitance = capacitance
        self.nodes = (capacitance,)

    def system(self, resistance):
        return np.array([[-1.0 / (resistance * self.capacitance)]]), np.array([1.0 / (resistance * self.capacitance)])

    def matched(self, source, levels):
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

    def matched(self, source, levels):
        """The capacitance that takes the pi's charge when the driver output reaches the delay level."""
        response = Response(*self.system(source.resistance), source)
        time = response.crossing(0, levels.delay)
        return self.c_near + self.c_far * response.state(time)[1] / levels.delay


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
    """States of a linear system x' = A x + b u driven by the source's ramp u."""

    def __init__(self, matrix, vector, source):
        size = len(vector)
        self.source = source
        self.augmented = np.zeros((size + 2, size + 2))
        self.augmented[:size, :size] = matrix
        self.augmented[:size, size] = vector
        self.augmented[size, size + 1] = 1.0
        self.size = size
        rates = np.abs(np.linalg.eigvals(matrix).real)
        if not np.all(rates > 0.0):
            raise CeffError("the load has a mode that does not decay")
        self.scale = source.duration + 1.0 / rates.min()

    def _integral(self, time):
        """The states for a unit ramp that starts at time 0, or for a unit step where the ramp has no duration."""
        if time <= 0.0:
            return np.zeros(self.size)
        if self.source.duration > 0.0:
            return linalg.expm(self.augmented * time)[:self.size, -1]
        return linalg.expm(self.augmented[:-1, :-1] * time)[:self.size, -1]

    def state(self, time):
        start, duration = self.source.start, self.source.duration
        if duration > 0.0:
            return (self._integral(time - start) - self._integral(time - start - duration)) / duration
        return self._integral(time - start)

    def crossing(self, row, level):
        """The first time at which state row reaches level."""
        step = self.scale / SCAN_STEPS
        earlier = self.source.start
        for _ in range(SCAN_LIMIT):
            later = earlier + step
            if self.state(later)[row] >= level:
                return optimize.brentq(lambda time: self.state(time)[row] - level, earlier, later,
                                       xtol=TIME_TOLERANCE_PS)
            earlier = later
        raise CeffError(f"the response does not reach {level:g} of the swing within {SCAN_LIMIT * step:.4g} ps")


def far_end(load, source, transfer):
    """The response at a sink: the driver output through the two-pole model of the transfer H = 1 + m1 s + m2 s^2."""
    first, second = transfer
    matrix, vector = load.system(source.resistance)
    size = len(vector)
    poles = np.zeros((size + 2, size + 2))
    poles[:size, :size] = matrix
    inputs = np.zeros(size + 2)
    inputs[:size] = vector

    # 1 / (1 + b1 s + b2 s^2) meets the transfer's first two moments.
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
    return Response(poles, inputs, source), size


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
    ceff_ff: float
    iterations: int
    source: Source
    driver_delay_ps: float
    driver_slew_ps: float
    far_delay_ps: float
    far_slew_ps: float
    outside: int


def solve(tables, pi, transfer, levels, fit=fit_source):
    """Ceff of the pi load on the arc's tables, and the driver and far-end delay and slew it gives."""
    load = load_of(pi)

    def update(ceff):
        return load.matched(fit(tables, ceff, levels), levels)

    ceff, iterations = converge(update, load.capacitance)

    # Delays and slews from the source fitted at the final Ceff, whose lookups alone are counted
    tables.outside = 0
    source = fit(tables, ceff, levels)
    near = Response(*load.system(source.resistance), source)
    far, row = far_end(load, source, transfer)
    figures = []
    for response, state in ((near, 0), (far, row)):
        early, middle, late = (response.crossing(state, level) for level in (levels.early, levels.delay, levels.late))
        figures += [middle, (late - early) / levels.derate]
    return Result(ceff, iterations, source, *figures, tables.outside)
