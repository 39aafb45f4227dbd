import dataclasses
import hashlib
import math
import os
import time
from pathlib import Path

import numpy as np

from . import ceff, cell, deck, edits, files, kit, liberty, measure, nets, reduce, spef, sta, wire
from .cell import Series
from .ngspice import DeckFailed
from .testbench import common, operating_point, pincap
from .testbench import lumped as lumped_deck
from .testbench import net as net_deck

SIGNOFF_VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


class NetBenchError(Exception):
    pass


# MODELS AND CELLS

@dataclasses.dataclass(frozen=True)
class Setting:
    """Where a run takes its card, temperature, supply and cell netlists from, the options it adds to the decks'
    own, and the device edits of its cells."""
    corner: kit.Corner
    flavour: str
    header: Path
    netlist: Path
    options: str = ""
    edits: tuple = ()


def signoff_setting(flavour="R", environment=None):
    """Card, temperature, supply and cells only from the files and values that signoff hands a bench."""
    environment = os.environ if environment is None else environment
    missing = [name for name in SIGNOFF_VARIABLES if not environment.get(name)]
    if missing:
        raise NetBenchError(f"a signoff bench needs {', '.join(missing)} in its environment, which signoff sets; "
                            f"outside signoff, give --corner to run on the kit's corner")
    name = environment["SIGNOFF_CORNER"]
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise NetBenchError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']!r} or SIGNOFF_TEMP "
                            f"{environment['SIGNOFF_TEMP']!r} is not a number") from None
    corner = dataclasses.replace(kit.corner(name), card="", vdd=vdd, temp=temp)
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise NetBenchError(f"signoff's file {path} does not exist")
    return Setting(corner, flavour, header.resolve(), netlist.resolve())


def kit_setting(kit_access, flavour, corner_name, build):
    """The kit's card and netlist at one of its corners, for runs outside signoff."""
    corner = kit.corner(corner_name)
    header = Path(build) / "nets" / corner_name / "header.sp"
    _write_if_changed(header, f"* kit corner {corner_name}\n{deck.include_line(kit_access.card(corner_name))}\n"
                              f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    return Setting(corner, flavour, header.resolve(), kit_access.netlist(flavour))


def _write_if_changed(path, text):
    if not path.is_file() or path.read_text() != text:
        files.replace(path, text)


def cell_file(setting, name, build):
    """One cell out of the setting's netlist, devices renamed for OSDI, in a file named by its content. An edited
    cell is followed by its renamed copy, so that the file defines the kit's cell untouched and no name twice."""
    text = kit.extract_cell(kit.subckt_blocks(setting.netlist), name, setting.netlist)
    title = f"* {name} from {setting.netlist.name}, devices renamed for OSDI"
    if name in edits.copy_names(setting.edits):
        text += edits.edited_copy(text, name, setting.edits)
        changed = ", ".join(f"{edit.device} at nfin={edit.nfin:g}" for edit in setting.edits if edit.cell == name)
        title += f", with its copy {edits.instance(setting.edits, name)} that has {changed}"
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    path = Path(build) / "nets" / "cells" / f"{name}-{digest}.sp"
    _write_if_changed(path, f"{title}\n{text}")
    return path.resolve()


# RUNS

def run_settled(runner, make_job, plans, stage=None, key=lambda plan: plan.net.name):
    """Run one deck a plan; an unsettled deck runs again at twice its stop time, at most twice."""
    scale = {key(plan): 1.0 for plan in plans}
    found = {}
    remaining = list(plans)
    while remaining:
        records = runner.run([make_job(plan, scale[key(plan)]) for plan in remaining], stage=stage)
        again = []
        for plan, record in zip(remaining, records):
            if not record["ok"]:
                raise DeckFailed(f"{record['name']} failed: {record.get('message')}")
            if record["values"]["settled"]:
                found[key(plan)] = record
                continue
            scale[key(plan)] *= 2.0
            if scale[key(plan)] > 2.0 ** common.RETRIES:
                raise DeckFailed(f"{record['name']} did not settle within 1 % of the rail after {common.RETRIES} "
                                 f"retries at twice the stop time")
            again.append(plan)
        remaining = again
    return found


def start(series):
    """What fixes the operating point of a starting state: the cell, the input, the side state and the input edge,
    and the output measured, which the operating-point deck names 'out' and the net deck too."""
    return series.cell, series.related, series.output, series.state, series.input_edge


def operating_points(runner, series_list, setups, setting, files, stage):
    """The node voltages of each starting state of the series, from the setting's header, by start(series)."""
    starts = {}
    for series in series_list:
        starts.setdefault(start(series), series)
    jobs = [operating_point.job(setups[series.cell], series, setting.corner, None, files[series.cell],
                                header=setting.header, options=setting.options)
            for series in starts.values()]
    voltages = {}
    for key, record in zip(starts, runner.run(jobs, stage=stage)):
        if not record["ok"]:
            raise DeckFailed(f"{record['name']} failed: {record.get('message')}")
        voltages[key] = record["values"]["voltages"]
    return voltages


def receiver_capacitance(runner, kit_access, setting, receiver, files):
    """Rise and fall pin capacitance of the receiver, measured on the setting's own netlist."""
    setup = cell.cell_setup(kit_access, setting.flavour, setting.corner.name, receiver)
    setup = dataclasses.replace(setup, name=edits.instance(setting.edits, receiver))
    pin = setup.inputs[0]
    record = runner.run([pincap.job(setup, pin, setting.corner, None, files[receiver], header=setting.header,
                                    options=setting.options)],
                        stage=f"{setting.corner.name} receiver pin capacitance")[0]
    if not record["ok"]:
        raise DeckFailed(f"{record['name']} failed: {record.get('message')}")
    values = record["values"]
    return {"rise": values["rise_capacitance_ff"], "fall": values["fall_capacitance_ff"]}


def driver_arcs(setups):
    """Inputs, function and the kit's max_capacitance of every output of every driver."""
    arcs = {}
    for base, setup in setups.items():
        for output, function in setup.outputs.items():
            if output not in setup.max_capacitance:
                raise NetBenchError(f"the kit's {setup.name} pin {output} has no max_capacitance")
            arcs[(base, output)] = nets.Arc(tuple(setup.inputs), function, setup.max_capacitance[output])
    return arcs


def plan_nets(kit_access, setting, net_list, receiver_ff):
    """Check every net against its driver and reduce its wire, before any deck of the nets is rendered."""
    drivers = cell.driver_setups(kit_access, setting.flavour, setting.corner.name)
    arcs = driver_arcs(drivers)
    setups, plans = {}, []
    senses = {}
    for net in net_list.nets:
        if (net.driver, net.output) not in arcs:
            raise nets.NetError(f"net {net.name}: {net.driver} with output {net.output} is not a driver of the bench")
        senses[net] = nets.check(net, arcs[(net.driver, net.output)], max(receiver_ff.values()))
    for net in net_list.sample:
        sense = senses[net]
        name = kit.cell_name(net.driver, setting.flavour)
        setups[name] = drivers[net.driver]
        series = Series(name, net.output, net.input, net.state, sense, net.edge)
        chain = wire.chain(net.wire, net.length_um)
        tree = reduce.tree_of(chain, receiver_ff[series.output_edge])
        total = chain.total_capacitance_ff + receiver_ff[series.output_edge]
        delay, transition = cell.estimate(setups[name], series, net_list.input_slew_ps, total)
        plans.append(net_deck.Plan(net, series, chain, reduce.pi_model(tree), reduce.elmore(tree)["far"],
                                   receiver_ff[series.output_edge], delay, transition))
    return setups, plans


@dataclasses.dataclass(frozen=True)
class Bench:
    """The nets of a sample with all that their decks need: the plans, the drivers as instantiated, their cell files,
    the operating points by start(series), and the net list with the receiver as instantiated."""
    setting: Setting
    thresholds: measure.Thresholds
    setups: dict
    plans: list
    files: dict
    voltages: dict
    net_list: nets.NetList


def prepare(runner, kit_access, setting, net_list, build):
    """Receiver pin, plans, cell files and operating points of every net of the sample, before any net deck."""
    thresholds = kit_access.thresholds(setting.flavour, setting.corner.name)
    receiver = kit.cell_name(net_list.receiver, setting.flavour)
    drivers = {kit.cell_name(net.driver, setting.flavour) for net in net_list.sample}
    edits.check(setting.edits, drivers | {receiver})
    files = {receiver: cell_file(setting, receiver, build)}
    receiver_ff = receiver_capacitance(runner, kit_access, setting, receiver, files)
    setups, plans = plan_nets(kit_access, setting, net_list, receiver_ff)

    # The decks of an edited cell instantiate its renamed copy, which its cell file also holds
    for name in [*setups, receiver]:
        files[name] = files.get(name) or cell_file(setting, name, build)
        files[edits.instance(setting.edits, name)] = files[name]
    setups = {name: dataclasses.replace(setup, name=edits.instance(setting.edits, name))
              for name, setup in setups.items()}
    deck_list = dataclasses.replace(net_list, receiver=edits.instance(setting.edits, receiver))

    # One operating point a driver, input, measured output, side state and input edge serves all its nets.
    voltages = operating_points(runner, [plan.series for plan in plans], setups, setting, files,
                                f"{setting.corner.name} operating point")
    return Bench(setting, thresholds, setups, plans, files, voltages, deck_list)


def simulate_nets(runner, kit_access, setting, net_list, build, playback=True):
    """The distributed net and, with playback, its pi model for every net of the sample, measured at the driver
    output."""
    return simulate_bench(runner, prepare(runner, kit_access, setting, net_list, build), playback)


def simulate_bench(runner, bench, playback=True):
    """The net decks and, with playback, the pi decks of a prepared bench, one row a net."""
    setting = bench.setting

    def job_maker(kind):
        def make(plan, scale):
            return net_deck.job(kind, plan, setting, bench.setups[plan.series.cell], bench.thresholds, bench.files,
                                bench.voltages[start(plan.series)], bench.net_list, scale)
        return make

    distributed = run_settled(runner, job_maker("net"), bench.plans, f"{setting.corner.name} nets")
    models = run_settled(runner, job_maker("pi"), bench.plans, f"{setting.corner.name} pi models") if playback else {}
    results = []
    for plan in bench.plans:
        net_values = distributed[plan.net.name]["values"]
        row = {
            "net": plan.net.name, "corner": setting.corner.name, "output_edge": plan.series.output_edge,
            "total_capacitance_ff": plan.chain.total_capacitance_ff + plan.receiver_ff,
            "receiver_ff": plan.receiver_ff, "c_near_ff": plan.pi.c_near, "resistance_ohm": plan.pi.resistance,
            "c_far_ff": plan.pi.c_far, "elmore_ps": plan.elmore_ps,
            "net_delay_ps": net_values["delay_ps"]["out"], "net_slew_ps": net_values["slew_ps"]["out"],
            "far_delay_ps": net_values["delay_ps"]["far"], "far_slew_ps": net_values["slew_ps"]["far"],
            "peak_supply_ma": net_values["peak_supply_ma"], "net_cpu_s": distributed[plan.net.name]["cpu_s"],
        }
        if playback:
            pi_record = models[plan.net.name]
            row.update({"pi_delay_ps": pi_record["values"]["delay_ps"]["out"],
                        "pi_slew_ps": pi_record["values"]["slew_ps"]["out"], "pi_cpu_s": pi_record["cpu_s"]})
        results.append(row)
    return results


def simulate_lumped(runner, bench, rows):
    """The driver of each net into one capacitor of its Ceff1 on our Liberty. Each row gains the run under 'lumped'
    and the three terms of its driver-delay error under 'ceff_split', both None where our calculator gave no
    Ceff1."""
    plans = {plan.net.name: plan for plan in bench.plans}
    chosen, ceff1, table, calculator = [], {}, {}, {}
    for row in rows:
        figures = _calculator(row, "own")
        if "error" in figures:
            continue
        name = row["net"]
        if name not in plans:
            raise NetBenchError(f"net {name!r} is no net of the bench")
        ceff1[name] = _number(figures.get("ceff1_ff"), f"net {name!r} has ceff1_ff")
        table[name] = _number(figures.get("table_delay_ps"), f"net {name!r} has table_delay_ps")
        calculator[name] = _number(figures.get("driver_delay_ps"), f"net {name!r} has driver_delay_ps")
        chosen.append(plans[name])

    def make(plan, scale):
        return lumped_deck.job(plan, bench.setting, bench.setups[plan.series.cell], bench.thresholds, bench.files,
                               bench.voltages[start(plan.series)], bench.net_list, ceff1[plan.net.name], scale)

    found = run_settled(runner, make, chosen, f"{bench.setting.corner.name} lumped Ceff1")
    for row in rows:
        record = found.get(row["net"])
        if record is None:
            row["lumped"], row["ceff_split"] = None, None
            continue
        name, values = row["net"], record["values"]
        row["lumped"] = {"ceff1_ff": ceff1[name], "delay_ps": values["delay_ps"], "slew_ps": values["slew_ps"],
                         "cpu_s": record["cpu_s"]}
        row["ceff_split"] = delay_split(calculator[name], table[name], values["delay_ps"],
                                        _reference(row, "net_delay_ps"))
    return rows


# FIGURES

FLOOR_PS = 2.0


def worst_error_pct(pairs, floor_ps=FLOOR_PS):
    """The worst relative error of model against reference over the pairs off by more than the floor, else 0."""
    if not pairs:
        raise NetBenchError("no delay pair to compare")
    worst = 0.0
    for model, reference in pairs:
        if not (np.isfinite(model) and np.isfinite(reference)) or reference <= 0.0:
            raise NetBenchError(f"a delay pair ({model}, {reference}) ps cannot be compared")
        if abs(model - reference) > floor_ps:
            worst = max(worst, 100.0 * abs(model - reference) / reference)
    return worst


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise NetBenchError(f"{what} {value!r}, not a finite number")
    return float(value)


def _reference(row, field):
    value = _number(row.get(field), f"net {row.get('net')!r} has {field}")
    if value <= 0.0:
        raise NetBenchError(f"net {row.get('net')!r} has {field} {value!r} ps of ngspice, which is not positive")
    return value


def _calculator(row, library):
    """Our calculator's figures of a bench row on one library: numbers, or an error with its reason."""
    try:
        figures = row["sta"][library]["urban_pi"]
    except (KeyError, TypeError):
        raise NetBenchError(f"net {row.get('net')!r} has no figures of our calculator on "
                            f"{LIBRARY_NAMES[library]}") from None
    if not isinstance(figures, dict):
        raise NetBenchError(f"the figures of our calculator of net {row.get('net')!r} on {LIBRARY_NAMES[library]} "
                            f"are {figures!r}, not an object")
    if "error" in figures and (not isinstance(figures["error"], str) or not figures["error"]):
        raise NetBenchError(f"net {row.get('net')!r} has an empty error on {LIBRARY_NAMES[library]}")
    return figures


def _flag(figures, field, net):
    value = figures.get(field)
    if not isinstance(value, bool):
        raise NetBenchError(f"net {net!r} has {field} {value!r}, not true or false")
    return value


CEFF_PAIRS = (("ceff_delay", "driver_delay_ps", "net_delay_ps"), ("far_delay", "far_delay_ps", "far_delay_ps"),
              ("far_slew", "far_slew_ps", "far_slew_ps"))


def ceff_bench(rows):
    """Our calculator on our Liberty against ngspice of each net: the worst error of each figure over the nets off
    by more than FLOOR_PS (0 when none is), the far-end slew of shielded nets apart, the count of nets in each
    class, and the nets without a figure, with their reasons."""
    if not rows:
        raise NetBenchError("the bench holds no net to compare")
    pairs = {name: [] for name in ("ceff_delay", "far_delay", "far_slew", "far_slew_shielded")}
    missing = []
    for row in rows:
        figures = _calculator(row, "own")
        references = {field: _reference(row, field) for _, _, field in CEFF_PAIRS}
        if "error" in figures:
            missing.append((row["net"], figures["error"]))
            continue
        shielded = _flag(figures, "shielded", row["net"])
        for name, key, field in CEFF_PAIRS:
            if name == "far_slew" and shielded:
                name = "far_slew_shielded"
            pairs[name].append((_number(figures.get(key), f"net {row['net']!r} has {key}"), references[field]))

    # A class without a net has no error; its count stands beside it
    found = {f"{name}_worst_pct": worst_error_pct(compared) if compared else 0.0 for name, compared in pairs.items()}
    found["far_slew_unshielded_nets"] = len(pairs["far_slew"])
    found["far_slew_shielded_nets"] = len(pairs["far_slew_shielded"])
    found["ceff_missing"] = len(missing)
    return found, missing


@dataclasses.dataclass(frozen=True)
class KitMedian:
    """Median driver-delay error of our calculator on the kit's tables over the nets whose Ceff1 lookup lies inside
    the kit's index, None without such a net; the nets outside and the nets without a figure are counted."""
    median_pct: float | None
    inside: int
    outside: int
    missing: int


def kit_median(rows):
    if not rows:
        raise NetBenchError("the bench holds no net to compare")
    errors, outside, missing = [], 0, 0
    for row in rows:
        figures = _calculator(row, "kit")
        reference = _reference(row, "net_delay_ps")
        if "error" in figures:
            missing += 1
            continue
        delay = _number(figures.get("driver_delay_ps"), f"net {row['net']!r} has driver_delay_ps")
        if not _flag(figures, "ceff1_inside", row["net"]):
            outside += 1
            continue
        errors.append(100.0 * abs(delay - reference) / reference)
    return KitMedian(float(np.median(errors)) if errors else None, len(errors), outside, missing)


def delay_split(calculator_ps, table_ps, lumped_ps, net_ps):
    """The calculator's driver-delay error against the net in three terms that add up to it, each in % of the net's
    delay: the table at Ceff1 against the lumped run, the calculator against the table at Ceff1, and the lumped run
    against the net."""
    return {"table_pct": 100.0 * (table_ps - lumped_ps) / net_ps,
            "source_pct": 100.0 * (calculator_ps - table_ps) / net_ps,
            "ceff1_pct": 100.0 * (lumped_ps - net_ps) / net_ps,
            "total_pct": 100.0 * (calculator_ps - net_ps) / net_ps}


# STATIC TIMING

LIBRARIES = ("own", "kit")
LIBRARY_NAMES = {"own": "our Liberty", "kit": "the kit's Liberty"}


def sta_cases(drivers, net_list, rows):
    """The nets of the rows as OpenSTA sees them, with their driver's pins and the edges simulated."""
    sample = {net.name: net for net in net_list.sample}
    cases = []
    for row in rows:
        net = sample[row["net"]]
        setup = drivers[net.driver]
        cases.append(sta.NetCase(spef.identifier(net.name), setup.name, net.input, net.output, net.state,
                                 tuple(setup.inputs), tuple(setup.outputs), net.edge, row["output_edge"]))
    return cases


def library_path(setting, build):
    """Our tables of the setting's flavour and corner. A net loads both outputs of FAx1 alike, as the tables take
    them, so it may time SN, which the written Liberty leaves out."""
    return liberty.tables_path(build, setting.flavour, setting.corner.name)


def timing_libraries(kit_access, setting, build):
    """Our Liberty of the corner, and the kit's files of the corner that hold the cells of the bench."""
    flavour, corner = setting.flavour, setting.corner.name
    own = library_path(setting, build)
    if not own.is_file():
        raise NetBenchError(f"{own} does not exist; characterise the {flavour} library at {corner} first")
    # The kit ships some libraries in two releases with the same cells, which OpenSTA reads as one library given
    # twice, so only the first file that holds a cell still wanted is read.
    wanted = {kit.cell_name(base, flavour) for base in (*kit.DRIVERS, kit.RECEIVER)}
    shipped = []
    for path in kit_access.liberty_files(flavour, corner):
        found = wanted & set(kit.cell_blocks(path))
        if found:
            shipped.append(path)
            wanted -= found
    if wanted:
        raise NetBenchError(f"no kit Liberty of {flavour} at {corner} holds {', '.join(sorted(wanted))}")
    return {"own": [own], "kit": shipped}


def arc_tables(cell_group, output, related, state, edge, input_slew_ps):
    return ceff.ArcTables(liberty.state_table(cell_group, output, related, state, f"cell_{edge}"),
                          liberty.state_table(cell_group, output, related, state, f"{edge}_transition"),
                          input_slew_ps)


def table_delay(cell_group, case, input_slew_ps, load_ff):
    """The library's delay of the net's arc at one load, as our calculator looks it up."""
    return arc_tables(cell_group, case.output, case.input, case.state, case.output_edge, input_slew_ps).delay(load_ff)


def calculate(cell_group, output, related, state, edge, input_slew_ps, chain, sink_ff, thresholds):
    """Our calculator on the arc that a side state selects in a library's cell, into a segment chain with a sink
    pin at its far end."""
    tree = reduce.tree_of(chain, sink_ff)
    tables = arc_tables(cell_group, output, related, state, edge, input_slew_ps)
    return ceff.solve(tables, reduce.pi_model(tree), reduce.transfer_moments(tree)["far"], reduce.elmore(tree)["far"],
                      ceff.levels(thresholds, edge))


def ceff_figures(cell_group, case, row, net, net_list, thresholds):
    """Our calculator on one library's tables of the net's arc, or the reason it gave no figure."""
    try:
        result = calculate(cell_group, case.output, case.input, case.state, case.output_edge,
                           net_list.input_slew_ps, wire.chain(net.wire, net.length_um), row["receiver_ff"],
                           thresholds)
    except ceff.CeffError as error:
        return {"error": str(error)}
    return figures_of(result)


def figures_of(result):
    """The figures of a Ceff result that reports and result sets carry."""
    return {"total_ff": result.total_ff, "ceff1_ff": result.ceff1_ff, "ceff2_ff": result.ceff2_ff,
            "iterations1": result.iterations1, "iterations2": result.iterations2,
            "driver_delay_ps": result.driver_delay_ps, "driver_slew_ps": result.driver_slew_ps,
            "far_delay_ps": result.far_delay_ps, "far_slew_ps": result.far_slew_ps, "elmore_ps": result.elmore_ps,
            "shielded": bool(result.shielded), "ceff1_inside": bool(result.ceff1_inside), "outside": result.outside,
            "steps": result.steps}


def time_nets(kit_access, setting, net_list, rows, build):
    """OpenSTA's calculators and ours on every net of the rows, on our Liberty and on the kit's.

    Each row gains its figures under 'sta'. OpenSTA's report of each library comes back, with the CPU time of our
    calculator on that library's tables."""
    flavour, corner = setting.flavour, setting.corner.name
    drivers = cell.driver_setups(kit_access, flavour, corner)
    cases = sta_cases(drivers, net_list, rows)
    sample = {net.name: net for net in net_list.sample}
    receiver = kit.cell_name(net_list.receiver, flavour)
    thresholds = kit_access.thresholds(flavour, corner)

    # One SPEF a net
    spefs = {}
    for case, row in zip(cases, rows):
        net = sample[row["net"]]
        spefs[case.identifier] = spef.write(Path(build) / "spef" / f"{case.identifier}.spef", net.name,
                                            wire.chain(net.wire, net.length_um), driver=sta.DRIVER,
                                            driver_pin=case.output, receiver=sta.RECEIVER)

    # OpenSTA and our calculator on each library
    reports, cpu = {}, {}
    for library, liberty_files in timing_libraries(kit_access, setting, build).items():
        report = sta.run(Path(build) / "sta" / corner / library, liberty_files, cases, spefs, receiver,
                         net_list.input_slew_ps, net_list.receiver_load_ff,
                         kit_files=liberty_files if library == "kit" else ())
        reports[library] = report
        if library == "kit":
            groups = {case.driver: kit_access.liberty_cell(flavour, corner, case.driver) for case in cases}
        else:
            own = liberty.read_library(liberty_files[0])
            groups = {case.driver: own_cell(own, liberty_files[0], case.driver) for case in cases}
        started = time.process_time()
        for case, row in zip(cases, rows):
            figures = {calculator: dataclasses.asdict(report.delays[(case.identifier, calculator)])
                       for calculator in sta.CALCULATORS}
            figures["urban_pi"] = ceff_figures(groups[case.driver], case, row, sample[row["net"]], net_list,
                                               thresholds)
            row.setdefault("sta", {})[library] = figures
        cpu[library] = time.process_time() - started

        # The table at Ceff1, which splits the driver-delay error
        for case, row in zip(cases, rows):
            found = row["sta"][library]["urban_pi"]
            if "error" not in found:
                found["table_delay_ps"] = table_delay(groups[case.driver], case, net_list.input_slew_ps,
                                                      found["ceff1_ff"])
    return reports, cpu


def own_cell(library, path, name):
    groups = library.get_groups("cell", name)
    if len(groups) != 1:
        raise NetBenchError(f"{path} holds {len(groups)} cells named {name}")
    return groups[0]


def error_pct(pairs):
    """Worst and median relative error in % of model against reference over all pairs."""
    if not pairs:
        raise NetBenchError("no pair to compare")
    errors = []
    for model, reference in pairs:
        if not (np.isfinite(model) and np.isfinite(reference)) or reference <= 0.0:
            raise NetBenchError(f"a pair ({model}, {reference}) cannot be compared")
        errors.append(100.0 * abs(model - reference) / reference)
    return max(errors), float(np.median(errors))
