import hashlib
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, optimize

from urban_pi import drift, kit, liberty, reduce, wire

ROOT = Path(__file__).parent.parent
SAMPLE_LIBRARY = ROOT / "tests" / "cases" / "tables" / "urban_pi_R_tt.lib"
FAULT = ROOT / "tests" / "faults" / "ceff_first_iteration.patch"
CASES = ROOT / "tests" / "cases" / "drift"
NET = "BUFx4.A.Y.none.rise.thin.1000"
INPUT_SLEW_PS = 20.0
BOUND_PCT = 5.0
FLOOR_PS = 2.0

# The calculator's stopping rule and its limit
TOLERANCE = 1e-4
ITERATIONS = 50


# THE NET BY HAND

def _thresholds():
    """The delay level and the early and late slew levels of a rising output, and the slew derate."""
    found = kit.Kit().thresholds("R", "tt")
    return (found.output_rise / 100.0, found.slew_lower_rise / 100.0, found.slew_upper_rise / 100.0,
            found.slew_derate)


def _row(table):
    """The table's row at the input slew, one of its index points, so that a lookup is linear in load."""
    (row,) = np.flatnonzero(np.asarray(table.index_1) == INPUT_SLEW_PS)

    def lookup(load):
        assert table.index_2[0] <= load <= table.index_2[-1], load
        return float(np.interp(load, table.index_2, table.values[row]))
    return lookup


def _lumped(time, duration, tau):
    """A ramp from 0 to 1 over duration, starting at time 0, behind tau = R C."""
    if time <= 0.0:
        return 0.0
    if duration == 0.0:
        return -math.expm1(-time / tau)
    if time <= duration:
        return (time + tau * math.expm1(-time / tau)) / duration
    return 1.0 - tau / duration * math.expm1(duration / tau) * math.exp(-time / tau)


def _lumped_crossing(level, duration, tau):
    return optimize.brentq(lambda time: _lumped(time, duration, tau) - level, 0.0, duration + 60.0 * tau,
                           xtol=1e-12)


class Hand:
    """The net's driver worked from the table row and the pi values alone: a ramp behind ln 2 times the delay
    slope, fitted to the table's delay and slew at a lumped load, drives the pi, integrated step by step."""

    def __init__(self, pi):
        library = liberty.read_library(SAMPLE_LIBRARY)
        buffer = library.get_groups("cell", "BUFx4_ASAP7_75t_R")[0]
        self.delay = _row(liberty.state_table(buffer, "Y", "A", (), "cell_rise"))
        self.slew = _row(liberty.state_table(buffer, "Y", "A", (), "rise_transition"))
        self.middle, self.early, self.late, self.derate = _thresholds()
        self.c_near, self.resistance, self.c_far = pi.c_near, pi.resistance / 1000.0, pi.c_far
        self.total = pi.c_near + pi.c_far

    def source(self, load):
        """Start, duration and resistance (kohm) of the ramp that meets the table at a lumped load."""
        span = self.slew(load) * self.derate
        step = math.log((1.0 - self.early) / (1.0 - self.late))
        slope = math.log(2.0) * (self.delay(self.total + 1.0) - self.delay(self.total))
        resistance = min(slope, span / (load * step))
        tau = resistance * load
        if tau * step >= span:
            duration = 0.0
        else:
            def slew_left(duration):
                return (_lumped_crossing(self.late, duration, tau) - _lumped_crossing(self.early, duration, tau)
                        - span)
            duration = optimize.brentq(slew_left, 1e-9, span / (self.late - self.early), xtol=1e-12)
        return self.delay(load) - _lumped_crossing(self.middle, duration, tau), duration, resistance

    def on_pi(self, load):
        """Time at which the source fitted at load brings the pi's near node to the delay level, and the far
        node's voltage then."""
        start, duration, resistance = self.source(load)

        def rates(time, state):
            drive = min(max((time - start) / duration, 0.0), 1.0) if duration > 0.0 else float(time >= start)
            wire_current = (state[0] - state[1]) / self.resistance
            return [((drive - state[0]) / resistance - wire_current) / self.c_near, wire_current / self.c_far]

        def reached(time, state):
            return state[0] - self.middle
        reached.terminal = True
        reached.direction = 1

        # The ramp and the rest as two pieces, so that no step straddles the ramp's end
        state = [0.0, 0.0]
        end = start + duration + 100.0 * (resistance * self.total + self.resistance * self.c_far)
        pieces = [(start, start + duration)] if duration > 0.0 else []
        for begin, end in [*pieces, (start + duration, end)]:
            solved = integrate.solve_ivp(rates, (begin, end), state, method="Radau", rtol=1e-11, atol=1e-14,
                                         events=reached)
            if solved.t_events[0].size:
                return solved.t_events[0][0], solved.y_events[0][0][1]
            state = solved.y[:, -1]
        raise AssertionError(f"the near node does not reach {self.middle} with the source fitted at {load} fF")

    def matched(self, load):
        """Ceff1's next iterate: the capacitance that takes the pi's charge up to the delay level."""
        _, far = self.on_pi(load)
        return self.c_near + self.c_far * far / self.middle

    def converged(self):
        ceff1 = self.total
        for iteration in range(1, ITERATIONS + 1):
            new = self.matched(ceff1)
            if abs(new - ceff1) < TOLERANCE * ceff1:
                return new, iteration
            ceff1 = new
        raise AssertionError(f"Ceff1 did not settle in {ITERATIONS} iterations")

    def driver_delay(self, ceff1):
        return self.on_pi(ceff1)[0]


def _pi(receiver_ff):
    return reduce.pi_model(reduce.tree_of(wire.chain("thin", 1000.0), receiver_ff))


def _reference_row():
    """The net in the committed reference set, a run of its configuration at the kit's tt corner, with ngspice of
    the distributed net and our calculator's figures on our tt Liberty."""
    (path,) = sorted(CASES.glob("reference-*.json"))
    document = drift.load_set(path)
    corner = kit.corner("tt")
    assert (document["corner"], document["temp"], document["configuration"]["vdd"]) == ("tt", corner.temp,
                                                                                         corner.vdd)
    assert document["inputs"]["liberty"] == hashlib.sha256(SAMPLE_LIBRARY.read_bytes()).hexdigest()
    (row,) = [row for row in document["nets"] if row["net"] == NET]
    return row


def _error_pct(model, reference):
    return 100.0 * (model - reference) / reference


@pytest.fixture(scope="module")
def worked():
    """The first iterate and the converged Ceff1 by hand, with the driver delay each gives."""
    receiver_ff = liberty.pin_capacitance(liberty.read_library(SAMPLE_LIBRARY), "INVx2_ASAP7_75t_R", "A")["rise"]
    hand = Hand(_pi(receiver_ff))
    first = hand.matched(hand.total)
    converged, iterations = hand.converged()
    return {"receiver_ff": receiver_ff, "first": first, "first_delay": hand.driver_delay(first),
            "converged": converged, "iterations": iterations, "converged_delay": hand.driver_delay(converged),
            "total": hand.total}


def test_the_converged_ceff1_by_hand_is_the_calculators(worked):
    figures = _reference_row()["ceff"]
    assert worked["converged"] == pytest.approx(figures["ceff1_ff"], rel=1e-5)
    assert worked["iterations"] == figures["iterations1"]
    assert worked["converged_delay"] == pytest.approx(figures["driver_delay_ps"], rel=1e-5)


def test_the_first_iterate_misses_the_bound_and_the_converged_ceff1_meets_it(worked):
    ngspice_ps = _reference_row()["driver_delay_ps"]

    # The first iterate lies between the converged Ceff1 and the total, since the pi's far charge lags
    assert worked["converged"] < worked["first"] < worked["total"]
    first = _error_pct(worked["first_delay"], ngspice_ps)
    converged = _error_pct(worked["converged_delay"], ngspice_ps)
    assert abs(worked["first_delay"] - ngspice_ps) > FLOOR_PS
    assert first > BOUND_PCT
    assert abs(converged) < BOUND_PCT

    # The design review of the Ceff change read +5.19 % for the fault on this net at tt (finding V4)
    assert round(first, 2) == 5.19


PATCHED = """
import json
import urban_pi
from urban_pi import kit, liberty, netbench, wire
library = liberty.read_library({library!r})
buffer = library.get_groups("cell", "BUFx4_ASAP7_75t_R")[0]
result = netbench.calculate(buffer, "Y", "A", (), "rise", {slew!r}, wire.chain("thin", 1000.0), {receiver!r},
                            kit.Kit().thresholds("R", "tt"))
print(json.dumps({{"module": urban_pi.__file__, "iterations1": result.iterations1, "ceff1_ff": result.ceff1_ff,
                  "driver_delay_ps": result.driver_delay_ps}}))
"""


def test_the_fault_returns_the_first_iterate_as_converged(worked, tmp_path):
    shutil.copytree(ROOT / "urban_pi", tmp_path / "urban_pi", ignore=shutil.ignore_patterns("__pycache__"))
    for check in (["--check"], []):
        applied = subprocess.run(["git", "apply", *check, str(FAULT)], cwd=tmp_path, capture_output=True, text=True,
                                 check=False)
        assert applied.returncode == 0, applied.stderr
    assert (tmp_path / "urban_pi" / "ceff.py").read_text() != (ROOT / "urban_pi" / "ceff.py").read_text()

    script = PATCHED.format(library=str(SAMPLE_LIBRARY), slew=INPUT_SLEW_PS, receiver=worked["receiver_ff"])
    run = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True, check=False)
    assert run.returncode == 0, run.stderr
    found = json.loads(run.stdout)
    assert Path(found["module"]).resolve().is_relative_to(tmp_path.resolve())
    assert found["iterations1"] == 1
    assert found["ceff1_ff"] == pytest.approx(worked["first"], rel=1e-5)
    assert found["driver_delay_ps"] == pytest.approx(worked["first_delay"], rel=1e-5)
