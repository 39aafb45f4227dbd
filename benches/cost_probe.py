import argparse
import json
from pathlib import Path

from urban_pi import characterize, kit, ngspice


def main():
    parser = argparse.ArgumentParser(description="CPU-s a table point of the first series of each cell")
    parser.add_argument("--cells", default="FAx1,AOI22xp5,NAND2xp33,INVx2")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", type=Path, default=Path("build/cost"))
    arguments = parser.parse_args()

    kit_access = kit.Kit()
    runner = ngspice.Runner(arguments.build, kit_access.osdi)
    corner = kit.corner(arguments.corner)
    jobs = []
    for base in arguments.cells.split(","):
        name = kit.cell_name(base, "R")
        setup = characterize.cell_setup(kit_access, "R", arguments.corner, name)
        netlist = characterize.write_cell_netlist(kit_access, "R", name, arguments.build)
        grid = characterize.load_grid(setup)
        series = characterize.series_of(setup)[0]
        index_1, index_2 = grid[(series.output, series.related)]
        points = [(slew, load) for slew in index_1 for load in index_2]
        jobs.append(characterize.arc_job(setup, series, corner, kit_access.card(arguments.corner),
                                         kit_access.thresholds("R", arguments.corner), points, netlist))

    rows = []
    for job, record in zip(jobs, runner.run(jobs)):
        rows.append({"series": job.name, "ok": record["ok"], "points": job.request["points"],
                     "cpu_s": record["cpu_s"], "cpu_s_per_point": round(record["cpu_s"] / job.request["points"], 4)})
    print(json.dumps(rows, indent=1))


if __name__ == "__main__":
    main()
