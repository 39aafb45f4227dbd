import dataclasses
import math

from .. import cache, deck, measure, rawfile
from ..ngspice import Job
from . import common
from . import net as net_deck


# DECK

def job(plan, setting, setup, thresholds, files, voltages, net_list, ceff1_ff, scale=1.0):
    """The driver into one capacitor of Ceff1, without the receiver. Every other output carries the same capacitor,
    as every output carries a copy of the net in the net deck."""
    if not math.isfinite(ceff1_ff) or ceff1_ff <= 0.0:
        raise common.TestbenchError(f"net {plan.net.name}: a lumped deck at {ceff1_ff} fF; Ceff1 must be positive")

    # Ramp, stop time and step as in the net deck
    series, corner = plan.series, setting.corner
    start, end = common.ramp_levels(series.input_edge, corner.vdd)
    ramp_ps = net_list.input_slew_ps / thresholds.ramp_share(series.input_edge)
    ramp = f"0 {start:g} {common.ramp_corners(start, end, ramp_ps, 'p')}"
    stop = net_deck.stop_ps(plan, ramp_ps, scale)
    step = min(plan.transition_ps, net_list.input_slew_ps) / common.STEPS_PER_SLEW

    # One capacitor on every output
    nodes = common.output_nodes(setup, series, "out_")
    loads = [f"c{'' if output == series.output else f'{output}_'}load {node} 0 {ceff1_ff:.9g}f"
             for output, node in nodes.items()]

    # Deck and request
    text = deck.render("lumped.sp", net=plan.net.name, header_include=deck.include_line(setting.header),
                       cell_includes=deck.include_line(files[setup.name]), options=common.options(setting.options),
                       vdd=f"{corner.vdd:g}", side_sources=common.side_sources(series.state, corner), ramp=ramp,
                       ports=common.ports(setup, common.pin_nodes(series) | nodes), cell=setup.name,
                       loads="\n".join(loads), nodesets=common.nodesets(voltages, "out_"),
                       step=f"{step:.4g}", stop=f"{stop:.6f}", vectors="v(in) v(out)")
    request = {"vdd": corner.vdd, "thresholds": dataclasses.asdict(thresholds), "input_edge": series.input_edge,
               "output_edge": series.output_edge, "probes": ["out"], "stop_ps": round(stop, 6)}
    return Job(f"{plan.net.name}/{corner.name}/lumped", text, str(setting.header.parent),
               cache.measurement_name(measure_raw), request)


# MEASUREMENT

def measure_raw(raw_path, request):
    """Delay and slew from the input to the driver output, once the output has settled."""
    plot = rawfile.read_raw(raw_path)[0]
    time, vin, vout = plot["time"], plot["v(in)"], plot["v(out)"]
    if time[-1] < request["stop_ps"] * 1e-12 * (1.0 - 1e-6):
        raise measure.MeasureError(f"the transient ended at {time[-1] * 1e12:.3f} ps, before its stop time of "
                                   f"{request['stop_ps']} ps")
    thresholds = measure.Thresholds(**request["thresholds"])
    vdd, output_edge = request["vdd"], request["output_edge"]
    if not measure.settled(vout, vdd, output_edge):
        return {"settled": False}
    return {"settled": True,
            "delay_ps": 1e12 * measure.delay(time, vin, vout, vdd, request["input_edge"], output_edge, thresholds),
            "slew_ps": 1e12 * measure.slew(time, vout, vdd, output_edge, thresholds)}


# RECORD CHECK

def check_values(values, request):
    measured = ("delay_ps", "slew_ps")
    cache.fields(values, ("settled",), optional=measured)
    cache.boolean(values["settled"], "settled")

    # An unsettled output stops before its delay and slew are measured.
    if not values["settled"]:
        cache.fields(values, ("settled",))
        return
    cache.fields(values, ("settled", *measured))
    for field in measured:
        cache.number(values[field], field)


cache.register(measure_raw, check_values)
