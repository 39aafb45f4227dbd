"""Pi model of an RC tree after P. R. O'Brien and T. L. Savarino, "Modeling the driving-point characteristic of
resistive interconnect for accurate delay estimation", Proc. ICCAD 1989, pp. 512-515.

We keep the paper's names in reports (C1 near the driver, C2 at the far end). OpenSTA names them the other way
round."""
import dataclasses
import math

from .wire import Chain

# Resistance in kohm times capacitance in fF gives picoseconds.
OHM_PER_KOHM = 1000.0


class ReduceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class RCTree:
    """Node 0 is the driving point. Node i > 0 hangs from parents[i] through resistances_ohm[i]."""
    parents: tuple
    resistances_ohm: tuple
    capacitances_ff: tuple
    sinks: dict

    def __post_init__(self):
        nodes = len(self.parents)
        if nodes < 2:
            raise ReduceError(f"an RC tree needs a resistor, and this one has {nodes} node")
        if len(self.resistances_ohm) != nodes or len(self.capacitances_ff) != nodes:
            raise ReduceError(f"an RC tree of {nodes} nodes has {len(self.resistances_ohm)} resistances and "
                              f"{len(self.capacitances_ff)} capacitances")
        if self.parents[0] != -1:
            raise ReduceError("node 0 is the driving point and has no parent")
        for node in range(1, nodes):
            if not 0 <= self.parents[node] < node:
                raise ReduceError(f"node {node} hangs from node {self.parents[node]}, which does not come before it")
            resistance = self.resistances_ohm[node]
            if not math.isfinite(resistance) or resistance <= 0.0:
                raise ReduceError(f"the resistor into node {node} is {resistance} ohm; it must be positive")
        for node, capacitance in enumerate(self.capacitances_ff):
            if not math.isfinite(capacitance) or capacitance < 0.0:
                raise ReduceError(f"node {node} has {capacitance} fF; a capacitance must not be negative")
        if math.fsum(self.capacitances_ff) <= 0.0:
            raise ReduceError("an RC tree with no capacitance draws no current")
        for name, node in self.sinks.items():
            if not 0 <= node < nodes:
                raise ReduceError(f"sink {name} is node {node}, outside the tree's {nodes} nodes")


@dataclasses.dataclass(frozen=True)
class PiModel:
    c_near: float
    resistance: float
    c_far: float


def tree_of(chain: Chain, sink_ff=0.0, sink="far"):
    """The segment chain as a tree, with the receiver pin's capacitance at the far end."""
    if chain.segments < 1:
        raise ReduceError(f"a chain of {chain.segments} segments has no resistor")
    nodes = chain.segments + 1
    capacitances = list(chain.capacitances_ff)
    capacitances[-1] += sink_ff
    return RCTree(tuple(range(-1, nodes - 1)), (0.0, *chain.resistances_ohm), tuple(capacitances),
                  {sink: nodes - 1})


# MOMENTS

def voltage_moments(tree, count):
    """Moments 0 to count - 1 of every node's voltage for a unit voltage at the driving point, in ps^k."""
    nodes = len(tree.parents)
    moments = [[1.0] * nodes]
    for _ in range(1, count):
        previous = moments[-1]

        # Current moment into each subtree, accumulated from the leaves, since every child comes after its parent.
        current = [tree.capacitances_ff[node] * previous[node] for node in range(nodes)]
        for node in range(nodes - 1, 0, -1):
            current[tree.parents[node]] += current[node]
        voltage = [0.0] * nodes
        for node in range(1, nodes):
            voltage[node] = voltage[tree.parents[node]] - tree.resistances_ohm[node] / OHM_PER_KOHM * current[node]
        moments.append(voltage)
    return moments


def admittance_moments(tree):
    """y1 (fF), y2 (fF ps) and y3 (fF ps^2) of Y(s) = y1 s + y2 s^2 + y3 s^3."""
    moments = voltage_moments(tree, 3)
    return tuple(math.fsum(c * v for c, v in zip(tree.capacitances_ff, moments[order])) for order in range(3))


def pi_model(tree):
    y1, y2, y3 = admittance_moments(tree)
    if y2 >= 0.0 or y3 <= 0.0:
        raise ReduceError(f"admittance moments y2 = {y2:g}, y3 = {y3:g} give no pi model")
    c_far = y2 * y2 / y3
    c_near = y1 - c_far
    resistance = -y3 * y3 / y2 ** 3 * OHM_PER_KOHM
    return PiModel(c_near, resistance, c_far)


def elmore(tree):
    """Elmore delay in ps from the driving point to each sink."""
    first = voltage_moments(tree, 2)[1]
    return {name: -first[node] for name, node in tree.sinks.items()}


def transfer_moments(tree):
    """The first two moments (ps, ps^2) of the voltage transfer to each sink, H(s) = 1 + m1 s + m2 s^2."""
    moments = voltage_moments(tree, 3)
    return {name: (moments[1][node], moments[2][node]) for name, node in tree.sinks.items()}
