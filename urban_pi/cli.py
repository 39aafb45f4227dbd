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

from . import characterize, deck, kit, liberty, ngspice, pending, report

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
    report.write_characterization(arguments.build, arguments.output, run)
    print(f"wrote {arguments.output}")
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

    listed = commands.add_parser("pending", help="print the pending list; fail on an accuracy row")
    listed.add_argument("path", type=Path, nargs="?", default=Path("signoff/pending"))

    written = commands.add_parser("report", help="write the characterisation report from the last run")
    written.add_argument("--output", type=Path, default=Path("reports/characterization.md"))

    arguments = parser.parse_args(argv)
    handlers = {"check-names": check_names, "characterize": characterize_command, "refine": refine_command,
                "pending": pending_command, "report": report_command}
    try:
        return handlers[arguments.command](arguments)
    except (kit.KitError, ngspice.RunError, deck.DeckError, characterize.CharacterizeError,
            pending.PendingError, report.ReportError) as error:
        print(f"urban-pi: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
