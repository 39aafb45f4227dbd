import argparse
import concurrent.futures
import contextlib
import dataclasses
import datetime
import json
import os
import signal
import subprocess
import sys
import traceback
from pathlib import Path

from liberty.parser import LibertyParserError

from . import cache, ceff, cell, characterize, config, deck, drift, driftbench, edits, files, grid, kit, liberty
from . import logic, measure, nets, netbench, ngspice, path_report, pathbench, paths, pending, refine, report
from . import results, sample, spef, sta, synth, table, timing_report, wire
from .testbench import common

DEFAULT_CELLS = "INVx2,NAND2xp33"
WORKERS_VARIABLE = "URBAN_PI_WORKERS"


class CommandError(Exception):
    pass


class Terminated(BaseException):
    pass


# A run that finished and found failed decks or a killed ngspice, exit 1
FAILED_RUNS = (ngspice.DeckFailed, ngspice.Killed)

# Errors of configuration, kit or input, exit 2
INPUT_ERRORS = (kit.KitError, ngspice.RunError, cache.CacheError, deck.DeckError, cell.CellError,
                common.TestbenchError, pending.PendingError, report.ReportError, timing_report.TimingReportError,
                nets.NetError, netbench.NetBenchError, measure.MeasureError, sample.SampleError, grid.GridError,
                table.TableError, sta.StaError, spef.SpefError, ceff.CeffError, wire.WireError, synth.SynthError,
                paths.PathError, pathbench.PathBenchError, config.ConfigError, results.ResultsError, drift.DriftError,
                driftbench.DriftBenchError, edits.EditError, CommandError)


# FOLDERS AND RUNNER

def _near(path):
    """A path under the current folder relative to it, so that printed paths read as before."""
    try:
        return path.relative_to(Path.cwd())
    except ValueError:
        return path


def _folders(arguments, sample_path=None, grids_needed=True, writes=True, outputs=None, inputs=None):
    """The grid folder and build folder: from the command line, else from the project of the sample or of
    the current folder. The build folder must take files where the command writes into it. outputs maps each
    output option to its path, and inputs maps the role of each file the command reads to its path; an output
    that would replace one of them, a stored set or a cache record is refused here, before anything is written."""
    start = Path(sample_path).resolve().parent if sample_path else Path.cwd()
    project = grid.find_project(start)
    grid_root = getattr(arguments, "grids", None) or (_near(project / grid.GRIDS) if project else None)
    build = arguments.build or (_near(project / "build") if project else None)
    missing = [option for option, value in (("--grids", grid_root or not grids_needed), ("--build", build))
               if not value]
    if missing:
        where = f"the sample {sample_path}" if sample_path else "the current folder"
        raise grid.GridError(f"no project folder (one that holds {grid.GRIDS}) at or above {where} ({start}); "
                             f"give {' and '.join(missing)}")

    # The reports and the cache check read the build folder and write nothing into it
    reads_only = getattr(arguments, "command", None) == "report" or getattr(arguments, "check", False)
    _check_build(build, writes and not reads_only)

    # Outputs
    stores = {build / results.RESULTS: "stored result sets", build / "cache": "cache records"}
    targets = {}
    for option, path in (outputs or {}).items():
        if path is None:
            continue
        fault = files.output_fault(path, stores, inputs or {})
        if fault:
            raise CommandError(f"{option} {path} {fault}")
        if path.resolve() in targets:
            raise CommandError(f"{targets[path.resolve()]} and {option} name one file, {path}")
        targets[path.resolve()] = option
    return grid_root, build


def _check_build(build, writes=True):
    for folder in (build.absolute(), *build.absolute().parents):
        if folder.exists():
            if not folder.is_dir():
                raise CommandError(f"build folder {build} cannot be made, since {folder} is a file and not a folder")
            reason = files.unwritable(folder) if writes else None
            if reason:
                raise CommandError(f"build folder {build} cannot be written, since no file can be made in {folder} "
                                   f"({reason}); give a build folder this command may write with --build")
            return


@contextlib.contextmanager
def _running(arguments, build):
    """A runner whose workers and ngspice processes are stopped on any way out but the normal one."""
    with ngspice.Runner(build, kit.Kit().osdi, workers=worker_count(arguments), keep_raw=arguments.keep_raw) as runner:
        try:
            yield runner
        except BaseException:
            runner.abort()
            raise


# CHECK-NAMES

def check_names(arguments):
    kit_access = kit.Kit(arguments.kit)
    flavours = [part.strip() for part in arguments.flavours.split(",")]
    for flavour in flavours:
        if flavour not in kit.FLAVOURS:
            raise sample.SampleError(f"--flavours: unknown flavour '{flavour}'; the flavours are "
                                     f"{', '.join(kit.FLAVOURS)}")

    if arguments.cells is None:
        chosen = {flavour: [kit.cell_name(base, flavour) for base in (*kit.DRIVERS, kit.RECEIVER)]
                  for flavour in flavours}
    else:
        # A full name is looked up in its own flavour only.
        chosen = {flavour: [] for flavour in flavours}
        for name in sample.split(arguments.cells):
            own = sample.suffix(name)
            for flavour in [own] if own in flavours else flavours:
                chosen[flavour].append(sample.cell_name(name, flavour, "--cells"))

    missing = []
    for flavour in flavours:
        for name in chosen[flavour]:
            found = kit_access.has_cell(flavour, name)
            print(f"{flavour:3} {name:28} {'found' if found else 'MISSING'}", flush=True)
            if not found:
                missing.append(name)
        if arguments.cells is None:
            source, fins, count = kit.sweep_source(kit_access, flavour)
            print(f"{flavour:3} sweep source {source} ({fins['n']} n and {fins['p']} p fins on Y, "
                  f"largest of {count} cells of function !A)", flush=True)
    if missing:
        print(f"missing: {' '.join(missing)}")
        return 1
    return 0


# CHARACTERIZE

def _selection(arguments):
    if arguments.sample:
        given = [option for option, value in (("--flavour", arguments.flavour), ("--corner", arguments.corner),
                                              ("--cells", arguments.cells)) if value is not None]
        if given:
            raise sample.SampleError(f"{given[0]} and --sample are given together; the sample names the flavours, "
                                     f"corners and cells")
        return sample.read_sample(arguments.sample)
    return sample.from_command_line(arguments.flavour or "R", arguments.corner or "tt",
                                    arguments.cells or DEFAULT_CELLS)


def _write_outputs(outputs):
    """Write each (path, writer) under a temporary name in its folder, then rename them all."""
    written = []
    try:
        for path, write in outputs:
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = files.temporary_name(path)
            written.append((temporary, path))
            write(temporary)
    except BaseException:
        for temporary, _ in written:
            temporary.unlink(missing_ok=True)
        raise
    for temporary, path in written:
        os.replace(temporary, path)


def characterize_command(arguments):
    libraries = _selection(arguments)
    grid_root, build = _folders(arguments, arguments.sample, grids_needed=not arguments.kit_index)
    kit_access = kit.Kit()
    sample.check_kit(kit_access, libraries)

    # Every grid is checked before the runner starts.
    tasks = [task for library in libraries for task in library.tasks()]
    grids, kit_indexed = {}, []
    for task in tasks:
        flavour, corner_name, name = task
        setup = cell.cell_setup(kit_access, flavour, corner_name, name)
        grids[task], source = grid.load_grid(setup, cell.cell_arcs(setup), grid_root, kit_fallback=arguments.kit_index)
        if source == grid.KIT_INDEX:
            kit_indexed.append(f"{name}/{corner_name}")
            print(f"{name}/{corner_name}: no grid file under {grid_root or 'any project'}, so the kit's index is "
                  f"taken (--kit-index)")

    def characterize_one(task):
        flavour, corner_name, name = task
        try:
            return characterize.characterize_cell(runner, kit_access, flavour, corner_name, name, build,
                                                  grids[task]), None
        except FAILED_RUNS as error:
            return None, (1, f"{name}/{corner_name}: {error}")
        except INPUT_ERRORS as error:
            return None, (2, f"{name}/{corner_name}: {error}")

    # Cells and corners run side by side on one pool of ngspice workers. An interrupt reaches the main thread
    # while it waits, and the runner then stops the decks that the other threads wait for.
    with _running(arguments, build) as runner:
        threads = concurrent.futures.ThreadPoolExecutor(max_workers=len(tasks))
        try:
            futures = [threads.submit(characterize_one, task) for task in tasks]
            concurrent.futures.wait(futures)
            outcomes = [future.result() for future in futures]
        finally:
            threads.shutdown(wait=False, cancel_futures=True)

    failures = [failure for _, failure in outcomes if failure]
    summary_path = build / "lib" / "characterization.json"
    if failures:
        for _, line in failures:
            print(f"failed: {line}", file=sys.stderr)
        print(f"urban-pi: {len(failures)} of {len(tasks)} cells and corners failed, so no Liberty and no "
              f"{summary_path.name} were written; the earlier outputs under {build / 'lib'} are kept", file=sys.stderr)
        return max(code for code, _ in failures)

    summary, models = [], {}
    for (flavour, corner_name, _), (result, _) in zip(tasks, outcomes):
        model, figures = result
        models.setdefault((flavour, corner_name), []).append(model)
        summary.append(figures)
    points = sum(figures["points"] for figures in summary)
    cpu = sum(figures["cpu_s"] for figures in summary)
    totals = {"points": points, "cpu_s": round(cpu, 2),
               "cpu_s_per_point": round(cpu / points, 4) if points else None,
               "decks_simulated": runner.simulated, "decks_cached": runner.cached, "cells": summary,
               "grids": str(grid_root) if grid_root else None, "kit_index": kit_indexed}

    thresholds = {setting: kit_access.thresholds(*setting) for setting in models}

    def library_writer(flavour, corner_name, cells):
        return lambda path: liberty.write_library(path, f"urban_pi_{flavour}_{corner_name}", kit.corner(corner_name),
                                                  thresholds[(flavour, corner_name)], cells)

    written = [(liberty.written_path(build, flavour, corner_name),
                library_writer(flavour, corner_name, [characterize.written(model) for model in cells]))
               for (flavour, corner_name), cells in models.items()]
    tables = [(liberty.tables_path(build, flavour, corner_name), library_writer(flavour, corner_name, cells))
              for (flavour, corner_name), cells in models.items()]

    def write_summary(path):
        path.write_text(json.dumps(totals, indent=1) + "\n")

    _write_outputs([*written, *tables, (summary_path, write_summary)])
    for (path, _), (tables_file, _), cells in zip(written, tables, models.values()):
        print(f"wrote {path} with {len(cells)} cells, and every table of them to {tables_file}")
    print(f"table points {points}, CPU {cpu:.1f} s, {totals['cpu_s_per_point']} CPU-s a point; "
          f"decks simulated {runner.simulated}, from cache {runner.cached}")
    return 0


def refine_command(arguments):
    (library,) = sample.from_command_line(arguments.flavour, arguments.corner, arguments.cells)
    grid_root, build = _folders(arguments)
    kit_access = kit.Kit()
    sample.check_kit(kit_access, [library])

    # Refinement may start from the kit's index, since making grids is its job.
    grids = {}
    for name in library.cells:
        setup = cell.cell_setup(kit_access, library.flavour, library.corners[0], name)
        grids[name], source = grid.load_grid(setup, cell.cell_arcs(setup), grid_root, kit_fallback=True,
                                             misses_allowed=True)
        if source == grid.KIT_INDEX:
            print(f"{name}: no grid file under {grid_root} yet, so refinement starts from the kit's index")

    status = 0
    with _running(arguments, build) as runner:
        for name in library.cells:
            refined, remaining = refine.refine_cell(runner, kit_access, library.flavour, name, list(library.corners),
                                                    build, grid_root, grids[name])
            sizes = ", ".join(f"{output}/{related} {len(index_1)}x{len(index_2)}"
                              for (output, related), (index_1, index_2) in sorted(refined.items()))
            print(f"{name}: {sizes}")
            for arc, miss in remaining.items():
                print(f"{name} {arc} still misses: {miss['kind']} {miss['error_pct']:.1f} % at slew "
                      f"{miss['slew']:g} ps, load {miss['load']:g} fF ({miss['series']} {miss['corner']})")
                status = 1
    print(f"decks simulated {runner.simulated}, from cache {runner.cached}, CPU {runner.cpu_s:.1f} s")
    return status


# CACHE

def cache_command(arguments):
    _, build = _folders(arguments, grids_needed=False)
    root = build / "cache"
    if arguments.drop:
        for path in cache.drop_records(root, arguments.drop):
            print(f"removed {path}")
        return 0
    if not root.is_dir():
        raise cache.CacheError(f"there is no cache folder {root}")

    # Records of failed decks
    if arguments.drop_failures:
        removed = cache.drop_failures(root)
        for path, record in removed:
            print(f"removed {path} ({record['name']})")
        print(f"{root}: {len(removed)} records of failed decks removed")
        return 0

    # A deck's own failure is cached on purpose, so its record is listed and does not fail the check.
    unreadable, failures = cache.survey(root)
    for path, message in unreadable:
        print(f"{path}: {message}")
    for path, record in failures:
        print(f"{path}: failed deck {record['name']}: {record['message']}")
    hints = []
    if unreadable:
        hints.append("drop a record that does not read with urban-pi cache --drop")
    if failures:
        hints.append(f"run the failed decks again after urban-pi cache --build {build.absolute()} --drop-failures")
    print(f"{root}: {len(unreadable)} records do not read, {len(failures)} records of failed decks"
          + "".join(f"; {hint}" for hint in hints))
    return 1 if unreadable else 0


# NET LIST

def net_list_command(arguments):
    _, build = _folders(arguments, grids_needed=False, writes=False, outputs={"--output": arguments.output})
    kit_access = kit.Kit()
    arcs = netbench.driver_arcs(cell.driver_setups(kit_access, arguments.flavour, "tt"))
    receiver = kit.cell_name(kit.RECEIVER, arguments.flavour)
    bench_cells = (*kit.DRIVERS, kit.RECEIVER)
    libraries = {}
    for corner_name in kit.CORNERS:
        path = liberty.tables_path(build, arguments.flavour, corner_name)
        try:
            libraries[corner_name] = liberty.read_library(path)
        except (ValueError, LibertyParserError) as error:
            raise nets.NetError(f"{path}: {error}; characterise the {arguments.flavour} library at every corner "
                                f"first") from None
        missing = [kit.cell_name(base, arguments.flavour) for base in bench_cells
                   if not libraries[corner_name].get_groups("cell", kit.cell_name(base, arguments.flavour))]
        if missing:
            raise nets.NetError(f"the Liberty file {path} has no cell {', '.join(missing)}; the net list needs the "
                                f"bench's drivers and receiver at every corner, so characterise them first with "
                                f"urban-pi characterize --flavour {arguments.flavour} --corner all "
                                f"--cells {','.join(bench_cells)}")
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
    files.replace(arguments.output, nets.text(net_list, source))
    print(f"wrote {arguments.output}: {len(every)} nets, {len(sample)} in the sample")
    return 0


# SPEF

def spef_command(arguments):
    _, build = _folders(arguments, grids_needed=False)
    net_list = nets.read(arguments.nets)
    chosen = net_list.sample if arguments.sample else net_list.nets
    folder = build / "spef"
    for net in chosen:
        spef.write(folder / f"{spef.identifier(net.name)}.spef", net.name, wire.chain(net.wire, net.length_um),
                   driver=sta.DRIVER, driver_pin=net.output, receiver=sta.RECEIVER)
    print(f"wrote {len(chosen)} SPEF files under {folder}")
    return 0


# SIGNOFF BENCHES

def _bench_setting(arguments, kit_access, build):
    """The kit's corner given by --corner, else the files and values that signoff hands a bench."""
    if arguments.corner:
        return netbench.kit_setting(kit_access, arguments.flavour, arguments.corner, build)
    return netbench.signoff_setting(arguments.flavour)


def nets_bench_command(arguments):
    _, build = _folders(arguments, grids_needed=False)
    kit_access = kit.Kit()
    setting = _bench_setting(arguments, kit_access, build)
    net_list = nets.read(arguments.nets)
    print(f"corner {setting.corner.name}, models from {setting.header}, cells from {setting.netlist}, "
          f"urban_pi from {Path(netbench.__file__).parent}")
    with _running(arguments, build) as runner:
        bench = netbench.prepare(runner, kit_access, setting, net_list, build)
        results = netbench.simulate_bench(runner, bench)
        for row in results:
            print(f"{row['net']}: driver output {row['net_delay_ps']:.2f} ps on the net, {row['pi_delay_ps']:.2f} ps "
                  f"on its pi model")

        # The lumped decks take Ceff1 from our calculator on our Liberty
        reports, ceff_cpu = netbench.time_nets(kit_access, setting, net_list, results, build)
        netbench.simulate_lumped(runner, bench, results)
    print(f"decks simulated {runner.simulated}, from cache {runner.cached}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or build / "nets" / setting.corner.name)
    files.replace(folder / "nets.json", json.dumps(
        {"corner": setting.corner.name, "decks_simulated": runner.simulated, "decks_cached": runner.cached,
         "sta_warnings": {library: list(report.warnings) for library, report in reports.items()},
         "kit_liberty_warnings": list(reports["kit"].kit_warnings),
         "cpu_s": {library: {"opensta": report.cpu_s, "opensta_sessions": len(sta.CALCULATORS),
                             "urban_pi": ceff_cpu[library]} for library, report in reports.items()},
         "nets": results}, indent=1) + "\n")

    # FIGURES
    worst = netbench.worst_error_pct([(row["pi_delay_ps"], row["net_delay_ps"]) for row in results])
    print(f"pi_delay_worst_pct = {worst:.3f}")
    for library, report in reports.items():
        for warning in report.warnings:
            print(f"OpenSTA warning on the {library} library run: {warning}")
    print(f"sta_warnings = {sum(len(report.warnings) for report in reports.values())}")
    print(f"kit_liberty_warnings = {len(reports['kit'].kit_warnings)}")
    for library in netbench.LIBRARIES:
        for calculator in (*sta.CALCULATORS, "urban_pi"):
            found = [row["sta"][library][calculator] for row in results]
            failed = sum("error" in figures for figures in found)
            slew_key = "far_slew_ps" if calculator == "urban_pi" else "receiver_slew_ps"
            pairs = [(figures, row) for figures, row in zip(found, results) if "error" not in figures]
            if not pairs:
                print(f"dcalc_{library}_{calculator}_failed_nets = {failed}")
                continue
            delay = netbench.error_pct([(figures["driver_delay_ps"], row["net_delay_ps"]) for figures, row in pairs])
            slew = netbench.error_pct([(figures[slew_key], row["far_slew_ps"]) for figures, row in pairs])
            print(f"dcalc_{library}_{calculator}_delay_worst_pct = {delay[0]:.3f}")
            print(f"dcalc_{library}_{calculator}_delay_median_pct = {delay[1]:.3f}")
            print(f"dcalc_{library}_{calculator}_slew_worst_pct = {slew[0]:.3f}")
            print(f"dcalc_{library}_{calculator}_slew_median_pct = {slew[1]:.3f}")
            print(f"dcalc_{library}_{calculator}_failed_nets = {failed}")

    # OUR CALCULATOR AGAINST THE NETS
    for row in results:
        split = row["ceff_split"]
        if split is not None:
            print(f"{row['net']}: driver delay {row['sta']['own']['urban_pi']['driver_delay_ps']:.2f} ps from our "
                  f"calculator, {row['lumped']['delay_ps']:.2f} ps into Ceff1 of {row['lumped']['ceff1_ff']:.2f} fF, "
                  f"error {split['total_pct']:+.2f} % of which table {split['table_pct']:+.2f} %, source on the pi "
                  f"{split['source_pct']:+.2f} %, Ceff1 {split['ceff1_pct']:+.2f} %")
    figures, missing = netbench.ceff_bench(results)
    for net, reason in missing:
        print(f"{net}: no figure of our calculator on our Liberty: {reason}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_pct") else f"{name} = {value}")
    kit_figures = netbench.kit_median(results)
    if kit_figures.median_pct is None:
        print("no net's Ceff1 lookup lies inside the kit's index, so kit_ceff_median_pct has no value")
    else:
        print(f"kit_ceff_median_pct = {kit_figures.median_pct:.3f}")
    print(f"kit_ceff_inside = {kit_figures.inside}")
    print(f"kit_ceff_outside = {kit_figures.outside}")
    print(f"kit_ceff_missing = {kit_figures.missing}")
    return 0


def synth_bench_command(arguments):
    _, build = _folders(arguments, grids_needed=False)

    # The bench simulates nothing, so no corner's models bear on it, and a run maps onto our Liberty of every
    # corner that CI writes.
    corners = [arguments.corner] if arguments.corner else list(kit.CORNERS)
    libraries = {}
    for corner in corners:
        kit.corner(corner)
        libraries[corner] = liberty.written_path(build, arguments.flavour, corner)
        if not libraries[corner].is_file():
            raise CommandError(f"no Liberty {libraries[corner]}; characterise corner {corner} first")
    designs = sorted(Path(arguments.designs).glob("*.v"))
    if not designs:
        raise CommandError(f"no design (*.v) in {arguments.designs}")

    # Signoff runs the bench at each of its corners side by side, so each run maps in the folder signoff gives it.
    work = Path(os.environ.get("SIGNOFF_DIR") or build)
    unmapped, warnings = 0, 0
    for corner, library in libraries.items():
        cells = synth.library_cells(library)
        print(f"corner {corner}, Liberty {library}, designs from {_near(Path(arguments.designs).absolute())}")
        for design in designs:
            folder = work / "synth" / corner / design.stem
            mapping = synth.map_design(folder, design, library, cells)
            found = synth.check_netlist(folder)
            print(f"{corner} {mapping.design}: "
                  f"{', '.join(f'{count} {cell}' for cell, count in sorted(mapping.cells.items()))}")
            for warning in mapping.yosys_warnings:
                print(f"Yosys on {mapping.design} at {corner}: {warning}")
            for cell, count in sorted(mapping.unmapped.items()):
                print(f"{corner} {mapping.design}: {count} {cell} not in the Liberty")
            for line in found:
                print(f"OpenSTA on {mapping.design} at {corner}: {line}")
            unmapped += sum(mapping.unmapped.values())
            warnings += len(found)

    # FIGURES
    print(f"unmapped_cells = {unmapped}")
    print(f"synth_sta_warnings = {warnings}")
    return 0


def paths_bench_command(arguments):
    _, build = _folders(arguments, grids_needed=False)
    kit_access = kit.Kit()
    setting = _bench_setting(arguments, kit_access, build)
    path_list = paths.read(arguments.paths)
    print(f"corner {setting.corner.name}, models from {setting.header}, cells from {setting.netlist}, "
          f"urban_pi from {Path(pathbench.__file__).parent}")
    with _running(arguments, build) as runner:
        rows = pathbench.simulate_paths(runner, kit_access, setting, path_list, build)
    print(f"decks simulated {runner.simulated}, from cache {runner.cached}")
    report = pathbench.time_paths(kit_access, setting, path_list, rows, build)
    for row in rows:
        own_arcs = pathbench.error_pct(row, "sta_own_arcs_delay_ps")
        print(f"{row['path']} from a {row['launch']} input: ngspice {row['ngspice_delay_ps']:.2f} ps, OpenSTA "
              f"{row['sta_delay_ps']:.2f} ps, error {pathbench.error_pct(row):+.2f} %, OpenSTA on its own arcs "
              f"{row['sta_own_arcs_delay_ps']:.2f} ps, error {own_arcs:+.2f} %, OpenSTA on our SDF "
              f"{row['sdf_delay_ps']:.2f} ps, error {pathbench.error_pct(row, 'sdf_delay_ps'):+.2f} %")
    folder = Path(os.environ.get("SIGNOFF_DIR") or build / "paths" / setting.corner.name)
    files.replace(folder / "paths.json", json.dumps(
        {"corner": setting.corner.name, "decks_simulated": runner.simulated, "decks_cached": runner.cached,
         "sta_warnings": list(report.warnings), "paths": rows}, indent=1) + "\n")

    # FIGURES
    worst, row = pathbench.worst_error(rows)
    worst_sdf, row_sdf = pathbench.worst_error(rows, "sdf_delay_ps")
    for warning in report.warnings:
        print(f"OpenSTA warning on the paths: {warning}")
    for path, warnings in {row["path"]: row["sta_own_arcs_warnings"] for row in rows}.items():
        for warning in warnings:
            print(f"OpenSTA warning on the own arcs of {path}, counted in no figure: {warning}")
    print(f"worst path: {row['path']} from a {row['launch']} input")
    print(f"sta_path_error_pct = {worst:.3f}")
    print(f"worst path on our SDF: {row_sdf['path']} from a {row_sdf['launch']} input")
    print(f"sdf_path_error_pct = {worst_sdf:.3f}")
    print(f"paths_sta_warnings = {len(report.warnings)}")
    return 0


# REGRESSION BENCH

def nets_command(arguments):
    _, build = _folders(arguments, grids_needed=False)
    configuration = config.read(arguments.configuration)
    config.check_pins(configuration)
    with _running(arguments, build) as runner:
        document = results.run_configuration(runner, kit.Kit(), configuration, build)
    path, written = results.store(document, build)
    print(f"decks simulated {runner.simulated}, from cache {runner.cached}")
    print(f"{'wrote' if written else 'already stored, the same figures'}: {_near(path)}")
    if drift.outside_model_range(configuration.temp):
        print(f"model extrapolation: {configuration.temp:g} C lies outside the model card's range of "
              f"{drift.model_range()}")
    return 0


CEFF_COLUMNS = {"c1_ff": "{:.3f}", "r_ohm": "{:.2f}", "c2_ff": "{:.3f}", "ceff1_ff": "{:.3f}", "ceff2_ff": "{:.3f}",
                "iterations1": "{:d}", "iterations2": "{:d}", "driver_delay_ps": "{:.2f}", "driver_slew_ps": "{:.2f}",
                "far_delay_ps": "{:.2f}", "far_slew_ps": "{:.2f}", "elmore_ps": "{:.2f}"}


def ceff_command(arguments):
    _, build = _folders(arguments, grids_needed=False)
    configuration = config.read(arguments.configuration)
    config.check_pins(configuration)
    kit_access = kit.Kit()
    setting = results.configuration_setting(configuration, kit_access, build)
    library_path = results.own_library(setting, build)
    net_list = nets.read(configuration.nets)
    corner = setting.corner.name

    # Our Liberty and its drivers, before any run
    try:
        library = liberty.read_library(library_path)
    except (ValueError, LibertyParserError) as error:
        raise CommandError(f"{library_path} does not read: {error}") from None
    drivers = cell.driver_setups(kit_access, setting.flavour, corner)
    groups = {drivers[net.driver].name: netbench.own_cell(library, library_path, drivers[net.driver].name)
              for net in net_list.sample}
    print(f"corner {corner}, models from {setting.header}, cells from {setting.netlist}, Liberty {library_path}")

    # The receiver's pin capacitance is the only figure that ngspice gives here
    receiver = kit.cell_name(net_list.receiver, setting.flavour)
    edits.check(setting.edits, set(groups) | {receiver})
    with _running(arguments, build) as runner:
        receiver_ff = netbench.receiver_capacitance(runner, kit_access, setting, receiver,
                                                    {receiver: netbench.cell_file(setting, receiver, build)})
    _, plans = netbench.plan_nets(kit_access, setting, net_list, receiver_ff)
    cases = netbench.sta_cases(drivers, net_list, [{"net": plan.net.name, "output_edge": plan.series.output_edge}
                                                   for plan in plans])

    # A Liberty without a net's tables is bad input, while the calculator's own failure leaves that net without
    # a figure
    for case in cases:
        for kind in (f"cell_{case.output_edge}", f"{case.output_edge}_transition"):
            try:
                liberty.state_table(groups[case.driver], case.output, case.input, case.state, kind)
            except ValueError as error:
                raise CommandError(f"{library_path}: {error}") from None

    # Our calculator on each net
    thresholds = kit_access.thresholds(setting.flavour, corner)
    found, missing = [], 0
    for position, (plan, case) in enumerate(zip(plans, cases), 1):
        try:
            result = netbench.calculate(groups[case.driver], case.output, case.input, case.state, case.output_edge,
                                        net_list.input_slew_ps, plan.chain, plan.receiver_ff, thresholds)
        except ValueError as error:
            found.append((plan.net.name, f"error: {error}"))
            missing += 1
        else:
            figures = {"c1_ff": plan.pi.c_near, "r_ohm": plan.pi.resistance, "c2_ff": plan.pi.c_far,
                       **netbench.figures_of(result)}
            found.append((plan.net.name, [form.format(figures[key]) for key, form in CEFF_COLUMNS.items()]))
        print(f"{corner} Ceff: {position} of {len(plans)} nets, {missing} without a figure", file=sys.stderr,
              flush=True)

    # FIGURES
    header = ["net", *CEFF_COLUMNS]
    widths = [max([len(header[0]), *(len(name) for name, _ in found)])]
    widths += [max([len(key), *(len(values[column]) for _, values in found if isinstance(values, list))])
               for column, key in enumerate(CEFF_COLUMNS)]
    print("  ".join(f"{text:>{width}}" if column else f"{text:<{width}}"
                    for column, (text, width) in enumerate(zip(header, widths))))
    for name, values in found:
        if isinstance(values, str):
            print(f"{name:<{widths[0]}}  {values}")
        else:
            print("  ".join([f"{name:<{widths[0]}}", *(f"{text:>{width}}" for text, width in zip(values, widths[1:]))]))
    print(f"{len(found)} nets, {missing} without a figure")
    return 1 if missing else 0


def drift_command(arguments):
    # Stored sets on both sides run nothing, so a build folder that takes no files still gets the table printed
    runs = any(path.suffix == ".toml" for path in (arguments.reference, arguments.candidate))
    _, build = _folders(arguments, grids_needed=False, writes=runs,
                        outputs={"--csv": arguments.csv, "--markdown": arguments.markdown},
                        inputs={"the reference": arguments.reference, "the candidate": arguments.candidate,
                                "the threshold file": arguments.thresholds})
    thresholds = drift.read_thresholds(arguments.thresholds)

    # Stored sets are read before any run, so that no run of this command can touch them
    sides, configurations = {}, {}
    for side, path in (("reference", arguments.reference), ("candidate", arguments.candidate)):
        if path.suffix == ".json":
            sides[side] = drift.load_set(path)
        elif path.suffix == ".toml":
            configurations[side] = config.read(path)
        else:
            raise CommandError(f"the {side} {path} is neither a result set (.json) nor a configuration (.toml)")
    for configuration in configurations.values():
        config.check_pins(configuration)

    # Both sides of one flavour, before any run
    flavours = {side: (f"{side} set {document['set']}",
                       drift.set_flavour(document, f"the {side} set {document['set']}"))
                for side, document in sides.items()}
    flavours |= {side: (f"{side} configuration {configuration.source}", configuration.flavour)
                 for side, configuration in configurations.items()}
    drift.check_flavours(flavours["reference"], flavours["candidate"])

    # Configurations, run in one runner; a failed deck leaves a hole, so the comparison cannot run
    if configurations:
        kit_access = kit.Kit()
        try:
            with _running(arguments, build) as runner:
                for side, configuration in configurations.items():
                    before = (runner.simulated, runner.cached)
                    document = results.run_configuration(runner, kit_access, configuration, build)
                    path, _ = results.store(document, build)
                    drift.check_set(document, f"the result set of {configuration.source}")
                    sides[side] = document
                    print(f"{side} {configuration.source}: decks simulated {runner.simulated - before[0]}, from "
                          f"cache {runner.cached - before[1]}, result set {_near(path)}")
        except FAILED_RUNS as error:
            raise CommandError(f"{error}; the drift table is not made with a failed deck") from None

    one_file = not configurations and os.path.samefile(arguments.reference, arguments.candidate)
    comparison = drift.compare(sides["reference"], sides["candidate"], thresholds, one_file=one_file)
    print(drift.terminal(comparison), end="")

    # A table that cannot be written is named, and exit 2 tells a script that its files are missing
    stem = build / "drift" / f"{comparison.reference}__{comparison.candidate}"
    tables = {"CSV": (arguments.csv or stem.with_suffix(".csv"), drift.csv_text(comparison)),
              "Markdown": (arguments.markdown or stem.with_suffix(".md"), drift.markdown(comparison))}
    written, unwritten = [], []
    for kind, (path, text) in tables.items():
        try:
            written.append(str(_near(files.replace(path, text))))
        except OSError as error:
            unwritten.append(f"could not write the drift table as {kind} to {_near(path)}: "
                             f"{error.strerror or error}")
    if written:
        print(f"wrote {' and '.join(written)}")
    for line in unwritten:
        print(f"urban-pi: {line}", file=sys.stderr)
    if unwritten:
        return 2
    return 1 if drift.failed(comparison) else 0


def drift_bench_command(arguments):
    _, build = _folders(arguments, grids_needed=False)
    kit_access = kit.Kit()
    setting = _bench_setting(arguments, kit_access, build)
    net_list = nets.read(arguments.nets)
    thresholds = drift.read_thresholds(arguments.thresholds)
    corner = setting.corner.name
    folder = Path(os.environ.get("SIGNOFF_DIR") or build / "drift" / corner)
    print(f"corner {corner}, models from {setting.header}, cells from {setting.netlist}, "
          f"urban_pi from {Path(results.__file__).parent}")

    # The committed sets, read before any run
    committed, moved = driftbench.committed_cases(arguments.cases)

    # The reference from signoff's files, the identical candidate and the one with its header reordered
    reordered = dataclasses.replace(setting, header=driftbench.reordered_header(setting.header, folder))
    cases = {"reference": setting, "identical": setting, "reordered": reordered}
    documents = {}
    with _running(arguments, build) as runner:
        for name, case in cases.items():
            before = (runner.simulated, runner.cached)
            documents[name] = results.run(runner, kit_access, case, net_list, build, f"{name}_{corner}",
                                          *driftbench.header_identity(case))
            path, _ = results.store(documents[name], build)
            print(f"{name}: decks simulated {runner.simulated - before[0]}, from cache {runner.cached - before[1]}, "
                  f"result set {_near(path)}")

    # Drift of each candidate and of the committed sets
    figures = {}
    for name in ("identical", "reordered"):
        comparison = drift.compare(documents["reference"], documents[name], thresholds)
        files.replace(folder / f"{name}.md", drift.markdown(comparison))
        differing = ", ".join(entry[0] for entry in comparison.differing_inputs) or "none"
        print(f"{name}: inputs that differ from the reference: {differing}; flagged nets: "
              f"{', '.join(comparison.flagged_nets) or 'none'}")
        figures[f"{name}_flags"] = drift.flag_count(comparison)
    moved_figures, comparisons = driftbench.moved_figures(committed, moved, thresholds)
    for case in moved:
        print(f"committed {case.document['set']}, moving {case.net}: flagged nets "
              f"{', '.join(comparisons[case.kind].flagged_nets) or 'none'}")
    figures.update(moved_figures)

    # A set of the bench that includes a kit card of another corner than its own
    mismatched = [name for name, document in documents.items() if drift.corner_mismatch(document)]
    for name in mismatched:
        print(f"{name}: claims {corner} and includes the kit card of "
              f"{', '.join(drift.corner_mismatch(documents[name]))}")
    figures["corner_mismatches"] = len(mismatched)

    # FIGURES
    for name, value in figures.items():
        print(f"{name} = {value}")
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
    _, build = _folders(arguments, grids_needed=False)
    if arguments.library:
        run = (f"Run: `make full`, which characterises `benches/full.toml` and runs `signoff run "
               f"signoff/urban_pi_full.toml`, from {_source_state()}, {datetime.date.today().isoformat()}, "
               f"{os.cpu_count()} cores.")
        run = f"Run: {arguments.run}" if arguments.run else run
        output = arguments.output or Path("reports/library.md")
        rows = report.write_library(build, output, run)
        print(f"wrote {output}")
        for row in rows:
            print(row)
        return 0
    run = (f"Run: `make characterize` and `signoff run signoff/urban_pi.toml` from {_source_state()}, "
           f"{datetime.date.today().isoformat()}, {os.cpu_count()} cores.")
    run = f"Run: {arguments.run}" if arguments.run else run
    if arguments.nets:
        output = arguments.output or Path("reports/nets.md")
        png = output.with_name("nets_pi_error.png")
        report.write_nets(build, output, png, run)
        print(f"wrote {output} and {png}")
        return 0
    if arguments.ceff:
        output = arguments.output or Path("reports/ceff.md")
        png = output.with_name("ceff_error.png")
        report.write_ceff(build, output, png, run)
        print(f"wrote {output} and {png}")
        return 0
    if arguments.paths:
        output = arguments.output or Path("reports/paths.md")
        path_report.write(build, output, run)
        print(f"wrote {output}")
        return 0
    if arguments.dcalc:
        output = arguments.output or Path("reports/dcalc.md")
        png = output.with_name("dcalc_delay_error.png")
        timing_report.write(build, output, png, run)
        print(f"wrote {output} and {png}")
        return 0
    if arguments.groups:
        figures = report.two_output_figures(build, run)
        files.replace(arguments.groups, json.dumps(figures, indent=1) + "\n")
        print(f"wrote {arguments.groups}")
        return 0
    output = arguments.output or Path("reports/characterization.md")
    report.write_characterization(build, output, run)
    print(f"wrote {output}")
    return 0


# ENTRY

def _workers(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers; at least 1 is needed")
    return value


def worker_count(arguments):
    """--workers, else URBAN_PI_WORKERS, which make sets from WORKERS so that it reaches the benches that signoff
    starts; None leaves the runner at all cores."""
    if arguments.workers:
        return arguments.workers
    text = os.environ.get(WORKERS_VARIABLE)
    if not text:
        return None
    try:
        return _workers(text)
    except argparse.ArgumentTypeError as error:
        raise CommandError(f"{WORKERS_VARIABLE}: {error}") from None


PROJECT_BUILD = "build in the project, the nearest folder at or above the sample or the current folder that holds " \
                f"{grid.GRIDS}"


def _common(parser, build_default, top=False):
    """Options that may stand before or after the subcommand; after it they win."""
    unset = None if top else argparse.SUPPRESS
    parser.add_argument("--build", type=Path, default=unset, metavar="FOLDER",
                        help=f"build folder for the cache, run folders and outputs (default: {build_default})")
    parser.add_argument("--workers", type=_workers, default=unset, metavar="COUNT",
                        help=f"worker processes, one ngspice each (default: {WORKERS_VARIABLE} if set, else all cores)")
    parser.add_argument("--keep-raw", action="store_true", default=False if top else argparse.SUPPRESS,
                        help="keep each binary raw file in its run folder (default: off, deleted once measured)")
    parser.add_argument("--debug", action="store_true", default=False if top else argparse.SUPPRESS,
                        help="print the traceback of an unexpected error (default: off)")


def parser():
    top = argparse.ArgumentParser(prog="urban-pi")
    _common(top, PROJECT_BUILD, top=True)
    commands = top.add_subparsers(dest="command", required=True)

    names = commands.add_parser("check-names", help="look up the bench cells in the kit netlists")
    _common(names, PROJECT_BUILD)
    names.add_argument("--kit", default="asap7", help="kit name (default: asap7)")
    names.add_argument("--flavours", default="R,L,SL", help="flavours, comma-separated (default: R,L,SL)")
    names.add_argument("--cells", help="cells to look up, comma-separated, base names (INVx2) or full names "
                                       "(INVx2_ASAP7_75t_R) (default: the bench cells and the sweep source)")

    run = commands.add_parser("characterize", help="characterise cells into Liberty")
    _common(run, PROJECT_BUILD)
    run.add_argument("--flavour", help="flavour, R, L or SL (default: R)")
    run.add_argument("--corner", help="corners, comma-separated, or all (default: tt)")
    run.add_argument("--cells", help=f"cells, comma-separated, base names or full names of the flavour "
                                     f"(default: {DEFAULT_CELLS})")
    run.add_argument("--sample", type=Path, metavar="FILE",
                     help="TOML file of [[library]] tables with flavour, corners and cells, instead of --flavour, "
                          "--corner and --cells (default: none)")
    run.add_argument("--grids", type=Path, metavar="FOLDER",
                     help=f"folder of grid files (default: {grid.GRIDS} in the project of the sample or of the "
                          f"current folder)")
    run.add_argument("--kit-index", action="store_true",
                     help="take the kit's 7 x 7 index for a cell that has no grid file, and record that in "
                          "characterization.json (default: off, a missing grid file is an error)")

    refining = commands.add_parser("refine", help="add index points where interpolation misses")
    _common(refining, PROJECT_BUILD)
    refining.add_argument("--flavour", default="R", help="flavour, R, L or SL (default: R)")
    refining.add_argument("--corner", default="all", help="corners, comma-separated, or all (default: all)")
    refining.add_argument("--cells", default=DEFAULT_CELLS,
                          help=f"cells, comma-separated, base names or full names (default: {DEFAULT_CELLS})")
    refining.add_argument("--grids", type=Path, metavar="FOLDER",
                          help=f"folder of grid files that refinement reads and writes (default: {grid.GRIDS} in "
                               f"the project of the current folder)")

    listing = commands.add_parser("net-list", help="write the net list and its CI sample")
    _common(listing, PROJECT_BUILD)
    listing.add_argument("--flavour", default="R", help="flavour of the libraries read (default: R)")
    listing.add_argument("--output", type=Path, default=nets.NET_LIST, metavar="FILE",
                         help=f"net list written, a file outside <build>/results and <build>/cache "
                              f"(default: {nets.NET_LIST})")

    bench = commands.add_parser("nets-bench", help="the nets bench: distributed nets and their pi playbacks")
    _common(bench, PROJECT_BUILD)
    bench.add_argument("--flavour", default="R", help="flavour of the drivers (default: R)")
    bench.add_argument("--corner", help="run on the kit's corner (default: none, the files that signoff hands over)")
    bench.add_argument("--nets", type=Path, default=nets.NET_LIST, metavar="FILE",
                       help=f"net list (default: {nets.NET_LIST})")

    mapping = commands.add_parser("synth-bench", help="the synth bench: Yosys maps small designs onto our Liberty")
    _common(mapping, PROJECT_BUILD)
    mapping.add_argument("--flavour", default="R", help="flavour of the Liberty (default: R)")
    mapping.add_argument("--corner", help="corner of the Liberty <build>/lib/<corner>/urban_pi_<flavour>_<corner>.lib "
                                          f"(default: {', '.join(kit.CORNERS)}, every corner of the kit)")
    mapping.add_argument("--designs", type=Path, default=synth.DESIGNS, metavar="FOLDER",
                         help="folder whose Verilog designs (*.v) are mapped (default: %(default)s)")

    timed = commands.add_parser("paths-bench", help="the paths bench: timed paths in ngspice and in OpenSTA")
    _common(timed, PROJECT_BUILD)
    timed.add_argument("--flavour", default="R", help="flavour of the cells (default: R)")
    timed.add_argument("--corner", help="run on the kit's corner (default: none, the files that signoff hands over)")
    timed.add_argument("--paths", type=Path, default=paths.PATH_LIST, metavar="FILE",
                       help=f"path list (default: {paths.PATH_LIST})")

    running = commands.add_parser("nets", help="run the net decks of a configuration and write its result set")
    _common(running, PROJECT_BUILD)
    running.add_argument("configuration", type=Path, help="configuration (TOML)")

    figured = commands.add_parser("ceff", help="our Ceff calculator on every net of a configuration's sample",
                                  description="The pi model, both effective capacitances with their iteration "
                                              "counts, and the driver and far-end delays and slews of each net, on "
                                              "our Liberty <build>/lib/<corner>/urban_pi_<flavour>_<corner>.lib. "
                                              "ngspice runs only the receiver's pin capacitance. Exit 1 when a net "
                                              "gets no figure, and 2 on bad input.")
    _common(figured, PROJECT_BUILD)
    figured.add_argument("configuration", type=Path, help="configuration (TOML)")

    drifting = commands.add_parser("drift", help="the drift table of a candidate against a reference",
                                   description="Either side is a stored result set (.json) or a configuration "
                                               "(.toml), which is run first. Exit 1 when a row is flagged or a "
                                               "side includes a kit card of another corner than its own, and 2 "
                                               "when the comparison cannot run or a table file is not written. "
                                               "No table file may replace a side, the thresholds, a stored set "
                                               "under <build>/results or a cache record under <build>/cache.")
    _common(drifting, PROJECT_BUILD)
    drifting.add_argument("reference", type=Path, help="reference: result set (.json) or configuration (.toml)")
    drifting.add_argument("candidate", type=Path, help="candidate: result set (.json) or configuration (.toml)")
    drifting.add_argument("--thresholds", type=Path, default=drift.THRESHOLDS, metavar="FILE",
                          help=f"flag thresholds (default: {drift.THRESHOLDS})")
    drifting.add_argument("--csv", type=Path, metavar="FILE",
                          help="drift table as CSV (default: <build>/drift/REFERENCE__CANDIDATE.csv)")
    drifting.add_argument("--markdown", type=Path, metavar="FILE",
                          help="drift table as Markdown (default: <build>/drift/REFERENCE__CANDIDATE.md)")

    drifted = commands.add_parser("drift-bench", help="the drift bench: identical, reordered and committed "
                                                      "candidates against a reference")
    _common(drifted, PROJECT_BUILD)
    drifted.add_argument("--flavour", default="R", help="flavour of the drivers (default: R)")
    drifted.add_argument("--corner", help="run on the kit's corner (default: none, the files that signoff hands "
                                          "over)")
    drifted.add_argument("--nets", type=Path, default=nets.NET_LIST, metavar="FILE",
                         help=f"net list, whose sample is run (default: {nets.NET_LIST})")
    drifted.add_argument("--thresholds", type=Path, default=drift.THRESHOLDS, metavar="FILE",
                         help=f"flag thresholds (default: {drift.THRESHOLDS})")
    drifted.add_argument("--cases", type=Path, default=driftbench.CASES, metavar="FOLDER",
                         help=f"folder of the committed reference set and its moved candidates (default: "
                              f"{driftbench.CASES})")

    parasitics = commands.add_parser("spef", help="write one SPEF file a net of the net list under <build>/spef")
    _common(parasitics, PROJECT_BUILD)
    parasitics.add_argument("--nets", type=Path, default=nets.NET_LIST, metavar="FILE",
                            help=f"net list (default: {nets.NET_LIST})")
    parasitics.add_argument("--sample", action="store_true",
                            help="only the nets of the CI sample (default: off, every net of the list)")

    listed = commands.add_parser("pending", help="print the pending list; fail on an accuracy row")
    _common(listed, PROJECT_BUILD)
    listed.add_argument("path", type=Path, nargs="?", default=Path("signoff/pending"),
                        help="pending list (default: signoff/pending)")

    written = commands.add_parser("report", help="write the characterisation report from the last run")
    _common(written, PROJECT_BUILD)
    written.add_argument("--output", type=Path, metavar="FILE",
                         help="report written (default: reports/characterization.md, with --nets reports/nets.md, "
                              "with --ceff reports/ceff.md)")
    written.add_argument("--nets", action="store_true",
                         help="the pi playback report of the nets bench (default: off)")
    written.add_argument("--dcalc", action="store_true",
                         help="the delay calculators' report of the nets bench, reports/dcalc.md (default: off)")
    written.add_argument("--ceff", action="store_true",
                         help="our calculator's report of the nets bench, reports/ceff.md and reports/ceff_error.png "
                              "(default: off)")
    written.add_argument("--paths", action="store_true",
                         help="the timed paths' report of the paths bench, reports/paths.md (default: off)")
    written.add_argument("--library", action="store_true",
                         help="the whole library's report of a `make full` build, reports/library.md, and the "
                              "pending rows of the cells and corners that miss (default: off)")
    written.add_argument("--run", metavar="TEXT",
                         help="the run that made the build folder, as the report names it, where it is not the "
                              "current checkout's (default: the current checkout's commit, today and the cores)")
    written.add_argument("--groups", type=Path, metavar="FILE",
                         help="write the arc-group figures of the cells with two outputs to FILE as JSON, as "
                              f"{report.OTHER_OUTPUT_OPEN} holds them for the run with the other output open "
                              "(default: off)")

    caching = commands.add_parser("cache", help="check or drop records of the cache, <build>/cache",
                                  description="The cache of ngspice result records is <build>/cache.")
    _common(caching, PROJECT_BUILD)
    action = caching.add_mutually_exclusive_group(required=True)
    action.add_argument("--check", action="store_true",
                        help="print every record of <build>/cache that does not read and every record of a failed "
                             "deck with its message; exit 1 if a record does not read, 0 if every record reads, "
                             "failed decks or not, since a deck's own failure is cached on purpose, and 2 without a "
                             "cache folder (default: off; give --check, --drop or --drop-failures)")
    action.add_argument("--drop", nargs="+", metavar="KEY_OR_PATH",
                        help="remove the records of <build>/cache given by key or path (default: none)")
    action.add_argument("--drop-failures", action="store_true",
                        help="remove every record of a failed deck from <build>/cache, so that those decks run "
                             "again, and print how many (default: off)")
    return top


HANDLERS = {"check-names": check_names, "characterize": characterize_command, "refine": refine_command,
            "pending": pending_command, "report": report_command, "net-list": net_list_command,
            "nets-bench": nets_bench_command, "synth-bench": synth_bench_command,
            "paths-bench": paths_bench_command, "spef": spef_command, "cache": cache_command, "nets": nets_command,
            "drift": drift_command, "drift-bench": drift_bench_command, "ceff": ceff_command}


@contextlib.contextmanager
def _signals():
    """Ctrl-C and SIGTERM to the main process raise in its main thread, so that the runner stops its workers."""
    main_process = os.getpid()

    def stop(number, frame):
        # A worker forked from this process dies by the signal's own action and prints nothing.
        if os.getpid() != main_process:
            signal.signal(number, signal.SIG_DFL)
            os.kill(os.getpid(), number)
            return

        # A second signal is ignored, so that stopping the workers runs to its end.
        signal.signal(signal.SIGINT, signal.SIG_IGN)
        signal.signal(signal.SIGTERM, signal.SIG_IGN)
        raise KeyboardInterrupt if number == signal.SIGINT else Terminated

    previous = {number: signal.signal(number, stop) for number in (signal.SIGINT, signal.SIGTERM)}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def main(argv=None):
    arguments = parser().parse_args(argv)
    with _signals():
        try:
            return HANDLERS[arguments.command](arguments)
        except FAILED_RUNS as error:
            print(f"urban-pi: {error}", file=sys.stderr)
            return 1
        except INPUT_ERRORS as error:
            print(f"urban-pi: {error}", file=sys.stderr)
            return 2
        except KeyboardInterrupt:
            print("urban-pi: interrupted; the workers and their ngspice runs are stopped", file=sys.stderr)
            return 130
        except Terminated:
            print("urban-pi: terminated; the workers and their ngspice runs are stopped", file=sys.stderr)
            return 143
        except Exception as error:
            if arguments.debug:
                traceback.print_exc()
            hint = "" if arguments.debug else "; rerun with --debug for the traceback"
            print(f"urban-pi: unexpected {type(error).__name__}: {error}{hint}", file=sys.stderr)
            return 3


if __name__ == "__main__":
    sys.exit(main())
