import dataclasses
import re
import resource
import shutil
import subprocess
from pathlib import Path

from . import files, spef

CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima")
TCL = Path(__file__).resolve().parent.parent / "sta" / "dcalc.tcl"
TOP = "urban_pi_nets"
DRIVER = "drv"
RECEIVER = "rcv"
ARROWS = {"rise": "^", "fall": "v"}


class StaError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class NetCase:
    """One test net as OpenSTA sees it: its driver cell and pins, the side pins tied, and the edges timed."""
    identifier: str
    driver: str
    input: str
    output: str
    state: tuple
    inputs: tuple
    outputs: tuple
    input_edge: str
    output_edge: str


@dataclasses.dataclass(frozen=True)
class Delay:
    driver_delay_ps: float
    receiver_slew_ps: float
    pi: tuple = None


@dataclasses.dataclass(frozen=True)
class Report:
    delays: dict
    warnings: tuple
    kit_warnings: tuple
    cpu_s: float = 0.0


# NETLISTS

def module(case, receiver):
    """A structural Verilog module of the net: the driver with its side pins tied, the wire and the receiver."""
    tied = dict(case.state)
    connections = []
    for pin in case.inputs:
        if pin == case.input:
            connections.append(f".{pin}(in)")
        elif pin in tied:
            connections.append(f".{pin}(1'b{int(tied[pin])})")
        else:
            raise StaError(f"net {case.identifier}: side pin {pin} of {case.driver} has no level")
    for pin in case.outputs:
        connections.append(f".{pin}({case.identifier})" if pin == case.output else f".{pin}()")
    return (f"module {case.identifier} (in, out);\n"
            f"  input in;\n"
            f"  output out;\n"
            f"  wire {case.identifier};\n"
            f"  {case.driver} {DRIVER} ({', '.join(connections)});\n"
            f"  {receiver} {RECEIVER} (.A({case.identifier}), .Y(out));\n"
            f"endmodule\n")


def top_module(cases):
    ports = [f"in_{case.identifier}, out_{case.identifier}" for case in cases]
    lines = [f"module {TOP} ({', '.join(ports)});"]
    for case in cases:
        lines += [f"  input in_{case.identifier};", f"  output out_{case.identifier};",
                  f"  {case.identifier} {case.identifier} (.in(in_{case.identifier}), .out(out_{case.identifier}));"]
    return "\n".join(lines + ["endmodule", ""])


def tcl_list(values):
    for value in values:
        if re.search(r"[\s{}\[\]$\\\"]", str(value)):
            raise StaError(f"{value!r} cannot stand in a Tcl list as it is")
    return "{" + " ".join(str(value) for value in values) + "}"


def settings(liberty_files, verilog_files, spef_files, cases, input_slew_ps, receiver_load_ff, calculators):
    spefs = [item for case in cases for item in (case.identifier, spef_files[case.identifier])]
    nets = [item for case in cases for item in (case.identifier, case.input, case.output)]
    return "\n".join([
        f"set liberty_files {tcl_list(liberty_files)}",
        f"set verilog_files {tcl_list(verilog_files)}",
        f"set top {TOP}",
        f"set spef_files {tcl_list(spefs)}",
        f"set nets {tcl_list(nets)}",
        f"set input_slew {input_slew_ps:g}",
        f"set receiver_load {receiver_load_ff:g}",
        f"set calculators {tcl_list(calculators)}",
        f"source {TCL}",
        ""])


# REPORT

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KNOWN = [re.compile(pattern) for pattern in (
    r"^$", r"^\.+$", r"^Library: \S+$", r"^Cell: \S+$", r"^Arc sense: \S+$", r"^Arc type: \S+$",
    rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$", rf"^------- input_net_transition = {NUMBER}$",
    rf"^\|\s+total_output_net_capacitance = {NUMBER}$", rf"^\|(\s+{NUMBER})+$", r"^v\s+-+$",
    rf"^{NUMBER} \|(\s+{NUMBER})+$", rf"^Table value = {NUMBER}$", rf"^PVT scale factor = {NUMBER}$",
    rf"^Delay = {NUMBER}$", rf"^Slew = {NUMBER}$", rf"^Driver waveform slew = {NUMBER}$",
    r"^  Condition: \S.*$")]
SECTION = re.compile(r"^NET (\S+) (\S+)$")
EDGE = re.compile(r"^(\S+) -> (\S+) combinational$")
DISABLED = re.compile(r"^  Disabled by constant$")
EDGE_DELAY = re.compile(rf"^  ([\^v]) -> ([\^v]) ({NUMBER}):({NUMBER})( disabled)?$")
ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
PI = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})$")
SLEW = re.compile(rf"^RECEIVER SLEW ({NUMBER}) ({NUMBER})$")
WARNING = re.compile(r"^Warning(?: \d+)?: (.*)$")
ERROR = re.compile(r"^Error(?: \d+)?: (.*)$")


def parse(output, cases, calculators, kit_files=()):
    """Delays, slews and pi models of every net under every calculator, and the warnings; any other line fails."""
    by_name = {case.identifier: case for case in cases}
    kit_names = [str(path) for path in kit_files]
    sections, warnings, kit_warnings = {}, [], []
    current, done = None, False
    for number, line in enumerate(output.splitlines(), 1):
        where = f"line {number} of the OpenSTA report" + (f" (net {current['net']})" if current else "")
        if done:
            raise StaError(f"{where}: {line!r} follows DONE")
        if match := WARNING.match(line):
            (kit_warnings if any(name in line for name in kit_names) else warnings).append(match.group(1))
            continue
        if ERROR.match(line):
            raise StaError(f"{where}: OpenSTA reports {line!r}")
        if match := SECTION.match(line):
            net, calculator = match.groups()
            if net not in by_name or calculator not in calculators or (net, calculator) in sections:
                raise StaError(f"{where}: unexpected section {line!r}")
            current = {"net": net, "edges": [], "arcs": [], "slews": None}
            sections[(net, calculator)] = current
            continue
        if line == "DONE":
            done = True
            continue
        if current is None:
            raise StaError(f"{where}: {line!r} before the first net")
        if EDGE.match(line):
            current["edges"].append({"enabled": True, "delays": {}})
        elif DISABLED.match(line) and current["edges"]:
            current["edges"][-1]["enabled"] = False
        elif (match := EDGE_DELAY.match(line)) and current["edges"]:
            # A transition of its own that the tied pins rule out, as in a non-unate cell, is marked disabled.
            if not match.group(5):
                current["edges"][-1]["delays"][(match.group(1), match.group(2))] = float(match.group(4))
        elif match := ARC.match(line):
            current["arcs"].append({"arrows": (match.group(2), match.group(4)), "pi": []})
        elif (match := PI.match(line)) and current["arcs"]:
            current["arcs"][-1]["pi"].append(tuple(float(value) for value in match.groups()[:3]))
        elif match := SLEW.match(line):
            current["slews"] = {"rise": float(match.group(1)), "fall": float(match.group(2))}
        elif not any(pattern.match(line) for pattern in KNOWN):
            raise StaError(f"{where}: cannot read {line!r}")
    if not done:
        raise StaError("the OpenSTA report ends before DONE")

    delays = {}
    for case in cases:
        arrows = (ARROWS[case.input_edge], ARROWS[case.output_edge])
        for calculator in calculators:
            section = sections.get((case.identifier, calculator))
            if section is None:
                raise StaError(f"net {case.identifier}: no {calculator} section in the OpenSTA report")
            delays[(case.identifier, calculator)] = _delay(case, calculator, section, arrows)
    return Report(delays, tuple(warnings), tuple(kit_warnings))


def _delay(case, calculator, section, arrows):
    where = f"net {case.identifier} under {calculator}"
    enabled = [edge for edge in section["edges"] if edge["enabled"]]
    if len(enabled) != 1:
        raise StaError(f"{where}: {len(enabled)} arcs from {case.input} to {case.output} are enabled, not one")
    if arrows not in enabled[0]["delays"]:
        raise StaError(f"{where}: the enabled arc has no {' -> '.join(arrows)} delay")
    if section["slews"] is None:
        raise StaError(f"{where}: no receiver slew")
    pis = {pi for arc in section["arcs"] if arc["arrows"] == arrows for pi in arc["pi"]}
    if calculator.startswith("dmp") and not pis:
        raise StaError(f"{where}: no pi model for {' -> '.join(arrows)}")

    # Every arc of the edge prints the same pi model; it differs between edges only by the receiver's pin.
    pi = None
    if pis:
        near, resistance, far = sorted(pis)[0]
        if any(max(abs(a - b) for a, b in zip(other, (near, resistance, far))) > 1e-5 for other in pis):
            raise StaError(f"{where}: the arcs of one edge print different pi models {sorted(pis)}")
        pi = (near, resistance, far)
    return Delay(enabled[0]["delays"][arrows], section["slews"][case.output_edge], pi)


# RUN

def run(folder, liberty_files, cases, spef_files, receiver, input_slew_ps, receiver_load_ff,
        calculators=CALCULATORS, kit_files=()):
    """Write the netlists and settings into folder, run OpenSTA on every net and read its reports."""
    if not shutil.which("sta"):
        raise StaError("OpenSTA (sta) is not on PATH")
    for path in [*liberty_files, *spef_files.values()]:
        if not Path(path).is_file():
            raise StaError(f"{path} does not exist")

    # OpenSTA takes a SPEF with a pin missing from *CONN, a wrong total or a dangling piece without a word, and one
    # with a unit it does not know with only a warning, so every file is read here first.
    for name, path in spef_files.items():
        try:
            found = spef.read(path)
        except spef.SpefError as error:
            raise StaError(f"net {name}: {error}") from None
        if found.identifier != name:
            raise StaError(f"net {name}: {path} holds net {found.identifier}")
    folder = Path(folder).resolve()
    verilog_files = [files.replace(folder / f"{case.identifier}.v", module(case, receiver)) for case in cases]
    verilog_files.append(files.replace(folder / f"{TOP}.v", top_module(cases)))

    # One OpenSTA session a calculator. OpenSTA 3.1 ended by SIGSEGV in report_dcalc on a FAx1 net when a session
    # switched from a dmp_ceff calculator to arnoldi.
    processes = {}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for calculator in calculators:
        script = files.replace(folder / f"settings_{calculator}.tcl", settings(
            [Path(path).resolve() for path in liberty_files], verilog_files,
            {name: Path(path).resolve() for name, path in spef_files.items()}, cases, input_slew_ps,
            receiver_load_ff, [calculator]))
        processes[calculator] = subprocess.Popen(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                                 cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                                 text=True)
    outputs = {}
    for calculator, process in processes.items():
        outputs[calculator] = process.communicate()[0]
        files.replace(folder / f"sta_{calculator}.log", outputs[calculator])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for calculator, process in processes.items():
        if process.returncode != 0:
            raise StaError(f"OpenSTA exited with {process.returncode} under {calculator}; see "
                           f"{folder / f'sta_{calculator}.log'}")

    # Each session reads the same files, so a warning stands once however many sessions print it. OpenSTA names a
    # file by the path it was given, which is resolved here, so a kit file that is a link is named by its target.
    kit_files = [Path(path).resolve() for path in kit_files]
    delays, warnings, kit_warnings = {}, {}, {}
    for calculator, output in outputs.items():
        report = parse(output, cases, [calculator], kit_files)
        delays.update(report.delays)
        warnings.update(dict.fromkeys(report.warnings))
        kit_warnings.update(dict.fromkeys(report.kit_warnings))
    return Report(delays, tuple(warnings), tuple(kit_warnings), cpu)
