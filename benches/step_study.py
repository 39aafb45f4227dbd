import argparse
import json
from pathlib import Path

import numpy as np

from urban_pi import cell, grid, kit, ngspice
from urban_pi.testbench import arc, common, operating_point


def main():
    parser = argparse.ArgumentParser(
        description="cost, delay and slew of the first series of each cell by integration rule and steps a slew")
    parser.add_argument("--cells", default="INVx2,FAx1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", default="trapezoidal:2:20,trapezoidal:2:25,trapezoidal:2:40,gear:2:25,gear:2:50,"
                                          "gear:1:400,trapezoidal:2:80",
                        help="method:maxord:steps a slew; the last is the reference")
    parser.add_argument("--build", type=Path, default=Path("build/steps"))
    arguments = parser.parse_args()

    kit_access = kit.Kit()
    runner = ngspice.Runner(arguments.build, kit_access.osdi)
    corner = kit.corner(arguments.corner)
    card = kit_access.card(arguments.corner)
    thresholds = kit_access.thresholds("R", arguments.corner)
    runs = [(rule, int(order), int(steps)) for rule, order, steps in (run.split(":") for run in arguments.runs.split(","))]
    rows = []
    for base in arguments.cells.split(","):
        name = kit.cell_name(base, "R")
        setup = cell.cell_setup(kit_access, "R", arguments.corner, name)
        netlist = cell.write_cell_netlist(kit_access, "R", name, arguments.build)
        series = cell.series_of(setup)[0]
        index_1, index_2 = grid.kit_index(setup)[(series.output, series.related)]
        points = [(slew, load) for slew in index_1 for load in index_2]
        operating = runner.run([operating_point.job(setup, series, corner, card, netlist)])[0]

        jobs = [arc.job(setup, series, corner, card, thresholds, points, netlist,
                        voltages=operating["values"]["voltages"],
                        rungs=[(rule, order, steps / common.STEPS_PER_SLEW)] * len(points))
                for rule, order, steps in runs]
        records = runner.run(jobs)
        reference = records[-1]["values"]
        for (rule, order, steps), record in zip(runs, records):
            if not record["ok"] or any(record["values"]["stalled"]) or any(reference["stalled"]):
                rows.append({"series": record["name"], "rule": f"{rule} {order}", "steps_per_slew": steps, "ok": False,
                             "message": record.get("message", "a point stalled")})
                continue
            row = {"series": record["name"], "rule": f"{rule} {order}", "steps_per_slew": steps,
                   "cpu_s_per_point": round(record["cpu_s"] / len(points), 4)}
            for quantity in ("delay_ps", "slew_ps"):
                difference = np.abs(np.subtract(record["values"][quantity], reference[quantity]))
                row[f"{quantity}_worst_ps"] = round(float(difference.max()), 3)
                row[f"{quantity}_worst_pct"] = round(float((100 * difference / np.abs(reference[quantity])).max()), 3)
            rows.append(row)
    print(json.dumps(rows, indent=1))


if __name__ == "__main__":
    main()
