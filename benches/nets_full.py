import argparse
import dataclasses
import json
import sys
import time
import traceback
from pathlib import Path

from urban_pi import cell, cli, files, kit, liberty, nets, netbench, ngspice

FOLDER = "nets_full"


def result_path(build, flavour, corner):
    return Path(build) / FOLDER / flavour / corner / "nets.json"


def names(text, known, what):
    chosen = [part.strip() for part in text.split(",") if part.strip()]
    unknown = [name for name in chosen if name not in known]
    if unknown or not chosen:
        raise cli.CommandError(f"--{what} {text!r}: unknown {what} {', '.join(unknown) or '(none given)'}; the "
                               f"{what}s are {', '.join(known)}")
    return chosen


# NETS

def split_by_limit(kit_access, setting, chosen, receiver_ff):
    """The nets that their driver's max_capacitance and side states allow at the setting's flavour and corner, and
    the others with the reason. The net list is made on the R flavour, so another flavour may refuse a net."""
    arcs = netbench.driver_arcs(cell.driver_setups(kit_access, setting.flavour, setting.corner.name))
    taken, refused = [], []
    for net in chosen:
        arc = arcs.get((net.driver, net.output))
        if arc is None:
            refused.append((net.name, f"{net.driver} with output {net.output} is not a driver of the bench"))
            continue
        try:
            nets.check(net, arc, max(receiver_ff.values()))
        except nets.NetError as error:
            refused.append((net.name, str(error)))
            continue
        taken.append(net)
    return taken, refused


def simulate_group(runner, kit_access, setting, net_list, chosen, build, failed):
    """Rows of the nets bench for the chosen nets. A deck that fails stops the whole group, so the group is run
    again in halves until the failing nets stand alone; their decks and all others come from the cache then."""
    group = dataclasses.replace(net_list, nets=tuple(chosen), sample=tuple(chosen))
    try:
        bench = netbench.prepare(runner, kit_access, setting, group, build)
        return netbench.simulate_bench(runner, bench)
    except ngspice.DeckFailed as error:
        if len(chosen) == 1:
            failed.append((chosen[0].name, str(error)))
            return []
    half = len(chosen) // 2
    return (simulate_group(runner, kit_access, setting, net_list, chosen[:half], build, failed)
            + simulate_group(runner, kit_access, setting, net_list, chosen[half:], build, failed))


# OUR CALCULATOR

def _own_groups(path, drivers):
    """The cell group of each driver in our Liberty, or the reason it has none."""
    library = liberty.read_library(path)
    groups = {}
    for setup in drivers.values():
        try:
            groups[setup.name] = netbench.own_cell(library, path, setup.name)
        except netbench.NetBenchError as error:
            groups[setup.name] = str(error)
    return groups


def _figures(group, case, row, net, net_list, thresholds):
    if isinstance(group, str):
        return {"error": group}

    # Our Liberty may lack the arc of a side state, which its lookup refuses with a ValueError
    try:
        figures = netbench.ceff_figures(group, case, row, net, net_list, thresholds)
        if "error" not in figures:
            figures["table_delay_ps"] = netbench.table_delay(group, case, net_list.input_slew_ps, figures["ceff1_ff"])
    except ValueError as error:
        return {"error": str(error)}
    return figures


def time_rows(kit_access, setting, net_list, rows, build):
    """Our calculator on our Liberty and on the kit's for every row, under row['sta'][library]['urban_pi'] as the
    nets bench keeps it, and the CPU time of each library's pass."""
    flavour, corner = setting.flavour, setting.corner.name
    drivers = cell.driver_setups(kit_access, flavour, corner)
    listed = {net.name: net for net in net_list.nets}
    group = dataclasses.replace(net_list, sample=tuple(listed[row["net"]] for row in rows))
    cases = netbench.sta_cases(drivers, group, rows)
    thresholds = kit_access.thresholds(flavour, corner)
    groups = {"own": _own_groups(netbench.library_path(setting, build), drivers),
              "kit": {setup.name: kit_access.liberty_cell(flavour, corner, setup.name) for setup in drivers.values()}}
    cpu = {}
    for library in netbench.LIBRARIES:
        started = time.process_time()
        for case, row in zip(cases, rows):
            figures = _figures(groups[library][case.driver], case, row, listed[row["net"]], net_list, thresholds)
            row.setdefault("sta", {})[library] = {"urban_pi": figures}
        cpu[library] = time.process_time() - started
    return cpu


# ONE FLAVOUR AND CORNER

def run_corner(runner, kit_access, setting, net_list, nets_path, build, limit=None):
    started = time.monotonic()
    counts = (runner.simulated, runner.cached, runner.cpu_s)
    flavour, corner = setting.flavour, setting.corner.name
    chosen = net_list.nets[:limit] if limit else net_list.nets
    print(f"{flavour} {corner}: {len(chosen)} of the {len(net_list.nets)} nets of {nets_path}, models from "
          f"{setting.header}, cells from {setting.netlist}", flush=True)

    # Receiver pin and driver limits
    receiver = kit.cell_name(net_list.receiver, flavour)
    receiver_ff = netbench.receiver_capacitance(runner, kit_access, setting, receiver,
                                                {receiver: netbench.cell_file(setting, receiver, build)})
    taken, refused = split_by_limit(kit_access, setting, chosen, receiver_ff)
    for name, reason in refused:
        print(f"{flavour} {corner}: {name} is not run: {reason}", flush=True)

    # Distributed nets and pi playback
    failed = []
    rows = simulate_group(runner, kit_access, setting, net_list, taken, build, failed) if taken else []
    for name, reason in failed:
        print(f"{flavour} {corner}: {name} has no figure: {reason}", flush=True)

    # Our calculator on both libraries
    cpu = time_rows(kit_access, setting, net_list, rows, build) if rows else {library: 0.0
                                                                             for library in netbench.LIBRARIES}
    missing = {library: sum("error" in row["sta"][library]["urban_pi"] for row in rows)
               for library in netbench.LIBRARIES}

    simulated, cached, cpu_s = (now - before for now, before in zip(
        (runner.simulated, runner.cached, runner.cpu_s), counts))
    document = {
        "generator": "benches/nets_full.py",
        "flavour": flavour, "corner": corner, "net_list": str(nets_path),
        "nets_listed": len(net_list.nets), "nets_run": len(chosen),
        "decks_simulated": simulated, "decks_cached": cached,
        "cpu_s": {"ngspice_simulated": round(cpu_s, 3),
                  "ngspice_nets": round(sum(row["net_cpu_s"] + row["pi_cpu_s"] for row in rows), 3),
                  "urban_pi": {library: round(value, 3) for library, value in cpu.items()}},
        "wall_s": round(time.monotonic() - started, 1),
        "nets": rows,
        "without_figure": ([{"net": name, "stage": "limit", "reason": reason} for name, reason in refused]
                           + [{"net": name, "stage": "ngspice", "reason": reason} for name, reason in failed]),
    }
    path = files.replace(result_path(build, flavour, corner), json.dumps(document, indent=1) + "\n")
    print(f"{flavour} {corner}: {len(rows)} nets simulated, {len(refused)} refused by their driver, {len(failed)} "
          f"with a failed deck, {missing['own']} without a figure of our calculator on our Liberty and "
          f"{missing['kit']} on the kit's; decks simulated {simulated}, from cache {cached}; ngspice CPU "
          f"{cpu_s:.1f} s in this run; wrote {path}", flush=True)
    return document


# ENTRY

def parser():
    found = argparse.ArgumentParser(
        description="Every net of the net list through the nets bench at the kit's corners, outside signoff: ngspice "
                    "of the distributed net, the pi playback, and our calculator on our Liberty and on the kit's. "
                    "Exit 0 when every net ran, 1 when a deck failed, 2 on bad input.")
    found.add_argument("--flavour", default=",".join(kit.FLAVOURS), help="flavours, comma-separated (default: all)")
    found.add_argument("--corner", default=",".join(kit.CORNERS), help="corners, comma-separated (default: all)")
    found.add_argument("--build", type=Path, default=Path("build"), metavar="FOLDER",
                       help="build folder with our tables under tables/, for the cache and the results (default: build)")
    found.add_argument("--nets", type=Path, default=nets.NET_LIST, help=f"net list (default: {nets.NET_LIST})")
    found.add_argument("--workers", type=int, default=None, metavar="COUNT",
                       help=f"worker processes, one ngspice each (default: {cli.WORKERS_VARIABLE} if set, else all "
                            f"cores)")
    found.add_argument("--limit", type=int, default=None, metavar="COUNT",
                       help="run only the first COUNT nets of the net list (default: all)")
    return found


def run(arguments):
    flavours = names(arguments.flavour, list(kit.FLAVOURS), "flavour")
    corners = names(arguments.corner, list(kit.CORNERS), "corner")
    if arguments.limit is not None and arguments.limit < 1:
        raise cli.CommandError(f"--limit {arguments.limit}; at least 1 net is needed")
    if arguments.workers is not None and arguments.workers < 1:
        raise cli.CommandError(f"--workers {arguments.workers}; at least 1 is needed")
    kit_access = kit.Kit()
    net_list = nets.read(arguments.nets)

    # Every Liberty of the run before the first deck
    settings = [netbench.kit_setting(kit_access, flavour, corner, arguments.build)
                for flavour in flavours for corner in corners]
    for setting in settings:
        path = netbench.library_path(setting, arguments.build)
        if not path.is_file():
            raise netbench.NetBenchError(f"{path} does not exist; characterise the {setting.flavour} library at "
                                         f"{setting.corner.name} first")

    failed = 0
    with ngspice.Runner(arguments.build, kit_access.osdi, workers=cli.worker_count(arguments)) as runner:
        for setting in settings:
            document = run_corner(runner, kit_access, setting, net_list, arguments.nets, arguments.build,
                                  arguments.limit)
            failed += sum(entry["stage"] == "ngspice" for entry in document["without_figure"])
    print(f"decks simulated {runner.simulated}, from cache {runner.cached}, ngspice CPU {runner.cpu_s:.1f} s")
    return 1 if failed else 0


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return run(arguments)
    except cli.FAILED_RUNS as error:
        print(f"nets_full: {error}", file=sys.stderr)
        return 1
    except cli.INPUT_ERRORS as error:
        print(f"nets_full: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("nets_full: interrupted; the workers and their ngspice runs are stopped", file=sys.stderr)
        return 130
    except Exception as error:
        traceback.print_exc()
        print(f"nets_full: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
