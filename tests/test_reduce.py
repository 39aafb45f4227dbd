import math

import pytest

from urban_pi import reduce, wire
from urban_pi.reduce import RCTree, ReduceError
from urban_pi.wire import Chain


# UNIFORM LINE AGAINST THE CLOSED FORM

SEGMENT_COUNTS = [4, 10, 40, 160]

# Relative error times n^2 measured on thin wire is 2.50 near, 0.50 far and at most 0.766 for the resistance.
ERROR_TIMES_SQUARED = {"c_near": 2.6, "c_far": 0.52, "resistance": 0.78}


def _uniform_line_errors(segments):
    chain = wire.chain("thin", 25.0 * segments)
    resistance = chain.total_resistance_ohm
    capacitance = chain.total_capacitance_ff

    pi = reduce.pi_model(reduce.tree_of(chain))

    # O'Brien and Savarino for an open far end
    return {
        "c_near": abs(pi.c_near / (capacitance / 6) - 1),
        "c_far": abs(pi.c_far / (5 * capacitance / 6) - 1),
        "resistance": abs(pi.resistance / (12 * resistance / 25) - 1),
    }


def test_uniform_line_admittance_moments():
    chain = wire.chain("thin", 1000.0)
    resistance = chain.total_resistance_ohm / 1000.0
    capacitance = chain.total_capacitance_ff

    y1, y2, y3 = reduce.admittance_moments(reduce.tree_of(chain))

    assert y1 == pytest.approx(capacitance)
    # The chain's y2 is a trapezoid sum of the quadratic Elmore profile, which falls short by 1 / (4 n^2).
    assert y2 == pytest.approx(-resistance * capacitance ** 2 / 3 * (1 - 1 / (4 * 40 ** 2)))
    assert y3 == pytest.approx(2 * resistance ** 2 * capacitance ** 3 / 15, rel=1e-6)


@pytest.mark.parametrize("segments", SEGMENT_COUNTS)
def test_uniform_line_pi_model(segments):
    errors = _uniform_line_errors(segments)

    for name, error in errors.items():
        assert error < ERROR_TIMES_SQUARED[name] / segments ** 2, name


def test_uniform_line_error_falls_with_segment_count():
    errors = [_uniform_line_errors(segments) for segments in SEGMENT_COUNTS]

    for coarse, fine in zip(errors, errors[1:]):
        for name in ERROR_TIMES_SQUARED:
            assert fine[name] < coarse[name], name


# ELMORE DELAY

def test_elmore_on_three_segments_with_receiver():
    chain = Chain(wire.wire("thin"), 75.0, (100.0, 200.0, 300.0), (0.5, 1.0, 3.0, 4.0))

    delays = reduce.elmore(reduce.tree_of(chain, sink_ff=2.0))

    # ohm x fF / 1000 = ps, receiver pin at the far node
    expected = (100.0 * (1.0 + 3.0 + 4.0 + 2.0) + 200.0 * (3.0 + 4.0 + 2.0) + 300.0 * (4.0 + 2.0)) / 1000.0
    assert expected == pytest.approx(4.6)
    assert delays == {"far": pytest.approx(expected)}


def test_elmore_on_branching_tree():
    tree = RCTree((-1, 0, 1, 1), (0.0, 100.0, 400.0, 250.0), (1.0, 2.0, 3.0, 5.0), {"left": 2, "right": 3})

    delays = reduce.elmore(tree)

    # the shared resistor sees both branches, each branch resistor only its own node
    assert delays["left"] == pytest.approx(0.1 * (2.0 + 3.0 + 5.0) + 0.4 * 3.0)
    assert delays["right"] == pytest.approx(0.1 * (2.0 + 3.0 + 5.0) + 0.25 * 5.0)
    assert delays["left"] == pytest.approx(2.2)
    assert delays["right"] == pytest.approx(2.25)


# TWO-NODE CHAIN BY HAND

R1, R2 = 0.2, 0.5
C0, C1, C2 = 3.0, 2.0, 5.0
T1 = R1 * (C1 + C2)
T2 = T1 + R2 * C2


@pytest.fixture
def two_nodes():
    return RCTree((-1, 0, 1), (0.0, 1000.0 * R1, 1000.0 * R2), (C0, C1, C2), {"middle": 1, "far": 2})


def test_transfer_moments(two_nodes):
    moments = reduce.transfer_moments(two_nodes)

    # H(s) = 1 + m1 s + m2 s^2, m1 = -Elmore
    assert moments["middle"] == pytest.approx((-T1, R1 * (C1 * T1 + C2 * T2)))
    assert moments["far"] == pytest.approx((-T2, R1 * (C1 * T1 + C2 * T2) + R2 * C2 * T2))
    assert moments["far"] == pytest.approx((-3.9, 14.21))
    assert reduce.elmore(two_nodes)["far"] == pytest.approx(-moments["far"][0])


def test_admittance_moments(two_nodes):
    m2_middle = R1 * (C1 * T1 + C2 * T2)
    m2_far = m2_middle + R2 * C2 * T2

    y1, y2, y3 = reduce.admittance_moments(two_nodes)

    # the driving-point capacitor counts in y1 alone
    assert y1 == pytest.approx(C0 + C1 + C2)
    assert y2 == pytest.approx(-(C1 * T1 + C2 * T2))
    assert y3 == pytest.approx(C1 * m2_middle + C2 * m2_far)
    assert (y1, y2, y3) == pytest.approx((10.0, -22.3, 79.97))


# NEAR AND FAR CAPACITORS

def test_pi_model_keeps_near_and_far():
    chain = wire.chain("thin", 1000.0)
    tree = reduce.tree_of(chain, sink_ff=1.17)

    pi = reduce.pi_model(tree)

    assert chain.segments == 40
    assert pi.c_near == pytest.approx(27.1, abs=0.05)
    assert pi.c_far == pytest.approx(135.2, abs=0.05)
    assert pi.resistance == pytest.approx(532.0, abs=0.5)
    assert pi.c_near < pi.c_far
    assert pi.c_near + pi.c_far == pytest.approx(chain.total_capacitance_ff + 1.17)


# BAD TREES

@pytest.mark.parametrize("resistance", [-5.0, 0.0, math.nan, math.inf])
def test_resistance_must_be_positive(resistance):
    with pytest.raises(ReduceError, match="resistor into node 2 .* must be positive"):
        RCTree((-1, 0, 1), (0.0, 100.0, resistance), (1.0, 1.0, 1.0), {"far": 2})


@pytest.mark.parametrize("capacitance", [-0.1, math.nan])
def test_capacitance_must_not_be_negative(capacitance):
    with pytest.raises(ReduceError, match="node 1 has .* fF; a capacitance must not be negative"):
        RCTree((-1, 0, 1), (0.0, 100.0, 100.0), (1.0, capacitance, 1.0), {"far": 2})


def test_zero_capacitance_at_a_node_is_allowed():
    tree = RCTree((-1, 0, 1), (0.0, 100.0, 100.0), (1.0, 0.0, 1.0), {"far": 2})
    assert reduce.elmore(tree)["far"] == pytest.approx(0.2 * 1.0)


def test_tree_needs_a_resistor():
    with pytest.raises(ReduceError, match="needs a resistor, and this one has 1 node"):
        RCTree((-1,), (0.0,), (1.0,), {"far": 0})


def test_chain_without_segments():
    chain = Chain(wire.wire("thin"), 0.0, (), (1.0,))
    with pytest.raises(ReduceError, match="chain of 0 segments has no resistor"):
        reduce.tree_of(chain)


def test_parent_after_child():
    with pytest.raises(ReduceError, match="node 1 hangs from node 2, which does not come before it"):
        RCTree((-1, 2, 0), (0.0, 100.0, 100.0), (1.0, 1.0, 1.0), {"far": 1})


def test_driving_point_has_no_parent():
    with pytest.raises(ReduceError, match="node 0 is the driving point"):
        RCTree((0, 0, 1), (0.0, 100.0, 100.0), (1.0, 1.0, 1.0), {"far": 2})


@pytest.mark.parametrize("node", [3, -1])
def test_sink_outside_tree(node):
    with pytest.raises(ReduceError, match=f"sink far is node {node}, outside the tree's 3 nodes"):
        RCTree((-1, 0, 1), (0.0, 100.0, 100.0), (1.0, 1.0, 1.0), {"far": node})


@pytest.mark.parametrize(
    "resistances, capacitances, counts",
    [
        ((0.0, 100.0), (1.0, 1.0, 1.0), "2 resistances and 3 capacitances"),
        ((0.0, 100.0, 100.0), (1.0, 1.0), "3 resistances and 2 capacitances"),
    ],
)
def test_list_lengths_must_match(resistances, capacitances, counts):
    with pytest.raises(ReduceError, match=f"3 nodes has {counts}"):
        RCTree((-1, 0, 1), resistances, capacitances, {"far": 2})


def test_tree_without_capacitance():
    with pytest.raises(ReduceError, match="no capacitance"):
        RCTree((-1, 0, 1), (0.0, 100.0, 100.0), (0.0, 0.0, 0.0), {"far": 2})


def test_capacitance_at_driving_point_alone_has_no_pi_model():
    tree = RCTree((-1, 0, 1), (0.0, 100.0, 100.0), (1.0, 0.0, 0.0), {"far": 2})
    with pytest.raises(ReduceError, match="give no pi model"):
        reduce.pi_model(tree)
