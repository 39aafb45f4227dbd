import math

import pytest

from urban_pi import wire
from urban_pi.wire import WireError


# PER 25 UM SEGMENT

def test_thin_wire_segment():
    thin = wire.wire("thin")
    assert thin.resistance_ohm == pytest.approx(27.499)
    # scaled by width from the thick wire
    assert thin.ground_ff == pytest.approx(0.8552525 * 0.1 / 0.14)
    assert thin.ground_ff == pytest.approx(0.610895, abs=1e-6)
    assert thin.coupling_ff == pytest.approx(1.7081)


def test_thick_wire_segment():
    thick = wire.wire("thick")
    assert thick.resistance_ohm == pytest.approx(11.224)
    assert thick.ground_ff == pytest.approx(0.8552525)
    assert thick.coupling_ff == pytest.approx(1.834275)


def test_dual_rail_segment():
    dual_rail = wire.wire("dual_rail")
    # two thin rails in parallel
    assert dual_rail.resistance_ohm == pytest.approx(27.499 / 2.0)
    assert dual_rail.resistance_ohm == pytest.approx(13.7495)
    # ground capacitance of both rails
    assert dual_rail.ground_ff == pytest.approx(2.0 * 0.610895, abs=1e-6)
    assert dual_rail.ground_ff == pytest.approx(1.22179, abs=1e-6)
    # each rail keeps its own outer neighbour
    assert dual_rail.coupling_ff == pytest.approx(1.7081)


# PER 100 UM WITH QUIET NEIGHBOURS

@pytest.mark.parametrize(
    "name, ground, coupling, rounded",
    [
        ("thin", 0.610895, 1.7081, 16.11),
        ("thick", 0.8552525, 1.834275, 18.10),
        ("dual_rail", 1.22179, 1.7081, 18.55),
    ],
)
def test_total_per_100_um(name, ground, coupling, rounded):
    expected = 4 * (ground + 2 * coupling)

    total = wire.chain(name, 100.0).total_capacitance_ff

    assert total == pytest.approx(expected, abs=1e-5)
    assert total == pytest.approx(rounded, abs=0.005)


# CHAIN SHAPE

@pytest.mark.parametrize("name", ["thin", "thick", "dual_rail"])
def test_chain_of_100_um(name):
    kind = wire.wire(name)
    segment = kind.ground_ff + 2 * kind.coupling_ff

    chain = wire.chain(name, 100.0)

    assert chain.segments == 4
    assert chain.resistances_ohm == (kind.resistance_ohm,) * 4
    assert len(chain.capacitances_ff) == 5
    assert chain.capacitances_ff[0] == pytest.approx(segment / 2)
    assert chain.capacitances_ff[-1] == pytest.approx(segment / 2)
    assert chain.capacitances_ff[1:4] == pytest.approx([segment] * 3)
    assert chain.total_resistance_ohm == pytest.approx(4 * kind.resistance_ohm)
    assert chain.total_capacitance_ff == pytest.approx(4 * segment)


def test_one_segment_is_the_shortest_chain():
    segment = 0.610895 + 2 * 1.7081

    chain = wire.chain("thin", 25.0)

    assert chain.resistances_ohm == pytest.approx((27.499,))
    assert chain.capacitances_ff == pytest.approx((segment / 2, segment / 2), abs=1e-6)


def test_long_chain_totals():
    chain = wire.chain("thick", 1000.0)

    assert chain.segments == 40
    assert chain.length_um == 1000.0
    assert chain.total_resistance_ohm == pytest.approx(40 * 11.224)
    assert chain.total_capacitance_ff == pytest.approx(40 * (0.8552525 + 2 * 1.834275))


# BAD WIRES

@pytest.mark.parametrize("length", [0.0, -25.0, math.nan, math.inf])
def test_length_without_segments(length):
    with pytest.raises(WireError, match="has no segment; the length must be positive"):
        wire.chain("thin", length)


@pytest.mark.parametrize("length", [30.0, 12.5, 100.001])
def test_length_off_the_segment_grid(length):
    with pytest.raises(WireError, match="is not a whole number of 25 um segments"):
        wire.chain("thin", length)


def test_unknown_wire():
    with pytest.raises(WireError, match="unknown wire 'nokit_wire'"):
        wire.wire("nokit_wire")
    with pytest.raises(WireError, match="unknown wire 'nokit_wire'"):
        wire.chain("nokit_wire", 100.0)


# COUPLING FACTOR

@pytest.mark.parametrize("name", ["thin", "thick", "dual_rail"])
@pytest.mark.parametrize("length", [25.0, 250.0, 1000.0])
def test_beta_of_1_is_the_chain_with_quiet_neighbours(name, length):
    today = wire.chain(name, length)
    coupled = wire.chain(name, length, beta=1.0)

    assert coupled.resistances_ohm == today.resistances_ohm
    assert coupled.capacitances_ff == today.capacitances_ff
    assert coupled == today


@pytest.mark.parametrize("beta", [0.0, 0.25, 2.0, 3.0])
def test_beta_sets_the_share_of_both_couplings(beta):
    kind = wire.wire("thin")
    segment = kind.ground_ff + beta * 2 * kind.coupling_ff

    chain = wire.chain("thin", 75.0, beta)

    assert chain.resistances_ohm == (kind.resistance_ohm,) * 3
    assert chain.capacitances_ff == pytest.approx((segment / 2, segment, segment, segment / 2), rel=1e-15)


def test_beta_of_0_leaves_the_ground_capacitance():
    assert wire.chain("thick", 100.0, 0.0).total_capacitance_ff == pytest.approx(4 * 0.8552525)


def test_coupling_at_each_node_splits_as_the_chain():
    chain = wire.chain("thin", 75.0)
    assert chain.coupling_ff == pytest.approx((1.7081 / 2, 1.7081, 1.7081, 1.7081 / 2), rel=1e-15)
    assert len(chain.coupling_ff) == len(chain.capacitances_ff)


@pytest.mark.parametrize("beta", [-1e-9, 3.0 + 1e-9, -1.0, 4.0, math.nan, math.inf])
def test_beta_outside_0_to_3_is_refused(beta):
    with pytest.raises(WireError, match="coupling factor beta of .* lies outside 0 to 3"):
        wire.chain("thin", 100.0, beta)


@pytest.mark.parametrize("beta", ["1", None, True])
def test_beta_that_is_not_a_number_is_refused(beta):
    with pytest.raises(WireError, match="is not a number"):
        wire.chain("thin", 100.0, beta)
