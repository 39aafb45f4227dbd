import dataclasses
from pathlib import Path

from .. import cache, cell, deck, logic, measure, rawfile
from ..ngspice import Job
from . import common

STALLS = ["timestep too small", "simulation(s) aborted"]

# Integration rule (ngspice method and maxord) and steps a slew, as multiples of STEPS_PER_SLEW, for a point
# at its first run and after each stall
LADDER = [("trapezoidal", 2, 1.0), ("gear", 2, 2.0), ("gear", 2, 16.0), ("gear", 1, 16.0)]


# DECK

def job(setup, series, corner, card, thresholds, points, cell_netlist, scales=None, voltages=None, rungs=None):
    """One series on its points in one ngspice session, the loads and the ramp altered between transients."""
    # Ramp and loads
    share = thresholds.ramp_share(series.input_edge)
    start, end = common.ramp_levels(series.input_edge, corner.vdd)
    scales = scales or [1.0] * len(points)
    rungs = rungs or [LADDER[0]] * len(points)

    # Every output carries the point's load, as the kit's tables have it. The method note gives the FAx1 run
    # that showed what an open output does to SN.
    others = cell.other_outputs(setup, series)
    nodes = common.output_nodes(setup, series, "other_")
    loads = ["cload out 0 1f"] + [f"cload_{output} {nodes[output]} 0 1f" for output in others]

    # One transient a point
    lines, stops = [], []
    for (slew, load), scale, (method, order, density) in zip(points, scales, rungs):
        ramp = slew / share
        delay, transition = cell.estimate(setup, series, slew, load)
        stop = common.START_PS + ramp + scale * (delay + 2.0 * transition)
        stops.append(round(stop, 6))
        step = transition / (common.STEPS_PER_SLEW * density)
        corners = common.ramp_corners(start, end, ramp, "e-12")
        lines += [f"alter cload {load:.6g}e-15"] + [f"alter cload_{output} {load:.6g}e-15" for output in others]
        lines += [f"alter @vin[pwl] = [ 0 {start} {corners} ]",
                  f"option method={method} maxord={order}",
                  f"tran {step:.4g}p {stop:.6f}p 0 {step:.4g}p",
                  "write out.raw v(in) v(out)"]

    # Deck and request
    text = deck.render("arc.sp", cell=setup.name, related=series.related, output=series.output,
                       input_edge=series.input_edge, side=logic.when(series.state) or "none",
                       card_include=deck.include_line(card), cell_include=deck.include_line(cell_netlist),
                       temp=f"{corner.temp:g}", options=common.OPTIONS, vdd=f"{corner.vdd:g}",
                       nodesets=common.nodesets(voltages or {}, "other_"), loads="\n".join(loads),
                       side_sources=common.side_sources(series.state, corner), input_start=start, input_end=end,
                       ports=common.ports(setup, common.pin_nodes(series) | nodes), points="\n".join(lines))
    request = {"vdd": corner.vdd, "thresholds": dataclasses.asdict(thresholds), "input_edge": series.input_edge,
               "output_edge": series.output_edge, "points": len(points), "stops_ps": stops, "tolerate": STALLS}
    return Job(f"{series.label}/{corner.name}", text, str(Path(cell_netlist).parent),
               cache.measurement_name(measure_raw), request)


# MEASUREMENT

def measure_raw(raw_path, request):
    plots = rawfile.read_raw(raw_path)
    if len(plots) != request["points"]:
        raise measure.MeasureError(f"{len(plots)} plots for {request['points']} points")
    thresholds = measure.Thresholds(**request["thresholds"])
    vdd = request["vdd"]
    delays, slews, settled, stalled = [], [], [], []
    for plot, stop in zip(plots, request["stops_ps"]):
        time, vin, vout = plot["time"], plot["v(in)"], plot["v(out)"]

        # A transient that stalled leaves a plot that ends before its stop time.
        if time[-1] < stop * 1e-12 * (1.0 - 1e-6):
            delays.append(None)
            slews.append(None)
            settled.append(False)
            stalled.append(True)
            continue
        delays.append(1e12 * measure.delay(time, vin, vout, vdd, request["input_edge"], request["output_edge"],
                                           thresholds))
        slews.append(1e12 * measure.slew(time, vout, vdd, request["output_edge"], thresholds))
        settled.append(measure.settled(vout, vdd, request["output_edge"]))
        stalled.append(False)
    return {"delay_ps": delays, "slew_ps": slews, "settled": settled, "stalled": stalled}


# RECORD CHECK

def check_values(values, request):
    cache.fields(values, ("delay_ps", "slew_ps", "settled", "stalled"))
    points = request["points"]
    stalled = cache.series(values, "stalled", points)
    for position, flag in enumerate(stalled):
        cache.boolean(flag, f"stalled[{position}]")
    for position, flag in enumerate(cache.series(values, "settled", points)):
        cache.boolean(flag, f"settled[{position}]")
    for field in ("delay_ps", "slew_ps"):
        for position, value in enumerate(cache.series(values, field, points)):

            # A point whose transient stalled has no delay and no slew.
            if value is None and stalled[position]:
                continue
            cache.number(value, f"{field}[{position}]")


cache.register(measure_raw, check_values)
