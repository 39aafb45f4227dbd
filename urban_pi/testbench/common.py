import numpy as np

from .. import deck

START_PS = 5.0
STEPS_PER_SLEW = 25
RAMP_STEPS = 4
RETRIES = 2

# Convergence is limited by iteration counts. A shunt of 1e13 ohm from every node lets Newton converge from the
# nodesets in a few iterations; it draws 0.07 pA at 0.7 V. The node currents of FAx1 never settled to ngspice's
# default tolerance of 1 pA, so we take 100 pA. KLU ran FAx1 faster than Sparse.
OPTIONS = "itl1=500 itl4=100 rshunt=1e13 abstol=1e-10 klu"


class TestbenchError(Exception):
    pass


def options(extra=""):
    """The decks' own options, then those of a configuration, which ngspice takes over the decks' where both set
    one."""
    return f"{OPTIONS} {extra}".strip()


# MODELS

def models(card, corner, header=None):
    """The include and temperature of a kit card, or a header file that stands for both."""
    if header:
        return deck.include_line(header)
    return f"{deck.include_line(card)}\n.temp {corner.temp:g}"


# PORTS AND SIDE PINS

def ports(setup, pin_node):
    """The node of every port of the cell, in its port order; an output not in pin_node is left open."""
    nodes = []
    for port in setup.ports:
        if port.upper() == "VSS":
            nodes.append("vss")
        elif port.upper() == "VDD":
            nodes.append("vdd")
        elif port in pin_node:
            nodes.append(pin_node[port])
        elif port in setup.outputs:
            nodes.append(f"open_{port}")
        else:
            raise TestbenchError(f"port {port} of {setup.name} has no connection")
    return " ".join(nodes)


def side_sources(state, corner):
    return "\n".join(f"vside_{pin} side_{pin} 0 {corner.vdd if value else 0.0}" for pin, value in state) \
        or "* no side pins"


def pin_nodes(series):
    return {series.related: "in", series.output: "out"} | {pin: f"side_{pin}" for pin, _ in series.state}


# OUTPUT LOADS

def output_nodes(setup, series, other_prefix):
    """The node of each output: 'out' for the measured one, and prefix plus pin for every other.

    Every output carries the point's load while one is measured, as the kit's tables have it."""
    return {output: "out" if output == series.output else f"{other_prefix}{output}" for output in setup.outputs}


def nodesets(voltages, other_prefix=None):
    """.nodeset lines of an operating point, whose open outputs are renamed to the loaded outputs' nodes."""
    if other_prefix is not None:
        voltages = {(f"{other_prefix}{node[len('open_'):]}" if node.startswith("open_") else node): value
                    for node, value in voltages.items()}
    return "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())) or "* no nodes"


# INPUT RAMP

def ramp_levels(input_edge, vdd):
    return (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)


def ramp_corners(start, end, ramp_ps, time_unit):
    """The straight ramp from START_PS in RAMP_STEPS equal pieces, as PWL time and value pairs.

    A step longer than a quarter of the ramp stalled ngspice (timestep too small) on NAND2xp33, so the ramp is
    written in pieces that ngspice steps at least once each."""
    return " ".join(f"{START_PS + ramp_ps * fraction:.6g}{time_unit} {start + (end - start) * fraction:.6g}"
                    for fraction in np.linspace(0.0, 1.0, RAMP_STEPS + 1))
