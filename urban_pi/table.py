import numpy as np


class TableError(ValueError):
    pass


def check_index(index, name):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size < 2:
        raise TableError(f"{name} needs at least two values in one dimension, got shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise TableError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(index) <= 0.0):
        raise TableError(f"{name} does not increase strictly")
    return index


def locate(index, point):
    # The first or last interval serves a point outside the index, so the
    # fraction falls below 0 or above 1 and the same formula extrapolates.
    interval = int(np.searchsorted(index, point, side="right")) - 1
    interval = min(max(interval, 0), index.size - 2)
    fraction = (point - index[interval]) / (index[interval + 1] - index[interval])
    return interval, fraction


class Table:
    def __init__(self, index_1, index_2, values):
        self.index_1 = check_index(index_1, "index_1")
        self.index_2 = check_index(index_2, "index_2")
        self.values = np.asarray(values, dtype=float)
        expected = (self.index_1.size, self.index_2.size)
        if self.values.shape != expected:
            raise TableError(f"values have shape {self.values.shape}, the index needs {expected}")
        if not np.all(np.isfinite(self.values)):
            raise TableError("values hold NaN or infinite entries")
        self.extrapolated = 0
        self.lookups = 0

    def lookup(self, slew, load) -> float:
        if not np.isfinite(slew) or not np.isfinite(load):
            raise TableError(f"lookup at slew {slew}, load {load} is not finite")

        self.lookups += 1
        outside_slew = slew < self.index_1[0] or slew > self.index_1[-1]
        outside_load = load < self.index_2[0] or load > self.index_2[-1]
        if outside_slew or outside_load:
            self.extrapolated += 1

        row, slew_fraction = locate(self.index_1, slew)
        column, load_fraction = locate(self.index_2, load)
        corners = self.values[row:row + 2, column:column + 2]
        return float(
            (1.0 - slew_fraction) * (1.0 - load_fraction) * corners[0, 0]
            + slew_fraction * (1.0 - load_fraction) * corners[1, 0]
            + (1.0 - slew_fraction) * load_fraction * corners[0, 1]
            + slew_fraction * load_fraction * corners[1, 1]
        )
