from dataclasses import dataclass, fields

import numpy as np


EDGES = ("rise", "fall")


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Thresholds:
    input_rise: float = 50.0
    input_fall: float = 50.0
    output_rise: float = 50.0
    output_fall: float = 50.0
    slew_lower_rise: float = 10.0
    slew_lower_fall: float = 10.0
    slew_upper_rise: float = 90.0
    slew_upper_fall: float = 90.0
    slew_derate: float = 1.0

    def __post_init__(self):
        for field in fields(self):
            if field.name == "slew_derate":
                continue
            percentage = getattr(self, field.name)
            if not 0.0 < percentage < 100.0:
                raise MeasureError(f"threshold {field.name} = {percentage} % lies outside (0, 100)")

        if not 0.0 < self.slew_derate < np.inf:
            raise MeasureError(f"slew_derate = {self.slew_derate} must be positive")

        for edge in EDGES:
            lower = getattr(self, f"slew_lower_{edge}")
            upper = getattr(self, f"slew_upper_{edge}")
            if lower >= upper:
                raise MeasureError(f"slew_lower_{edge} = {lower} % is not below slew_upper_{edge} = {upper} %")

    def ramp_share(self, edge: str) -> float:
        check_edge(edge)
        lower = getattr(self, f"slew_lower_{edge}")
        upper = getattr(self, f"slew_upper_{edge}")
        return (upper - lower) / 100.0 / self.slew_derate


# CHECKS

def check_edge(edge):
    if edge not in EDGES:
        raise MeasureError(f"unknown edge {edge!r}, expected 'rise' or 'fall'")


def check_supply(vdd):
    if not 0.0 < vdd < np.inf:
        raise MeasureError(f"vdd = {vdd} must be positive")


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise MeasureError("time and value must be one-dimensional")
    if time.size != value.size:
        raise MeasureError(f"time has {time.size} points but value has {value.size}")
    if time.size < 2:
        raise MeasureError(f"a waveform needs at least two points, got {time.size}")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds NaN or infinite points")
    if np.any(np.diff(time) <= 0.0):
        raise MeasureError("time does not increase strictly")
    return time, value


def last_crossing(found, level, edge, after=None, before=None):
    if after is not None:
        found = found[found >= after]
    if before is not None:
        found = found[found < before]
    if found.size == 0:
        window = ""
        if after is not None:
            window += f" after t = {after:g}"
        if before is not None:
            window += f" before t = {before:g}"
        raise MeasureError(f"no {edge} crossing of level {level:g}{window}")
    return float(found[-1])


# CROSSINGS

def crossings(time, value, level, edge) -> np.ndarray:
    time, value = check_waveform(time, value)
    check_edge(edge)
    if not np.isfinite(level):
        raise MeasureError(f"level {level} is not finite")

    side = np.sign(value - level)
    if edge == "fall":
        side = -side

    # Samples on the level are skipped, so a wave that rests on the level
    # crosses once, at the first sample on it, and a touch that turns back
    # is no crossing. A wave that ends on the level has not crossed it.
    off_level = np.flatnonzero(side)
    below = off_level[:-1]
    above = off_level[1:]
    passing = (side[below] < 0) & (side[above] > 0)
    below = below[passing]
    above = above[passing]

    found = time[below + 1].copy()
    adjacent = above == below + 1
    start = below[adjacent]
    end = above[adjacent]
    found[adjacent] = time[start] + (level - value[start]) * (time[end] - time[start]) / (value[end] - value[start])
    return found


def crossing(time, value, level, edge, after=None) -> float:
    return last_crossing(crossings(time, value, level, edge), level, edge, after=after)


# DELAY AND SLEW

def delay(time, vin, vout, vdd, input_edge, output_edge, thresholds) -> float:
    check_supply(vdd)
    check_edge(input_edge)
    check_edge(output_edge)
    input_level = vdd * getattr(thresholds, f"input_{input_edge}") / 100.0
    output_level = vdd * getattr(thresholds, f"output_{output_edge}") / 100.0

    try:
        input_time = crossing(time, vin, input_level, input_edge)
    except MeasureError as error:
        raise MeasureError(f"input: {error}") from error

    # A slow input edge into a light load lets a cell switch before its input is half way, as the kit's own
    # tables show, so the output's last crossing counts wherever it lies and the delay may be negative.
    try:
        output_time = crossing(time, vout, output_level, output_edge)
    except MeasureError as error:
        raise MeasureError(f"output: {error}") from error

    return output_time - input_time


def slew(time, value, vdd, edge, thresholds) -> float:
    check_supply(vdd)
    check_edge(edge)
    lower_level = vdd * getattr(thresholds, f"slew_lower_{edge}") / 100.0
    upper_level = vdd * getattr(thresholds, f"slew_upper_{edge}") / 100.0

    # The level crossed second anchors the edge and the other level's last
    # crossing before it is taken, so a dip after the edge cannot pair a late
    # crossing with an early one.
    if edge == "rise":
        upper_time = crossing(time, value, upper_level, edge)
        lower_time = last_crossing(crossings(time, value, lower_level, edge), lower_level, edge, before=upper_time)
        return (upper_time - lower_time) / thresholds.slew_derate

    lower_time = crossing(time, value, lower_level, edge)
    upper_time = last_crossing(crossings(time, value, upper_level, edge), upper_level, edge, before=lower_time)
    return (lower_time - upper_time) / thresholds.slew_derate


def settled(value, vdd, edge, tolerance=0.01) -> bool:
    value = np.asarray(value, dtype=float)
    if value.ndim != 1 or value.size == 0:
        raise MeasureError("settled() needs a one-dimensional waveform with at least one point")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds NaN or infinite points")
    check_supply(vdd)
    check_edge(edge)
    if not 0.0 < tolerance < 1.0:
        raise MeasureError(f"tolerance = {tolerance} lies outside (0, 1)")

    rail = vdd if edge == "rise" else 0.0
    return bool(abs(value[-1] - rail) <= tolerance * vdd)
