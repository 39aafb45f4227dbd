import copy
import dataclasses
import math
import re
import shutil
import subprocess
from pathlib import Path

from liberty.parser import LibertyParserError

from . import cell, files, kit, liberty, logic, netbench, paths, reduce, sdf, spef, sta, wire
from .cell import Series
from .testbench import path as path_deck

TCL = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
TOP = "urban_pi_paths"
RECEIVER = "rcv"


class PathBenchError(Exception):
    pass


# PLANS

def stage_setups(kit_access, setting, path_list):
    """The kit cell of every stage and of the receiver, by base name."""
    bases = sorted({stage.cell for timed in path_list.paths for stage in timed.stages} | {path_list.receiver})
    flavour, corner = setting.flavour, setting.corner.name
    return {base: cell.cell_setup(kit_access, flavour, corner, kit.cell_name(base, flavour)) for base in bases}


def pin_capacitance(library, flavour):
    """pin_ff(cell, pin): the larger of the rise and fall capacitance of an input pin in our Liberty."""
    def pin_ff(base, pin):
        try:
            return max(liberty.pin_capacitance(library, kit.cell_name(base, flavour), pin).values())
        except ValueError as error:
            raise PathBenchError(f"our Liberty gives no capacitance of {base} pin {pin}: {error}") from None
    return pin_ff


def plan_paths(setups, path_list, pin_ff):
    """Check every path, then fix its decks for both launch edges, before any deck is rendered."""
    arcs = netbench.driver_arcs(setups)
    senses = {timed.name: paths.check(timed, arcs, pin_ff, path_list.receiver) for timed in path_list.paths}
    for timed in path_list.paths:
        own_arcs(timed)
    plans = []
    for timed in path_list.paths:
        for launch in paths.LAUNCH_EDGES:
            edges, end_edge = paths.input_edges(senses[timed.name], launch)
            stages, slew = [], path_list.input_slew_ps
            for position, stage in enumerate(timed.stages):
                setup = setups[stage.cell]
                series = Series(setup.name, stage.output, stage.input, stage.state, senses[timed.name][position],
                                edges[position])
                chain = wire.chain(stage.wire, stage.length_um)
                load = paths.load_ff(timed, position, pin_ff, path_list.receiver)
                elmore = reduce.elmore(reduce.tree_of(chain, load - chain.total_capacitance_ff))["far"]

                # The kit's slew of a stage is the input slew of the next, for the stop time only
                delay, transition = cell.estimate(setup, series, slew, load)
                stages.append(path_deck.StagePlan(series, chain, elmore, delay, transition))
                slew = transition
            plans.append(path_deck.Plan(timed.name, launch, tuple(stages), end_edge))
    return plans


def own_library(setting, build):
    """Our written Liberty of the corner, read."""
    path = liberty.written_path(build, setting.flavour, setting.corner.name)
    if not path.is_file():
        raise PathBenchError(f"{path} does not exist; characterise the {setting.flavour} library at "
                             f"{setting.corner.name} first")
    try:
        return path, liberty.read_library(path)
    except (ValueError, LibertyParserError) as error:
        raise PathBenchError(f"{path} does not read: {error}") from None


# RUNS

def run_settled(runner, make_job, plans, stage=None):
    """Run one deck a path and launch edge, as the nets bench runs its nets."""
    return netbench.run_settled(runner, make_job, plans, stage, key=lambda plan: plan.name)


def simulate_paths(runner, kit_access, setting, path_list, build):
    """Every path from both launch edges in ngspice, measured from the path input to the end of its last wire."""
    flavour, corner = setting.flavour, setting.corner.name
    thresholds = kit_access.thresholds(flavour, corner)
    _, library = own_library(setting, build)
    setups = stage_setups(kit_access, setting, path_list)
    plans = plan_paths(setups, path_list, pin_capacitance(library, flavour))
    receiver = kit.cell_name(path_list.receiver, flavour)
    by_name = {setup.name: setup for setup in setups.values()}
    cell_files = {name: netbench.cell_file(setting, name, build) for name in [*by_name, receiver]}

    # One operating point serves every stage and receiver that starts alike, and the nets bench's decks too.
    starting = [series for plan in plans
                for series in [stage.series for stage in plan.stages] + [path_deck.receiver_series(plan, receiver)]]
    voltages = netbench.operating_points(runner, starting, by_name, setting, cell_files,
                                         f"{corner} path operating points")

    def make(plan, scale):
        found = [voltages[netbench.start(stage.series)] for stage in plan.stages]
        found.append(voltages[netbench.start(path_deck.receiver_series(plan, receiver))])
        return path_deck.job(plan, setting, by_name, thresholds, cell_files, found, path_list, receiver, scale)

    found = run_settled(runner, make, plans, f"{corner} paths")
    by_path = {timed.name: timed for timed in path_list.paths}
    rows = []
    for plan in plans:
        record = found[plan.name]
        values = record["values"]
        rows.append({
            "path": plan.path, "launch": plan.launch, "end_edge": plan.end_edge, "corner": corner,
            "ngspice_delay_ps": values["delay_ps"][path_deck.END], "ngspice_slew_ps": values["slew_ps"][path_deck.END],
            "stage_outputs_ps": [values["delay_ps"][path_deck.stage_output(position)]
                                 for position in range(len(plan.stages))],
            "cpu_s": record["cpu_s"], "stages": stage_records(by_path[plan.path]),
        })
    return rows


def stage_records(timed):
    """Each stage's cell, pins, side state and wire, as paths.json lists them."""
    return [{"cell": stage.cell, "input": stage.input, "output": stage.output, "state": dict(stage.state),
             "wire": stage.wire, "length_um": stage.length_um} for stage in timed.stages]


# NETLISTS AND PARASITICS

def instance(position):
    return f"s{position + 1}"


def wire_name(timed, position):
    return f"{timed.name}.w{position + 1}"


def end_pin(timed):
    return f"{timed.name}/{RECEIVER}/A"


def module(timed, setups, receiver):
    """A structural Verilog module of the path: the stages with their side pins tied, their wires and the
    receiver."""
    wires = [spef.identifier(wire_name(timed, position)) for position in range(len(timed.stages))]
    lines = [f"module {timed.name} (in, out);", "  input in;", "  output out;", f"  wire {', '.join(wires)};"]
    for position, stage in enumerate(timed.stages):
        setup = setups[stage.cell]
        tied = dict(stage.state)
        connections = []
        for pin in setup.inputs:
            if pin == stage.input:
                connections.append(f".{pin}({'in' if position == 0 else wires[position - 1]})")
            elif pin in tied:
                connections.append(f".{pin}(1'b{int(tied[pin])})")
            else:
                raise PathBenchError(f"{paths.stage_name(timed, position)}: side pin {pin} has no level")
        connections += [f".{pin}({wires[position] if pin == stage.output else ''})" for pin in setup.outputs]
        lines.append(f"  {setup.name} {instance(position)} ({', '.join(connections)});")
    lines += [f"  {receiver} {RECEIVER} (.A({wires[-1]}), .Y(out));", "endmodule", ""]
    return "\n".join(lines)


def top_module(path_list):
    names = [timed.name for timed in path_list.paths]
    lines = [f"module {TOP} ({', '.join(f'in_{name}, out_{name}' for name in names)});"]
    for name in names:
        lines += [f"  input in_{name};", f"  output out_{name};",
                  f"  {name} {name} (.in(in_{name}), .out(out_{name}));"]
    return "\n".join(lines + ["endmodule", ""])


def write_spefs(folder, timed):
    """One SPEF a wire, from the stage's output pin to the next stage's input pin or the receiver's."""
    written = {}
    for position, stage in enumerate(timed.stages):
        last = position == len(timed.stages) - 1
        name = wire_name(timed, position)
        written[spef.identifier(name)] = spef.write(
            Path(folder) / f"{spef.identifier(name)}.spef", name, wire.chain(stage.wire, stage.length_um),
            driver=instance(position), driver_pin=stage.output,
            receiver=RECEIVER if last else instance(position + 1),
            receiver_pin="A" if last else timed.stages[position + 1].input)
    return written


def settings(liberty_files, verilog_files, spef_files, path_list, input_slew_ps, receiver_load_ff, sdf_files=()):
    """The names that sta/paths.tcl reads; spef_files holds (path, file) pairs."""
    timed = [item for path in path_list.paths for item in (path.name, f"in_{path.name}", end_pin(path),
                                                           f"out_{path.name}")]
    return "\n".join([
        f"set liberty_files {sta.tcl_list(liberty_files)}",
        f"set verilog_files {sta.tcl_list(verilog_files)}",
        f"set top {TOP}",
        f"set spef_files {sta.tcl_list([item for pair in spef_files for item in pair])}",
        f"set sdf_files {sta.tcl_list(sdf_files)}",
        f"set paths {sta.tcl_list(timed)}",
        f"set input_slew {input_slew_ps:g}",
        f"set receiver_load {receiver_load_ff:g}",
        f"source {TCL}",
        ""])


# REPORT

@dataclasses.dataclass(frozen=True)
class Arrival:
    """OpenSTA's edge, arrival and slew at the end pin, and the arrival at each stage output, in ps."""
    end_edge: str
    end_ps: float
    end_slew_ps: float
    stage_outputs_ps: tuple


@dataclasses.dataclass(frozen=True)
class Report:
    arrivals: dict
    warnings: tuple


NUMBER = sta.NUMBER
SECTION = re.compile(r"^PATH (\S+) (rise|fall)$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")
LISTED = re.compile(r"^ (\S+)$")
POINT = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER}) ([\^v]) (\S+) \((\S+)\)$")
EXTERNAL = re.compile(rf"^\s+({NUMBER})\s+({NUMBER}) ([\^v]) input external delay$")
ARRIVAL = re.compile(rf"^\s+({NUMBER})\s+data arrival time$")
KNOWN = [re.compile(pattern) for pattern in (
    r"^$", r"^-+$", r"^Startpoint: \S+ \(input port\)$", r"^Endpoint: \S+ \(output port\)$",
    r"^Path Group: unconstrained$", r"^Path Type: max$", r"^\s+Slew\s+Delay\s+Time\s+Description$",
    r"^\(Path is unconstrained\)$")]


def unwired_pins(path_list, setups):
    """The drivers that no SPEF covers: each path's input port, its receiver's output and the outputs it leaves
    open."""
    pins = set()
    for timed in path_list.paths:
        pins |= {f"in_{timed.name}", f"{timed.name}/{RECEIVER}/Y"}
        pins |= {f"{timed.name}/{instance(position)}/{output}" for position, stage in enumerate(timed.stages)
                 for output in setups[stage.cell].outputs if output != stage.output}
    return pins


def parse(output, path_list, unwired):
    """The arrival at the end pin of every path from each launch edge, and the warnings; any other line fails.

    Only the drivers in unwired may lack parasitics."""
    expected = {timed.name: timed for timed in path_list.paths}
    sections, warnings, unannotated = {}, [], {}
    current, listing, done = None, None, False
    for number, line in enumerate(output.splitlines(), 1):
        where = f"line {number} of the OpenSTA report" + (f" (path {' '.join(current['key'])})" if current else "")
        if done:
            raise PathBenchError(f"{where}: {line!r} follows DONE")
        if match := sta.WARNING.match(line):
            warnings.append(match.group(1))
            continue
        if sta.ERROR.match(line):
            raise PathBenchError(f"{where}: OpenSTA reports {line!r}")
        if line == "DONE":
            done = True
            continue

        # Drivers without parasitics, before the first path
        if current is None and (match := UNANNOTATED.match(line)):
            kind = match.group(2)
            if kind in unannotated:
                raise PathBenchError(f"{where}: a second count of {kind} drivers")
            listing = unannotated[kind] = {"count": int(match.group(1)), "pins": []}
            continue
        if current is None and listing is not None and (match := LISTED.match(line)):
            listing["pins"].append(match.group(1))
            continue

        # Paths
        if match := SECTION.match(line):
            key = match.groups()
            if key[0] not in expected or key in sections:
                raise PathBenchError(f"{where}: unexpected section {line!r}")
            current = sections[key] = {"key": key, "points": [], "external": None, "arrival": None}
            continue
        if current is None:
            raise PathBenchError(f"{where}: cannot read {line!r}")
        if line == "No paths found.":
            raise PathBenchError(f"{where}: OpenSTA found no path")
        if match := POINT.match(line):
            slew, delay, time, arrow, pin, _ = match.groups()
            current["points"].append((pin, arrow, float(time), float(slew)))
        elif match := EXTERNAL.match(line):
            current["external"] = (float(match.group(2)), match.group(3))
        elif match := ARRIVAL.match(line):
            current["arrival"] = float(match.group(1))
        elif not any(pattern.match(line) for pattern in KNOWN):
            raise PathBenchError(f"{where}: cannot read {line!r}")
    if not done:
        raise PathBenchError("the OpenSTA report ends before DONE")

    _check_annotation(unannotated, unwired)
    arrivals = {}
    for timed in path_list.paths:
        for launch in paths.LAUNCH_EDGES:
            section = sections.get((timed.name, launch))
            if section is None:
                raise PathBenchError(f"path {timed.name}: no {launch} section in the OpenSTA report")
            arrivals[(timed.name, launch)] = _arrival(timed, launch, section)
    return Report(arrivals, tuple(warnings))


def _check_annotation(unannotated, unwired):
    for kind in ("unannotated", "partially unannotated"):
        if kind not in unannotated:
            raise PathBenchError(f"the OpenSTA report gives no count of {kind} drivers")
        found = unannotated[kind]
        if found["count"] != len(found["pins"]):
            raise PathBenchError(f"OpenSTA counts {found['count']} {kind} drivers and lists {len(found['pins'])}")
    if unannotated["partially unannotated"]["pins"]:
        raise PathBenchError(f"drivers with part of their parasitics: "
                             f"{', '.join(unannotated['partially unannotated']['pins'])}")
    if extra := set(unannotated["unannotated"]["pins"]) - set(unwired):
        raise PathBenchError(f"drivers without parasitics: {', '.join(sorted(extra))}")


def _arrival(timed, launch, section):
    where = f"path {timed.name} from a {launch} input"
    arrows = {"rise": "^", "fall": "v"}
    if section["external"] is None or section["arrival"] is None:
        raise PathBenchError(f"{where}: the OpenSTA report has no input delay or no arrival time")
    if section["external"][1] != arrows[launch]:
        raise PathBenchError(f"{where}: OpenSTA launches the path on the other edge")
    points = {pin: (arrow, time, slew) for pin, arrow, time, slew in section["points"]}
    if len(points) != len(section["points"]):
        raise PathBenchError(f"{where}: OpenSTA passes a pin twice")
    if section["points"][0][:2] != (f"in_{timed.name}", arrows[launch]):
        raise PathBenchError(f"{where}: the path starts at {section['points'][0][0]}, not at in_{timed.name}")
    outputs = []
    for position, stage in enumerate(timed.stages):
        pin = f"{timed.name}/{instance(position)}/{stage.output}"
        if pin not in points:
            raise PathBenchError(f"{where}: OpenSTA's path does not pass {pin}")
        outputs.append(points[pin][1])
    end = end_pin(timed)
    if end not in points:
        raise PathBenchError(f"{where}: OpenSTA's path does not pass {end}")
    edge = {arrow: edge for edge, arrow in arrows.items()}[points[end][0]]
    return Arrival(edge, points[end][1], points[end][2], tuple(outputs))


# OWN ARCS

def own_arcs(timed):
    """The side state of every cell arc that the path passes, by cell, input and output, with the first stage that
    passes it; a path that passes one arc with two side states is refused."""
    found = {}
    for position, stage in enumerate(timed.stages):
        first, state = found.setdefault((stage.cell, stage.input, stage.output), (position, stage.state))
        if dict(state) != dict(stage.state):
            raise PathBenchError(
                f"{paths.stage_name(timed, first)} and stage {position + 1} pass {stage.cell} from {stage.input} to "
                f"{stage.output} in two side states; a copy of our Liberty keeps one arc from {stage.input} to "
                f"{stage.output}, so the path cannot be timed on its own arcs")
    return found


def _unquoted(value):
    return None if value is None else str(value).strip('"')


def selected_arc(pin, related, state, where):
    """The timing group of an output pin from related that the side state selects: the one conditional group whose
    when holds, or the only group of a pin that has no conditional one."""
    timings = [timing for timing in pin.get_groups("timing") if _unquoted(timing["related_pin"]) == related]
    conditional = [timing for timing in timings if timing["when"] is not None]
    levels = dict(state)
    held = []
    for timing in conditional:
        condition = _unquoted(timing["when"])
        names, evaluate = logic.parse(condition)
        if set(names) - set(levels):
            raise PathBenchError(f"{where}: our Liberty conditions an arc from {related} on {condition}, which names "
                                 f"pins that the side state does not set")
        if evaluate(levels):
            held.append(timing)
    found = held if conditional else timings
    if len(found) != 1:
        kind = "conditional arcs hold" if conditional else "arcs without a condition lead"
        raise PathBenchError(f"{where}: {len(found)} {kind} from {related} to {_unquoted(pin.args[0])} in our "
                             f"Liberty; the own-arcs copy keeps exactly one")
    return found[0]


def own_arcs_library(library, timed, flavour):
    """A copy of our Liberty in which each cell of the path keeps, of its arcs from a stage's input to the stage's
    output, only the one that the stage's side state selects."""
    library = copy.deepcopy(library)
    for (base, related, output), (position, state) in own_arcs(timed).items():
        where = paths.stage_name(timed, position)
        name = kit.cell_name(base, flavour)
        cells = library.get_groups("cell", name)
        if len(cells) != 1:
            raise PathBenchError(f"{where}: our Liberty has {len(cells)} cells named {name}; it needs one")
        pins = [pin for pin in cells[0].get_groups("pin") if _unquoted(pin.args[0]) == output]
        if len(pins) != 1:
            raise PathBenchError(f"{where}: cell {name} of our Liberty has {len(pins)} pins named {output}; it needs "
                                 f"one")
        kept = selected_arc(pins[0], related, state, where)
        pins[0].groups = [group for group in pins[0].groups if group is kept or group.group_name != "timing"
                          or _unquoted(group["related_pin"]) != related]
    return library


# OUR CALCULATOR AND SDF

# OpenSTA's arrival on our SDF must equal the sum of our stage delays to within this, in ps. Each delay is written
# to 1e-4 ps, and OpenSTA adds them in single precision, which comes to about 1e-4 ps over a path of 400 ps.
SDF_ROUNDING_PS = 1e-3


@dataclasses.dataclass(frozen=True)
class StageDelay:
    """Our calculator on one stage: the edge at its output, its input slew, Ceff1, and the driver and far-end delays
    from the stage input's 50 % point, in ps and fF."""
    edge: str
    input_slew_ps: float
    ceff1_ff: float
    driver_delay_ps: float
    far_delay_ps: float
    far_slew_ps: float


def calculate_path(library, timed, senses, launch, flavour, thresholds, pin_ff, path_list):
    """Our calculator on every stage of a path from one launch edge, on the arc that each side state selects in our
    Liberty. Each stage takes the far-end slew of the stage before as its input slew."""
    edges, end_edge = paths.input_edges(senses, launch)
    outputs = (*edges[1:], end_edge)
    slew, found = path_list.input_slew_ps, []
    for position, stage in enumerate(timed.stages):
        where = f"{paths.stage_name(timed, position)} from a {launch} input"
        edge = outputs[position]
        name = kit.cell_name(stage.cell, flavour)
        cells = library.get_groups("cell", name)
        if len(cells) != 1:
            raise PathBenchError(f"{where}: our Liberty has {len(cells)} cells named {name}; it needs one")
        chain = wire.chain(stage.wire, stage.length_um)
        load = paths.load_ff(timed, position, pin_ff, path_list.receiver)
        try:
            result = netbench.calculate(cells[0], stage.output, stage.input, stage.state, edge, slew, chain,
                                        load - chain.total_capacitance_ff, thresholds)
        except (ValueError, reduce.ReduceError) as error:
            raise PathBenchError(f"{where}: {error}") from None
        found.append(StageDelay(edge, slew, result.ceff1_ff, result.driver_delay_ps, result.far_delay_ps,
                                result.far_slew_ps))
        slew = result.far_slew_ps
    return found


def sink_pin(timed, position):
    """The pin at the end of a stage's wire: the next stage's input, or the receiver's after the last stage."""
    if position + 1 < len(timed.stages):
        return f"{timed.name}/{instance(position + 1)}/{timed.stages[position + 1].input}"
    return end_pin(timed)


def sdf_entries(path_list, calculated, flavour):
    """IOPATH and INTERCONNECT entries of every stage, from our stage delays of each path and launch edge.

    IOPATH is the driver delay. INTERCONNECT is the far-end delay less the driver delay, since both start at the
    stage input's 50 % point. The two launch edges of a path must give each stage one rising and one falling
    output."""
    iopaths, interconnects = [], []
    for timed in path_list.paths:
        for position, stage in enumerate(timed.stages):
            by_edge = {}
            for launch in paths.LAUNCH_EDGES:
                figure = calculated[(timed.name, launch)][position]
                if figure.edge in by_edge:
                    raise PathBenchError(f"{paths.stage_name(timed, position)}: both launch edges give a "
                                         f"{figure.edge} output")
                by_edge[figure.edge] = figure
            rise, fall = by_edge["rise"], by_edge["fall"]
            iopaths.append(sdf.IoPath(f"{timed.name}/{instance(position)}", kit.cell_name(stage.cell, flavour),
                                      stage.input, stage.output, sdf.Delays(rise.driver_delay_ps,
                                                                            fall.driver_delay_ps)))
            interconnects.append(sdf.Interconnect(
                f"{timed.name}/{instance(position)}/{stage.output}", sink_pin(timed, position),
                sdf.Delays(rise.far_delay_ps - rise.driver_delay_ps, fall.far_delay_ps - fall.driver_delay_ps)))
    return iopaths, interconnects


def checked_sdf_arrival(row, arrival, calculated):
    """OpenSTA's arrival on our SDF, which must be the sum of our stage delays, so that every stage is annotated."""
    ours = math.fsum(figure.far_delay_ps for figure in calculated)
    if not abs(arrival.end_ps - ours) <= SDF_ROUNDING_PS:
        raise PathBenchError(f"path {row['path']} from a {row['launch']} input: OpenSTA reads {arrival.end_ps:.6f} ps "
                             f"from our SDF where our stage delays sum to {ours:.6f} ps")
    return ours


# STATIC TIMING

def run_session(folder, liberty_files, verilog_files, spef_files, path_list, unwired, sdf_files=()):
    """One OpenSTA session of sta/paths.tcl on the paths of path_list in folder, its report parsed."""
    script = files.replace(folder / "settings.tcl", settings(liberty_files, verilog_files, spef_files, path_list,
                                                             path_list.input_slew_ps, path_list.receiver_load_ff,
                                                             sdf_files))
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    log = files.replace(folder / "sta.log", process.stdout)
    if process.returncode != 0:
        raise PathBenchError(f"OpenSTA exited with {process.returncode}; see {log}")
    return parse(process.stdout, path_list, unwired)


def run_sdf_session(folder, liberty_files, verilog_files, spef_files, path_list, unwired, sdf_file):
    """One OpenSTA session with our SDF read after the SPEF. Any warning fails it, since OpenSTA reads past an
    instance or pin that the netlist lacks with a warning alone and leaves that arc to its own calculator."""
    report = run_session(folder, liberty_files, verilog_files, spef_files, path_list, unwired, [sdf_file])
    if report.warnings:
        raise PathBenchError(f"OpenSTA warns on our SDF {sdf_file}: {'; '.join(report.warnings)}")
    return report


def checked_arrivals(report, rows, by_name):
    """Each row with OpenSTA's arrival, which must end on ngspice's edge and pass every stage of the path."""
    for row in rows:
        arrival = report.arrivals[(row["path"], row["launch"])]
        if arrival.end_edge != row["end_edge"]:
            raise PathBenchError(f"path {row['path']} from a {row['launch']} input ends on a {arrival.end_edge} in "
                                 f"OpenSTA and on a {row['end_edge']} in ngspice")
        if len(arrival.stage_outputs_ps) != len(by_name[row["path"]].stages):
            raise PathBenchError(f"path {row['path']}: OpenSTA gives {len(arrival.stage_outputs_ps)} stage outputs")
        yield row, arrival


def time_paths(kit_access, setting, path_list, rows, build):
    """OpenSTA on every path with our Liberty and the wires' SPEF, and on each path once more with a copy of our
    Liberty that keeps only the path's own arcs; each row gains OpenSTA's delay at its end pin from both."""
    if not shutil.which("sta"):
        raise PathBenchError("OpenSTA (sta) is not on PATH")
    flavour, corner = setting.flavour, setting.corner.name
    library, parsed = own_library(setting, build)
    setups = stage_setups(kit_access, setting, path_list)
    receiver = kit.cell_name(path_list.receiver, flavour)
    folder = (Path(build) / "paths" / corner).resolve()
    by_name = {timed.name: timed for timed in path_list.paths}

    # Netlists and one SPEF a wire, each read back by our strict reader before OpenSTA sees it
    verilog_files = {timed.name: files.replace(folder / f"{timed.name}.v", module(timed, setups, receiver))
                     for timed in path_list.paths}
    top = files.replace(folder / f"{TOP}.v", top_module(path_list))
    spef_files = []
    for timed in path_list.paths:
        for identifier, written in write_spefs(folder / "spef", timed).items():
            try:
                found = spef.read(written)
            except spef.SpefError as error:
                raise PathBenchError(f"path {timed.name}: {error}") from None
            if found.identifier != identifier:
                raise PathBenchError(f"path {timed.name}: {written} holds net {found.identifier}")
            spef_files.append((timed.name, written.resolve()))

    # The own-arcs copy of each path, written before any session
    copies = {}
    for timed in path_list.paths:
        text = str(own_arcs_library(parsed, timed, flavour)) + "\n"
        copies[timed.name] = files.replace(folder / "own_arcs" / timed.name / Path(library).name, text)

    # One OpenSTA session on our Liberty
    report = run_session(folder, [Path(library).resolve()], [*verilog_files.values(), top], spef_files, path_list,
                         unwired_pins(path_list, setups))
    for row, arrival in checked_arrivals(report, rows, by_name):
        row["sta_delay_ps"] = arrival.end_ps
        row["sta_slew_ps"] = arrival.end_slew_ps
        row["sta_stage_outputs_ps"] = list(arrival.stage_outputs_ps)

    # Our calculator on every path, its SDF, and one OpenSTA session on our Liberty, SPEF and SDF
    thresholds = kit_access.thresholds(flavour, corner)
    pin_ff = pin_capacitance(parsed, flavour)
    arcs = netbench.driver_arcs(setups)
    calculated = {}
    for timed in path_list.paths:
        senses = paths.check(timed, arcs, pin_ff, path_list.receiver)
        for launch in paths.LAUNCH_EDGES:
            calculated[(timed.name, launch)] = calculate_path(parsed, timed, senses, launch, flavour, thresholds,
                                                              pin_ff, path_list)
    sdf_file = sdf.write(folder / "sdf" / f"{TOP}.sdf", TOP, *sdf_entries(path_list, calculated, flavour))
    timed_sdf = run_sdf_session(folder / "sdf", [Path(library).resolve()], [*verilog_files.values(), top],
                                spef_files, path_list, unwired_pins(path_list, setups), sdf_file.resolve())
    for row, arrival in checked_arrivals(timed_sdf, rows, by_name):
        stages = calculated[(row["path"], row["launch"])]
        row["urban_pi_delay_ps"] = checked_sdf_arrival(row, arrival, stages)
        row["sdf_delay_ps"] = arrival.end_ps
        row["sdf_stage_outputs_ps"] = list(arrival.stage_outputs_ps)
        row["urban_pi_stages"] = [dataclasses.asdict(figure) for figure in stages]

    # One session a path on its own-arcs copy, whose warnings count in no figure
    for timed in path_list.paths:
        single = dataclasses.replace(path_list, paths=(timed,))
        own = copies[timed.name].parent
        netlists = [verilog_files[timed.name], files.replace(own / f"{TOP}.v", top_module(single))]
        wires = [pair for pair in spef_files if pair[0] == timed.name]
        found = run_session(own, [copies[timed.name]], netlists, wires, single, unwired_pins(single, setups))
        for row, arrival in checked_arrivals(found, [row for row in rows if row["path"] == timed.name], by_name):
            row["sta_own_arcs_delay_ps"] = arrival.end_ps
            row["sta_own_arcs_slew_ps"] = arrival.end_slew_ps
            row["sta_own_arcs_stage_outputs_ps"] = list(arrival.stage_outputs_ps)
            row["sta_own_arcs_warnings"] = list(found.warnings)
    return report


# FIGURES

def error_pct(row, key="sta_delay_ps"):
    """OpenSTA's path delay, or the one under key, against ngspice's, in % of ngspice's."""
    model, reference = row[key], row["ngspice_delay_ps"]
    if not (math.isfinite(model) and math.isfinite(reference)) or reference <= 0.0:
        raise PathBenchError(f"path {row['path']} from a {row['launch']} input: delays ({model}, {reference}) ps "
                             f"cannot be compared")
    return 100.0 * (model - reference) / reference


def worst_error(rows, key="sta_delay_ps"):
    """The largest magnitude of the relative error in % of the delay under key over the rows, and the row that has
    it."""
    if not rows:
        raise PathBenchError("no path to compare")
    worst = None
    for row in rows:
        error = abs(error_pct(row, key))
        if worst is None or error > worst[0]:
            worst = (error, row)
    return worst
