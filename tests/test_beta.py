import math

import pytest

from urban_pi import beta
from urban_pi.beta import BetaError

# Far-end delays in ps on the sweep, rising by steps that all differ
UNEVEN = (20.0, 31.0, 45.0, 47.0, 60.0, 66.0, 81.0, 83.5, 97.0, 110.0, 112.0, 125.0, 141.0)


def _linear(offset, slope):
    return {value: offset + slope * value for value in beta.BETAS}


# SWEEP

def test_sweep_runs_from_0_to_3_in_quarters():
    assert beta.BETAS == (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0)


# MATCHING BETA

def test_match_off_the_grid_takes_its_own_bracket():
    # 46 ps lies between 45 ps at 0.5 and 47 ps at 0.75
    assert beta.match(beta.BETAS, UNEVEN, 46.0) == pytest.approx(0.5 + (46.0 - 45.0) / (47.0 - 45.0) * 0.25)


def test_match_in_the_last_interval():
    # 130 ps lies between 125 ps at 2.75 and 141 ps at 3
    assert beta.match(beta.BETAS, UNEVEN, 130.0) == pytest.approx(2.75 + (130.0 - 125.0) / (141.0 - 125.0) * 0.25)


def test_match_on_the_ends_of_the_sweep():
    assert beta.match(beta.BETAS, UNEVEN, 20.0) == 0.0
    assert beta.match(beta.BETAS, UNEVEN, 141.0) == 3.0
    assert beta.match(beta.BETAS, UNEVEN, 83.5) == 1.75


@pytest.mark.parametrize("target, side", [(19.99, "below"), (141.01, "above")])
def test_match_outside_the_sweep_is_refused(target, side):
    with pytest.raises(BetaError, match=f"{target:g} ps lies {side} the sweep's 20 to 141 ps"):
        beta.match(beta.BETAS, UNEVEN, target)


@pytest.mark.parametrize("delays", [
    UNEVEN[:5] + (UNEVEN[4],) + UNEVEN[6:],
    UNEVEN[:5] + (UNEVEN[3],) + UNEVEN[6:],
    tuple(reversed(UNEVEN)),
])
def test_match_refuses_delays_that_do_not_rise_with_beta(delays):
    with pytest.raises(BetaError, match="do not rise strictly with beta"):
        beta.match(beta.BETAS, delays, 50.0)


@pytest.mark.parametrize("betas, delays, message", [
    (beta.BETAS, UNEVEN[:-1], "13 betas and 12 delays"),
    ((0.0,), (20.0,), "at least two"),
    (beta.BETAS, UNEVEN[:3] + (math.nan,) + UNEVEN[4:], "not a finite number"),
    ((0.0, 0.5, 0.25), (1.0, 2.0, 3.0), "betas do not rise strictly"),
])
def test_match_refuses_a_garbled_sweep(betas, delays, message):
    with pytest.raises(BetaError, match=message):
        beta.match(betas, delays, 2.0)


def test_delay_at_interpolates_on_the_sweep():
    assert beta.delay_at(beta.BETAS, UNEVEN, 2.8) == pytest.approx(125.0 + 0.05 / 0.25 * (141.0 - 125.0))
    assert beta.delay_at(beta.BETAS, UNEVEN, 0.5) == 45.0
    with pytest.raises(BetaError, match="beta 3.1 lies outside the sweep's 0 to 3"):
        beta.delay_at(beta.BETAS, UNEVEN, 3.1)


# FIT

def test_fit_recovers_the_beta_of_nets_linear_in_beta():
    slopes = {"short": (30.0, 4.0), "medium": (55.0, 17.0), "long": (90.0, 61.0)}
    pairs = [(_linear(offset, slope), offset + slope * 1.7) for offset, slope in slopes.values()]
    assert beta.fit(pairs) == pytest.approx(1.7, abs=1e-12)


def test_fit_takes_the_least_squares_beta_of_two_nets_that_disagree():
    # One net matches at 1 and the other at 2.5. The squared error (10 b - 10)^2 + (20 b - 50)^2 is least where
    # 10 (10 b - 10) + 20 (20 b - 50) = 0, at b = 1100 / 500.
    first = (_linear(10.0, 10.0), 20.0)
    second = (_linear(10.0, 20.0), 60.0)
    assert beta.fit([first, second]) == pytest.approx(2.2, abs=1e-12)
    assert beta.fit([second, first]) == pytest.approx(2.2, abs=1e-12)


def test_fit_of_curved_sweeps_ends_on_the_least_squares_beta():
    # Both sweeps are linear from 2.75 to 3, 125 to 141 ps and 40 to 48 ps, where the squared error
    # (125 + 64 u - 133)^2 + (40 + 32 u - 46)^2 with u = b - 2.75 is least at u = (64 * 8 + 32 * 6) / (64^2 + 32^2).
    second = dict(zip(beta.BETAS, (4.0, 7.0, 11.0, 12.0, 16.0, 19.0, 23.0, 25.0, 28.0, 31.0, 35.0, 40.0, 48.0)))
    pairs = [(dict(zip(beta.BETAS, UNEVEN)), 133.0), (second, 46.0)]
    u = (64.0 * 8.0 + 32.0 * 6.0) / (64.0 ** 2 + 32.0 ** 2)
    assert beta.fit(pairs) == pytest.approx(2.75 + u, abs=1e-12)


def test_fit_stays_on_the_sweep():
    # Targets past the sweep's end pull the least-squares beta to 3, never beyond it
    assert beta.fit([(_linear(10.0, 10.0), 50.0), (_linear(10.0, 20.0), 80.0)]) == 3.0


def test_fit_without_nets_is_refused():
    with pytest.raises(BetaError, match="no net to fit"):
        beta.fit([])


def test_fit_refuses_a_sweep_that_does_not_rise():
    flat = dict(zip(beta.BETAS, UNEVEN[:5] + (UNEVEN[4],) + UNEVEN[6:]))
    with pytest.raises(BetaError, match="do not rise strictly with beta"):
        beta.fit([(_linear(10.0, 10.0), 20.0), (flat, 50.0)])


# HALVES

NAMES = ["BUFx4.A.Y.none.rise.thin.1000", "AOI22xp5.A1.Y.A2=1_B1=0_B2=0.rise.thick.100",
         "NAND2xp33.A.Y.B=1.fall.thin.100", "FAx1.A.CON.B=0_CI=1.rise.thin.250", "XOR2xp5.A.Y.B=0.rise.thick.100"]


def test_halves_alternate_the_nets_in_name_order():
    first, second = beta.halves(NAMES)
    assert first == ("AOI22xp5.A1.Y.A2=1_B1=0_B2=0.rise.thick.100", "FAx1.A.CON.B=0_CI=1.rise.thin.250",
                     "XOR2xp5.A.Y.B=0.rise.thick.100")
    assert second == ("BUFx4.A.Y.none.rise.thin.1000", "NAND2xp33.A.Y.B=1.fall.thin.100")


def test_halves_do_not_depend_on_the_order_given():
    assert beta.halves(NAMES) == beta.halves(list(reversed(NAMES)))


@pytest.mark.parametrize("names", [[], ["BUFx4.A.Y.none.rise.thin.1000"]])
def test_halves_refuse_an_empty_half(names):
    with pytest.raises(BetaError, match="leaves a half empty"):
        beta.halves(names)


def test_halves_refuse_a_net_given_twice():
    with pytest.raises(BetaError, match="given twice"):
        beta.halves(NAMES + [NAMES[2]])
