import argparse
import json
from pathlib import Path

from urban_pi import cell, ceff, files, kit, liberty, logic, nets, netbench, reduce, wire

CORNERS = ("tt", "ff", "ss")
FIGURES = (("driver delay", "driver_delay_ps", "net_delay_ps"), ("far-end delay", "far_delay_ps", "far_delay_ps"),
           ("far-end slew", "far_slew_ps", "far_slew_ps"))
METHODS = {
    "nearest": "Nearest source, one Ceff",
    "slope": "Slope resistance, one Ceff",
    "two": "Slope resistance, two Ceffs",
}


# ONE-CEFF FORMS

def nearest_source(tables, load, total, levels):
    """A step behind the largest resistance whose step meets the table's slew at the load, the source that the
    three-value fit fell back to on every net of the CI sample."""
    span = tables.slew(load) * levels.derate
    largest = span / (load * ceff.step_factor(levels))
    return ceff.source_for(tables.delay(load), span, load, largest, levels)


def one_ceff(tables, pi, transfer, levels, source_at):
    """Ceff matched up to the delay level, and the figures of its one source on the pi load and the transfer."""
    load = ceff.load_of(pi)
    total = load.capacitance
    capacitance, _ = ceff.converge(lambda value: load.matched_early(source_at(tables, value, total, levels), levels),
                                   total)
    source = source_at(tables, capacitance, total, levels)
    matrix, vector, sink = ceff.with_transfer(load, source.resistance, transfer)
    response = ceff.Response(matrix, vector, source)
    found = {}
    for key, row in (("driver", 0), ("far", sink)):
        early, middle, late = (response.crossing(row, level) for level in (levels.early, levels.delay, levels.late))
        found[f"{key}_delay_ps"] = middle
        found[f"{key}_slew_ps"] = (late - early) / levels.derate
    return {key: found[key] for key in ("driver_delay_ps", "far_delay_ps", "far_slew_ps")}, capacitance


# STUDY

def worst(pairs):
    """The worst relative error in % among pairs off by more than the bench's floor, signed, with its net."""
    found = (0.0, "none")
    for model, reference, name in pairs:
        error = 100.0 * (model - reference) / reference
        if abs(model - reference) > netbench.FLOOR_PS and abs(error) > abs(found[0]):
            found = (error, name)
    return found


def study(build, corner, net_list, kit_access):
    library = liberty.read_library(liberty.tables_path(build, "R", corner))
    rows = json.loads((Path(build) / "signoff" / "urban_pi" / "spec" / "nets" / corner / "nets.json").read_text())
    thresholds = kit_access.thresholds("R", corner)
    arcs = netbench.driver_arcs(cell.driver_setups(kit_access, "R", corner))
    sample = {net.name: net for net in net_list.sample}
    pairs = {method: {key: [] for _, key, _ in FIGURES} for method in METHODS}
    shielded_slews = {method: [] for method in METHODS}
    shares = []
    for row in rows["nets"]:
        net = sample[row["net"]]
        edge = logic.output_edge(nets.sense(arcs[(net.driver, net.output)], net.input, net.state), net.edge)
        name, when = kit.cell_name(net.driver, "R"), logic.when(net.state) or None
        tree = reduce.tree_of(wire.chain(net.wire, net.length_um), row["receiver_ff"])
        pi, transfer = reduce.pi_model(tree), reduce.transfer_moments(tree)["far"]
        levels = ceff.levels(thresholds, edge)

        def tables():
            return ceff.ArcTables(liberty.timing_table(library, name, net.output, net.input, when, f"cell_{edge}"),
                                  liberty.timing_table(library, name, net.output, net.input, when,
                                                       f"{edge}_transition"), net_list.input_slew_ps)

        two = ceff.solve(tables(), pi, transfer, reduce.elmore(tree)["far"], levels)
        figures = {"two": {key: getattr(two, key) for _, key, _ in FIGURES},
                   "nearest": one_ceff(tables(), pi, transfer, levels, nearest_source)[0],
                   "slope": one_ceff(tables(), pi, transfer, levels, ceff.driver_source)[0]}
        shares.append((two.ceff1_ff / two.total_ff, row["net"]))
        for method, found in figures.items():
            for _, key, measured in FIGURES:
                pairs[method][key].append((found[key], row[measured], row["net"]))
            if two.shielded:
                shielded_slews[method].append((found["far_slew_ps"], row["far_slew_ps"], row["net"]))
    shielded = {net for share, net in shares if share < ceff.SHIELDED_SHARE}
    return {"nets": len(rows["nets"]), "shielded": sorted(shielded), "least_share": min(shares),
            "worst": {method: {key: worst(found) for key, found in figures.items()}
                      for method, figures in pairs.items()},
            "unshielded_slew": {method: worst([pair for pair in pairs[method]["far_slew_ps"]
                                               if pair[2] not in shielded]) for method in METHODS},
            "shielded_slew": {method: worst(found) for method, found in shielded_slews.items()}}


def markdown(results, run):
    lines = ["# Ceff study", "",
             f"Generated by `benches/ceff_study.py` from the run below; do not edit. Run: {run}", "",
             "Each net of the CI sample at each corner is solved on our own R Liberty of the corner and compared "
             "with ngspice of the distributed net, in the worst relative error among the nets off by more than "
             f"{netbench.FLOOR_PS:g} ps, signed, with its net. The far end is the two-pole model of the transfer in "
             "every method.", "",
             "- The nearest source is a step behind the largest resistance whose step meets the table's slew at Ceff, "
             "the source that the dropped three-value fit fell back to.",
             "- The slope resistance is ln 2 times the table's delay slope at the total capacitance over 1 fF, "
             "clamped to that largest resistance.",
             "- One Ceff is matched up to the delay threshold. Two Ceffs add a second one matched between the delay "
             "threshold and the late slew threshold, as `urban_pi/ceff.py` computes.", "",
             "## Shielded nets", "",
             f"A net is shielded when its Ceff1 (two-Ceff method) is below {ceff.SHIELDED_SHARE:g} of its total "
             "capacitance.", "", "| Corner | Nets | Shielded nets | Least Ceff1 share |", "|---|---|---|---|"]
    for corner, result in results.items():
        share, net = result["least_share"]
        lines.append(f"| {corner} | {result['nets']} | {', '.join(result['shielded']) or 'none'} "
                     f"| {share:.3f} ({net}) |")
    for method, title in METHODS.items():
        lines += ["", f"## {title}", "",
                  "| Corner | " + " | ".join(label for label, _, _ in FIGURES)
                  + " | far-end slew, unshielded | far-end slew, shielded |", "|---" * (len(FIGURES) + 3) + "|"]
        for corner, result in results.items():
            found = [result["worst"][method][key] for _, key, _ in FIGURES]
            found += [result["unshielded_slew"][method], result["shielded_slew"][method]]
            lines.append(f"| {corner} | " + " | ".join(f"{error:+.2f} % ({net})" for error, net in found) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Ceff of the CI sample against the distributed nets of a run")
    parser.add_argument("--build", type=Path, required=True, help="build folder of a run of make and signoff")
    parser.add_argument("--run", required=True, help="the run that made the build folder, as the report names it")
    parser.add_argument("--output", type=Path, default=Path("reports/ceff_study.md"), help="report written")
    arguments = parser.parse_args()
    kit_access = kit.Kit()
    net_list = nets.read()
    results = {corner: study(arguments.build, corner, net_list, kit_access) for corner in CORNERS}
    files.replace(arguments.output, markdown(results, arguments.run))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
