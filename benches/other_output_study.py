import argparse
import dataclasses
import json
from pathlib import Path

from urban_pi import cell, kit, logic, ngspice
from urban_pi.testbench import arc, operating_point


def main():
    parser = argparse.ArgumentParser(description="delay and slew of one FAx1 point against the load on the other output")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--output", default="CON")
    parser.add_argument("--related", default="A")
    parser.add_argument("--edge", default="rise")
    parser.add_argument("--side", default="B & !CI")
    parser.add_argument("--slew", type=float, default=80.0)
    parser.add_argument("--load", type=float, default=1.44)
    parser.add_argument("--other-loads", default="0,0.72,1.44,5.76,46.08")
    parser.add_argument("--build", type=Path, default=Path("build/other_output"))
    arguments = parser.parse_args()

    kit_access = kit.Kit()
    corner = kit.corner(arguments.corner)
    card = kit_access.card(arguments.corner)
    name = kit.cell_name("FAx1", "R")
    setup = cell.cell_setup(kit_access, "R", arguments.corner, name)
    netlist = cell.write_cell_netlist(kit_access, "R", name, arguments.build)
    series = [chosen for chosen in cell.series_of(setup)
              if (chosen.output, chosen.related, chosen.input_edge, logic.when(chosen.state))
              == (arguments.output, arguments.related, arguments.edge, arguments.side)][0]
    other = next(pin for pin in setup.outputs if pin != arguments.output)

    rows = []
    with ngspice.Runner(arguments.build, kit_access.osdi) as runner:
        voltages = runner.run([operating_point.job(setup, series, corner, card, netlist)])[0]
        for load in [float(value) for value in arguments.other_loads.split(",")]:
            job = arc.job(setup, series, corner, card, kit_access.thresholds("R", arguments.corner),
                          [(arguments.slew, arguments.load)], netlist, voltages=voltages["values"]["voltages"])

            # The arc deck loads the other output with the point's load. Here it takes each load of the list
            # instead, and a load of 0 leaves it open.
            lines = [line for line in job.deck.splitlines() if not (load == 0.0 and f"cload_{other}" in line)]
            lines = [f"alter cload_{other} {load:g}e-15" if line.startswith(f"alter cload_{other} ") else line
                     for line in lines]
            job = dataclasses.replace(job, deck="\n".join(lines) + "\n")
            record = runner.run([job])[0]
            if not record["ok"] or record["values"]["stalled"][0]:
                raise SystemExit(f"{record['name']} failed: {record.get('message', 'stalled')}")
            rows.append({"series": record["name"], "slew_ps": arguments.slew, "load_ff": arguments.load,
                         f"{other}_load_ff": load, "delay_ps": round(record["values"]["delay_ps"][0], 2),
                         "output_slew_ps": round(record["values"]["slew_ps"][0], 2)})
    print(json.dumps(rows, indent=1))


if __name__ == "__main__":
    main()
