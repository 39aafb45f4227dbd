import math

import pytest

from urban_pi.table import Table, TableError


SLEWS = [10.0, 20.0, 40.0]
LOADS = [1.0, 2.0, 4.0, 8.0]
VALUES = [
    [10.0, 12.0, 15.0, 21.0],
    [14.0, 17.0, 22.0, 31.0],
    [20.0, 25.0, 33.0, 48.0],
]


@pytest.fixture
def table():
    return Table(SLEWS, LOADS, VALUES)


# INSIDE THE INDEX

@pytest.mark.parametrize(
    "slew, load, expected",
    [
        (10.0, 1.0, 10.0),
        (10.0, 8.0, 21.0),
        (40.0, 1.0, 20.0),
        (40.0, 8.0, 48.0),
        (20.0, 2.0, 17.0),
        (20.0, 4.0, 22.0),
        (40.0, 2.0, 25.0),
        (10.0, 4.0, 15.0),
    ],
)
def test_grid_points(table, slew, load, expected):
    assert table.lookup(slew, load) == pytest.approx(expected)
    assert table.extrapolated == 0


def test_off_grid_both_axes(table):
    expected = 0.75 * 0.5 * 12.0 + 0.25 * 0.5 * 17.0 + 0.75 * 0.5 * 15.0 + 0.25 * 0.5 * 22.0
    assert expected == pytest.approx(15.0)

    assert table.lookup(12.5, 3.0) == pytest.approx(expected)
    assert table.extrapolated == 0


def test_last_interval_both_axes(table):
    expected = 0.5 * 0.75 * 22.0 + 0.5 * 0.75 * 33.0 + 0.5 * 0.25 * 31.0 + 0.5 * 0.25 * 48.0
    assert expected == pytest.approx(30.5)

    assert table.lookup(30.0, 5.0) == pytest.approx(expected)
    assert table.extrapolated == 0


def test_last_interval_of_slew_alone(table):
    expected = 0.25 * 0.5 * 14.0 + 0.75 * 0.5 * 20.0 + 0.25 * 0.5 * 17.0 + 0.75 * 0.5 * 25.0
    assert expected == pytest.approx(20.75)

    assert table.lookup(35.0, 1.5) == pytest.approx(expected)
    assert table.extrapolated == 0


def test_last_interval_of_load_alone(table):
    expected = 0.75 * 0.25 * 15.0 + 0.25 * 0.25 * 22.0 + 0.75 * 0.75 * 21.0 + 0.25 * 0.75 * 31.0
    assert expected == pytest.approx(21.8125)

    assert table.lookup(12.5, 7.0) == pytest.approx(expected)
    assert table.extrapolated == 0


def test_last_index_value_is_inside(table):
    assert table.lookup(40.0, 8.0) == pytest.approx(48.0)
    assert table.lookup(40.0, 6.0) == pytest.approx(0.5 * 33.0 + 0.5 * 48.0)
    assert table.lookup(30.0, 8.0) == pytest.approx(0.5 * 31.0 + 0.5 * 48.0)
    assert table.extrapolated == 0
    assert table.lookups == 3


# OUTSIDE THE INDEX

def test_below_slew_index(table):
    expected = 1.5 * 0.5 * 10.0 + 1.5 * 0.5 * 12.0 - 0.5 * 0.5 * 14.0 - 0.5 * 0.5 * 17.0
    assert expected == pytest.approx(8.75)

    assert table.lookup(5.0, 1.5) == pytest.approx(expected)
    assert table.extrapolated == 1


def test_above_slew_index(table):
    assert table.lookup(50.0, 8.0) == pytest.approx(-0.5 * 31.0 + 1.5 * 48.0)
    assert table.extrapolated == 1


def test_below_load_index(table):
    assert table.lookup(20.0, 0.5) == pytest.approx(1.5 * 14.0 - 0.5 * 17.0)
    assert table.extrapolated == 1


def test_above_load_index(table):
    assert table.lookup(10.0, 12.0) == pytest.approx(-1.0 * 15.0 + 2.0 * 21.0)
    assert table.extrapolated == 1


def test_outside_both_axes(table):
    expected = (-0.5) * (-1.0) * 22.0 + 1.5 * (-1.0) * 33.0 + (-0.5) * 2.0 * 31.0 + 1.5 * 2.0 * 48.0
    assert expected == pytest.approx(74.5)

    assert table.lookup(50.0, 12.0) == pytest.approx(expected)
    assert table.extrapolated == 1


def test_counts(table):
    table.lookup(10.0, 1.0)
    table.lookup(5.0, 1.0)
    table.lookup(40.0, 8.0)
    table.lookup(40.0, 8.5)
    table.lookup(50.0, 12.0)

    assert table.lookups == 5
    assert table.extrapolated == 3


# BAD TABLES

@pytest.mark.parametrize(
    "index_1, index_2, values",
    [
        (SLEWS, LOADS, [row[:3] for row in VALUES]),
        (SLEWS, LOADS, [list(column) for column in zip(*VALUES)]),
        ([10.0, 10.0, 40.0], LOADS, VALUES),
        ([10.0, 40.0, 20.0], LOADS, VALUES),
        (SLEWS, [1.0, 2.0, 8.0, 4.0], VALUES),
        ([10.0], LOADS, [VALUES[0]]),
        (SLEWS, [1.0], [[10.0], [14.0], [20.0]]),
        (SLEWS, LOADS, [VALUES[0], [14.0, math.nan, 22.0, 31.0], VALUES[2]]),
        ([10.0, math.nan, 40.0], LOADS, VALUES),
        (SLEWS, [1.0, 2.0, 4.0, math.inf], VALUES),
    ],
)
def test_bad_table(index_1, index_2, values):
    with pytest.raises(TableError):
        Table(index_1, index_2, values)


def test_two_point_axes_are_enough():
    table = Table([10.0, 20.0], [1.0, 2.0], [[10.0, 12.0], [14.0, 17.0]])

    assert table.lookup(15.0, 1.5) == pytest.approx((10.0 + 12.0 + 14.0 + 17.0) / 4.0)


def test_lookup_not_finite(table):
    with pytest.raises(TableError):
        table.lookup(math.nan, 1.0)
    with pytest.raises(TableError):
        table.lookup(10.0, math.inf)
