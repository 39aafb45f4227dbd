import argparse
import dataclasses
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import traceback
from pathlib import Path

from liberty.parser import LibertyParserError

from urban_pi import ceff, cell, cli, files, kit, liberty, logic, nets, netbench, spef, sta, wire

CALCULATOR = "dmp_ceff_two_pole"
RECEIVER_PIN = "A"

# The timed part of the OpenSTA session. report_dcalc runs find_delays over the whole design on its first call, so
# that step is timed on its own ahead of the loop.
TIMED_TCL = """\
set_cmd_units -time ps -capacitance fF -resistance kOhm
puts "VERSION [sta::version]"
foreach liberty_file $liberty_files {
  read_liberty $liberty_file
}
foreach verilog_file $verilog_files {
  read_verilog $verilog_file
}
link_design $top
foreach {instance spef_file} $spef_files {
  read_spef -path $instance $spef_file
}
set_input_transition $input_slew [all_inputs]
set_load $receiver_load [all_outputs]
set_delay_calculator $calculator

set started [user_run_time]
sta::find_delays
set found [user_run_time]
foreach {instance input output} $nets {
  puts "NET $instance"
  report_dcalc -digits 6 -from $instance/drv/$input -to $instance/drv/$output
}
set reported [user_run_time]
puts "CPU find_delays [expr {$found - $started}]"
puts "CPU report_dcalc [expr {$reported - $found}]"
puts "DONE"
"""

VERSION = re.compile(r"^VERSION (\S+)$")
SECTION = re.compile(r"^NET (\S+)$")
DELAY = re.compile(rf"^Delay = ({sta.NUMBER})$")
CPU = re.compile(rf"^CPU (find_delays|report_dcalc) ({sta.NUMBER})$")


@dataclasses.dataclass(frozen=True)
class Timed:
    """One net as both calculators see it: the case OpenSTA times and the chain and sink pin ours loads."""
    net: nets.Net
    case: sta.NetCase
    chain: wire.Chain
    sink_ff: float


@dataclasses.dataclass(frozen=True)
class Session:
    version: str
    arcs: int
    find_delays_s: float
    report_dcalc_s: float
    session_s: float
    warnings: tuple


# NETS

def timed_nets(kit_access, flavour, corner, net_list, library, library_path):
    """Every net of the list with its driver's pins, its output edge and the receiver pin of our Liberty."""
    drivers = cell.driver_setups(kit_access, flavour, corner)
    arcs = netbench.driver_arcs(drivers)
    receiver = kit.cell_name(net_list.receiver, flavour)
    try:
        sink = liberty.pin_capacitance(library, receiver, RECEIVER_PIN)
    except ValueError as error:
        raise netbench.NetBenchError(f"{library_path}: {error}") from None
    found = []
    for net in net_list.nets:
        if (net.driver, net.output) not in arcs:
            raise nets.NetError(f"net {net.name}: {net.driver} with output {net.output} is not a driver of the bench")
        try:
            sense = nets.sense(arcs[(net.driver, net.output)], net.input, net.state)
        except nets.NetError as error:
            raise nets.NetError(f"net {net.name}: {error}") from None
        edge = logic.output_edge(sense, net.edge)
        setup = drivers[net.driver]
        case = sta.NetCase(spef.identifier(net.name), setup.name, net.input, net.output, net.state,
                           tuple(setup.inputs), tuple(setup.outputs), net.edge, edge)
        found.append(Timed(net, case, wire.chain(net.wire, net.length_um), sink[edge]))
    return receiver, sink, found


# OUR CALCULATOR

def user_cpu():
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime


def ours(timed, groups, input_slew_ps, thresholds):
    """Our calculator on every net in this process: the nets without a figure with their reasons, and the user CPU
    time of the loop."""
    # Each arc is looked up once ahead of the timed loop, so that a library without it fails as bad input and only a
    # net that our calculator itself cannot solve goes without a figure
    for item in timed:
        case = item.case
        try:
            netbench.arc_tables(groups[case.driver], case.output, case.input, case.state, case.output_edge,
                                input_slew_ps)
        except ValueError as error:
            raise netbench.NetBenchError(f"net {item.net.name}: {error}") from None

    missing = []
    started = user_cpu()
    for item in timed:
        case = item.case
        try:
            netbench.calculate(groups[case.driver], case.output, case.input, case.state, case.output_edge,
                               input_slew_ps, item.chain, item.sink_ff, thresholds)
        except ceff.CeffError as error:
            missing.append((item.net.name, str(error)))
    return missing, user_cpu() - started


# OPENSTA

def settings(library_path, verilog_files, spef_files, timed, net_list):
    spefs = [entry for item in timed for entry in (item.case.identifier, spef_files[item.case.identifier])]
    pins = [entry for item in timed for entry in (item.case.identifier, item.case.input, item.case.output)]
    return "\n".join([
        f"set liberty_files {sta.tcl_list([library_path])}",
        f"set verilog_files {sta.tcl_list(verilog_files)}",
        f"set top {sta.TOP}",
        f"set spef_files {sta.tcl_list(spefs)}",
        f"set nets {sta.tcl_list(pins)}",
        f"set input_slew {net_list.input_slew_ps:g}",
        f"set receiver_load {net_list.receiver_load_ff:g}",
        f"set calculator {CALCULATOR}",
        TIMED_TCL])


def read_session(output, timed, session_s):
    """The figures of the timed session; a net without a delay of its own edge, an error or a line that does not
    read fails."""
    expected = [item.case.identifier for item in timed]
    edges = {item.case.identifier: (sta.ARROWS[item.case.input_edge], sta.ARROWS[item.case.output_edge])
             for item in timed}
    version, cpu, warnings, delays = None, {}, [], {}
    current, arrows, done = None, None, False
    for number, line in enumerate(output.splitlines(), 1):
        where = f"line {number} of the OpenSTA output" + (f" (net {current})" if current else "")
        if done:
            raise sta.StaError(f"{where}: {line!r} follows DONE")
        if match := sta.WARNING.match(line):
            warnings.append(match.group(1))
        elif sta.ERROR.match(line):
            raise sta.StaError(f"{where}: OpenSTA reports {line!r}")
        elif match := VERSION.match(line):
            version = match.group(1)
        elif match := SECTION.match(line):
            current, arrows = match.group(1), None
            if current not in edges or current in delays:
                raise sta.StaError(f"{where}: unexpected section {line!r}")
            delays[current] = []
        elif match := CPU.match(line):
            cpu[match.group(1)] = float(match.group(2))
        elif line == "DONE":
            done = True
        elif current is None:
            raise sta.StaError(f"{where}: {line!r} before the first net")
        elif match := sta.ARC.match(line):
            arrows = (match.group(2), match.group(4))
        elif match := DELAY.match(line):
            if arrows is None:
                raise sta.StaError(f"{where}: a delay before any arc")
            delays[current].append((arrows, float(match.group(1))))
        elif not (sta.PI.match(line) or any(pattern.match(line) for pattern in sta.KNOWN)):
            raise sta.StaError(f"{where}: cannot read {line!r}")
    if not done:
        raise sta.StaError("the OpenSTA output ends before DONE")
    if version is None:
        raise sta.StaError("the OpenSTA output names no version")
    for step in ("find_delays", "report_dcalc"):
        if step not in cpu:
            raise sta.StaError(f"the OpenSTA output gives no CPU time of {step}")
    for identifier in expected:
        if not any(found == edges[identifier] for found, _ in delays.get(identifier, ())):
            raise sta.StaError(f"net {identifier}: OpenSTA reports no {' -> '.join(edges[identifier])} delay")
    return Session(version, sum(len(found) for found in delays.values()), cpu["find_delays"], cpu["report_dcalc"],
                   session_s, tuple(dict.fromkeys(warnings)))


def opensta(library_path, timed, receiver, net_list, folder):
    """OpenSTA's report_dcalc under dmp_ceff_two_pole on every net, in one session, from files in folder."""
    if not shutil.which("sta"):
        raise sta.StaError("OpenSTA (sta) is not on PATH")
    spef_files = {item.case.identifier: spef.write(folder / f"{item.case.identifier}.spef", item.net.name,
                                                   item.chain, driver=sta.DRIVER, driver_pin=item.case.output,
                                                   receiver=sta.RECEIVER, receiver_pin=RECEIVER_PIN)
                  for item in timed}
    verilog_files = [files.replace(folder / f"{item.case.identifier}.v", sta.module(item.case, receiver))
                     for item in timed]
    verilog_files.append(files.replace(folder / f"{sta.TOP}.v", sta.top_module([item.case for item in timed])))
    script = files.replace(folder / "timed.tcl", settings(library_path, verilog_files, spef_files, timed, net_list))

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    found = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    session_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if found.returncode != 0:
        tail = "\n".join(found.stdout.splitlines()[-5:])
        raise sta.StaError(f"OpenSTA exited with {found.returncode}; its last lines:\n{tail}")
    return read_session(found.stdout, timed, session_s)


# FIGURES

def rate(count, cpu_s, what):
    if cpu_s <= 0.0:
        raise netbench.NetBenchError(f"{what} took {cpu_s:g} s of CPU, too little to time; time more nets")
    return count / cpu_s


def figures(arguments):
    library_path = liberty.tables_path(arguments.build, arguments.flavour, arguments.corner)
    if not library_path.is_file():
        raise netbench.NetBenchError(f"{library_path} does not exist; characterise the {arguments.flavour} library "
                                     f"at {arguments.corner} first")
    try:
        library = liberty.read_library(library_path)
    except (ValueError, LibertyParserError) as error:
        raise netbench.NetBenchError(f"{library_path} does not read: {error}") from None
    kit_access = kit.Kit()
    net_list = nets.read(arguments.nets)
    thresholds = kit_access.thresholds(arguments.flavour, arguments.corner)
    receiver, sink, timed = timed_nets(kit_access, arguments.flavour, arguments.corner, net_list, library,
                                       library_path)
    groups = {item.case.driver: netbench.own_cell(library, library_path, item.case.driver) for item in timed}
    load = [os.getloadavg()]

    missing, ours_s = ours(timed, groups, net_list.input_slew_ps, thresholds)
    with tempfile.TemporaryDirectory(prefix="ceff_speed_") as folder:
        session = opensta(library_path.resolve(), timed, receiver, net_list, Path(folder))
    load.append(os.getloadavg())

    ours_rate = rate(len(timed), ours_s, "our calculator")
    opensta_s = session.find_delays_s + session.report_dcalc_s
    opensta_rate = rate(len(timed), opensta_s, "OpenSTA's report_dcalc")
    return {
        "generator": "benches/ceff_speed.py",
        "flavour": arguments.flavour, "corner": arguments.corner, "liberty": str(library_path),
        "net_list": str(arguments.nets), "nets": len(timed),
        "receiver": {"cell": receiver, "pin": RECEIVER_PIN, "rise_ff": sink["rise"], "fall_ff": sink["fall"]},
        "load_average": {"before": list(load[0]), "after": list(load[1])},
        "blas_threads": os.environ.get("OPENBLAS_NUM_THREADS", "unset"),
        "ours": {"user_cpu_s": ours_s, "nets_per_s": ours_rate, "without_figure": len(missing),
                 "reasons": [{"net": name, "error": error} for name, error in missing]},
        "opensta": {"version": session.version, "calculator": CALCULATOR, "arcs_reported": session.arcs,
                    "find_delays_user_cpu_s": session.find_delays_s,
                    "report_dcalc_user_cpu_s": session.report_dcalc_s, "user_cpu_s": opensta_s,
                    "session_user_cpu_s": session.session_s, "nets_per_s": opensta_rate,
                    "warnings": list(session.warnings)},
        "ratio": ours_rate / opensta_rate,
    }


def text(found):
    ours_figures, opensta_figures = found["ours"], found["opensta"]
    receiver = found["receiver"]
    load = found["load_average"]
    lines = [
        f"flavour {found['flavour']}, corner {found['corner']}, our Liberty {found['liberty']}, {found['nets']} nets "
        f"of {found['net_list']}",
        f"receiver pin: {receiver['cell']} pin {receiver['pin']} of our Liberty, rise {receiver['rise_ff']:g} fF, "
        f"fall {receiver['fall_ff']:g} fF",
        f"load average: before {' '.join(f'{value:.2f}' for value in load['before'])}, after "
        f"{' '.join(f'{value:.2f}' for value in load['after'])}; OPENBLAS_NUM_THREADS {found['blas_threads']}",
        f"our calculator: {found['nets']} nets, {ours_figures['without_figure']} without a figure, user CPU "
        f"{ours_figures['user_cpu_s']:.3f} s, {ours_figures['nets_per_s']:.1f} nets a second",
        f"OpenSTA {opensta_figures['version']} report_dcalc under {opensta_figures['calculator']}: {found['nets']} "
        f"nets, {opensta_figures['arcs_reported']} arcs reported, user CPU {opensta_figures['user_cpu_s']:.3f} s "
        f"(find_delays {opensta_figures['find_delays_user_cpu_s']:.3f} s, report_dcalc "
        f"{opensta_figures['report_dcalc_user_cpu_s']:.3f} s; whole session with reading "
        f"{opensta_figures['session_user_cpu_s']:.3f} s), {opensta_figures['nets_per_s']:.1f} nets a second",
        f"ratio of our nets a second to OpenSTA's: {found['ratio']:.3f}",
    ]
    lines += [f"no figure: {entry['net']}: {entry['error']}" for entry in ours_figures["reasons"]]
    lines += [f"OpenSTA warning: {warning}" for warning in opensta_figures["warnings"]]
    return "\n".join(lines) + "\n"


# ENTRY

def parser():
    found = argparse.ArgumentParser(
        description="Nets a second of our Ceff calculator and of OpenSTA's report_dcalc under dmp_ceff_two_pole on "
                    "every net of the net list, on our Liberty of one flavour and corner. Exit 0 when both timed "
                    "every net, 2 on bad input or a failed OpenSTA run.")
    found.add_argument("--build", type=Path, default=Path("build"), metavar="FOLDER",
                       help="build folder that holds our tables under tables/<corner>/ (default: build)")
    found.add_argument("--flavour", default="R", choices=list(kit.FLAVOURS), help="flavour (default: R)")
    found.add_argument("--corner", default="tt", choices=list(kit.CORNERS), help="corner (default: tt)")
    found.add_argument("--nets", type=Path, default=nets.NET_LIST, metavar="FILE",
                       help=f"net list (default: {nets.NET_LIST})")
    found.add_argument("--output", type=Path, metavar="FILE", help="also write the figures as JSON to FILE")
    return found


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        found = figures(arguments)
        print(text(found), end="")
        if arguments.output:
            files.replace(arguments.output, json.dumps(found, indent=1) + "\n")
            print(f"wrote {arguments.output}")
        return 0
    except cli.INPUT_ERRORS as error:
        print(f"ceff_speed: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"ceff_speed: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"ceff_speed: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
