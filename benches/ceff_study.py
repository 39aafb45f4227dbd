import argparse
import json
import math
import statistics
from pathlib import Path

import numpy as np

from urban_pi import cell, ceff, files, kit, liberty, logic, nets, netbench, reduce, wire
from urban_pi.reduce import OHM_PER_KOHM

CORNERS = ("tt", "ff", "ss")
FIGURES = (("driver delay", "driver_delay_ps", "net_delay_ps"), ("far-end delay", "far_delay_ps", "far_delay_ps"),
           ("far-end slew", "far_slew_ps", "far_slew_ps"))


def slope_fit(total):
    """Start and duration at each Ceff behind a resistance of ln 2 times the table's delay slope at the total
    capacitance, over 1 fF, as OpenSTA's dmp_ceff calculators take it."""
    def fit(tables, capacitance, levels):
        slope = tables.delay(total + 1.0) - tables.delay(total)
        largest = tables.slew(capacitance) * levels.derate / (
            capacitance * math.log((1.0 - levels.early) / (1.0 - levels.late)))
        resistance = min(math.log(1.0 / (1.0 - levels.delay)) * slope, largest)
        return ceff.source_for(tables.delay(capacitance), tables.slew(capacitance) * levels.derate, capacitance,
                               resistance, levels)
    return fit


def chain_response(chain, receiver_ff, source):
    """The whole segment chain behind the source, solved exactly, with the receiver pin at its far end."""
    capacitances = np.array(chain.capacitances_ff)
    capacitances[-1] += receiver_ff
    resistances = np.array(chain.resistances_ohm) / OHM_PER_KOHM
    size = len(capacitances)
    conductance = np.zeros((size, size))
    conductance[0, 0] = 1.0 / source.resistance
    for position, resistance in enumerate(resistances):
        for node, other in ((position, position + 1), (position + 1, position)):
            conductance[node, node] += 1.0 / resistance
            conductance[node, other] -= 1.0 / resistance
    vector = np.zeros(size)
    vector[0] = 1.0 / (source.resistance * capacitances[0])
    return ceff.Response(-conductance / capacitances[:, None], vector, source), size - 1


def worst(pairs):
    """The worst relative error in % among pairs off by more than the bench's floor, signed, with its net."""
    found = (0.0, "none")
    for model, reference, name in pairs:
        error = 100.0 * (model - reference) / reference
        if abs(model - reference) > netbench.FLOOR_PS and abs(error) > abs(found[0]):
            found = (error, name)
    return found


def study(build, corner, net_list, kit_access):
    library = liberty.read_library(Path(build) / "lib" / corner / f"urban_pi_R_{corner}.lib")
    rows = json.loads((Path(build) / "signoff" / "urban_pi" / "spec" / "nets" / corner / "nets.json").read_text())
    thresholds = kit_access.thresholds("R", corner)
    arcs = netbench.driver_arcs(cell.driver_setups(kit_access, "R", corner))
    sample = {net.name: net for net in net_list.sample}
    pairs = {method: {key: [] for _, key, _ in FIGURES} for method in ("fit", "slope", "chain")}
    exact, misses, ratios = 0, [], []
    for row in rows["nets"]:
        net = sample[row["net"]]
        edge = logic.output_edge(nets.sense(arcs[(net.driver, net.output)], net.input, net.state), net.edge)
        name, when = kit.cell_name(net.driver, "R"), logic.when(net.state) or None
        chain = wire.chain(net.wire, net.length_um)
        tree = reduce.tree_of(chain, row["receiver_ff"])
        pi, transfer = reduce.pi_model(tree), reduce.transfer_moments(tree)["far"]
        levels = ceff.levels(thresholds, edge)

        def tables():
            return ceff.ArcTables(liberty.timing_table(library, name, net.output, net.input, when, f"cell_{edge}"),
                                  liberty.timing_table(library, name, net.output, net.input, when,
                                                       f"{edge}_transition"), net_list.input_slew_ps)

        # The delay slope against slew over load at Ceff, which a step behind a resistance takes up to ln 2 / ln 9
        fitted = ceff.solve(tables(), pi, transfer, levels)
        probe = tables()
        capacitance = fitted.ceff_ff
        slope = (probe.delay(capacitance) - probe.delay(ceff.SECOND_LOAD * capacitance)) / (
            (1.0 - ceff.SECOND_LOAD) * capacitance)
        ratios.append(slope / (probe.slew(capacitance) * levels.derate / capacitance))
        sloped = ceff.solve(tables(), pi, transfer, levels, slope_fit(pi.c_near + pi.c_far))
        exact += fitted.source.second_miss == 0.0
        misses.append(fitted.source.second_miss)
        response, far = chain_response(chain, row["receiver_ff"], fitted.source)
        chained = {"driver_delay_ps": response.crossing(0, levels.delay),
                   "far_delay_ps": response.crossing(far, levels.delay),
                   "far_slew_ps": (response.crossing(far, levels.late) - response.crossing(far, levels.early))
                   / levels.derate}
        for _, key, measured in FIGURES:
            pairs["fit"][key].append((getattr(fitted, key), row[measured], row["net"]))
            pairs["slope"][key].append((getattr(sloped, key), row[measured], row["net"]))
            pairs["chain"][key].append((chained[key], row[measured], row["net"]))
    return {"nets": len(rows["nets"]), "exact": exact, "median_miss_ps": statistics.median(misses),
            "ratio": (min(ratios), statistics.median(ratios)),
            "worst": {method: {key: worst(found) for key, found in figures.items()}
                      for method, figures in pairs.items()}}


def markdown(results, run):
    lines = ["# Ceff study", "",
             f"Generated by `benches/ceff_study.py` from the run below; do not edit. Run: {run}", "",
             "Each net of the CI sample at each corner is solved on our own R Liberty of the corner and compared "
             "with ngspice of the distributed net, in the worst relative error among the nets off by more than "
             f"{netbench.FLOOR_PS:g} ps, signed, with its net. The bench's bound is 5 %.", "",
             "## Three-value fit", "",
             "A ramp behind a resistance gives a delay slope of at most ln 2 / ln 9 = "
             f"{math.log(2.0) / math.log(9.0):.3f} times its slew over the load, which a step behind the resistance "
             "reaches. The last two columns give that ratio of our tables at Ceff, between Ceff and the second load.",
             "", "| Corner | Nets | Nets whose fit meets all three values | Median miss at the second load (ps) "
             "| Least ratio | Median ratio |", "|---|---|---|---|---|---|"]
    lines += [f"| {corner} | {result['nets']} | {result['exact']} | {result['median_miss_ps']:.2f} "
              f"| {result['ratio'][0]:.3f} | {result['ratio'][1]:.3f} |" for corner, result in results.items()]
    titles = {"fit": "The three-value fit, two-pole far end",
              "slope": "Resistance from the delay slope at the total capacitance, two-pole far end",
              "chain": "The three-value fit's source driving the whole chain"}
    for method, title in titles.items():
        lines += ["", f"## {title}", "", "| Corner | " + " | ".join(label for label, _, _ in FIGURES) + " |",
                  "|---" * (len(FIGURES) + 1) + "|"]
        for corner, result in results.items():
            cells = [f"{error:+.2f} % ({net})" for error, net in
                     (result["worst"][method][key] for _, key, _ in FIGURES)]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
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
