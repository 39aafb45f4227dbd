import argparse
import concurrent.futures
import datetime
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from liberty.parser import LibertyParserError

from . import characterize, deck, kit, liberty, logic, measure, nets, ngspice, pending, report, transient

BUILD = Path("build")


def _runner(arguments):
    return ngspice.Runner(arguments.build, kit.Kit().osdi, workers=arguments.workers, keep_raw=arguments.keep_raw)


def _names(text, flavour):
    return [kit.cell_name(base, flavour) for base in text.split(",") if base]


# CHECK-NAMES

def sweep_source(kit_access, flavour):
    candidates = []
    for name in kit_access.liberty_cells(flavour, "tt"):
        text = kit_access.liberty_cell_text(flavour, "tt", name)
        inputs = re.findall(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?direction\s*:\s*input", text)
        functions = re.findall(r"\bfunction\s*:\s*\"([^\"]*)\"", text)
        if inputs == ["A"] and len(functions) == 1 and re.sub(r"[\s()]", "", functions[0]) == "!A":
            candidates.append(name)
    if not candidates:
        raise kit.KitError(f"no cell of function !A in the {flavour} kit Liberty")
    fins = {name: kit.output_fins(kit_access.cell_netlist(flavour, name), name, "Y") for name in candidates}
    best = max(candidates, key=lambda name: (fins[name]["n"] + fins[name]["p"], name))
    return best, fins[best], len(candidates)


def check_names(arguments):
    kit_access = kit.Kit(arguments.kit)
    missing = []
    for flavour in arguments.flavours.split(","):
        for base in (*kit.DRIVERS, kit.RECEIVER):
            name = kit.cell_name(base, flavour)
            found = kit_access.has_cell(flavour, name)
            print(f"{flavour:3} {name:28} {'found' if found else 'MISSING'}")
            if not found:
                missing.append(name)
        source, fins, count = sweep_source(kit_access, flavour)
        print(f"{flavour:3} sweep source {source} ({fins['n']} n and {fins['p']} p fins on Y, "
              f"largest of {count} cells of function !A)")
    if missing:
        print(f"missing: {' '.join(missing)}")
        return 1
    return 0


# CHARACTERIZE

def _sample(path):
    try:
        data = tomllib.loads(Path(path).read_text())
        return [(entry["flavour"], entry["corners"], entry["cells"]) for entry in data["library"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SystemExit(f"sample {path} does not read: {error}")


def _libraries(arguments):
    if arguments.sample:
        return _sample(arguments.sample)
    corners = list(kit.CORNERS) if arguments.corner == "all" else arguments.corner.split(",")
    return [(arguments.flavour, corners, arguments.cells.split(","))]


def characterize_command(arguments):
    kit_access = kit.Kit()
    tasks = [(flavour, corner_name, kit.cell_name(base, flavour))
             for flavour, corners, bases in _libraries(arguments) for corner_name in corners for base in bases]

    def characterize_one(task):
        flavour, corner_name, name = task
        grid_file = characterize.grid_path(flavour, name, arguments.grids)
        if grid_file.is_file() and "misses" in json.loads(grid_file.read_text()):
            return None, f"{name}/{corner_name}: its refined grid still misses interpolation"
        try:
            return characterize.characterize_cell(runner, kit_access, flavour, corner_name, name, arguments.build,
                                                  arguments.grids), None
        except (characterize.CharacterizeError, ngspice.RunError, deck.DeckError, kit.KitError) as error:
            return None, f"{name}/{corner_name}: {error}"

    # Cells and corners run side by side on one pool of ngspice workers.
    with _runner(arguments) as runner, concurrent.futures.ThreadPoolExecutor(max_workers=len(tasks) or 1) as threads:
        outcomes = list(threads.map(characterize_one, tasks))

    summary, failed, models = [], [], {}
    for (flavour, corner_name, _), (result, failure) in zip(tasks, outcomes):
        models.setdefault((flavour, corner_name), [])
        if failure:
            failed.append(failure)
            continue
        model, figures = result
        models[(flavour, corner_name)].append(model)
        summary.append(figures)
    for (flavour, corner_name), cells in models.items():
        path = arguments.build / "lib" / corner_name / f"urban_pi_{flavour}_{corner_name}.lib"
        liberty.write_library(path, f"urban_pi_{flavour}_{corner_name}", kit.corner(corner_name),
                              kit_access.thresholds(flavour, corner_name), cells)
        print(f"wrote {path} with {len(cells)} cells")

    points = sum(figures["points"] for figures in summary)
    cpu = sum(figures["cpu_s"] for figures in summary)
    report = {"points": points, "cpu_s": round(cpu, 2), "cpu_s_per_point": round(cpu / points, 4) if points else None,
              "decks_simulated": runner.simulated, "decks_cached": runner.cached, "cells": summary, "failed": failed}
    (arguments.build / "lib").mkdir(parents=True, exist_ok=True)
    (arguments.build / "lib" / "characterization.json").write_text(json.dumps(report, indent=1) + "\n")
    print(f"table points {points}, CPU {cpu:.1f} s, {report['cpu_s_per_point']} CPU-s a point; "
          f"decks simulated {runner.simulated}, from cache {runner.cached}")
    for line in failed:
        print(f"left out: {line}")
    return 1 if failed else 0


def refine_command(arguments):
    kit_access = kit.Kit()
    with _runner(arguments) as runner:
        return _refine(arguments, kit_access, runner)


def _refine(arguments, kit_access, runner):
    corners = list(kit.CORNERS) if arguments.corner == "all" else arguments.corner.split(",")
    status = 0
    for name in _names(arguments.cells, arguments.flavour):
        grid, remaining = characterize.refine_cell(runner, kit_access, arguments.flavour, name, corners,
                                                   arguments.build, arguments.grids)
        sizes = ", ".join(f"{output}/{related} {len(index_1)}x{len(index_2)}"
                          for (output, related), (index_1, index_2) in sorted(grid.items()))
        print(f"{name}: {sizes}")
        for arc, miss in remaining.items():
            print(f"{name} {arc} still misses: {miss['kind']} {miss['error_pct']:.1f} % at slew {miss['slew']:g} ps, "
                  f"load {miss['load']:g} fF ({miss['series']} {miss['corner']})")
            status = 1
    print(f"decks simulated {runner.simulated}, from cache {runner.cached}, CPU {runner.cpu_s:.1f} s")
    return status


# NET LIST

def net_list_command(arguments):
    kit_access = kit.Kit()
    arcs = transient.driver_arcs(transient.driver_setups(kit_access, arguments.flavour, "tt"))
    receiver = kit.cell_name(kit.RECEIVER, arguments.flavour)
    libraries = {}
    for corner_name in kit.CORNERS:
        path = arguments.build / "lib" / corner_name / f"urban_pi_{arguments.flavour}_{corner_name}.lib"
        try:
            libraries[corner_name] = liberty.read_library(path)
        except (ValueError, LibertyParserError) as error:
            raise nets.NetError(f"{path}: {error}; characterise the {arguments.flavour} library at every corner "
                                f"first") from None
    receiver_ff = max(max(liberty.pin_capacitance(library, receiver, "A").values())
                      for library in libraries.values())

    def delay(driver, output, pin, state, edge, slew, load):
        output_edge = logic.output_edge(nets.sense(arcs[(driver, output)], pin, state), edge)
        table = liberty.timing_table(libraries["tt"], kit.cell_name(driver, arguments.flavour), output, pin,
                                     logic.when(state) or None, f"cell_{output_edge}")
        return table.lookup(slew, load)

    every = nets.full_set(arcs, receiver_ff)
    sample = nets.sample_set(arcs, receiver_ff, delay, nets.INPUT_SLEW_PS)
    net_list = nets.NetList(kit.RECEIVER, nets.RECEIVER_LOAD_FF, nets.INPUT_SLEW_PS, tuple(every), tuple(sample))
    source = (f"from the kit's max_capacitance, the largest {receiver} pin capacitance of our {arguments.flavour} "
              f"libraries ({receiver_ff:.4f} fF) and the slowest side state in our tt library")
    arguments.output.write_text(nets.text(net_list, source))
    print(f"wrote {arguments.output}: {len(every)} nets, {len(sample)} in the sample")
    return 0


# SIGNOFF BENCHES

def nets_bench_command(arguments):
    kit_access = kit.Kit()
    if arguments.corner:
        setting = transient.kit_setting(kit_access, arguments.flavour, arguments.corner, arguments.build)
    else:
        setting = transient.signoff_setting(arguments.flavour)
    net_list = nets.read(arguments.nets)
    print(f"corner {setting.corner.name}, models from {setting.header}, cells from {setting.netlist}, "
          f"urban_pi from {Path(transient.__file__).parent}")
    with _runner(arguments) as runner:
        results = transient.simulate_nets(runner, kit_access, setting, net_list, arguments.build)
    for row in results:
        print(f"{row['net']}: driver output {row['net_delay_ps']:.2f} ps on the net, {row['pi_delay_ps']:.2f} ps on "
              f"its pi model")
    print(f"decks simulated {runner.simulated}, from cache {runner.cached}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.build / "nets" / setting.corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nets.json").write_text(json.dumps(
        {"corner": setting.corner.name, "decks_simulated": runner.simulated, "decks_cached": runner.cached,
         "nets": results}, indent=1) + "\n")
    worst = transient.worst_error_pct([(row["pi_delay_ps"], row["net_delay_ps"]) for row in results])
    print(f"pi_delay_worst_pct = {worst:.3f}")
    return 0


# PENDING

def pending_command(arguments):
    rows = pending.read_pending(arguments.path)
    print(f"signoff/pending: {len(rows)} open rows")
    for key, reason in rows:
        print(f"  {key:40} {reason}")
    accuracy = pending.accuracy_rows(rows)
    for key, _ in accuracy:
        print(f"an accuracy figure may not stand on the pending list: {key}")
    return 1 if accuracy else 0


# REPORT

def _source_state():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=False)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                           check=False)
    if head.returncode != 0:
        return "outside a git checkout"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report_command(arguments):
    run = (f"Run: `make characterize` and `signoff run signoff/urban_pi.toml` from {_source_state()}, "
           f"{datetime.date.today().isoformat()}, {os.cpu_count()} cores.")
    if arguments.nets:
        output = arguments.output or Path("reports/nets.md")
        png = output.with_name("nets_pi_error.png")
        report.write_nets(arguments.build, output, png, run)
        print(f"wrote {output} and {png}")
        return 0
    output = arguments.output or Path("reports/characterization.md")
    report.write_characterization(arguments.build, output, run)
    print(f"wrote {output}")
    return 0


# ENTRY

def main(argv=None):
    parser = argparse.ArgumentParser(prog="urban-pi")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--keep-raw", action="store_true")
    commands = parser.add_subparsers(dest="command", required=True)

    names = commands.add_parser("check-names", help="look up the bench cells in the kit netlists")
    names.add_argument("--kit", default="asap7")
    names.add_argument("--flavours", default="R,L,SL")

    run = commands.add_parser("characterize", help="characterise cells into Liberty")
    run.add_argument("--flavour", default="R")
    run.add_argument("--corner", default="tt")
    run.add_argument("--cells", default="INVx2,NAND2xp33")
    run.add_argument("--sample", type=Path)
    run.add_argument("--grids", type=Path, default=characterize.GRIDS)

    refine = commands.add_parser("refine", help="add index points where interpolation misses")
    refine.add_argument("--flavour", default="R")
    refine.add_argument("--corner", default="all")
    refine.add_argument("--cells", default="INVx2,NAND2xp33")
    refine.add_argument("--grids", type=Path, default=characterize.GRIDS)

    listing = commands.add_parser("net-list", help="write the net list and its CI sample")
    listing.add_argument("--flavour", default="R")
    listing.add_argument("--output", type=Path, default=nets.NET_LIST)

    bench = commands.add_parser("nets-bench", help="the nets bench: distributed nets and their pi playbacks")
    bench.add_argument("--flavour", default="R")
    bench.add_argument("--corner", help="run on the kit's corner; without it, on the files that signoff hands over")
    bench.add_argument("--nets", type=Path, default=nets.NET_LIST)

    listed = commands.add_parser("pending", help="print the pending list; fail on an accuracy row")
    listed.add_argument("path", type=Path, nargs="?", default=Path("signoff/pending"))

    written = commands.add_parser("report", help="write the characterisation report from the last run")
    written.add_argument("--output", type=Path)
    written.add_argument("--nets", action="store_true", help="the pi playback report of the nets bench")

    arguments = parser.parse_args(argv)
    handlers = {"check-names": check_names, "characterize": characterize_command, "refine": refine_command,
                "pending": pending_command, "report": report_command,
                "net-list": net_list_command, "nets-bench": nets_bench_command}
    try:
        return handlers[arguments.command](arguments)
    except (kit.KitError, ngspice.RunError, deck.DeckError, characterize.CharacterizeError,
            pending.PendingError, report.ReportError, nets.NetError, transient.TransientError,
            measure.MeasureError) as error:
        print(f"urban-pi: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
