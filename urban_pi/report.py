import bisect
import csv
import decimal
import json
import math
import os
import re
import textwrap
from pathlib import Path

import numpy as np

from . import ceff, cell, kit, logic, nets, netbench


class ReportError(Exception):
    pass


def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{what} {path} does not exist")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} {path} does not parse: {error}") from None


# ARC ERRORS FROM SIGNOFF

ARC_ITEM = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/")


def arc_error(table, simulated):
    """Distance of a table value outside the span of signoff's ngspice values for one item, and its reference.

    Signoff gives one value per side state that the arc allows, and for FAx1 per load on the other output, and
    passes a table value inside the span."""
    low, high = min(simulated), max(simulated)
    if low <= table <= high:
        return 0.0, abs(table)
    nearest = low if table < low else high
    return abs(table - nearest), abs(nearest)


def _arc_items(signoff_report):
    try:
        return signoff_report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError("the sign-off report has no arcs check with items") from None


def item_error(item):
    """The error of one arc item in percent and in ps."""
    if "table_ps" not in item or not item.get("ngspice_ps"):
        raise ReportError(f"arc item {item['name']} has no table_ps or ngspice_ps")
    error_ps, reference = arc_error(float(item["table_ps"]), [float(value) for value in item["ngspice_ps"]])
    return 100.0 * error_ps / reference, error_ps


def arc_errors(signoff_report):
    """Worst relative and absolute error of the table against signoff's ngspice, per cell and corner."""
    worst = {}
    for item in _arc_items(signoff_report):
        match = ARC_ITEM.match(item.get("name", ""))
        if not match:
            continue
        error_pct, error_ps = item_error(item)
        key = (match.group("cell"), match.group("corner"))
        best = worst.get(key)
        if best is None or error_pct > best["error_pct"]:
            worst[key] = {"error_pct": error_pct, "error_ps": error_ps, "item": item["name"],
                          "status": item.get("status")}
    if not worst:
        raise ReportError("the sign-off report has no delay or slew item")
    return worst


def kit_medians(signoff_report):
    figures = signoff_report.get("figures", {})
    found = {}
    for name, value in figures.items():
        match = re.match(r"kit_median_error_(\w+?)_(plain|extracted)_pct$", name)
        if match:
            found[match.group(1)] = float(value)
    if not found:
        raise ReportError("the sign-off report has no kit median figure")
    return found


def row_error(row):
    """The relative error in percent of our table entry against the kit's, or None where the kit's entry is 0."""
    try:
        own, reference = float(row["own_ps"]), float(row["kit_ps"])
    except (KeyError, TypeError, ValueError):
        raise ReportError(f"reference row {row} has no own_ps and kit_ps") from None
    if reference == 0.0:
        return None
    return 100.0 * abs(own - reference) / abs(reference)


def cell_medians(rows):
    """Median relative error of our table entries against the kit's, per cell, from signoff's reference rows."""
    errors = {}
    for row in rows:
        error = row_error(row)
        if error is not None:
            errors.setdefault(row["cell"], []).append(error)
    return {cell: float(np.median(values)) for cell, values in errors.items()}


def _reference_rows(build, corner):
    path = Path(build) / "signoff" / "urban_pi" / "models" / f"reference.{corner}.csv"
    if not path.is_file():
        raise ReportError(f"sign-off reference table {path} does not exist")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def ci_times(path):
    """Wall and CPU seconds of each CI step, as .ci/run records them."""
    path = Path(path)
    if not path.is_file():
        return []
    steps = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 4:
            raise ReportError(f"{path}: a step needs a name, wall, user and system seconds: {line!r}")
        name, wall, user, system = fields[0], *map(float, fields[1:])
        steps.append({"step": name, "wall_s": wall, "cpu_s": user + system})
    return steps


# CELLS WITH TWO OUTPUTS

OTHER_OUTPUT_OPEN = Path("reports/other_output_open.json")


def _arc(name):
    """A reference row's arc, 'A-SN@B&!CI', as its input, output and side state; the state is None for a default arc.

    Signoff names the default arcs of a non-unate pair by their sense, as in 'A-SN~neg'."""
    head, _, when = name.partition("@")
    related, _, output = head.partition("-")
    output = output.split("~")[0]
    if not related or not output:
        raise ReportError(f"reference arc {name!r} does not read as INPUT-OUTPUT or INPUT-OUTPUT@WHEN")
    if not when:
        return related, output, None
    state = {}
    for term in when.split("&"):
        pin = term.strip().lstrip("!")
        if not pin:
            raise ReportError(f"reference arc {name!r} has an empty term in its side state")
        state[pin] = 0 if term.strip().startswith("!") else 1
    return related, output, state


def arc_group(functions, related, output, state):
    """The output of an arc and whether each other output switches with it in that side state."""
    if output not in functions:
        raise ReportError(f"arc {related}-{output}: {output} is not an output; the outputs are {', '.join(functions)}")
    others = []
    for other, function in sorted(functions.items()):
        if other == output:
            continue
        _, evaluate = logic.parse(function)
        try:
            low, high = bool(evaluate({**state, related: 0})), bool(evaluate({**state, related: 1}))
        except KeyError as error:
            raise ReportError(f"arc {related}-{output}: the side state does not set {error}") from None
        others.append(f"{other} {'switches' if low != high else 'holds'}")
    return f"{output} arcs, " + ", ".join(others)


def group_medians(rows, cell, functions):
    """Median error against the kit's tables of a cell's when arcs, per group of arc_group, with the row count."""
    errors = {}
    for row in rows:
        if row.get("cell") != cell:
            continue
        related, output, state = _arc(row.get("arc", ""))
        error = row_error(row)
        if state is None or error is None:
            continue
        errors.setdefault(arc_group(functions, related, output, state), []).append(error)
    if not errors:
        raise ReportError(f"signoff's reference rows hold no when arc of {cell}")
    return {group: {"median_pct": float(np.median(values)), "rows": len(values)}
            for group, values in sorted(errors.items())}


def worst_grid_slews(signoff_report, cell, corner):
    """Per output, the worst error of a table slew on the grid against signoff's ngspice."""
    worst = {}
    for item in _arc_items(signoff_report):
        fields = item.get("name", "").split("/")
        if fields[:3] != [cell, corner, "slew"] or len(fields) != 5:
            continue
        _, output, _ = _arc(fields[3])
        error_pct, error_ps = item_error(item)
        if output not in worst or error_pct > worst[output]["error_pct"]:
            worst[output] = {"error_pct": error_pct, "error_ps": error_ps, "item": item["name"]}
    if not worst:
        raise ReportError(f"the sign-off report has no slew item of {cell} at {corner} on the grid")
    return worst


def two_output_cells(characterization):
    """Cells whose grid names more than one output."""
    outputs = {}
    for figures in characterization["cells"]:
        for arc in figures.get("grid", {}):
            outputs.setdefault(figures["cell"], set()).add(arc.split("/")[0])
    return sorted(cell for cell, found in outputs.items() if len(found) > 1)


def two_output_figures(build, run):
    """Group medians and worst grid slews of every cell with two outputs, at every corner of the build's run."""
    build = Path(build)
    characterization = _load(build / "lib" / "characterization.json", "characterisation summary")
    signoff_report = _load(build / "signoff" / "urban_pi" / "report.json", "sign-off report")
    kit_access = kit.Kit()
    found = {}
    for name in two_output_cells(characterization):
        corners = sorted({figures["corner"] for figures in characterization["cells"] if figures["cell"] == name})
        flavour = name.rsplit("_", 1)[-1]
        functions = cell.cell_setup(kit_access, flavour, corners[0], name).outputs
        found[name] = {corner: {"groups": group_medians(_reference_rows(build, corner), name, functions),
                                "slews": worst_grid_slews(signoff_report, name, corner)}
                       for corner in corners}
    return {"generator": "urban-pi report --groups; generated file, do not edit", "run": run, "cells": found}


def _percent(figures, key):
    return "" if figures is None else f"{figures[key]:.2f}"


def two_output_markdown(before, after):
    """Both outputs loaded against the run with the other output open, for each cell with two outputs."""
    lines = ["## Cells with two outputs", "",
             "The arc decks load every output with the point's load. The kit median is taken over the `when` arcs "
             "of each group, delays and slews together. The slew error is the worst on-grid slew of the output "
             "against signoff's ngspice.", "",
             f"- Other output open: {before['run']}",
             f"- Other output loaded: {after['run']}", "",
             "| Cell | Corner | Figure | Other output open | Other output loaded |", "|---|---|---|---|---|"]
    for cell, corners in sorted(after["cells"].items()):
        for corner, figures in sorted(corners.items()):
            try:
                earlier = before["cells"][cell][corner]
            except KeyError:
                raise ReportError(f"the run with the other output open has no figures of {cell} at {corner}") from None
            for group, value in figures["groups"].items():
                old = earlier["groups"].get(group)
                lines.append(f"| {cell} | {corner} | kit median, {group} (%) | {_percent(old, 'median_pct')} | "
                             f"{value['median_pct']:.2f} |")
            for output, value in sorted(figures["slews"].items()):
                old = earlier["slews"].get(output)
                lines.append(f"| {cell} | {corner} | worst grid slew error, {output} arcs (%) | "
                             f"{_percent(old, 'error_pct')} | {value['error_pct']:.2f} |")
    return lines


# BENCH BUDGET

NET_COST = Path("reports/net_cost.json")

# The net, pi and lumped decks of each net and corner, the lumped one with the Ceff bench
DECKS_PER_NET = 3


def _seconds(row, key):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise ReportError(f"net cost row {row.get('net')!r} has no positive {key}")
    return float(value)


def dearest_net_deck(cost):
    """The FAx1 net deck with the largest CPU time, its operating point included, from benches/net_cost.py."""
    rows = cost.get("nets")
    if not isinstance(rows, list) or not rows:
        raise ReportError("the net cost file has no nets")
    found = []
    for row in rows:
        total = _seconds(row, "operating_point_cpu_s") + _seconds(row, "net_with_nodesets_cpu_s")
        found.append((total, _seconds(row, "net_without_nodesets_cpu_s"), f"{row.get('net')} at {row.get('corner')}"))
    return max(found)


def dearest_bench_deck(documents):
    """The net or pi deck of the nets bench with the largest CPU time, over the bench results of every corner."""
    found = []
    for document in documents:
        for row in document.get("nets", []):
            for kind in ("net", "pi"):
                found.append((_seconds(row, f"{kind}_cpu_s"), f"{row.get('net')}/{document.get('corner')}/{kind}"))
    if not found:
        raise ReportError("the nets bench results hold no net")
    return max(found)


def budget_markdown(cost, net_list, corners, bench_documents):
    """What the benches' decks of the CI sample cost at the price of the dearest FAx1 net deck."""
    if not cost.get("run"):
        raise ReportError("the net cost file does not name its run")
    quiet, without_stage, name = dearest_net_deck(cost)
    busy, busy_name = dearest_bench_deck(bench_documents)
    price = max(quiet, busy)
    lines = ["## Bench budget", "",
             f"The benches are budgeted at the cost of the dearest deck they run, a FAx1 `net.sp` deck. "
             f"`benches/net_cost.py` times those decks one at a time ({cost['run']}).", "",
             "| Net | Corner | Operating point (CPU-s) | Net deck with nodesets (CPU-s) | Net deck without (CPU-s) |",
             "|---|---|---|---|---|"]
    for row in cost["nets"]:
        lines.append(f"| {row['net']} | {row['corner']} | {row['operating_point_cpu_s']:.3f} | "
                     f"{row['net_with_nodesets_cpu_s']:.3f} | {row['net_without_nodesets_cpu_s']:.3f} |")
    lines += ["", f"The dearest of them is {name} at {quiet:.3f} CPU-s with its operating point, against "
                  f"{without_stage:.3f} CPU-s without it. In this run, with every core busy, the dearest deck of "
                  f"the nets bench was {busy_name} at {busy:.3f} CPU-s. The budget takes the larger, {price:.3f} "
                  f"CPU-s a deck.", "",
              "| Decks of the CI sample | Nets a corner | Decks | CPU-s at the dearest cost | 2 cores (min) |",
              "|---|---|---|---|---|"]
    fax1 = [net for net in net_list.sample if net.driver == "FAx1"]
    for label, count in (("FAx1", len(fax1)), ("every driver", len(net_list.sample))):
        decks = count * DECKS_PER_NET * len(corners)
        lines.append(f"| {label} | {count} | {decks} | {decks * price:.0f} | {decks * price / 2.0 / 60.0:.1f} |")
    lines += ["", f"Each net runs {DECKS_PER_NET} decks at each of {len(corners)} corners (net, pi and lumped), and "
                  f"the estimate for two cores is half the CPU time. The last row is one pass of the sample with "
                  f"every deck at the price of the dearest."]
    return lines


# MARKDOWN

def characterization_markdown(characterization, signoff_report, run, medians_by_cell=None, steps=(), sections=()):
    worst = arc_errors(signoff_report)
    medians = kit_medians(signoff_report)
    medians_by_cell = medians_by_cell or {}
    lines = [
        "# Characterisation",
        "",
        f"Generated by `urban-pi report` from the run below; do not edit. {run}",
        "",
        "## Cost",
        "",
        f"The run simulated {characterization['points']} table points in {characterization['cpu_s']} CPU-s of ngspice, "
        f"{characterization['cpu_s_per_point']} CPU-s a point. The CPU time includes the operating-point and "
        f"pin-capacitance decks and any retries, and counts the decks read from the cache at the cost they had "
        f"when simulated.",
    ]
    if steps:
        lines += ["", "| CI step | Wall (s) | CPU (s) | Estimate on 2 cores (min) |", "|---|---|---|---|"]
        for step in steps:
            lines.append(f"| {step['step']} | {step['wall_s']:.0f} | {step['cpu_s']:.0f} | "
                         f"{max(step['wall_s'], step['cpu_s'] / 2.0) / 60.0:.1f} |")
        total_wall = sum(step["wall_s"] for step in steps)
        total_estimate = sum(max(step["wall_s"], step["cpu_s"] / 2.0) for step in steps)
        lines.append(f"| total | {total_wall:.0f} | {sum(step['cpu_s'] for step in steps):.0f} | "
                     f"{total_estimate / 60.0:.1f} |")
        lines += ["", "The estimate for two cores is the larger of the wall time here and half the CPU time, "
                      "since every step but the tests keeps all cores busy."]
    lines += [
        "",
        "## Cells",
        "",
        "| Cell | Corner | Series | Grid | Added points | Points | CPU-s a point | Kit median (%) "
        "| Worst arc error (%) | (ps) | Item |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for figures in characterization["cells"]:
        key = (figures["cell"], figures["corner"])
        found = worst.get(key)
        if found is None:
            raise ReportError(f"signoff judged no arc of {key[0]} at {key[1]}")
        median = medians_by_cell.get(key)
        grid = ", ".join(f"{arc} {size}" for arc, size in figures.get("grid", {}).items())
        lines.append(f"| {figures['cell']} | {figures['corner']} | {figures['series']} | {grid} | "
                     f"{figures.get('added_index_points', 0)} | {figures['points']} | "
                     f"{figures['cpu_s'] / figures['points']:.3f} | "
                     f"{'' if median is None else f'{median:.2f}'} | {found['error_pct']:.2f} | "
                     f"{found['error_ps']:.2f} | {found['item']} |")
    lines += ["", "The worst arc error is the largest relative error of a table value against signoff's own ngspice "
                  "runs among the points it simulated. Where signoff gives several values for one item, one for "
                  "each side state that the arc allows and, for FAx1, for each load on the other output, the error "
                  "is the distance outside their span.", "", "## Kit median", "",
              "| Corner | Median error against the kit's tables (%) |", "|---|---|"]
    lines += [f"| {corner} | {value:.2f} |" for corner, value in sorted(medians.items())]
    for section in sections:
        lines += ["", *section]

    slowest_rows = []
    for figures in characterization["cells"]:
        for arc, states in sorted(figures.get("slowest", {}).items()):
            if len(states) < 2:
                continue
            for state, counts in states.items():
                slowest_rows.append(f"| {figures['cell']} | {figures['corner']} | {arc} | {state} | "
                                    f"{counts['rise']} | {counts['fall']} |")
    if slowest_rows:
        lines += ["", "## Slowest side state", "",
                  "Each default arc holds, at every point, the side state with the largest delay. The table counts "
                  "the points at which each state was the slowest, for the rising and the falling output.", "",
                  "| Cell | Corner | Arc | Side state | Rise points | Fall points |", "|---|---|---|---|---|---|"]
        lines += slowest_rows
    return "\n".join(lines) + "\n"


def write_characterization(build, output, run, before_path=OTHER_OUTPUT_OPEN, cost_path=NET_COST,
                           net_list_path=nets.NET_LIST):
    characterization = _load(Path(build) / "lib" / "characterization.json", "characterisation summary")
    signoff_report = _load(Path(build) / "signoff" / "urban_pi" / "report.json", "sign-off report")
    medians = {}
    for corner in sorted({figures["corner"] for figures in characterization["cells"]}):
        for cell, value in cell_medians(_reference_rows(build, corner)).items():
            medians[(cell, corner)] = value
    steps = ci_times(Path(build) / "ci_times.txt")
    sections = []
    if two_output_cells(characterization):
        before = _load(before_path, "figures of the run with the other output open")
        sections.append(two_output_markdown(before, two_output_figures(build, run)))
    corners = sorted({figures["corner"] for figures in characterization["cells"]})
    bench = [_load(nets_path(build, corner), f"nets bench result of corner {corner}") for corner in corners]
    sections.append(budget_markdown(_load(cost_path, "net deck cost"), nets.read(net_list_path), corners, bench))
    text = characterization_markdown(characterization, signoff_report, run, medians, steps, sections)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return text


# WHOLE LIBRARY

CELL_SUFFIX = "_ASAP7_75t_"
GRID_PLACES = {"on": "on the grid", "between": "between points"}
ITEM_STATUSES = ("pass", "fail")


def cell_flavour(name):
    """The flavour of a kit cell name, from its suffix."""
    base, suffix, flavour = str(name).rpartition(CELL_SUFFIX)
    if not base or not suffix or flavour not in kit.FLAVOURS:
        raise ReportError(f"cell {name!r} does not end in {CELL_SUFFIX} and a flavour ({', '.join(kit.FLAVOURS)})")
    return flavour


def _printed(row, field):
    """A value of signoff's reference table and half a unit of its last printed digit."""
    text = row.get(field)
    try:
        value = decimal.Decimal(text.strip())
    except (AttributeError, decimal.InvalidOperation):
        value = None
    if value is None or not value.is_finite():
        raise ReportError(f"reference row of {row.get('cell')!r} has {field} {text!r}, not a number")
    return float(value), 0.5 * 10.0 ** value.as_tuple().exponent


def error_bounds(row):
    """The least and greatest error in percent of our entry against the kit's that the printed digits allow, and
    the error as printed; None where the kit's entry is 0."""
    own, own_half = _printed(row, "own_ps")
    reference, reference_half = _printed(row, "kit_ps")
    if reference == 0.0:
        return None
    distance, slack = abs(own - reference), own_half + reference_half
    low = 100.0 * max(0.0, distance - slack) / (abs(reference) + reference_half)
    high = 100.0 * (distance + slack) / (abs(reference) - reference_half) if abs(reference) > reference_half \
        else math.inf
    return low, high, 100.0 * distance / abs(reference)


def library_kit_medians(rows_by_corner, signoff_report):
    """Median error of our delays and slews against the kit's tables per corner and flavour, and pooled.

    Signoff's reference table prints six digits, so its own median may differ from the one taken here in the last
    digits. Its figure must therefore lie between the medians of the least and of the greatest errors that the
    printed digits allow, as the pooled median here does."""
    order = list(kit.FLAVOURS)
    found = {}
    for corner, rows in rows_by_corner.items():
        name = f"kit_median_error_{corner}_plain_pct"
        figure = signoff_report.get("figures", {}).get(name)
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise ReportError(f"the sign-off report has {figure!r} as figure {name}, not a number")
        errors, lows, highs = {}, [], []
        for row in rows:
            flavour = cell_flavour(row.get("cell"))
            bounds = error_bounds(row)
            if bounds is None:
                continue
            errors.setdefault(flavour, []).append(bounds[2])
            lows.append(bounds[0])
            highs.append(bounds[1])
        if not lows:
            raise ReportError(f"signoff's reference table holds no row at corner {corner}")

        pooled, low, high = (float(np.median(values)) for values in
                             ([value for values in errors.values() for value in values], lows, highs))
        if not low <= figure <= high:
            raise ReportError(f"the median error against the kit's tables at corner {corner}, {pooled:.4f} % "
                              f"(from {low:.4f} to {high:.4f} % with the printed digits), disagrees with signoff's "
                              f"{name} of {figure:.4f} %")
        found[corner] = {"flavours": {flavour: (float(np.median(errors[flavour])), len(errors[flavour]))
                                      for flavour in sorted(errors, key=order.index)},
                         "pooled": pooled, "signoff": figure}
    return found


def grid_place(name):
    """Whether a delay or slew item of signoff lies on a grid point or between points."""
    fields = name.split("/")
    if len(fields) == 5:
        return "on"
    if len(fields) == 6 and fields[5] == "between":
        return "between"
    raise ReportError(f"arc item {name} is neither on a grid point nor between points")


def _table_items(signoff_report):
    """The delay and slew items of the arcs check, with the cell, corner and place of each."""
    for item in _arc_items(signoff_report):
        match = ARC_ITEM.match(item.get("name", ""))
        if match:
            yield item, match.group("cell"), match.group("corner"), grid_place(item["name"])


def worst_arcs_by_flavour(signoff_report):
    """Worst relative error of a table delay or slew against signoff's ngspice per flavour, corner and place."""
    worst = {}
    for item, name, corner, place in _table_items(signoff_report):
        error_pct, error_ps = item_error(item)
        key = (cell_flavour(name), corner, place)
        if key not in worst or error_pct > worst[key]["error_pct"]:
            worst[key] = {"error_pct": error_pct, "error_ps": error_ps, "item": item["name"],
                          "status": item.get("status")}
    if not worst:
        raise ReportError("the sign-off report has no delay or slew item")
    return worst


def _check_items(signoff_report, check):
    try:
        items = signoff_report["checks"][check]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"the sign-off report has no {check} check with items") from None
    for item in items:
        if item.get("status") not in ITEM_STATUSES:
            raise ReportError(f"{check} item {item.get('name')} has status {item.get('status')!r}; the statuses "
                              f"read are {', '.join(ITEM_STATUSES)}")
    return items


def _miss_place(name, check):
    """The cell and corner of a failed item, or no cell for an item of a whole corner."""
    fields = name.split("/")
    if fields[0] in kit.CORNERS:
        return None, fields[0]
    if len(fields) < 3 or fields[1] not in kit.CORNERS:
        raise ReportError(f"failed {check} item {name} names neither a corner nor a cell and corner")
    cell_flavour(fields[0])
    return fields[0], fields[1]


def library_misses(signoff_report):
    """The cells and corners with a failed item of the liberty, arcs or reference check, each with its measured
    error: the worst failed delay or slew, else the reason on the pending list, else signoff's text."""
    found = {}
    for check in ("liberty", "arcs", "reference"):
        for item in _check_items(signoff_report, check):
            if item["status"] != "fail":
                continue
            key = _miss_place(item.get("name", ""), check)
            miss = found.setdefault(key, {"cell": key[0], "corner": key[1], "checks": [], "worst": None,
                                          "texts": [], "pending": None, "in_library": True})
            if check not in miss["checks"]:
                miss["checks"].append(check)
            miss["texts"].append(item.get("text") or item["name"])
            miss["pending"] = miss["pending"] or item.get("pending")
            if check == "liberty" and item["name"].endswith("/present"):
                miss["in_library"] = False
            if check == "arcs" and "table_ps" in item:
                error_pct, error_ps = item_error(item)
                if miss["worst"] is None or error_pct > miss["worst"][0]:
                    miss["worst"] = (error_pct, error_ps, item["name"])
    misses = []
    order = list(kit.CORNERS)
    for key, miss in sorted(found.items(), key=lambda pair: (pair[0][0] or "", order.index(pair[0][1]))):
        if miss["worst"]:
            miss["measured"] = f"{miss['worst'][0]:.2f} % ({miss['worst'][1]:.2f} ps) at {miss['worst'][2]}"
        else:
            miss["measured"] = miss["pending"] or "; ".join(miss["texts"])
        misses.append(miss)
    return misses


def pending_rows(name, misses):
    """The rows of the pending list that leave each miss out of the written library."""
    rows = []
    for miss in misses:
        place = f"{miss['cell']}/{miss['corner']}" if miss["cell"] else miss["corner"]
        rows.append(f"{name}:liberty:{place}/present  {miss['measured']}")
    return rows


def _positive(figures, field, where):
    value = figures.get(field)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ReportError(f"{where} has {field} {value!r}, not a positive number")
    return value


def cpu_by_flavour(characterization):
    """Cells and corners, table points and CPU seconds of ngspice per flavour."""
    found = {}
    for figures in characterization.get("cells") or []:
        where = f"the characterisation summary's entry of {figures.get('cell')} at {figures.get('corner')}"
        cost = found.setdefault(cell_flavour(figures.get("cell")), {"cells": 0, "points": 0, "cpu_s": 0.0})
        cost["cells"] += 1
        cost["points"] += _positive(figures, "points", where)
        cost["cpu_s"] += _positive(figures, "cpu_s", where)
    if not found:
        raise ReportError("the characterisation summary lists no cell")
    points = _positive(characterization, "points", "the characterisation summary")
    if points != sum(cost["points"] for cost in found.values()):
        raise ReportError(f"the characterisation summary gives {points} points in all, against "
                          f"{sum(cost['points'] for cost in found.values())} over its cells")
    return dict(sorted(found.items(), key=lambda pair: list(kit.FLAVOURS).index(pair[0])))


def signoff_last_line(build, signoff_report):
    """The last line of the signoff log of the build, which must give the verdict of the report; None without a
    log."""
    path = Path(build) / "signoff.log"
    if not path.is_file():
        return None
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("SIGNOFF "):
        raise ReportError(f"signoff log {path} does not end in a verdict line")
    # The name ends in a colon where the verdict line gives the count of checks after it
    fields = lines[-1].split()
    fields[2:3] = [field.rstrip(":") for field in fields[2:3]]
    if fields[1:3] != [signoff_report.get("verdict"), signoff_report.get("name")]:
        raise ReportError(f"signoff log {path} ends in {' '.join(fields[1:3])}, but its report gives verdict "
                          f"{signoff_report.get('verdict')} of {signoff_report.get('name')}; they are not one run")
    return lines[-1]


def _reference_cells(characterization, rows_by_corner, misses):
    """Each cell and corner of the run has reference rows, unless the liberty check found it left out."""
    left_out = {(miss["cell"], miss["corner"]) for miss in misses if not miss["in_library"]}
    present = {(row.get("cell"), corner) for corner, rows in rows_by_corner.items() for row in rows}
    characterised = {(figures["cell"], figures["corner"]) for figures in characterization["cells"]}
    for cell_name, corner in sorted(characterised - left_out - present):
        raise ReportError(f"signoff's reference table holds no row of {cell_name} at {corner}, and the liberty "
                          f"check does not find it left out")
    for cell_name, corner in sorted(present - characterised):
        raise ReportError(f"signoff's reference table of corner {corner} holds {cell_name}, which the "
                          f"characterisation summary does not list")
    return sorted(present)


def _check_places(signoff_report, judged):
    places = {(name, corner, place) for _, name, corner, place in _table_items(signoff_report)}
    for cell_name, corner in judged:
        for place, label in GRID_PLACES.items():
            if (cell_name, corner, place) not in places:
                raise ReportError(f"the sign-off report has no arc item of {cell_name} at {corner} {label}")


def _spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def library_markdown(characterization, signoff_report, medians, misses, run, last_line):
    worst = worst_arcs_by_flavour(signoff_report)
    cost = cpu_by_flavour(characterization)
    flavours = list(cost)
    corners = list(medians)
    lines = [
        "# Whole library",
        "",
        f"Generated by `urban-pi report --library` from the run below; do not edit. {run}",
        "",
        f"The run characterised {len(characterization['cells'])} cells and corners of {_spoken(flavours)} at "
        f"{_spoken(corners)}, and signoff judged the libraries it wrote.",
        "",
        "## Kit median",
        "",
        "The median magnitude of the error of our delays and slews against the kit's tables at the same index "
        "points, from signoff's reference tables, by the flavour suffix of the cell name. The pooled median of "
        "each corner agrees with signoff's own figure within the six digits that the tables print.",
        "",
        "| Corner | " + " | ".join(f"{flavour} (%)" for flavour in flavours) + " | All (%) | Signoff's figure (%) |",
        "|---" * (len(flavours) + 3) + "|",
    ]
    for corner, found in medians.items():
        cells = [f"{found['flavours'][flavour][0]:.2f}" if flavour in found["flavours"] else "none"
                 for flavour in flavours]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {found['pooled']:.2f} | {found['signoff']:.2f} |")

    lines += ["", "## Arc errors", "",
              "The worst relative error of a table delay or slew against signoff's own ngspice runs, at the grid "
              "points and between the points that signoff simulated. Where signoff gives several values for one "
              "item, the error is the distance outside their span.", "",
              "| Flavour | Corner | Points | Worst error (%) | (ps) | Item | Status |", "|---|---|---|---|---|---|---|"]
    for flavour in flavours:
        for corner in corners:
            for place, label in GRID_PLACES.items():
                found = worst.get((flavour, corner, place))
                if found:
                    lines.append(f"| {flavour} | {corner} | {label} | {found['error_pct']:.2f} | "
                                 f"{found['error_ps']:.2f} | {found['item']} | {found['status']} |")

    lines += ["", "## Cells and corners that miss", ""]
    if misses:
        lines += ["A cell or corner with a failed item of the liberty, arcs or reference check is to stay out of "
                  "the written library and to stand on `signoff/pending` by name. The table gives where each stands "
                  "in this run. The measured error is the worst failed delay or slew of this run, else the reason "
                  "on the pending list, else signoff's text.", "",
                  "| Cell | Corner | Check | Measured error | Written library | On the pending list |",
                  "|---|---|---|---|---|---|"]
        for miss in misses:
            lines.append(f"| {miss['cell'] or 'every cell'} | {miss['corner']} | {', '.join(miss['checks'])} | "
                         f"{miss['measured']} | {'still in' if miss['in_library'] else 'left out'} | "
                         f"{'yes' if miss['pending'] else 'no'} |")
        lines += ["", "The rows of the pending list:", "", "```",
                  *pending_rows(signoff_report["name"], misses), "```"]
    else:
        lines.append("No item of the liberty, arcs or reference check failed.")

    lines += ["", "## Cost", "",
              f"CPU time of ngspice a table point. It includes the operating-point and pin-capacitance decks and any "
              f"retries. The run simulated {characterization.get('decks_simulated')} decks and read "
              f"{characterization.get('decks_cached')} from the cache, which count at the cost they had when "
              f"simulated.", "",
              "| Flavour | Cells and corners | Points | CPU-s | CPU-s a point |", "|---|---|---|---|---|"]
    for flavour, found in cost.items():
        lines.append(f"| {flavour} | {found['cells']} | {found['points']} | {found['cpu_s']:.1f} | "
                     f"{found['cpu_s'] / found['points']:.3f} |")
    cells, points, cpu = (sum(found[field] for found in cost.values()) for field in ("cells", "points", "cpu_s"))
    lines.append(f"| all | {cells} | {points} | {cpu:.1f} | {cpu / points:.3f} |")
    if characterization.get("kit_index"):
        lines += ["", f"These cells and corners took the kit's index instead of a refined grid: "
                      f"{', '.join(characterization['kit_index'])}."]

    lines += ["", "## Signoff", ""]
    if last_line:
        lines += ["The last line of the signoff log of the build:", "", "```", last_line, "```"]
    else:
        lines.append(f"The build holds no signoff log, so the verdict is taken from signoff's report: verdict "
                     f"{signoff_report.get('verdict')} of {signoff_report.get('name')}.")
    return "\n".join(lines) + "\n"


def write_library(build, output, run):
    """Write the whole library's report and return the rows of the pending list for its misses."""
    characterization = _load(Path(build) / "lib" / "characterization.json", "characterisation summary")
    signoff_report = _load(Path(build) / "signoff" / "urban_pi" / "report.json", "sign-off report")
    if not signoff_report.get("name"):
        raise ReportError("the sign-off report does not give its name")
    if not characterization.get("cells"):
        raise ReportError("the characterisation summary lists no cell")
    corners = sorted({figures["corner"] for figures in characterization["cells"]}, key=list(kit.CORNERS).index)
    rows_by_corner = {corner: _reference_rows(build, corner) for corner in corners}
    medians = library_kit_medians(rows_by_corner, signoff_report)
    misses = library_misses(signoff_report)
    _check_places(signoff_report, _reference_cells(characterization, rows_by_corner, misses))
    last_line = signoff_last_line(build, signoff_report)
    text = library_markdown(characterization, signoff_report, medians, misses, run, last_line)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return pending_rows(signoff_report["name"], misses)


# PI PLAYBACK

PI_BOUND_PCT = 5.0
HISTOGRAM_EDGES_PCT = tuple(step / 2.0 for step in range(-10, 11))
NET_FIELDS = ("c_near_ff", "resistance_ohm", "c_far_ff", "elmore_ps", "net_delay_ps", "pi_delay_ps")


def _number(row, field):
    value = row.get(field)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"net {row.get('net', '(unnamed)')} has {field} {value!r}, not a finite number")
    return float(value)


def pi_errors(results):
    """Signed error of the pi playback against the distributed net at the driver output, per net."""
    errors = []
    for row in results:
        if not isinstance(row, dict) or not row.get("net"):
            raise ReportError(f"net result {row!r} has no net name")
        for field in NET_FIELDS:
            _number(row, field)
        net_ps, pi_ps = row["net_delay_ps"], row["pi_delay_ps"]
        if net_ps <= 0.0:
            raise ReportError(f"net {row['net']} has a driver-output delay of {net_ps} ps, which is not positive")
        errors.append({"net": row["net"], "error_pct": 100.0 * (pi_ps - net_ps) / net_ps, "error_ps": pi_ps - net_ps})
    return errors


def histogram_counts(errors_pct, bins=HISTOGRAM_EDGES_PCT):
    """Counts below the first edge, in each bin and from the last edge up; a value on an edge counts in the bin above."""
    if len(bins) < 2 or any(high <= low for low, high in zip(bins, bins[1:])):
        raise ReportError(f"histogram edges {list(bins)} do not rise")
    counts = [0] * (len(bins) + 1)
    for value in errors_pct:
        if not math.isfinite(value):
            raise ReportError(f"error {value} % cannot be binned")
        counts[bisect.bisect_right(bins, value)] += 1
    return counts


def text_histogram(errors_pct, bins=HISTOGRAM_EDGES_PCT):
    counts = histogram_counts(errors_pct, bins)
    labels = ([f"(-inf, {bins[0]:+.1f})"] + [f"[{low:+.1f}, {high:+.1f})" for low, high in zip(bins, bins[1:])]
              + [f"[{bins[-1]:+.1f}, +inf)"])
    width = max(len(label) for label in labels)
    return "\n".join(f"{label.ljust(width)} %  {count:3d}  {'#' * count}".rstrip()
                     for label, count in zip(labels, counts)) + "\n"


def write_pi_histogram_png(errors_by_corner, path, run):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    if not errors_by_corner:
        raise ReportError("no corner has pi playback errors to plot")
    for corner, errors in errors_by_corner.items():
        if len(errors) == 0:
            raise ReportError(f"corner {corner} has no pi playback error to plot")

    # Extend the report's bins by whole steps so that no net falls off the plot.
    step = HISTOGRAM_EDGES_PCT[1] - HISTOGRAM_EDGES_PCT[0]
    every = [value for errors in errors_by_corner.values() for value in errors]
    low = min(HISTOGRAM_EDGES_PCT[0], step * math.floor(min(every) / step))
    high = max(HISTOGRAM_EDGES_PCT[-1], step * (math.floor(max(every) / step) + 1))
    edges = np.linspace(low, high, int(round((high - low) / step)) + 1)

    # One panel a corner on a shared axis, since overlaid histograms hide each other where they agree.
    figure = Figure(figsize=(8.0, 5.0), dpi=100)
    FigureCanvasAgg(figure)
    panels = figure.subplots(len(errors_by_corner), 1, sharex=True, squeeze=False)[:, 0]
    for axes, (corner, errors) in zip(panels, errors_by_corner.items()):
        axes.hist(errors, bins=edges, linewidth=1.0, edgecolor="black")
        axes.axvline(-PI_BOUND_PCT, color="grey", linestyle="--", linewidth=1.0)
        axes.axvline(PI_BOUND_PCT, color="grey", linestyle="--", linewidth=1.0)
        axes.set_ylabel(f"{corner}: nets")
        axes.yaxis.get_major_locator().set_params(integer=True)
    panels[-1].set_xlabel(f"pi playback error of the driver-output delay (%), bound {PI_BOUND_PCT:g} % dashed")
    panels[0].set_title("\n".join(textwrap.wrap(f"Pi playback error by corner. {run}", 90)), fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")


def _check_nets_document(document, where):
    if not isinstance(document, dict) or not isinstance(document.get("nets"), list):
        raise ReportError(f"{where} has no list of nets")
    if not document["nets"]:
        raise ReportError(f"{where} has no net")
    for field in ("decks_simulated", "decks_cached"):
        if isinstance(document.get(field), bool) or not isinstance(document.get(field), int):
            raise ReportError(f"{where} has no count {field}")


def nets_markdown(results_by_corner, run, png_name, faults=None):
    if not results_by_corner:
        raise ReportError("no corner has nets bench results")
    lines = [
        "# Pi playback of the nets",
        "",
        f"Generated by `urban-pi report --nets` from the run below; do not edit. {run}",
        "",
        "## Method",
        "",
        "We simulated each net of the CI sample of the net list `benches/nets.toml` twice in ngspice, at each corner "
        "of signoff. The first deck drives the distributed net, a chain of 25 um pi segments into an INVx2 receiver "
        "with a 1 fF load. The second deck has the same driver into the O'Brien and Savarino pi model of that net. "
        "We compare the delay from the input to the driver output.",
        "",
        "- The thin-wire ground capacitance is printed illegibly in Table I of the dual-rail routing paper. We derive "
        "it from the thick-wire value scaled by width, 0.8552525 x 0.1 / 0.14 = 0.610895 fF per segment.",
        "- We leave out the paper's self and mutual inductances.",
        "- Both outer neighbours are quiet and tied to ground, so each coupling capacitance counts once to ground.",
        "",
        "## Results",
        "",
        f"Signoff holds the worst error, the figure `pi_delay_worst_pct`, to {PI_BOUND_PCT:g} %. It is the largest relative error "
        f"|pi - net| / net among the nets whose pi delay is off by more than {netbench.FLOOR_PS:g} ps, and 0 "
        "when no net is. The median is taken over the absolute errors of all nets.",
        "",
        "| Corner | Nets | Worst error (%) | Median absolute error (%) | Decks simulated | Decks from the cache |",
        "|---|---|---|---|---|---|",
    ]
    errors_by_corner = {}
    for corner, document in results_by_corner.items():
        _check_nets_document(document, f"the nets bench result of corner {corner}")
        if document.get("corner") != corner:
            raise ReportError(f"the nets bench result of corner {corner} is marked {document.get('corner')!r}")
        errors = pi_errors(document["nets"])
        errors_by_corner[corner] = errors
        worst = netbench.worst_error_pct([(row["pi_delay_ps"], row["net_delay_ps"]) for row in document["nets"]])
        median = float(np.median([abs(error["error_pct"]) for error in errors]))
        lines.append(f"| {corner} | {len(errors)} | {worst:.2f} | {median:.2f} | {document['decks_simulated']} | "
                     f"{document['decks_cached']} |")

    for fault, documents in (faults or {}).items():
        lines += ["", f"## Fault {fault}", "",
                  f"Signoff planted `tests/faults/{fault}.patch` in a copy of the project and ran the bench there. "
                  "The distributed nets of the copy come from the cache, since its keys hash the content of each "
                  "included file and not its path, and only the decks that the fault changes run again.", "",
                  "| Corner | Worst error with the fault (%) | Decks simulated | Decks from the cache |",
                  "|---|---|---|---|"]
        for corner, document in documents.items():
            _check_nets_document(document, f"the nets bench result of fault {fault} at corner {corner}")
            worst = netbench.worst_error_pct([(row["pi_delay_ps"], row["net_delay_ps"])
                                               for row in document["nets"]])
            lines.append(f"| {corner} | {worst:.2f} | {document['decks_simulated']} | {document['decks_cached']} |")

    lines += ["", "## Error histograms", "",
              "The error is 100 x (pi - net) / net, negative where the pi model is faster. A value on a bin edge "
              "counts in the bin above it."]
    for corner, errors in errors_by_corner.items():
        lines += ["", f"Corner {corner}:", "", "```", text_histogram([error["error_pct"] for error in errors]).rstrip(),
                  "```"]
    lines += ["", f"![Pi playback error by corner]({png_name})", "", "## Nets", "",
              "C1 is the near capacitor and C2 the far one, as in O'Brien and Savarino.", "",
              "| Net | Corner | C1 near (fF) | R (ohm) | C2 far (fF) | Elmore (ps) | Net delay (ps) | Pi delay (ps) "
              "| Error (%) | Error (ps) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, document in results_by_corner.items():
        for row, error in zip(document["nets"], errors_by_corner[corner]):
            lines.append(f"| {row['net']} | {corner} | {row['c_near_ff']:.2f} | {row['resistance_ohm']:.1f} | "
                         f"{row['c_far_ff']:.2f} | {row['elmore_ps']:.2f} | {row['net_delay_ps']:.2f} | "
                         f"{row['pi_delay_ps']:.2f} | {error['error_pct']:.2f} | {error['error_ps']:.2f} |")
    return "\n".join(lines) + "\n"


NETS_FAULTS = ("pi_swap_c1_c2",)


def nets_path(build, corner):
    return Path(build) / "signoff" / "urban_pi" / "spec" / "nets" / corner / "nets.json"


def fault_nets_path(build, fault, corner):
    return Path(build) / "signoff" / "urban_pi" / "faults" / fault / "run" / "spec" / "nets" / corner / "nets.json"


def write_nets(build, output, png, run, faults=NETS_FAULTS):
    results_by_corner = {}
    for corner in kit.CORNERS:
        path = nets_path(build, corner)
        document = _load(path, "nets bench result")
        _check_nets_document(document, f"nets bench result {path}")
        results_by_corner[corner] = document
    planted = {fault: {corner: _load(fault_nets_path(build, fault, corner), f"nets bench result of fault {fault}")
                       for corner in kit.CORNERS}
               for fault in faults}
    output, png = Path(output), Path(png)
    text = nets_markdown(results_by_corner, run, Path(os.path.relpath(png, output.parent)).as_posix(), planted)
    write_pi_histogram_png({corner: [error["error_pct"] for error in pi_errors(document["nets"])]
                            for corner, document in results_by_corner.items()}, png, run)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return text


# EFFECTIVE CAPACITANCE

CEFF_FIGURES = (("driver delay", "driver_delay_ps", "net_delay_ps"),
                ("far-end delay", "far_delay_ps", "far_delay_ps"),
                ("far-end slew", "far_slew_ps", "far_slew_ps"))
SPLIT_TERMS = (("table_pct", "table at Ceff1 against the lumped run"),
               ("source_pct", "calculator against the table at Ceff1"),
               ("ceff1_pct", "lumped run against the net"), ("total_pct", "in all"))


def _own_figures(row):
    """Our calculator's figures on our Liberty of one bench row, numbers or an error."""
    name = row.get("net", "(unnamed)") if isinstance(row, dict) else "(unnamed)"
    try:
        figures = row["sta"]["own"]["urban_pi"]
    except (KeyError, TypeError):
        raise ReportError(f"net {name} has no figures of our calculator on our Liberty") from None
    if not isinstance(figures, dict):
        raise ReportError(f"net {name} has {figures!r} as figures of our calculator, not an object")
    return name, figures


def _figure(figures, field, net):
    value = figures.get(field)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"net {net} has {field} {value!r}, not a finite number")
    return float(value)


def _count(figures, field, net):
    value = figures.get(field)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ReportError(f"net {net} has {field} {value!r}, not a count of iterations")
    return value


def ceff_errors(rows):
    """Signed error in % of our calculator on our Liberty against the net, per figure, over the nets with a figure,
    and the nets without one with their reasons."""
    errors = {key: [] for _, key, _ in CEFF_FIGURES}
    missing = []
    for row in rows:
        net, figures = _own_figures(row)
        if "error" in figures:
            missing.append((net, figures["error"]))
            continue
        for _, key, measured in CEFF_FIGURES:
            reference = _number(row, measured)
            if reference <= 0.0:
                raise ReportError(f"net {net} has {measured} {reference} ps, which is not positive")
            errors[key].append(100.0 * (_figure(figures, key, net) - reference) / reference)
    return errors, missing


def iteration_counts(rows):
    """Least, median and most iterations of each Ceff over the nets with a figure."""
    counts = {"iterations1": [], "iterations2": []}
    for row in rows:
        net, figures = _own_figures(row)
        if "error" not in figures:
            for field, found in counts.items():
                found.append(_count(figures, field, net))
    if not counts["iterations1"]:
        raise ReportError("no net has a figure of our calculator")
    return {field: (min(found), float(np.median(found)), max(found)) for field, found in counts.items()}


def histogram_table(errors_by_label, bins=HISTOGRAM_EDGES_PCT):
    """A Markdown table of the counts of each bin, a column a label."""
    counts = {label: histogram_counts(errors, bins) for label, errors in errors_by_label.items()}
    labels = ([f"below {bins[0]:+.1f}"] + [f"{low:+.1f} to {high:+.1f}" for low, high in zip(bins, bins[1:])]
              + [f"{bins[-1]:+.1f} and above"])
    lines = ["| Error (%) | " + " | ".join(counts) + " |", "|---" * (len(counts) + 1) + "|"]
    for position, label in enumerate(labels):
        lines.append(f"| {label} | " + " | ".join(str(found[position]) for found in counts.values()) + " |")
    return lines


def _worst_signed(values):
    return max(values, key=abs)


def split_terms(rows):
    """The three terms of each net's driver-delay error, None where our calculator gave no figure."""
    found = []
    for row in rows:
        net, figures = _own_figures(row)
        if "ceff_split" not in row or "lumped" not in row:
            raise ReportError(f"net {net} has no ceff_split or lumped run; the nets bench of this result is older "
                              f"than the lumped deck")
        split = row["ceff_split"]
        if "error" in figures:
            found.append(None)
            continue
        if not isinstance(split, dict) or not isinstance(row["lumped"], dict):
            raise ReportError(f"net {net} has a figure of our calculator but no split of its driver-delay error")
        terms = {key: _figure(split, key, net) for key, _ in SPLIT_TERMS}
        terms.update({"ceff1_ff": _figure(row["lumped"], "ceff1_ff", net),
                      "lumped_ps": _figure(row["lumped"], "delay_ps", net),
                      "table_ps": _figure(figures, "table_delay_ps", net),
                      "calculator_ps": _figure(figures, "driver_delay_ps", net)})
        found.append(terms)
    return found


def split_summary(rows):
    """Median and worst (largest magnitude, signed) of each term over the nets with a figure."""
    terms = [found for found in split_terms(rows) if found is not None]
    if not terms:
        raise ReportError("no net has a split of its driver-delay error")
    summary = {"nets": len(terms)}
    for key, _ in SPLIT_TERMS:
        values = [found[key] for found in terms]
        summary[key] = (float(np.median(values)), _worst_signed(values))
    return summary


def _bench_figures(rows, where):
    try:
        return netbench.ceff_bench(rows), netbench.kit_median(rows)
    except netbench.NetBenchError as error:
        raise ReportError(f"{where}: {error}") from None


def ceff_markdown(results_by_corner, run, png_name):
    if not results_by_corner:
        raise ReportError("no corner has nets bench results")
    errors_by_corner, gated, kits, iterations, splits, missing = {}, {}, {}, {}, {}, {}
    for corner, document in results_by_corner.items():
        where = f"the nets bench result of corner {corner}"
        _check_nets_document(document, where)
        if document.get("corner") != corner:
            raise ReportError(f"{where} is marked {document.get('corner')!r}")
        rows = document["nets"]
        errors_by_corner[corner], missing[corner] = ceff_errors(rows)
        if not errors_by_corner[corner]["driver_delay_ps"]:
            raise ReportError(f"corner {corner} has no net with a figure of our calculator")
        (gated[corner], _), kits[corner] = _bench_figures(rows, where)
        iterations[corner] = iteration_counts(rows)
        splits[corner] = split_summary(rows)

    lines = [
        "# Effective capacitance against ngspice",
        "",
        f"Generated by `urban-pi report --ceff` from the run below; do not edit. {run}",
        "",
        "## Method",
        "",
        "The nets bench ran each net of the CI sample of `benches/nets.toml` at each corner of signoff. Our "
        "calculator, with two effective capacitances (design note Effective capacitance), solved each net on our "
        "Liberty of the corner and on the kit's. ngspice of the distributed net is the reference, measured at the "
        "same pins with the same thresholds. The driver of each net also drove one capacitor of its Ceff1 on our "
        "Liberty, with FAx1's other output carrying the same capacitor.",
        "",
        "- Every error is 100 (calculator - ngspice) / ngspice, negative where the calculator is faster.",
        f"- The gated figures are the worst magnitude among the nets off by more than {netbench.FLOOR_PS:g} ps, and 0 "
        "when no net is.",
        f"- A net is shielded when its Ceff1 is below {100.0 * ceff.SHIELDED_SHARE:g} % of its total capacitance. "
        "The far-end slew of shielded nets is gated apart from the others.",
        "",
        "## Results",
        "",
        "| Corner | Nets | Without a figure | Driver delay (%) | Far-end delay (%) | Far-end slew, unshielded (%) "
        "| Far-end slew, shielded (%) | Shielded nets |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in gated.items():
        lines.append(f"| {corner} | {len(results_by_corner[corner]['nets'])} | {figures['ceff_missing']} | "
                     f"{figures['ceff_delay_worst_pct']:.2f} | {figures['far_delay_worst_pct']:.2f} | "
                     f"{figures['far_slew_worst_pct']:.2f} | {figures['far_slew_shielded_worst_pct']:.2f} | "
                     f"{figures['far_slew_shielded_nets']} |")

    lines += ["", "## Error histograms", "",
              "Nets a bin of the signed error of our calculator on our Liberty, over the nets with a figure. A value "
              "on a bin edge counts in the bin above it."]
    for corner, errors in errors_by_corner.items():
        by_figure = {label: errors[key] for label, key, _ in CEFF_FIGURES}
        lines += ["", f"Corner {corner}:", "", *histogram_table(by_figure)]
    lines += ["", f"![Error of our calculator by corner]({png_name})"]

    lines += ["", "## Iterations", "",
              "Each Ceff iterates until it changes by less than "
              f"{100.0 * ceff.TOLERANCE:g} % or {ceff.ITERATIONS} iterations have run. The counts are over the nets "
              "with a figure.", "",
              "| Corner | Ceff1 least | Ceff1 median | Ceff1 most | Ceff2 least | Ceff2 median | Ceff2 most |",
              "|---|---|---|---|---|---|---|"]
    for corner, counts in iterations.items():
        first, second = counts["iterations1"], counts["iterations2"]
        lines.append(f"| {corner} | {first[0]} | {first[1]:g} | {first[2]} | {second[0]} | {second[1]:g} | "
                     f"{second[2]} |")

    lines += ["", "## Driver-delay error in three terms", "",
              "The calculator's driver delay is the crossing of the Ceff1 source on the pi load, not the table's "
              "delay at Ceff1. Its error against the net is therefore split into the table at Ceff1 against the "
              "lumped run (the table), the calculator against the table at Ceff1 (the source on the pi), and the "
              "lumped run against the net (Ceff1 itself). Each term is in % of the net's delay, so that the three "
              "add up to the error in all. The worst is the value of largest magnitude.", "",
              "| Corner | Nets | Term | Median (%) | Worst (%) |", "|---|---|---|---|---|"]
    for corner, summary in splits.items():
        for key, label in SPLIT_TERMS:
            median, worst = summary[key]
            lines.append(f"| {corner} | {summary['nets']} | {label} | {median:+.2f} | {worst:+.2f} |")
    lines += ["", "| Net | Corner | Ceff1 (fF) | Net (ps) | Calculator (ps) | Table at Ceff1 (ps) | Lumped run (ps) "
                  "| Table (%) | Source on the pi (%) | Ceff1 (%) | In all (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, document in results_by_corner.items():
        for row, terms in zip(document["nets"], split_terms(document["nets"])):
            if terms is None:
                continue
            lines.append(f"| {row['net']} | {corner} | {terms['ceff1_ff']:.2f} | {row['net_delay_ps']:.2f} | "
                         f"{terms['calculator_ps']:.2f} | {terms['table_ps']:.2f} | {terms['lumped_ps']:.2f} | "
                         f"{terms['table_pct']:+.2f} | {terms['source_pct']:+.2f} | {terms['ceff1_pct']:+.2f} | "
                         f"{terms['total_pct']:+.2f} |")

    lines += ["", "## The kit's tables", "",
              "The median magnitude of the driver-delay error of our calculator on the kit's Liberty, over the nets "
              "whose Ceff1 lookup lies inside the kit's index. The nets outside it and the nets for which the "
              "calculator gave no figure on the kit's tables are counted beside it.", "",
              "| Corner | Median (%) | Nets inside | Outside | Without a figure |", "|---|---|---|---|---|"]
    for corner, found in kits.items():
        median = "none inside" if found.median_pct is None else f"{found.median_pct:.2f}"
        lines.append(f"| {corner} | {median} | {found.inside} | {found.outside} | {found.missing} |")

    lines += ["", "## Nets without a figure", ""]
    listed = [f"- {corner}: {net}, {reason}" for corner, found in missing.items() for net, reason in found]
    lines += listed or ["Every net of the sample has a figure of our calculator on our Liberty at every corner."]
    return "\n".join(lines) + "\n"


def write_ceff_png(errors_by_corner, path, run):
    """One panel a corner and figure, the signed errors of our calculator against ngspice of the nets."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    if not errors_by_corner:
        raise ReportError("no corner has errors of our calculator to plot")
    step = HISTOGRAM_EDGES_PCT[1] - HISTOGRAM_EDGES_PCT[0]
    every = [value for errors in errors_by_corner.values() for values in errors.values() for value in values]
    if not every:
        raise ReportError("no net has an error of our calculator to plot")
    low = min(HISTOGRAM_EDGES_PCT[0], step * math.floor(min(every) / step))
    high = max(HISTOGRAM_EDGES_PCT[-1], step * (math.floor(max(every) / step) + 1))
    edges = np.linspace(low, high, int(round((high - low) / step)) + 1)

    figure = Figure(figsize=(11.0, 7.0), dpi=100)
    FigureCanvasAgg(figure)
    panels = figure.subplots(len(errors_by_corner), len(CEFF_FIGURES), sharex=True, squeeze=False)
    for row, (corner, errors) in zip(panels, errors_by_corner.items()):
        for axes, (label, key, _) in zip(row, CEFF_FIGURES):
            axes.hist(errors[key], bins=edges, linewidth=1.0, edgecolor="black")
            axes.set_title(f"{corner}, {label}", fontsize=9)
            axes.yaxis.get_major_locator().set_params(integer=True)
        row[0].set_ylabel("nets")
    for axes in panels[-1]:
        axes.set_xlabel("error against ngspice (%)")
    figure.suptitle("\n".join(textwrap.wrap(f"Our calculator on our Liberty against ngspice of the nets. {run}",
                                            110)), fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")


def write_ceff(build, output, png, run):
    results_by_corner = {}
    for corner in kit.CORNERS:
        path = nets_path(build, corner)
        document = _load(path, "nets bench result")
        _check_nets_document(document, f"nets bench result {path}")
        results_by_corner[corner] = document
    output, png = Path(output), Path(png)
    text = ceff_markdown(results_by_corner, run, Path(os.path.relpath(png, output.parent)).as_posix())
    write_ceff_png({corner: ceff_errors(document["nets"])[0] for corner, document in results_by_corner.items()},
                   png, run)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return text
