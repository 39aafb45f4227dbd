import dataclasses
import math

SEGMENT_UM = 25.0
BETA_RANGE = (0.0, 3.0)

# Table I of the dual-rail routing paper prints the thin-wire ground capacitance illegibly, so we scale the thick
# wire's by width (0.1 um against 0.14 um).
THICK_GROUND_FF = 0.8552525
THIN_GROUND_FF = THICK_GROUND_FF * 0.1 / 0.14


class WireError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Wire:
    name: str
    resistance_ohm: float
    ground_ff: float
    coupling_ff: float

    @property
    def segment_capacitance_ff(self):
        # Both outer neighbours are quiet and grounded, so each coupling counts once to ground.
        return self.ground_ff + 2.0 * self.coupling_ff

    def coupled_capacitance_ff(self, beta):
        """Ground capacitance of a segment whose couplings to both neighbours count beta times."""
        return self.ground_ff + beta * 2.0 * self.coupling_ff


# PER 25 UM SEGMENT

WIRES = {
    "thin": Wire("thin", 27.499, THIN_GROUND_FF, 1.7081),
    "thick": Wire("thick", 11.224, THICK_GROUND_FF, 1.834275),
    "dual_rail": Wire("dual_rail", 27.499 / 2.0, 2.0 * THIN_GROUND_FF, 1.7081),
}


def wire(name):
    if name not in WIRES:
        raise WireError(f"unknown wire '{name}'; the wires are {', '.join(WIRES)}")
    return WIRES[name]


@dataclasses.dataclass(frozen=True)
class Chain:
    """A wire as equal pi segments: node 0 is the near end, the last node the far end."""
    wire: Wire
    length_um: float
    resistances_ohm: tuple
    capacitances_ff: tuple

    @property
    def segments(self):
        return len(self.resistances_ohm)

    @property
    def total_resistance_ohm(self):
        return math.fsum(self.resistances_ohm)

    @property
    def total_capacitance_ff(self):
        return math.fsum(self.capacitances_ff)

    @property
    def coupling_ff(self):
        """Coupling to one outer neighbour at each node, split at the segment ends as the chain's capacitance is."""
        half = self.wire.coupling_ff / 2.0
        return (half,) + (2.0 * half,) * (self.segments - 1) + (half,)


def chain(name, length_um, beta=1.0):
    """The wire as segments whose couplings count beta times to ground; beta 1 stands for grounded neighbours."""
    kind = wire(name)
    if isinstance(length_um, bool) or not isinstance(length_um, (int, float)):
        raise WireError(f"a {name} wire's length {length_um!r} is not a number of um")
    if not math.isfinite(length_um) or length_um <= 0.0:
        raise WireError(f"a {name} wire of {length_um} um has no segment; the length must be positive")
    segments = length_um / SEGMENT_UM
    if abs(segments - round(segments)) > 1e-9:
        raise WireError(f"a {name} wire of {length_um} um is not a whole number of {SEGMENT_UM:g} um segments")
    segments = int(round(segments))
    if isinstance(beta, bool) or not isinstance(beta, (int, float)):
        raise WireError(f"a coupling factor beta of {beta!r} is not a number")
    if not BETA_RANGE[0] <= beta <= BETA_RANGE[1]:
        raise WireError(f"a coupling factor beta of {beta} lies outside {BETA_RANGE[0]:g} to {BETA_RANGE[1]:g}")

    # Each segment puts half its capacitance at either end.
    half = kind.coupled_capacitance_ff(beta) / 2.0
    capacitances = [half] + [2.0 * half] * (segments - 1) + [half]
    return Chain(kind, float(length_um), (kind.resistance_ohm,) * segments, tuple(capacitances))
