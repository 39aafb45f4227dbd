from pathlib import Path

import numpy as np

from .. import cache, cell, deck, logic, rawfile
from ..ngspice import Job
from . import common

SLEW_PS = 20.0
HOLD_PS = 200.0


# DECK

def job(setup, pin, corner, card, cell_netlist, header=None, options=""):
    """A rise and then a fall from an ideal source into one input pin, the outputs unloaded."""
    state = cell.follow_state(setup, pin)
    ramp = SLEW_PS / 0.8
    rise_at, fall_at = 10.0, 10.0 + ramp + HOLD_PS
    stop = fall_at + ramp + HOLD_PS
    waveform = (f"0 0 {rise_at:g}p 0 {rise_at + ramp:g}p {corner.vdd:g} {fall_at:g}p {corner.vdd:g} "
                f"{fall_at + ramp:g}p 0")
    pin_node = {pin: "in"} | {side: f"side_{side}" for side, _ in state}
    text = deck.render("pincap.sp", cell=setup.name, pin=pin, side=logic.when(state) or "none",
                       cell_include=deck.include_line(cell_netlist), models=common.models(card, corner, header),
                       options=common.options(options), vdd=f"{corner.vdd:g}",
                       side_sources=common.side_sources(state, corner), waveform=waveform, step="0.25p",
                       stop=f"{stop:g}p", ports=common.ports(setup, pin_node))
    return Job(f"{setup.name}/{pin}/pincap/{corner.name}", text, str(Path(cell_netlist).parent),
               cache.measurement_name(measure_raw), {"vdd": corner.vdd, "split_ps": fall_at})


# MEASUREMENT

def measure_raw(raw_path, request):
    plot = rawfile.read_raw(raw_path)[0]
    time, current = plot["time"], plot["i(vin)"]
    split = request["split_ps"] * 1e-12
    rising = time <= split
    falling = time >= split

    # The source's branch current is negative while it charges the pin.
    charge_rise = -np.trapezoid(current[rising], time[rising])
    charge_fall = np.trapezoid(current[falling], time[falling])
    return {"rise_capacitance_ff": 1e15 * charge_rise / request["vdd"],
            "fall_capacitance_ff": 1e15 * charge_fall / request["vdd"]}


# RECORD CHECK

def check_values(values, request):
    cache.fields(values, ("rise_capacitance_ff", "fall_capacitance_ff"))
    for field in ("rise_capacitance_ff", "fall_capacitance_ff"):
        cache.number(values[field], field)


cache.register(measure_raw, check_values)
