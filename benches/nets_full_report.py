import argparse
import collections
import io
import json
import math
import os
import sys
import textwrap
import tomllib
import traceback
from pathlib import Path

import numpy as np

import nets_full
from urban_pi import ceff, cli, files, grid, kit, netbench, report
from urban_pi.report import ReportError

GENERATOR = "benches/nets_full_report.py"
LIMITS = Path("signoff/urban_pi.toml")

# The figure of each bound as the nets bench prints it and the signoff configuration limits it
BOUND_FIGURES = {"pi_delay": "pi_delay_worst_pct", "ceff_delay": "ceff_delay_worst_pct",
                 "far_delay": "far_delay_worst_pct", "far_slew": "far_slew_worst_pct",
                 "far_slew_shielded": "far_slew_shielded_worst_pct", "kit_median": "kit_ceff_median_pct",
                 "ceff_missing": "ceff_missing"}
LABELS = {"pi_delay": "pi delay", "ceff_delay": "driver delay", "far_delay": "far-end delay",
          "far_slew": "far-end slew", "far_slew_shielded": "far-end slew of a shielded net"}
HISTOGRAMS = ("pi_delay", "ceff_delay", "far_delay", "far_slew")
EDGES_PCT = tuple(float(step) for step in range(-10, 11))
STAGES = {"limit": "not run", "ngspice": "a deck failed"}


# BOUNDS

def _specs(path, project, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise ReportError(f"signoff configuration {path} includes itself")
    seen.add(path.resolve())
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"signoff configuration {path} does not read: {error}") from None
    specs = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        specs += _specs(project / name, project, seen)
    return specs


def read_limits(path=LIMITS):
    """The max of each bench figure that bounds the nets, from a signoff configuration and its includes."""
    path = Path(path)
    project = grid.find_project(path.parent)
    if project is None:
        raise ReportError(f"signoff configuration {path} lies in no project folder, so its includes cannot be found")
    wanted = set(BOUND_FIGURES.values())
    found = {}
    for spec in _specs(path, project, set()):
        bench, _, figure = str(spec.get("figure", "")).partition(".")
        if bench != "nets" or figure not in wanted:
            continue
        value = spec.get("max")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"signoff configuration {path}: nets.{figure} has max {value!r}, not a number")
        if figure in found and found[figure] != float(value):
            raise ReportError(f"signoff configuration {path} bounds nets.{figure} twice, at {found[figure]:g} and "
                              f"{value:g}")
        found[figure] = float(value)
    missing = sorted(wanted - set(found))
    if missing:
        raise ReportError(f"signoff configuration {path} and its includes bound no "
                          f"{', '.join(f'nets.{figure}' for figure in missing)}")
    return found


# ONE FLAVOUR AND CORNER

def _count(document, field, where):
    value = document.get(field)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{where} has {field} {value!r}, not a count")
    return value


def _check(document, where):
    if not isinstance(document, dict) or not isinstance(document.get("nets"), list):
        raise ReportError(f"{where} has no list of nets")
    without = document.get("without_figure")
    if not isinstance(without, list) or not all(
            isinstance(entry, dict) and isinstance(entry.get("net"), str) and entry.get("stage") in STAGES
            and isinstance(entry.get("reason"), str) and entry["reason"] for entry in without):
        raise ReportError(f"{where} has no list of nets without a figure, each with its stage and reason")
    for field in ("decks_simulated", "decks_cached"):
        _count(document, field, where)
    listed, run = _count(document, "nets_listed", where), _count(document, "nets_run", where)
    if run > listed:
        raise ReportError(f"{where} has {run} nets run of {listed} listed")
    if len(document["nets"]) + len(without) != run:
        raise ReportError(f"{where} has {run} nets run but {len(document['nets'])} results and {len(without)} nets "
                          f"without a figure")
    names = [row.get("net") if isinstance(row, dict) else None for row in document["nets"]]
    names += [entry["net"] for entry in without]
    if len(set(names)) != len(names):
        raise ReportError(f"{where} names a net twice")
    cpu = document.get("cpu_s")
    calculator = cpu.get("urban_pi") if isinstance(cpu, dict) else None
    if not isinstance(calculator, dict):
        raise ReportError(f"{where} has no CPU times of its decks and of our calculator")
    for value in (cpu.get("ngspice_simulated"), cpu.get("ngspice_nets"),
                  *(calculator.get(library) for library in netbench.LIBRARIES)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{where} has no CPU times of its decks and of our calculator")


def _signed(model, reference):
    return 100.0 * (model - reference) / reference


def corner_figures(document, limits):
    """Errors, worst nets, bench figures and nets past a bound of one flavour and corner."""
    marked = (document.get("flavour"), document.get("corner")) if isinstance(document, dict) else (None, None)
    where = f"the result of {marked[0]} at {marked[1]}"
    _check(document, where)
    rows = document["nets"]
    errors = {figure: [] for figure in HISTOGRAMS}
    misses = {}
    bench, kit_found, ceff_missing, kit_missing = None, None, [], []

    def judge(net, figure, model, reference):
        gated = netbench.worst_error_pct([(model, reference)])
        if gated > limits[BOUND_FIGURES[figure]]:
            misses.setdefault(net, []).append((figure, _signed(model, reference), limits[BOUND_FIGURES[figure]]))

    if rows:
        pi = report.pi_errors(rows)
        try:
            bench, ceff_missing = netbench.ceff_bench(rows)
            kit_found = netbench.kit_median(rows)
        except netbench.NetBenchError as error:
            raise ReportError(f"{where}: {error}") from None
        bench["pi_delay_worst_pct"] = netbench.worst_error_pct([(row["pi_delay_ps"], row["net_delay_ps"])
                                                               for row in rows])
        for row, found in zip(rows, pi):
            net = row["net"]
            errors["pi_delay"].append((found["error_pct"], net))
            judge(net, "pi_delay", row["pi_delay_ps"], row["net_delay_ps"])
            kit_figures = row["sta"]["kit"]["urban_pi"]
            if "error" in kit_figures:
                kit_missing.append((net, kit_figures["error"]))
            own = row["sta"]["own"]["urban_pi"]
            if "error" in own:
                continue
            for figure, key, field in netbench.CEFF_PAIRS:
                errors[figure].append((_signed(own[key], row[field]), net))
                if figure == "far_slew" and own["shielded"]:
                    figure = "far_slew_shielded"
                judge(net, figure, own[key], row[field])

    worst = {figure: max(found, key=lambda pair: abs(pair[0])) if found else None
             for figure, found in errors.items()}
    return {"flavour": document["flavour"], "corner": document["corner"], "document": document, "limits": limits,
            "errors": errors, "worst": worst, "bench": bench, "kit": kit_found, "misses": misses,
            "past": {net: [figure for figure, _, _ in found] for net, found in misses.items()},
            "ceff_missing": list(ceff_missing), "kit_missing": kit_missing,
            "without_figure": [(entry["net"], entry["stage"], entry["reason"])
                               for entry in document["without_figure"]]}


# CASE ROWS

def _nets(count):
    return f"{count} {'net' if count == 1 else 'nets'}"


def _reasons(found):
    counted = collections.Counter(reason for *_, reason in found)
    return "; ".join(f"{_nets(count)}: {reason}" for reason, count in counted.items())


def pending_rows(figures_by_key, run):
    """A case row for each net past a bound, and for each flavour and corner whose kit median or count of nets
    without a figure is past its bound or that has nets without an ngspice figure."""
    lines = []
    for (flavour, corner), figures in figures_by_key.items():
        prefix = f"case:nets_full_{flavour}_{corner}_"
        for net, found in figures["misses"].items():
            text = ", ".join(f"{LABELS[figure]} {error:+.2f} % (bound {bound:g} %)" for figure, error, bound in found)
            lines.append(f"{prefix}{net}  {text} at {corner} in {flavour}; {run}")
        limits = figures["limits"]
        median = figures["kit"].median_pct if figures["kit"] else None
        bound = limits[BOUND_FIGURES["kit_median"]]
        if median is not None and median > bound:
            lines.append(f"{prefix}kit_ceff_median  driver delay of our calculator on the kit's tables {median:.2f} % "
                         f"off at the median over {figures['kit'].inside} nets inside its index (bound {bound:g} %), "
                         f"{figures['kit'].outside} outside; {run}")
        bound = limits[BOUND_FIGURES["ceff_missing"]]
        if len(figures["ceff_missing"]) > bound:
            lines.append(f"{prefix}ceff_missing  {_nets(len(figures['ceff_missing']))} without a figure of our "
                         f"calculator on our Liberty (bound {bound:g}): {_reasons(figures['ceff_missing'])}; {run}")
        if figures["without_figure"]:
            lines.append(f"{prefix}without_figure  {_nets(len(figures['without_figure']))} without an ngspice figure: "
                         f"{_reasons(figures['without_figure'])}; {run}")
    return lines


# MARKDOWN

def _pct(value):
    return "none" if value is None else f"{value:.2f}"


def speed_lines(speed):
    """The speed section from the JSON that benches/ceff_speed.py writes, with the run it names."""
    try:
        ours, opensta = speed["ours"], speed["opensta"]
        cells = (speed["flavour"], speed["corner"], speed["nets"], ours["nets_per_s"], opensta["nets_per_s"],
                 speed["ratio"], speed["load_average"]["before"][0], speed["run"])
        rates = [float(value) for value in cells[3:7]]
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise ReportError(f"the speed figures do not read: {error!r}") from None
    return ["", "## Speed", "",
            "`benches/ceff_speed.py` ran our calculator over every net of the net list in one process, and OpenSTA's "
            "`report_dcalc` with `dmp_ceff_two_pole` over the same nets in the same run, on one CPU thread each. "
            f"Run: {cells[7]}", "",
            "| Flavour | Corner | Nets | Ours (nets a second) | OpenSTA (nets a second) | Ratio | Load average |",
            "|---|---|---|---|---|---|---|",
            f"| {cells[0]} | {cells[1]} | {cells[2]} | {rates[0]:.1f} | {rates[1]:.1f} | {rates[2]:.3f} "
            f"| {rates[3]:.1f} |"]


def markdown(figures_by_key, limits, run, png_names, speed=None):
    if not figures_by_key:
        raise ReportError("no flavour and corner to report")
    documents = [figures["document"] for figures in figures_by_key.values()]
    net_lists = sorted({str(document.get("net_list")) for document in documents})
    bound = {figure: limits[name] for figure, name in BOUND_FIGURES.items()}
    lines = [
        "# Every net of the net list by flavour and corner",
        "",
        f"Generated by `{GENERATOR}` from the results of `benches/nets_full.py`; do not edit. Run: {run}",
        "",
        "## Method",
        "",
        f"We ran each net of the net list {', '.join(f'`{name}`' for name in net_lists)} through the machinery of "
        "the nets bench, outside signoff, at the kit's corner of each flavour. ngspice simulated the distributed net "
        "and its pi model as the bench does. Our calculator, with two effective capacitances, solved each net on "
        "our Liberty of the flavour and corner and on the kit's. OpenSTA and the lumped Ceff1 decks were not run on "
        "this set.",
        "",
        "- Every error is 100 (model - ngspice) / ngspice, negative where the model is faster. The pi error compares "
        "the driver-output delay of the pi playback with that of the distributed net.",
        "- The bounds are those of the nets bench in the signoff configuration. A net is past a bound when its error "
        f"exceeds the bound and its figure is off by more than {netbench.FLOOR_PS:g} ps, the floor below which the "
        "bench's worst figures leave a net out.",
        f"- A net is shielded when its Ceff1 is below {100.0 * ceff.SHIELDED_SHARE:g} % of its total capacitance. "
        "Its far-end slew is held to the bound of its class.",
        "- The net list is made with the R flavour's max_capacitance. A net over the limit of another flavour's "
        "driver is not run and is listed below with its reason.",
        "",
        "## Results",
        "",
        "Each figure is the bench's worst error over the nets off by more than the floor, 0 when no net is. "
        "Where fewer nets were run than the net list holds, the run took the first ones of the list.",
        "",
        f"| Flavour | Corner | Nets run | Without an ngspice figure | Without our figure | Pi delay (%), bound "
        f"{bound['pi_delay']:g} % | Driver delay (%), bound {bound['ceff_delay']:g} % | Far-end delay (%), bound "
        f"{bound['far_delay']:g} % | Far-end slew unshielded (%), bound {bound['far_slew']:g} % | Far-end slew "
        f"shielded (%), bound {bound['far_slew_shielded']:g} % | Shielded nets | Nets past a bound |",
        "|---" * 12 + "|",
    ]
    for (flavour, corner), figures in figures_by_key.items():
        document, found = figures["document"], figures["bench"] or {}
        run_count = f"{document['nets_run']}" + ("" if document["nets_run"] == document["nets_listed"]
                                                 else f" of {document['nets_listed']}")
        lines.append(f"| {flavour} | {corner} | {run_count} | {len(figures['without_figure'])} | "
                     f"{len(figures['ceff_missing'])} | {_pct(found.get('pi_delay_worst_pct'))} | "
                     f"{_pct(found.get('ceff_delay_worst_pct'))} | {_pct(found.get('far_delay_worst_pct'))} | "
                     f"{_pct(found.get('far_slew_worst_pct'))} | {_pct(found.get('far_slew_shielded_worst_pct'))} | "
                     f"{found.get('far_slew_shielded_nets', 0)} | {len(figures['misses'])} |")

    lines += ["", "## Worst nets", "",
              "The net of largest error of each figure, signed, over every net with a figure, and the median "
              "magnitude of the error over those nets.", "",
              "| Flavour | Corner | Figure | Worst error (%) | Net | Median magnitude (%) |",
              "|---|---|---|---|---|---|"]
    for (flavour, corner), figures in figures_by_key.items():
        for figure in HISTOGRAMS:
            found = figures["errors"][figure]
            if not found:
                lines.append(f"| {flavour} | {corner} | {LABELS[figure]} | none | no net | none |")
                continue
            error, net = figures["worst"][figure]
            median = float(np.median([abs(value) for value, _ in found]))
            lines.append(f"| {flavour} | {corner} | {LABELS[figure]} | {error:+.2f} | {net} | {median:.2f} |")

    lines += ["", "## Nets past a bound", ""]
    past = [(flavour, corner, net, found) for (flavour, corner), figures in figures_by_key.items()
            for net, found in figures["misses"].items()]
    if past:
        lines += ["This generator prints a case row of the pending list for each of them.", "",
                  "| Flavour | Corner | Net | Figures past their bound |", "|---|---|---|---|"]
        for flavour, corner, net, found in past:
            text = ", ".join(f"{LABELS[figure]} {error:+.2f} % (bound {limit:g} %)" for figure, error, limit in found)
            lines.append(f"| {flavour} | {corner} | {net} | {text} |")
    else:
        lines.append("No net is past a bound.")

    lines += ["", "## The kit's tables", "",
              "The median magnitude of the driver-delay error of our calculator on the kit's Liberty, over the nets "
              "whose Ceff1 lookup lies inside the kit's index, with the nets outside it and those without a figure "
              f"counted beside it. Its bound is {bound['kit_median']:g} %.", "",
              "| Flavour | Corner | Median (%) | Nets inside | Outside | Without a figure |",
              "|---|---|---|---|---|---|"]
    for (flavour, corner), figures in figures_by_key.items():
        found = figures["kit"]
        if found is None:
            lines.append(f"| {flavour} | {corner} | no net simulated | 0 | 0 | 0 |")
            continue
        median = "none inside" if found.median_pct is None else f"{found.median_pct:.2f}"
        lines.append(f"| {flavour} | {corner} | {median} | {found.inside} | {found.outside} | {found.missing} |")

    lines += ["", "## Error histograms", "",
              "Nets a bin of the signed error, over the nets with a figure. A value on a bin edge counts in the bin "
              "above it. The far-end slew counts shielded and unshielded nets together."]
    for flavour in dict.fromkeys(flavour for flavour, _ in figures_by_key):
        lines += ["", f"### {flavour}", "", f"![Errors of {flavour} by corner]({png_names[flavour]})"]
        for (other, corner), figures in figures_by_key.items():
            if other != flavour:
                continue
            by_label = {LABELS[figure]: [error for error, _ in figures["errors"][figure]] for figure in HISTOGRAMS}
            lines += ["", f"Corner {corner}:", "", *report.histogram_table(by_label, EDGES_PCT)]

    lines += ["", "## Nets without a figure", ""]
    listed = []
    for (flavour, corner), figures in figures_by_key.items():
        groups = collections.defaultdict(list)
        for net, stage, reason in figures["without_figure"]:
            groups[(STAGES[stage], reason)].append(net)
        for net, reason in figures["ceff_missing"]:
            groups[("no figure of our calculator on our Liberty", reason)].append(net)
        for net, reason in figures["kit_missing"]:
            groups[("no figure of our calculator on the kit's Liberty", reason)].append(net)
        for (what, reason), names in groups.items():
            listed.append(f"- {flavour} {corner}, {what}, {_nets(len(names))}: "
                          f"{reason} ({', '.join(names)})")
    lines += listed or ["Every net run has an ngspice figure and a figure of our calculator on both libraries."]

    lines += ["", "## Run", "",
              "The CPU time of the nets' decks is what their net and pi decks took when they were simulated, in this "
              "run or in an earlier one whose records the cache held. The receiver and operating-point decks are not "
              "in it.", "",
              "| Flavour | Corner | Nets simulated | Decks simulated | Decks from the cache | CPU of the nets' decks "
              "(s) | A net (s) | ngspice CPU of this run (s) | Our calculator, our Liberty (s) | Our calculator, the "
              "kit's (s) | Wall time (s) |", "|---" * 11 + "|"]
    for (flavour, corner), figures in figures_by_key.items():
        document = figures["document"]
        cpu, count = document["cpu_s"], len(document["nets"])
        each = f"{cpu['ngspice_nets'] / count:.2f}" if count else "none"
        lines.append(f"| {flavour} | {corner} | {count} | {document['decks_simulated']} | "
                     f"{document['decks_cached']} | {cpu['ngspice_nets']:.1f} | {each} | "
                     f"{cpu['ngspice_simulated']:.1f} | {cpu['urban_pi']['own']:.1f} | {cpu['urban_pi']['kit']:.1f} | "
                     f"{document.get('wall_s', 'none')} |")
    if speed is not None:
        lines += speed_lines(speed)
    return "\n".join(lines) + "\n"


# PLOT

def png(flavour, figures_by_corner, limits, run):
    """One panel a corner and figure, as PNG bytes."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    # Extend the report's bins by whole steps so that no net falls off the plot
    step = EDGES_PCT[1] - EDGES_PCT[0]
    every = [error for figures in figures_by_corner.values() for found in figures["errors"].values()
             for error, _ in found]
    low, high = EDGES_PCT[0], EDGES_PCT[-1]
    if every:
        low = min(low, step * math.floor(min(every) / step))
        high = max(high, step * (math.floor(max(every) / step) + 1))
    edges = np.linspace(low, high, int(round((high - low) / step)) + 1)

    figure = Figure(figsize=(13.0, 2.4 * len(figures_by_corner) + 1.2), dpi=100)
    FigureCanvasAgg(figure)
    panels = figure.subplots(len(figures_by_corner), len(HISTOGRAMS), sharex=True, squeeze=False)
    for row, (corner, figures) in zip(panels, figures_by_corner.items()):
        for axes, name in zip(row, HISTOGRAMS):
            values = [error for error, _ in figures["errors"][name]]
            if values:
                axes.hist(values, bins=edges, linewidth=1.0, edgecolor="black")
            else:
                axes.text(0.5, 0.5, "no net", ha="center", va="center", transform=axes.transAxes)
            bounds = [(limits[BOUND_FIGURES[name]], "--")]
            if name == "far_slew":
                bounds.append((limits[BOUND_FIGURES["far_slew_shielded"]], ":"))
            for bound, style in bounds:
                for side in (-bound, bound):
                    axes.axvline(side, color="grey", linestyle=style, linewidth=1.0)
            axes.set_title(f"{flavour} {corner}, {LABELS[name]}", fontsize=9)
            axes.yaxis.get_major_locator().set_params(integer=True)
        row[0].set_ylabel("nets")
    for axes in panels[-1]:
        axes.set_xlabel("error against ngspice (%)")
    figure.suptitle("\n".join(textwrap.wrap(
        f"Pi playback and our calculator on our Liberty against ngspice of the nets run, {flavour}. Bounds dashed, the "
        f"shielded nets' far-end slew bound dotted. {run}", 140)), fontsize=9)
    figure.tight_layout()
    stream = io.BytesIO()
    figure.savefig(stream, format="png")
    return stream.getvalue()


# ENTRY

def load_results(build, flavours, corners):
    """The result of each flavour and corner, which must all exist."""
    found = {}
    for flavour in flavours:
        for corner in corners:
            path = nets_full.result_path(build, flavour, corner)
            if not path.is_file():
                raise ReportError(f"the result {path} of {flavour} at {corner} does not exist; run "
                                  f"benches/nets_full.py --flavour {flavour} --corner {corner} first")
            try:
                document = json.loads(path.read_text())
            except (UnicodeDecodeError, json.JSONDecodeError) as error:
                raise ReportError(f"the result {path} of {flavour} at {corner} does not parse: {error}") from None
            if not isinstance(document, dict) or (document.get("flavour"), document.get("corner")) != (flavour,
                                                                                                         corner):
                marked = (document.get("flavour"), document.get("corner")) if isinstance(document, dict) else None
                raise ReportError(f"the result {path} of {flavour} at {corner} is marked {marked!r}")
            found[(flavour, corner)] = document
    return found


def parser():
    found = argparse.ArgumentParser(
        description="reports/nets_full.md and one PNG a flavour from the results of benches/nets_full.py, and the "
                    "case rows of the nets past a bound. Exit 0 when no net is past a bound, 1 when case rows are "
                    "printed, 2 on a missing or garbled result.")
    found.add_argument("--build", type=Path, default=Path("build"), metavar="FOLDER",
                       help="build folder that holds the results (default: build)")
    found.add_argument("--flavour", default=",".join(kit.FLAVOURS), help="flavours, comma-separated (default: all)")
    found.add_argument("--corner", default=",".join(kit.CORNERS), help="corners, comma-separated (default: all)")
    found.add_argument("--run", required=True, help="the run that made the results, as the report names it")
    found.add_argument("--output", type=Path, default=Path("reports/nets_full.md"),
                       help="report written; each PNG goes beside it as nets_full_FLAVOUR.png "
                            "(default: reports/nets_full.md)")
    found.add_argument("--speed", type=Path, metavar="FILE",
                       help="JSON of benches/ceff_speed.py --output with a run key, for the speed section "
                            "(default: none)")
    found.add_argument("--limits", type=Path, default=LIMITS,
                       help=f"signoff configuration that bounds the nets bench (default: {LIMITS})")
    return found


def write(arguments):
    flavours = nets_full.names(arguments.flavour, list(kit.FLAVOURS), "flavour")
    corners = nets_full.names(arguments.corner, list(kit.CORNERS), "corner")
    limits = read_limits(arguments.limits)
    figures_by_key = {}
    for key, document in load_results(arguments.build, flavours, corners).items():
        figures_by_key[key] = corner_figures(document, limits)

    # Every output is made before the first is written
    output = Path(arguments.output)
    pngs = {flavour: output.with_name(f"nets_full_{flavour}.png") for flavour in flavours}
    speed = None
    if arguments.speed:
        try:
            speed = json.loads(Path(arguments.speed).read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ReportError(f"the speed figures {arguments.speed} do not read: {error}") from None
    text = markdown(figures_by_key, limits, arguments.run,
                    {flavour: Path(os.path.relpath(path, output.parent)).as_posix() for flavour, path in pngs.items()},
                    speed)
    images = {flavour: png(flavour, {corner: figures for (other, corner), figures in figures_by_key.items()
                                     if other == flavour}, limits, arguments.run) for flavour in flavours}
    for flavour, path in pngs.items():
        files.replace(path, images[flavour])
    files.replace(output, text)
    print(f"wrote {output} and {', '.join(str(path) for path in pngs.values())}")

    rows = pending_rows(figures_by_key, arguments.run)
    if rows:
        print(f"{len(rows)} case rows for the pending list:")
        for line in rows:
            print(line)
    return 1 if rows else 0


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return write(arguments)
    except cli.INPUT_ERRORS as error:
        print(f"nets_full_report: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        traceback.print_exc()
        print(f"nets_full_report: unexpected {type(error).__name__}: {error}", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
