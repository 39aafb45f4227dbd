import argparse
import dataclasses
import json
import sys
import time
import traceback
from pathlib import Path

import nets_full

from urban_pi import beta, cli, files, kit, logic, nets, netbench, ngspice, wire
from urban_pi.testbench import common, coupled
from urban_pi.testbench import net as net_deck

FOLDER = "coupled_study"
BETA_FILE = Path("benches/beta.toml")
GENERATOR = "benches/coupled_study.py"
FLAVOUR = "R"

# The single-net factor that stands for each case in the usual crosstalk rule
NOMINAL = {"same": 0.0, "quiet": 1.0, "opposite": 2.0}


def result_path(build):
    return Path(build) / FOLDER / "delays.json"


# NETS

def study_nets(net_list):
    """Each series of the CI sample (driver, input, output, side state and input edge) on the longest net of the net
    list in each wire, thin, thick and dual-rail, in the net list's order."""
    series = dict.fromkeys((net.driver, net.input, net.output, net.state, net.edge) for net in net_list.sample)
    chosen = []
    for key in series:
        for kind in wire.WIRES:
            listed = [net for net in net_list.nets
                      if (net.driver, net.input, net.output, net.state, net.edge) == key and net.wire == kind]
            if not listed:
                raise nets.NetError(f"the net list holds no {kind} net of the sample's {key[0]} from {key[1]} to "
                                    f"{key[2]}, {key[4]} input, side state {logic.when(key[3]) or 'none'}")
            chosen.append(max(listed, key=lambda net: net.length_um))
    return chosen


# RUNS

def settle(runner, make_job, runs, stage):
    """One deck a run, an unsettled deck again at twice its stop time at most common.RETRIES times. Unlike
    netbench.run_settled, a failed deck is kept with its reason and the other runs go on."""
    scale = {run: 1.0 for run in runs}
    found, failed = {}, {}
    remaining = list(runs)
    while remaining:
        records = runner.run([make_job(run, scale[run]) for run in remaining], stage=stage)
        again = []
        for run, record in zip(remaining, records):
            if not record["ok"]:
                failed[run] = f"{record['name']} failed: {record.get('message')}"
            elif record["values"]["settled"]:
                found[run] = record
            elif scale[run] * 2.0 > 2.0 ** common.RETRIES:
                failed[run] = (f"{record['name']} did not settle within 1 % of the rail after {common.RETRIES} "
                               f"retries at twice the stop time")
            else:
                scale[run] *= 2.0
                again.append(run)
        remaining = again
    return found, failed


def run_corner(runner, kit_access, setting, net_list, chosen, build):
    """The far-end delays of the three coupled cases and of the single-net model at each beta of the sweep, one row
    a net, and the nets without a figure with their reason."""
    corner = setting.corner.name
    receiver = kit.cell_name(net_list.receiver, setting.flavour)
    receiver_ff = netbench.receiver_capacitance(runner, kit_access, setting, receiver,
                                                {receiver: netbench.cell_file(setting, receiver, build)})
    taken, refused = nets_full.split_by_limit(kit_access, setting, chosen, receiver_ff)
    without = [{"net": name, "corner": corner, "stage": "limit", "reason": reason} for name, reason in refused]
    if not taken:
        return [], without

    # Operating points of the victims and of the neighbours that switch opposite
    group = dataclasses.replace(net_list, nets=tuple(taken), sample=tuple(taken))
    try:
        bench = netbench.prepare(runner, kit_access, setting, group, build)
        opposite = [coupled.neighbour_series(plan.series, "opposite") for plan in bench.plans]
        voltages = bench.voltages | netbench.operating_points(runner, opposite, bench.setups, setting, bench.files,
                                                              f"{corner} operating point of the neighbours")
    except ngspice.DeckFailed as error:
        return [], without + [{"net": net.name, "corner": corner, "stage": "operating point", "reason": str(error)}
                              for net in taken]

    plans = {plan.net.name: plan for plan in bench.plans}

    def make(run, scale):
        name, kind = run
        plan = plans[name]
        setup = bench.setups[plan.series.cell]
        victim = voltages[netbench.start(plan.series)]
        if kind in coupled.CASES:
            neighbour = voltages[netbench.start(coupled.neighbour_series(plan.series, kind))]
            return coupled.job(kind, plan, setting, setup, bench.thresholds, bench.files, victim, neighbour,
                               bench.net_list, scale)
        job = net_deck.job("net", coupled.single_net_plan(plan, kind), setting, setup, bench.thresholds, bench.files,
                           victim, bench.net_list, scale)
        return dataclasses.replace(job, name=f"{job.name}/beta{kind:g}")

    # Coupled decks and the sweep of every net in one batch
    kinds = (*coupled.CASES, *beta.BETAS)
    found, failed = settle(runner, make, [(name, kind) for name in plans for kind in kinds], f"{corner} coupled study")
    rows = []
    for name, plan in plans.items():
        reasons = [failed[(name, kind)] for kind in kinds if (name, kind) in failed]
        if reasons:
            without.append({"net": name, "corner": corner, "stage": "ngspice", "reason": "; ".join(reasons)})
            continue
        far = {kind: found[(name, kind)]["values"]["delay_ps"]["far"] for kind in kinds}
        rows.append({"net": name, "corner": corner, "edge": plan.net.edge,
                     "coupled_far_delay_ps": {case: far[case] for case in coupled.CASES},
                     "single_far_delay_ps": {f"{value:g}": far[value] for value in beta.BETAS},
                     "cpu_s": round(sum(found[(name, kind)]["cpu_s"] for kind in kinds), 3)})
    return rows, without


# FIGURES

def sweep_of(row):
    return {float(value): delay for value, delay in row["single_far_delay_ps"].items()}


def summary(rows, without, fitting):
    """For each case and input edge: the nominal factor's far-end delay error of each net, its matching beta or the
    reason it has none, and the beta fitted on the nets of the fitting half that have a matching beta. Nets of the
    fitting half without a figure are counted as failed."""
    found = {}
    for case in coupled.CASES:
        for edge in nets.EDGES:
            chosen = [row for row in rows if row["edge"] == edge]
            entries, pairs = [], []
            for row in chosen:
                sweep, target = sweep_of(row), row["coupled_far_delay_ps"][case]
                entry = {"net": row["net"], "corner": row["corner"], "fitting": row["net"] in fitting,
                         "nominal_error_pct": 100.0 * (sweep[NOMINAL[case]] - target) / target}
                try:
                    entry["beta"] = beta.match(list(sweep), list(sweep.values()), target)
                except beta.BetaError as error:
                    entry["reason"] = str(error)
                if entry["fitting"] and "beta" in entry:
                    pairs.append((sweep, target))
                entries.append(entry)
            matched = [entry["beta"] for entry in entries if entry["fitting"] and "beta" in entry]
            result = {"nets": entries, "fitted_nets": len(pairs),
                      "unmatched": sum(entry["fitting"] and "beta" not in entry for entry in entries),
                      "failed": sum(entry["net"] in fitting and nets.parse(entry["net"]).edge == edge
                                    for entry in without)}
            if pairs:
                result |= {"beta": beta.fit(pairs), "least": min(matched), "most": max(matched)}
            found[f"{case}/{edge}"] = result
    return found


def worst(entries, field):
    values = [entry[field] for entry in entries]
    return max(values, key=abs) if values else None


def print_summary(title, figures):
    print(f"\n{title}")
    print(f"{'case':<9} {'edge':<5} {'nets':>4} {'nominal worst %':>15} {'fitting half beta':>17} {'fitted':>7} "
          f"{'no beta':>7} {'failed':>6}")
    for key, result in figures.items():
        case, edge = key.split("/")
        error = worst(result["nets"], "nominal_error_pct")
        error = "none" if error is None else f"{error:+.2f}"
        spread, fitted = ("none", "none") if "beta" not in result else (
            f"{result['least']:.3f} to {result['most']:.3f}", f"{result['beta']:.4f}")
        print(f"{case:<9} {edge:<5} {len(result['nets']):>4} {error:>15} {spread:>17} {fitted:>7} "
              f"{result['unmatched']:>7} {result['failed']:>6}")
    for result in figures.values():
        for entry in result["nets"]:
            if "reason" in entry:
                print(f"  {entry['net']} at {entry['corner']} has no matching beta: {entry['reason']}")


def beta_text(figures, run, corners):
    lines = [f"# Generated by `{GENERATOR}` from run {run}; do not edit.",
             f"# One beta a coupled case and input edge, fitted by least squares on the far-end delay of the first "
             f"half of the study's nets at {', '.join(corners)}.",
             "# least and most are the matching betas of the nets fitted. Nets without a matching beta and nets "
             "without a figure are left out, counted as unmatched and failed.",
             ""]
    for key, result in figures.items():
        case, edge = key.split("/")
        lines += [f"[{case}.{edge}]", f"beta = {result['beta']:.4f}", f"least = {result['least']:.4f}",
                  f"most = {result['most']:.4f}", f"fitted = {result['fitted_nets']}",
                  f"unmatched = {result['unmatched']}", f"failed = {result['failed']}", ""]
    return "\n".join(lines)


# ENTRY

def parser():
    found = argparse.ArgumentParser(
        description="The coupled decks of every series of the CI sample on its longest thin, thick and dual-rail net, "
                    "both edges, against the single-net model at each beta of 0 to 3, at the kit's corners outside "
                    f"signoff. Writes the far-end delays under the build folder and, on a whole run, {BETA_FILE}. "
                    "Exit 0 when every net ran, 1 when a deck failed, 2 on bad input.")
    found.add_argument("--corner", default=",".join(kit.CORNERS), help="corners, comma-separated (default: all)")
    found.add_argument("--build", type=Path, default=Path("build"), metavar="FOLDER",
                       help="build folder for the cache and the results (default: build)")
    found.add_argument("--workers", type=int, default=None, metavar="COUNT",
                       help=f"worker processes, one ngspice each (default: {cli.WORKERS_VARIABLE} if set, else all "
                            f"cores)")
    found.add_argument("--run", default=None, metavar="TEXT",
                       help=f"the run that {BETA_FILE} names, such as the commit and date; needed on a whole run")
    found.add_argument("--limit", type=int, default=None, metavar="COUNT",
                       help=f"run only the first COUNT nets of the study, for a quick try; {BETA_FILE} is not written")
    return found


def run(arguments):
    corners = nets_full.names(arguments.corner, list(kit.CORNERS), "corner")
    if arguments.limit is not None and arguments.limit < 1:
        raise cli.CommandError(f"--limit {arguments.limit}; at least 1 net is needed")
    if arguments.workers is not None and arguments.workers < 1:
        raise cli.CommandError(f"--workers {arguments.workers}; at least 1 is needed")
    whole = arguments.limit is None and sorted(corners) == sorted(kit.CORNERS)
    if whole and not arguments.run:
        raise cli.CommandError(f"a whole run writes {BETA_FILE}, which names its run; give --run")

    # Nets and halves
    net_list = nets.read(nets.NET_LIST)
    chosen = study_nets(net_list)
    fitting, held_out = beta.halves([net.name for net in chosen])
    limited = chosen[:arguments.limit] if arguments.limit else chosen
    print(f"{len(limited)} of the {len(chosen)} study nets ({len(fitting)} fitting, {len(held_out)} held out, "
          f"alternately in name order) at {', '.join(corners)}", flush=True)

    kit_access = kit.Kit()
    started = time.monotonic()
    rows, without, figures = [], [], {}
    with ngspice.Runner(arguments.build, kit_access.osdi, workers=cli.worker_count(arguments)) as runner:
        for corner in corners:
            setting = netbench.kit_setting(kit_access, FLAVOUR, corner, arguments.build)
            found, missing = run_corner(runner, kit_access, setting, net_list, limited, arguments.build)
            for entry in missing:
                print(f"{corner}: {entry['net']} has no figure ({entry['stage']}): {entry['reason']}", flush=True)
            rows += found
            without += missing
            figures[corner] = summary(found, missing, set(fitting))
            print_summary(f"{corner}: {len(found)} nets with every figure", figures[corner])
    figures["all"] = summary(rows, without, set(fitting))
    print_summary(f"{', '.join(corners)}: one beta a case and edge over the fitting half", figures["all"])

    document = {
        "generator": GENERATOR, "run": arguments.run, "corners": corners, "net_list": str(nets.NET_LIST),
        "limit": arguments.limit, "fitting": list(fitting), "held_out": list(held_out),
        "decks_simulated": runner.simulated, "decks_cached": runner.cached, "cpu_s": round(runner.cpu_s, 3),
        "wall_s": round(time.monotonic() - started, 1),
        "nets": rows, "without_figure": without, "figures": figures,
    }
    path = files.replace(result_path(arguments.build), json.dumps(document, indent=1) + "\n")
    print(f"\n{len(rows)} net figures, {len(without)} without; decks simulated {runner.simulated}, from cache "
          f"{runner.cached}, ngspice CPU {runner.cpu_s:.1f} s, wall {document['wall_s']:.0f} s; wrote {path}")

    unfitted = [key for key, result in figures["all"].items() if "beta" not in result]
    if whole and not unfitted:
        files.replace(BETA_FILE, beta_text(figures["all"], arguments.run, corners))
        print(f"wrote {BETA_FILE}")
    elif whole:
        print(f"{BETA_FILE} is not written: no beta fitted for {', '.join(unfitted)}")
    else:
        print(f"{BETA_FILE} is not written by a run of part of the nets or corners")
    failed = [entry for entry in without if entry["stage"] != "limit"]
    return 1 if failed or (whole and unfitted) else 0


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return run(arguments)
    except cli.FAILED_RUNS as error:
        print(f"coupled_study: {error}", file=sys.stderr)
        return 1
    except (*cli.INPUT_ERRORS, beta.BetaError) as error:
        print(f"coupled_study: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("coupled_study: interrupted; the workers and their ngspice runs are stopped", file=sys.stderr)
        return 130
    except Exception as error:
        traceback.print_exc()
        print(f"coupled_study: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
