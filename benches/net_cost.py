import argparse
import dataclasses
import datetime
import json
import subprocess
from pathlib import Path

from urban_pi import files, kit, nets, netbench, ngspice
from urban_pi.testbench import net, operating_point


def _commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=False)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True,
                           check=False)
    if head.returncode != 0:
        raise SystemExit("net_cost.py names its run by the commit, so it runs inside the git checkout")
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(
        description="CPU time of FAx1 net decks with and without the operating-point stage")
    parser.add_argument("--corners", default="tt,ff,ss")
    parser.add_argument("--net", help="a net of the CI sample (default: every FAx1 net of the sample on thin wire)")
    parser.add_argument("--build", type=Path, default=Path("build/net_cost"))
    parser.add_argument("--output", type=Path, default=Path("reports/net_cost.json"))
    arguments = parser.parse_args()

    kit_access = kit.Kit()
    net_list = nets.read()
    receiver = kit.cell_name(net_list.receiver, "R")
    deck_list = dataclasses.replace(net_list, receiver=receiver)
    rows = []

    # One worker, so that the CPU time of each deck is its own
    with ngspice.Runner(arguments.build, kit_access.osdi, workers=1) as runner:
        for corner in arguments.corners.split(","):
            setting = netbench.kit_setting(kit_access, "R", corner, arguments.build)
            cells = {receiver: netbench.cell_file(setting, receiver, arguments.build)}
            thresholds = kit_access.thresholds("R", corner)
            receiver_ff = netbench.receiver_capacitance(runner, kit_access, setting, receiver, cells)
            setups, plans = netbench.plan_nets(kit_access, setting, net_list, receiver_ff)
            chosen = [plan for plan in plans if (plan.net.name == arguments.net if arguments.net
                                                 else (plan.net.driver, plan.net.wire) == ("FAx1", "thin"))]
            if not chosen:
                raise SystemExit(f"no net {arguments.net or 'of FAx1 on thin wire'} in the CI sample of "
                                 f"{nets.NET_LIST}")
            for plan in chosen:
                setup = setups[plan.series.cell]
                cells[setup.name] = netbench.cell_file(setting, setup.name, arguments.build)
                operating = runner.run([operating_point.job(setup, plan.series, setting.corner, None,
                                                            cells[setup.name], header=setting.header)])[0]
                if not operating["ok"]:
                    raise SystemExit(f"{operating['name']} failed: {operating.get('message')}")
                voltages = operating["values"]["voltages"]
                with_stage = net.job("net", plan, setting, setup, thresholds, cells, voltages, deck_list)
                without_stage = net.job("net", plan, setting, setup, thresholds, cells, {}, deck_list)
                without_stage = dataclasses.replace(without_stage, name=without_stage.name + "/no_nodesets")
                records = runner.run([with_stage, without_stage])
                for record in records:
                    if not record["ok"] or not record["values"]["settled"]:
                        raise SystemExit(f"{record['name']} failed: {record.get('message', 'not settled')}")
                with_record, without_record = records
                rows.append({"net": plan.net.name, "corner": corner,
                             "operating_point_cpu_s": round(operating["cpu_s"], 3),
                             "net_with_nodesets_cpu_s": round(with_record["cpu_s"], 3),
                             "net_without_nodesets_cpu_s": round(without_record["cpu_s"], 3),
                             "delay_with_nodesets_ps": round(with_record["values"]["delay_ps"]["out"], 3),
                             "delay_without_nodesets_ps": round(without_record["values"]["delay_ps"]["out"], 3)})
        simulated, cached = runner.simulated, runner.cached

    found = {
        "generator": "benches/net_cost.py; generated file, do not edit",
        "run": f"`python benches/net_cost.py` at {_commit()}, {datetime.date.today().isoformat()}, one worker, "
               f"{simulated} decks simulated and {cached} read from the cache",
        "nets": rows,
    }
    files.replace(arguments.output, json.dumps(found, indent=1) + "\n")
    print(json.dumps(found, indent=1))


if __name__ == "__main__":
    main()
