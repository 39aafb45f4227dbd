import math

import numpy as np
import pytest

from urban_pi.measure import (
    MeasureError,
    Thresholds,
    crossing,
    crossings,
    delay,
    settled,
    slew,
)


VDD = 0.7
ASYMMETRIC_SLEW = Thresholds(slew_lower_rise=20.0, slew_upper_rise=80.0, slew_lower_fall=30.0, slew_upper_fall=70.0)
ASYMMETRIC_DELAY = Thresholds(input_rise=40.0, input_fall=70.0, output_rise=60.0, output_fall=30.0)


def ramp(start, end, edge, stop=400.0):
    time = [0.0, start, end, stop]
    if edge == "rise":
        return np.array(time), np.array([0.0, 0.0, VDD, VDD])
    return np.array(time), np.array([VDD, VDD, 0.0, 0.0])


# CROSSINGS

def test_crossing_interpolates_between_points():
    time, value = ramp(100.0, 225.0, "rise")

    assert crossing(time, value, 0.07, "rise") == pytest.approx(100.0 + 125.0 * 0.1)
    assert crossing(time, value, 0.63, "rise") == pytest.approx(100.0 + 125.0 * 0.9)


def test_crossings_keep_direction():
    time = [0.0, 10.0, 20.0, 30.0, 40.0]
    value = [0.0, 0.7, 0.0, 0.7, 0.7]

    assert crossings(time, value, 0.35, "rise") == pytest.approx([5.0, 25.0])
    assert crossings(time, value, 0.35, "fall") == pytest.approx([15.0])


def test_sample_on_level_counts_once():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.35, 0.7], 0.35, "rise") == pytest.approx([1.0])
    assert crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.35, 0.35, 0.7], 0.35, "rise") == pytest.approx([1.0])
    assert crossings([0.0, 1.0, 2.0], [0.7, 0.35, 0.0], 0.35, "fall") == pytest.approx([1.0])


def test_touch_and_end_on_level_are_no_crossing():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.35, 0.0], 0.35, "rise").size == 0
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.2, 0.35], 0.35, "rise").size == 0


def test_crossing_takes_last():
    time = [0.0, 10.0, 20.0, 30.0, 40.0]
    value = [0.0, 0.7, 0.0, 0.7, 0.7]

    assert crossing(time, value, 0.35, "rise") == pytest.approx(25.0)
    with pytest.raises(MeasureError, match="after"):
        crossing(time, value, 0.35, "rise", after=30.0)
    assert crossing(time, value, 0.35, "rise", after=25.0) == pytest.approx(25.0)


def test_crossing_never_crosses():
    with pytest.raises(MeasureError, match=r"rise crossing of level 0\.35"):
        crossing([0.0, 10.0, 20.0], [0.0, 0.3, 0.34], 0.35, "rise")
    with pytest.raises(MeasureError, match=r"fall crossing of level 0\.35"):
        crossing([0.0, 10.0, 20.0], [0.0, 0.7, 0.7], 0.35, "fall")


# SLEW

def test_slew_rising_ramp():
    time, value = ramp(100.0, 225.0, "rise")

    assert slew(time, value, VDD, "rise", Thresholds()) == pytest.approx(212.5 - 112.5)
    assert slew(time, value, VDD, "rise", Thresholds(slew_derate=0.6)) == pytest.approx((212.5 - 112.5) / 0.6)


def test_slew_falling_ramp():
    time, value = ramp(100.0, 225.0, "fall")

    assert slew(time, value, VDD, "fall", Thresholds()) == pytest.approx(212.5 - 112.5)
    assert slew(time, value, VDD, "fall", Thresholds(slew_derate=0.6)) == pytest.approx((212.5 - 112.5) / 0.6)


def test_slew_asymmetric_thresholds():
    time, value = ramp(100.0, 225.0, "rise")
    assert slew(time, value, VDD, "rise", ASYMMETRIC_SLEW) == pytest.approx((100.0 + 125.0 * 0.8) - (100.0 + 125.0 * 0.2))

    time, value = ramp(100.0, 225.0, "fall")
    assert slew(time, value, VDD, "fall", ASYMMETRIC_SLEW) == pytest.approx((100.0 + 125.0 * 0.7) - (100.0 + 125.0 * 0.3))


def test_slew_takes_last_edge():
    time = [0.0, 10.0, 20.0, 30.0, 130.0, 140.0]
    value = [0.0, 0.14, 0.0, 0.0, 0.7, 0.7]

    assert slew(time, value, VDD, "rise", Thresholds()) == pytest.approx(120.0 - 40.0)


def test_slew_rise_lower_before_upper():
    time = [0.0, 30.0, 130.0, 140.0, 150.0, 160.0]
    value = [0.0, 0.0, 0.7, 0.7, 0.0, 0.35]

    assert slew(time, value, VDD, "rise", Thresholds()) == pytest.approx(120.0 - 40.0)


def test_slew_fall_upper_before_lower():
    time = [0.0, 30.0, 130.0, 140.0, 150.0, 160.0]
    value = [0.7, 0.7, 0.0, 0.0, 0.7, 0.35]

    assert slew(time, value, VDD, "fall", Thresholds()) == pytest.approx(120.0 - 40.0)


def test_slew_never_reaches_upper():
    with pytest.raises(MeasureError, match="rise crossing of level 0.63"):
        slew([0.0, 10.0, 20.0], [0.0, 0.5, 0.6], VDD, "rise", Thresholds())


# RAMP SHARE

def test_ramp_share():
    assert Thresholds().ramp_share("rise") == pytest.approx((90.0 - 10.0) / 100.0)
    assert ASYMMETRIC_SLEW.ramp_share("rise") == pytest.approx((80.0 - 20.0) / 100.0)
    assert ASYMMETRIC_SLEW.ramp_share("fall") == pytest.approx((70.0 - 30.0) / 100.0)

    thresholds = Thresholds(slew_lower_fall=30.0, slew_upper_fall=70.0, slew_derate=0.6)
    assert thresholds.ramp_share("fall") == pytest.approx(0.4 / 0.6)


def test_ramp_share_gives_table_slew():
    thresholds = Thresholds(slew_lower_fall=30.0, slew_upper_fall=70.0, slew_derate=0.6)
    full_swing = 50.0 / thresholds.ramp_share("fall")
    assert full_swing == pytest.approx(75.0)

    time, value = ramp(100.0, 100.0 + full_swing, "fall")
    assert slew(time, value, VDD, "fall", thresholds) == pytest.approx(50.0)


# DELAY

def test_delay_inverting():
    time = [0.0, 100.0, 160.0, 200.0, 260.0, 400.0]
    vin = [0.0, 0.0, 0.42, 0.7, 0.7, 0.7]
    vout = [0.7, 0.7, 0.7, 0.42, 0.0, 0.0]

    assert delay(time, vin, vout, VDD, "rise", "fall", Thresholds()) == pytest.approx(210.0 - 150.0)
    assert delay(time, vin, vout, VDD, "rise", "fall", ASYMMETRIC_DELAY) == pytest.approx(230.0 - 140.0)


def test_delay_non_inverting():
    time = [0.0, 100.0, 180.0, 200.0, 230.0, 400.0]
    vin = [0.0, 0.0, 0.56, 0.7, 0.7, 0.7]
    vout = [0.0, 0.0, 0.0, 0.28, 0.7, 0.7]

    assert delay(time, vin, vout, VDD, "rise", "rise", Thresholds()) == pytest.approx(205.0 - 150.0)
    assert delay(time, vin, vout, VDD, "rise", "rise", ASYMMETRIC_DELAY) == pytest.approx(210.0 - 140.0)


def test_delay_falling_input_asymmetric():
    time = [0.0, 100.0, 160.0, 200.0, 260.0, 400.0]
    vin = [0.7, 0.7, 0.28, 0.0, 0.0, 0.0]
    vout = [0.7, 0.7, 0.7, 0.42, 0.0, 0.0]

    assert delay(time, vin, vout, VDD, "fall", "fall", ASYMMETRIC_DELAY) == pytest.approx(230.0 - 130.0)


def test_delay_takes_last_output_crossing():
    time = [0.0, 100.0, 160.0, 185.0, 195.0, 200.0, 245.0, 400.0]
    vin = [0.0, 0.0, 0.42, 0.595, 0.665, 0.7, 0.7, 0.7]
    vout = [0.7, 0.7, 0.7, 0.2, 0.5, 0.45, 0.0, 0.0]

    assert delay(time, vin, vout, VDD, "rise", "fall", Thresholds()) == pytest.approx(210.0 - 150.0)


def test_delay_output_never_crosses():
    time, vin = ramp(100.0, 200.0, "rise")
    vout = [0.7, 0.7, 0.7, 0.7]

    with pytest.raises(MeasureError, match=r"output: no fall crossing of level 0\.35"):
        delay(time, vin, vout, VDD, "rise", "fall", Thresholds())


def test_delay_output_crossing_before_input_is_negative():
    time, vin = ramp(100.0, 200.0, "rise")
    vout = [0.7, 0.0, 0.0, 0.0]

    # The output falls through 0.35 V at 50 ps, the input rises through it at 150 ps
    assert delay(time, vin, vout, VDD, "rise", "fall", Thresholds()) == pytest.approx(-100.0)


def test_delay_takes_the_last_output_crossing_on_either_side_of_the_input():
    time = np.array([0.0, 100.0, 200.0, 300.0, 400.0, 500.0])
    vin = np.array([0.0, 0.0, VDD, VDD, VDD, VDD])
    vout = np.array([VDD, 0.0, VDD, 0.0, 0.0, 0.0])

    # Falling crossings of 0.35 V at 50 and 250 ps, the input's at 150 ps
    assert delay(time, vin, vout, VDD, "rise", "fall", Thresholds()) == pytest.approx(100.0)


# SETTLED

def test_settled_rise():
    assert settled([0.0, 0.7 - 0.0069], VDD, "rise")
    assert not settled([0.0, 0.7 - 0.0071], VDD, "rise")


def test_settled_fall():
    assert settled([0.7, 0.0069], VDD, "fall")
    assert not settled([0.7, 0.0071], VDD, "fall")


def test_settled_garbled():
    with pytest.raises(MeasureError):
        settled([], VDD, "rise")
    with pytest.raises(MeasureError):
        settled([0.0, math.nan], VDD, "rise")
    with pytest.raises(MeasureError):
        settled([0.0, 0.7], VDD, "up")


# GARBLED INPUT

@pytest.mark.parametrize(
    "time, value, message",
    [
        ([0.0, 1.0, 2.0], [0.0, math.nan, 0.7], "NaN"),
        ([0.0, math.nan, 2.0], [0.0, 0.35, 0.7], "NaN"),
        ([0.0, 1.0, 2.0], [0.0, 0.7], "3 points but value has 2"),
        ([0.0], [0.7], "at least two points"),
        ([0.0, 2.0, 1.0], [0.0, 0.35, 0.7], "increase"),
        ([0.0, 1.0, 1.0], [0.0, 0.35, 0.7], "increase"),
    ],
)
def test_garbled_waveform(time, value, message):
    with pytest.raises(MeasureError, match=message):
        crossings(time, value, 0.35, "rise")


def test_unknown_edge():
    with pytest.raises(MeasureError, match="unknown edge"):
        crossings([0.0, 1.0], [0.0, 0.7], 0.35, "up")
    with pytest.raises(MeasureError, match="unknown edge"):
        Thresholds().ramp_share("up")
    with pytest.raises(MeasureError, match="unknown edge"):
        delay([0.0, 1.0], [0.0, 0.7], [0.7, 0.0], VDD, "rise", "down", Thresholds())


@pytest.mark.parametrize(
    "settings, message",
    [
        ({"input_rise": 0.0}, "input_rise"),
        ({"output_fall": 100.0}, "output_fall"),
        ({"input_fall": math.nan}, "input_fall"),
        ({"slew_derate": 0.0}, "slew_derate"),
        ({"slew_derate": -1.0}, "slew_derate"),
        ({"slew_lower_rise": 90.0}, "slew_lower_rise"),
        ({"slew_upper_fall": 5.0}, "slew_lower_fall"),
    ],
)
def test_bad_thresholds(settings, message):
    with pytest.raises(MeasureError, match=message):
        Thresholds(**settings)


def test_thresholds_just_inside_limits():
    thresholds = Thresholds(input_rise=0.1, output_fall=99.9, slew_lower_rise=89.9, slew_derate=0.01)

    assert thresholds.ramp_share("rise") == pytest.approx((90.0 - 89.9) / 100.0 / 0.01)


def test_bad_supply():
    time, value = ramp(100.0, 225.0, "rise")

    with pytest.raises(MeasureError, match="vdd"):
        slew(time, value, 0.0, "rise", Thresholds())
