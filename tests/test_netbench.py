import dataclasses
import errno
import json
import math
import os
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

from urban_pi import cache, ceff, cell, cli, deck, kit, liberty, measure, nets, netbench, ngspice, reduce, sta, wire
from urban_pi.paths import Stage
from urban_pi.testbench import arc, common, operating_point, pincap
from urban_pi.testbench import net as net_deck
from urban_pi.cell import Series
from urban_pi.table import Table

from .test_paths import _job as _path_job
from .test_paths import _plans as _path_plans

OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))
SAMPLE_LIBRARY = Path(__file__).parent.parent / "libs" / "urban_pi_R_tt.lib"


# SETTING FROM SIGNOFF

def _signoff_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include card.pm\n.temp 100\n.param vdd=0.63\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt INV VSS VDD A Y\nr1 A Y 1k\n.ends\n")
    return {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.63", "SIGNOFF_TEMP": "100",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def test_signoff_setting_takes_supply_and_temperature_from_signoff(tmp_path):
    setting = netbench.signoff_setting("R", _signoff_files(tmp_path))
    assert (setting.corner.name, setting.corner.vdd, setting.corner.temp) == ("ss", 0.63, 100.0)
    assert setting.corner.card == ""
    assert setting.header == (tmp_path / "header.spice").resolve()
    assert setting.netlist == (tmp_path / "cells.spice").resolve()


@pytest.mark.parametrize("missing", netbench.SIGNOFF_VARIABLES)
def test_signoff_setting_needs_every_variable(tmp_path, missing):
    environment = _signoff_files(tmp_path)
    del environment[missing]
    with pytest.raises(netbench.NetBenchError, match=missing):
        netbench.signoff_setting("R", environment)


def test_signoff_setting_outside_signoff_names_the_corner_option():
    with pytest.raises(netbench.NetBenchError) as refused:
        netbench.signoff_setting("R", {})
    message = str(refused.value)
    assert all(name in message for name in netbench.SIGNOFF_VARIABLES)
    assert "give --corner to run on the kit's corner" in message


def test_signoff_setting_refuses_garbled_supply_and_missing_files(tmp_path):
    environment = _signoff_files(tmp_path)
    with pytest.raises(netbench.NetBenchError, match="not a number"):
        netbench.signoff_setting("R", environment | {"SIGNOFF_VDD": "0.63V"})
    with pytest.raises(netbench.NetBenchError, match="does not exist"):
        netbench.signoff_setting("R", environment | {"SIGNOFF_HEADER": str(tmp_path / "none.spice")})
    with pytest.raises(kit.KitError, match="nokit"):
        netbench.signoff_setting("R", environment | {"SIGNOFF_CORNER": "nokit"})


# DECKS

def _inverter_setup(outputs=None):
    delay = Table([5.0, 50.0], [1.0, 100.0], [[10.0, 60.0], [30.0, 90.0]])
    slew = Table([5.0, 50.0], [1.0, 100.0], [[4.0, 40.0], [6.0, 44.0]])
    tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": slew, "fall_transition": slew}
    outputs = outputs or {"Y": "!A"}
    ports = ["VSS", "VDD", "A", *outputs]
    return cell.CellSetup("INV", "R", ports, ["A"], outputs, {(output, "A"): tables for output in outputs},
                                  0.0)


def _plan(length_um=100.0, delay_ps=100.0, transition_ps=40.0, elmore_ps=30.0, output="Y"):
    net = nets.Net("INV", "A", output, (), "rise", "thin", length_um)
    chain = wire.chain("thin", length_um)
    pi = reduce.pi_model(reduce.tree_of(chain, 1.0))
    series = Series("INV", output, "A", (), "negative_unate", "rise")
    return net_deck.Plan(net, series, chain, pi, elmore_ps, 1.0, delay_ps, transition_ps)


def _deck_inputs(tmp_path):
    setting = netbench.signoff_setting("R", _signoff_files(tmp_path))
    receiver = tmp_path / "receiver.sp"
    receiver.write_text(".subckt INVx2_ASAP7_75t_R VSS VDD A Y\nr1 A Y 1k\n.ends\n")
    files = {"INV": tmp_path / "inv.sp", "INVx2_ASAP7_75t_R": receiver}
    files["INV"].write_text(".subckt INV VSS VDD A Y\nr1 A Y 1k\n.ends\n")
    net_list = nets.NetList("INVx2_ASAP7_75t_R", 1.0, 20.0, (), ())
    return setting, files, net_list


def test_net_deck_takes_models_only_from_the_signoff_header(tmp_path):
    setting, files, net_list = _deck_inputs(tmp_path)
    job = net_deck.job("net", _plan(), setting, _inverter_setup(), measure.Thresholds(), files, {}, net_list)

    includes = [line for line in job.deck.splitlines() if line.startswith(".include")]
    assert includes[0] == f'.include "{setting.header}"'
    assert not any(".temp" in line or "7nm_" in line for line in job.deck.splitlines())
    assert "vdd vdd 0 0.63" in job.deck
    assert job.request["vdd"] == 0.63


def test_stop_time_follows_driver_and_wire(tmp_path):
    setting, files, net_list = _deck_inputs(tmp_path)
    setup = _inverter_setup()

    first = net_deck.job("net", _plan(), setting, setup, measure.Thresholds(), files, {}, net_list)
    doubled = net_deck.job("net", _plan(), setting, setup, measure.Thresholds(), files, {}, net_list, 2.0)

    # 5 ps start, 25 ps ramp, then the table delay of 100 ps, twice the 40 ps slew and three Elmore delays of 30 ps
    assert first.request["stop_ps"] == pytest.approx(5.0 + 25.0 + 100.0 + 2 * 40.0 + 3 * 30.0)
    assert doubled.request["stop_ps"] == pytest.approx(5.0 + 25.0 + 2 * (100.0 + 2 * 40.0 + 3 * 30.0))
    assert "tran 0.8p 300.000000p 0 0.8p" in first.deck


def test_pi_deck_places_near_capacitance_at_the_driver(tmp_path):
    setting, files, net_list = _deck_inputs(tmp_path)
    plan = _plan()
    job = net_deck.job("pi", plan, setting, _inverter_setup(), measure.Thresholds(), files, {}, net_list)

    assert f"cnear out 0 {plan.pi.c_near:.9g}f" in job.deck
    assert f"rpi out far {plan.pi.resistance:.9g}" in job.deck
    assert f"cfar far 0 {plan.pi.c_far:.9g}f" in job.deck
    assert "receiver" not in job.deck.split("* PI MODEL ON EACH OUTPUT")[1].split(".control")[0]


def test_second_output_carries_a_copy_of_the_load(tmp_path):
    setting, files, net_list = _deck_inputs(tmp_path)
    setup = _inverter_setup({"CON": "!A", "SN": "!A"})
    plan = _plan(output="SN")
    voltages = {"open_CON": 0.7, "xdut.n1": 0.3}

    job = net_deck.job("net", plan, setting, setup, measure.Thresholds(), files, voltages, net_list)

    assert "xdut vss vdd in out_CON out INV" in job.deck
    assert f"rCON_0 out_CON CON_w1 {wire.WIRES['thin'].resistance_ohm:.9g}" in job.deck
    assert "xCON_receiver vss vdd CON_far CON_receiver_out INVx2_ASAP7_75t_R" in job.deck
    assert "xreceiver vss vdd far receiver_out INVx2_ASAP7_75t_R" in job.deck
    assert ".nodeset v(out_CON)=0.7" in job.deck
    assert job.request["probes"] == ["out", "far", "receiver_out"]


def test_second_output_carries_a_copy_of_the_pi(tmp_path):
    setting, files, net_list = _deck_inputs(tmp_path)
    setup = _inverter_setup({"CON": "!A", "SN": "!A"})
    plan = _plan(output="SN")

    job = net_deck.job("pi", plan, setting, setup, measure.Thresholds(), files, {"open_CON": 0.7}, net_list)

    assert "xdut vss vdd in out_CON out INV" in job.deck
    for near, prefix in (("out", ""), ("out_CON", "CON_")):
        assert f"c{prefix}near {near} 0 {plan.pi.c_near:.9g}f" in job.deck
        assert f"r{prefix}pi {near} {prefix}far {plan.pi.resistance:.9g}" in job.deck
        assert f"c{prefix}far {prefix}far 0 {plan.pi.c_far:.9g}f" in job.deck
    assert "receiver" not in job.deck
    assert job.request["probes"] == ["out", "far"]


def test_chain_lines_hold_every_segment():
    chain = wire.chain("thick", 75.0)
    lines = net_deck.chain_lines(chain, "out", "", "far")

    assert lines[:3] == ["r0 out w1 11.224", "r1 w1 w2 11.224", "r2 w2 far 11.224"]
    half = wire.WIRES["thick"].segment_capacitance_ff / 2.0
    assert lines[3] == f"c0 out 0 {half:.9g}f"
    assert lines[-1] == f"c3 far 0 {half:.9g}f"
    assert len(lines) == 3 + 4


def test_receiver_with_unknown_port_is_refused():
    with pytest.raises(common.TestbenchError, match="EN"):
        net_deck.receiver_lines(["VSS", "VDD", "A", "EN", "Y"], "INVx2", "far", "", 1.0)


# SETTLING AND RETRIES

class _Runner:
    def __init__(self, settled_by_call, ok=True):
        self.settled_by_call = settled_by_call
        self.ok = ok
        self.scales = []

    def run(self, jobs, stage=None):
        call = len(self.scales)
        self.scales.append([job.request["scale"] for job in jobs])
        if not self.ok:
            return [{"name": job.name, "ok": False, "message": "Error: unknown subckt"} for job in jobs]
        values = {"settled": self.settled_by_call[call], "delay_ps": {"out": 10.0 * (call + 1)}}
        return [{"name": job.name, "ok": True, "values": values} for job in jobs]


def _make(plan, scale):
    return ngspice.Job(plan.net.name, "", "", "", {"scale": scale})


def test_unsettled_net_runs_again_at_twice_the_stop_time():
    runner = _Runner([False, True])
    found = netbench.run_settled(runner, _make, [_plan()])
    assert runner.scales == [[1.0], [2.0]]
    assert found[_plan().net.name]["values"]["delay_ps"]["out"] == 20.0


def test_net_still_unsettled_after_two_retries_fails():
    runner = _Runner([False, False, False])
    with pytest.raises(ngspice.DeckFailed, match="did not settle"):
        netbench.run_settled(runner, _make, [_plan()])
    assert runner.scales == [[1.0], [2.0], [4.0]]


def test_failed_deck_is_not_retried():
    runner = _Runner([True], ok=False)
    with pytest.raises(ngspice.DeckFailed, match="unknown subckt"):
        netbench.run_settled(runner, _make, [_plan()])
    assert runner.scales == [[1.0]]


# NET LIMITS AGAINST THE KIT

# A NAND2xp33 net of 250 um thin wire is 10 segments of 4.0271 fF and a 1.17 fF pin, about 41.4 fF against
# 23.04 fF. B low blocks A.
@pytest.mark.parametrize("name, message", [
    ("NAND2xp33.A.Y.B=1.rise.thin.250", "max_capacitance of NAND2xp33 Y, 23.04 fF"),
    ("NAND2xp33.A.Y.B=0.rise.thin.100", "does not sensitise A"),
])
def test_net_is_refused_against_the_kit_before_any_deck(tmp_path, name, message):
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", tmp_path)
    net = nets.parse(name)
    net_list = nets.NetList("INVx2", 1.0, 20.0, (net,), (net,))
    with pytest.raises(nets.NetError, match=message):
        netbench.plan_nets(kit_access, setting, net_list, {"rise": 1.17, "fall": 1.17})


@pytest.mark.parametrize("rise_ff, fall_ff", [(1.0, 4.0), (4.0, 1.0)])
def test_limit_takes_the_larger_receiver_pin(tmp_path, rise_ff, fall_ff):
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", tmp_path)
    net = nets.parse("BUFx4.A.Y.none.rise.thick.1000")
    net_list = nets.NetList("INVx2", 1.0, 20.0, (net,), (net,))

    # 40 segments of 4.5238 fF are 180.95 fF; with a 4 fF pin that is 184.95 fF against 184.32 fF
    with pytest.raises(nets.NetError, match="184.95 fF"):
        netbench.plan_nets(kit_access, setting, net_list, {"rise": rise_ff, "fall": fall_ff})
    netbench.plan_nets(kit_access, setting, net_list, {"rise": 1.0, "fall": 1.0})


class _OperatingPoints:
    """Gives every operating-point job the node 'out' at a level of its own."""

    def __init__(self):
        self.jobs = []

    def run(self, jobs, stage=None):
        self.jobs += jobs
        return [{"ok": True, "values": {"voltages": {"out": 0.1 * len(self.jobs) + 0.01 * position}}}
                for position, _ in enumerate(jobs)]


def test_each_output_of_fax1_gets_its_own_operating_point(tmp_path):
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", tmp_path)
    setup = cell.cell_setup(kit_access, "R", "tt", "FAx1_ASAP7_75t_R")
    state = (("B", 1), ("CI", 0))
    carry = Series(setup.name, "CON", "A", state, "negative_unate", "rise")
    total = Series(setup.name, "SN", "A", state, "negative_unate", "rise")
    runner = _OperatingPoints()
    voltages = netbench.operating_points(runner, [carry, total, carry], {setup.name: setup}, setting,
                                         {setup.name: tmp_path / "cell.sp"}, "op")

    # The deck measured at SN names SN 'out', so the nodeset of the SN net deck's output is SN's own level
    assert len(runner.jobs) == 2
    assert netbench.start(carry) != netbench.start(total)
    assert voltages[netbench.start(carry)] != voltages[netbench.start(total)]
    ports = [next(line for line in job.deck.splitlines() if line.startswith("xdut")) for job in runner.jobs]
    order = list(setup.ports)
    assert ports[0].split()[1 + order.index("CON")] == "out" and ports[1].split()[1 + order.index("SN")] == "out"


# A LINEAR NET AGAINST ITS EXACT SOLUTION

def _state_space(resistances_ohm, capacitances_ff, driver_ohm):
    """dv/dt = A v + b u for a chain driven through a resistor, in ps; node 0 is the driver output."""
    nodes = len(capacitances_ff)
    conductance = np.zeros((nodes, nodes))
    drive = np.zeros(nodes)
    conductance[0, 0] += 1000.0 / driver_ohm
    drive[0] = 1000.0 / driver_ohm
    for position, resistance in enumerate(resistances_ohm):
        g = 1000.0 / resistance
        conductance[position, position] += g
        conductance[position + 1, position + 1] += g
        conductance[position, position + 1] -= g
        conductance[position + 1, position] -= g
    inverse = np.diag(1.0 / np.asarray(capacitances_ff))
    return -inverse @ conductance, inverse @ drive


def _ramp_response_50(a, b, ramp_ps, node):
    """Time of the node's 50 % crossing for a unit ramp of the given length, from the exact ramp response."""
    identity = np.eye(len(b))
    inverse = np.linalg.inv(a)

    def voltage(time):
        # response to a unit ramp of slope 1 / ramp_ps, less the same ramp delayed by ramp_ps
        def ramp(t):
            if t <= 0.0:
                return np.zeros(len(b))
            return (inverse @ inverse @ (linalg.expm(a * t) - identity) @ b - inverse @ b * t) / ramp_ps
        return (ramp(time) - ramp(time - ramp_ps))[node]

    low, high = 0.0, 50.0 * ramp_ps
    while voltage(high) < 0.5:
        high *= 2.0
    for _ in range(80):
        middle = (low + high) / 2.0
        low, high = (middle, high) if voltage(middle) < 0.5 else (low, middle)
    return (low + high) / 2.0


@pytest.mark.ngspice
@pytest.mark.parametrize("edge, ramp", [("rise", "0 0 5p 0 30p 1"), ("fall", "0 1 5p 1 30p 0")])
def test_linear_net_deck_against_exact_ramp_response(tmp_path, edge, ramp):
    # A resistor of 300 ohm behind a 25 ps ramp into 100 um of thin wire, measured by the bench's own code
    chain = wire.chain("thin", 100.0)
    deck = "\n".join(["* linear driver into a segment chain", "vdd vdd 0 1", "rload vdd 0 1k",
                      f"vin in 0 pwl({ramp})", "rdriver in out 300",
                      *net_deck.chain_lines(chain, "out", "", "far"),
                      ".control", "set filetype=binary", "tran 0.05p 400p 0 0.05p",
                      "write out.raw v(in) v(out) v(far) i(vdd)", "quit", ".endc", ".end", ""])
    runner = ngspice.Runner(tmp_path / "build", OSDI, workers=1, progress=lambda text: None)
    request = {"vdd": 1.0, "thresholds": dataclasses.asdict(measure.Thresholds()), "input_edge": edge,
               "output_edge": edge, "probes": ["out", "far"], "stop_ps": 400.0}
    job = ngspice.Job("linear", deck, str(tmp_path), cache.measurement_name(net_deck.measure_raw), request)
    record = runner.run([job])[0]
    assert record["ok"], record.get("message")

    a, b = _state_space(chain.resistances_ohm, chain.capacitances_ff, 300.0)
    for node, probe in ((0, "out"), (chain.segments, "far")):
        # the input crosses 50 % at 17.5 ps
        exact = _ramp_response_50(a, b, 25.0, node) + 5.0 - 17.5
        assert record["values"]["delay_ps"][probe] == pytest.approx(exact, abs=0.05)


@pytest.mark.ngspice
def test_driver_under_a_folder_with_a_blank_runs_as_it_does_elsewhere(tmp_path):
    # The linear driver of the test above in a cell file, once under folders with blanks and once without
    records, decks = [], []
    places = [(tmp_path / "plain" / "models", "build"), (tmp_path / "bench work" / "model files", "build work")]
    for folder, build in places:
        folder.mkdir(parents=True)
        (folder / "driver.sp").write_text(".subckt driver a b\nrdriver a b 300\n.ends driver\n")
        deck_text = "\n".join(["* linear driver from a cell file into a segment chain",
                                deck.include_line(folder / "driver.sp"), "vdd vdd 0 1", "rload vdd 0 1k",
                                "vin in 0 pwl(0 0 5p 0 30p 1)", "xdriver in out driver",
                                *net_deck.chain_lines(wire.chain("thin", 100.0), "out", "", "far"),
                                ".control", "set filetype=binary", "tran 0.05p 400p 0 0.05p",
                                "write out.raw v(in) v(out) v(far) i(vdd)", "quit", ".endc", ".end", ""])
        runner = ngspice.Runner(folder / build, OSDI, workers=1, progress=lambda text: None)
        request = {"vdd": 1.0, "thresholds": dataclasses.asdict(measure.Thresholds()), "input_edge": "rise",
                   "output_edge": "rise", "probes": ["out", "far"], "stop_ps": 400.0}
        job = ngspice.Job("linear", deck_text, str(folder), cache.measurement_name(net_deck.measure_raw), request)
        records.append(runner.run([job])[0])
        decks.append(deck_text)

    plain, blank = records
    assert plain["ok"] and blank["ok"], blank.get("message")
    for (folder, _), deck_text in zip(places, decks):
        assert _includes(deck_text) == [f'.include "{folder / "driver.sp"}"']
    assert blank["key"] == plain["key"]
    assert blank["values"] == plain["values"]


# THE SWAPPED PI MODEL ON BUFx4 INTO 1000 UM OF THIN WIRE

def test_swapping_c1_and_c2_moves_the_bufx4_delay_past_the_bound():
    chain = wire.chain("thin", 1000.0)
    library = liberty.read_library(SAMPLE_LIBRARY)
    receiver = liberty.pin_capacitance(library, "INVx2_ASAP7_75t_R", "A")["rise"]
    pi = reduce.pi_model(reduce.tree_of(chain, receiver))
    assert pi.c_far > 4.0 * pi.c_near

    # A linear driver from our BUFx4 rise table at 20 ps: its delay slope over ln 2, and its delay at no load
    table = liberty.timing_table(library, "BUFx4_ASAP7_75t_R", "Y", "A", None, "cell_rise")
    slope_ps_per_ff = (table.lookup(20.0, 40.0) - table.lookup(20.0, 20.0)) / 20.0
    driver_ohm = 1000.0 * slope_ps_per_ff / math.log(2.0)
    intrinsic_ps = table.lookup(20.0, 0.0)

    def delay(c_near, c_far):
        a, b = _state_space([pi.resistance], [c_near, c_far], driver_ohm)
        return intrinsic_ps + _ramp_response_50(a, b, 25.0, 0) - 12.5

    right, swapped = delay(pi.c_near, pi.c_far), delay(pi.c_far, pi.c_near)
    assert swapped - right > netbench.FLOOR_PS
    assert 100.0 * (swapped - right) / right > 5.0


# FIGURES OF OUR CALCULATOR

def _figures(driver_ps, far_delay_ps=150.0, far_slew_ps=80.0, share=1.0, inside=True):
    """Our calculator's figures of a net of 100 fF whose Ceff1 is share of its total."""
    source = ceff.Source(0.0, 10.0, 1.0)
    return netbench.figures_of(ceff.Result(100.0, 100.0 * share, 120.0, 3, 4, source, source, driver_ps, 30.0,
                                           far_delay_ps, far_slew_ps, 20.0, inside, 0 if inside else 1, 0))


def _bench_row(name, own, kit=None, net_ps=(100.0, 150.0, 80.0)):
    """A row of the bench with ngspice's driver delay, far-end delay and far-end slew of the net."""
    return {"net": name, "net_delay_ps": net_ps[0], "far_delay_ps": net_ps[1], "far_slew_ps": net_ps[2],
            "sta": {"own": {"urban_pi": own}, "kit": {"urban_pi": kit or _figures(net_ps[0])}}}


def test_figures_of_a_result_on_numpy_numbers_write_as_json():
    # The calculator's numbers are numpy floats, whose comparisons give numpy's bool, which JSON does not write
    source = ceff.Source(0.0, 10.0, 1.0)
    result = ceff.Result(np.float64(100.0), np.float64(50.0), np.float64(120.0), 3, 4, source, source,
                         np.float64(120.0), 30.0, 150.0, 80.0, 20.0, np.bool_(True), 0, 0)
    figures = netbench.figures_of(result)
    assert figures["shielded"] is True and figures["ceff1_inside"] is True
    assert json.loads(json.dumps(figures))["shielded"] is True


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_of_each_figure_in_both_orders(order):
    rows = [_bench_row("a", _figures(110.0, 156.0, 83.0)), _bench_row("b", _figures(212.0, 306.0, 164.0),
                                                                        net_ps=(200.0, 300.0, 160.0))][::order]

    figures, missing = netbench.ceff_bench(rows)

    # a: 10, 4 and 3.75 %; b: 6, 2 and 2.5 %
    assert figures["ceff_delay_worst_pct"] == pytest.approx(10.0)
    assert figures["far_delay_worst_pct"] == pytest.approx(4.0)
    assert figures["far_slew_worst_pct"] == pytest.approx(3.75)
    assert figures["far_slew_shielded_worst_pct"] == 0.0
    assert figures["ceff_missing"] == 0
    assert missing == []


@pytest.mark.parametrize("driver_ps, expected", [(102.01, 2.01), (101.99, 0.0), (97.99, 2.01), (98.01, 0.0)])
def test_floor_of_2_ps_just_past_and_just_short(driver_ps, expected):
    figures, _ = netbench.ceff_bench([_bench_row("a", _figures(driver_ps))])
    assert figures["ceff_delay_worst_pct"] == pytest.approx(expected)


def test_floor_holds_a_large_share_of_a_small_delay_out():
    # 1.99 ps on 10 ps is 19.9 %, but within the floor
    figures, _ = netbench.ceff_bench([_bench_row("a", _figures(11.99, 10.0, 8.0), net_ps=(10.0, 10.0, 8.0))])
    assert figures["ceff_delay_worst_pct"] == 0.0


@pytest.mark.parametrize("share, shielded", [(0.8 * (1.0 - 1e-6), True), (0.8 * (1.0 + 1e-6), False)])
def test_far_slew_splits_at_80_percent_of_the_total(share, shielded):
    rows = [_bench_row("a", _figures(100.0, 150.0, 88.0, share)), _bench_row("b", _figures(100.0, 150.0, 83.0))]

    figures, _ = netbench.ceff_bench(rows)

    # a is 10 % off, b 3.75 %
    if shielded:
        assert figures["far_slew_shielded_worst_pct"] == pytest.approx(10.0)
        assert figures["far_slew_worst_pct"] == pytest.approx(3.75)
        assert (figures["far_slew_unshielded_nets"], figures["far_slew_shielded_nets"]) == (1, 1)
    else:
        assert figures["far_slew_shielded_worst_pct"] == 0.0
        assert figures["far_slew_worst_pct"] == pytest.approx(10.0)
        assert (figures["far_slew_unshielded_nets"], figures["far_slew_shielded_nets"]) == (2, 0)


def test_net_without_a_figure_is_counted_and_named():
    rows = [_bench_row("a", _figures(103.0)), _bench_row("b", {"error": "Ceff1 changed by more than 0.01 %"})]

    figures, missing = netbench.ceff_bench(rows)

    assert figures["ceff_missing"] == 1
    assert missing == [("b", "Ceff1 changed by more than 0.01 %")]
    assert figures["ceff_delay_worst_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_kit_median_over_inside_nets_with_the_count_outside(order):
    rows = [_bench_row("a", _figures(100.0), _figures(101.0)),
            _bench_row("b", _figures(100.0), _figures(97.0)),
            _bench_row("c", _figures(100.0), _figures(110.0)),
            _bench_row("d", _figures(100.0), _figures(150.0, inside=False)),
            _bench_row("e", _figures(100.0), _figures(160.0, inside=False)),
            _bench_row("f", _figures(100.0), {"error": "no root"})][::order]

    found = netbench.kit_median(rows)

    # 1, 3 and 10 % inside; 50 and 60 % outside
    assert found.median_pct == pytest.approx(3.0)
    assert (found.inside, found.outside, found.missing) == (3, 2, 1)


def test_kit_median_without_an_inside_net_has_no_value():
    found = netbench.kit_median([_bench_row("a", _figures(100.0), _figures(150.0, inside=False))])
    assert found.median_pct is None
    assert (found.inside, found.outside, found.missing) == (0, 1, 0)


def _garbled(change):
    row = _bench_row("a", _figures(103.0))
    change(row)
    return row


@pytest.mark.parametrize("row, message", [
    (_garbled(lambda row: row.pop("sta")), "net 'a' has no figures of our calculator on our Liberty"),
    (_garbled(lambda row: row["sta"]["own"].pop("urban_pi")), "net 'a' has no figures of our calculator"),
    (_garbled(lambda row: row["sta"].update(own={"urban_pi": "error"})), "not an object"),
    (_garbled(lambda row: row["sta"]["own"]["urban_pi"].pop("driver_delay_ps")), "driver_delay_ps None"),
    (_garbled(lambda row: row["sta"]["own"]["urban_pi"].update(far_slew_ps="80")), "far_slew_ps '80'"),
    (_garbled(lambda row: row["sta"]["own"]["urban_pi"].update(far_delay_ps=float("nan"))), "far_delay_ps nan"),
    (_garbled(lambda row: row["sta"]["own"]["urban_pi"].update(shielded=1)), "shielded 1, not true or false"),
    (_garbled(lambda row: row["sta"]["own"].update(urban_pi={"error": ""})), "an empty error"),
    (_garbled(lambda row: row.pop("net_delay_ps")), "net_delay_ps None"),
    (_garbled(lambda row: row.update(far_slew_ps=0.0)), "far_slew_ps 0.0 ps of ngspice"),
])
def test_missing_or_garbled_row_fails(row, message):
    with pytest.raises(netbench.NetBenchError, match=message):
        netbench.ceff_bench([row])


def test_garbled_kit_figure_fails():
    row = _bench_row("a", _figures(100.0), _figures(101.0))
    row["sta"]["kit"]["urban_pi"]["ceff1_inside"] = "yes"
    with pytest.raises(netbench.NetBenchError, match="ceff1_inside 'yes'"):
        netbench.kit_median([row])
    del row["sta"]["kit"]
    with pytest.raises(netbench.NetBenchError, match="the kit's Liberty"):
        netbench.kit_median([row])


def test_empty_sample_fails():
    with pytest.raises(netbench.NetBenchError, match="no net"):
        netbench.ceff_bench([])
    with pytest.raises(netbench.NetBenchError, match="no net"):
        netbench.kit_median([])


# THE DRIVER-DELAY ERROR IN THREE TERMS

def test_three_terms_add_up_to_the_calculator_error():
    # BUFx4 falling into 1000 um of thin wire at tt, as the design review worked it
    split = netbench.delay_split(117.5, 112.9, 112.6, 119.4)

    assert split["table_pct"] == pytest.approx(100.0 * (112.9 - 112.6) / 119.4)
    assert split["source_pct"] == pytest.approx(100.0 * (117.5 - 112.9) / 119.4)
    assert split["ceff1_pct"] == pytest.approx(100.0 * (112.6 - 119.4) / 119.4)
    assert split["total_pct"] == pytest.approx(100.0 * (117.5 - 119.4) / 119.4)
    assert split["table_pct"] + split["source_pct"] + split["ceff1_pct"] == pytest.approx(split["total_pct"])


def test_table_delay_at_ceff1_is_our_table_there():
    library = liberty.read_library(SAMPLE_LIBRARY)
    group = netbench.own_cell(library, SAMPLE_LIBRARY, "BUFx4_ASAP7_75t_R")
    case = sta.NetCase("n", "BUFx4_ASAP7_75t_R", "A", "Y", (), ("A",), ("Y",), "fall", "fall")
    table = liberty.timing_table(library, "BUFx4_ASAP7_75t_R", "Y", "A", None, "cell_fall")
    assert netbench.table_delay(group, case, 20.0, 108.2) == pytest.approx(table.lookup(20.0, 108.2), rel=1e-12)


class _Lumped:
    """Settles every lumped deck, at a delay of a tenth of its Ceff1's picofarads."""

    def __init__(self):
        self.jobs = []

    def run(self, jobs, stage=None):
        self.jobs += jobs
        records = []
        for job in jobs:
            load = next(line for line in job.deck.splitlines() if line.startswith("cload"))
            capacitance = float(load.split()[3].removesuffix("f"))
            records.append({"name": job.name, "ok": True, "cpu_s": 0.5,
                            "values": {"settled": True, "delay_ps": 90.0 + capacitance / 10.0, "slew_ps": 70.0}})
        return records


def _lumped_bench(tmp_path, names):
    setting, files, net_list = _deck_inputs(tmp_path)
    plans = [dataclasses.replace(_plan(), net=dataclasses.replace(_plan().net, length_um=length))
             for length in (100.0, 200.0)]
    assert [plan.net.name for plan in plans] == names
    return netbench.Bench(setting, measure.Thresholds(), {"INV": _inverter_setup()}, plans, files,
                          {netbench.start(plans[0].series): {}}, net_list)


def test_lumped_runs_at_ceff1_of_our_liberty_and_split_each_net(tmp_path):
    names = ["INV.A.Y.none.rise.thin.100", "INV.A.Y.none.rise.thin.200"]
    bench = _lumped_bench(tmp_path, names)
    own = _figures(117.5, share=0.5)
    own["table_delay_ps"] = 94.0
    rows = [_bench_row(names[0], own, net_ps=(119.4, 150.0, 80.0)),
            _bench_row(names[1], {"error": "no root"})]
    runner = _Lumped()

    netbench.simulate_lumped(runner, bench, rows)

    # Ceff1 is 50 fF, so the lumped run reads 95 ps
    assert [job.name for job in runner.jobs] == [f"{names[0]}/ss/lumped"]
    assert "cload out 0 50f" in runner.jobs[0].deck.splitlines()
    assert rows[0]["lumped"] == {"ceff1_ff": 50.0, "delay_ps": 95.0, "slew_ps": 70.0, "cpu_s": 0.5}
    assert rows[0]["ceff_split"] == pytest.approx(netbench.delay_split(117.5, 94.0, 95.0, 119.4))
    assert rows[1]["lumped"] is None and rows[1]["ceff_split"] is None


def test_lumped_run_needs_the_table_delay_at_ceff1(tmp_path):
    names = ["INV.A.Y.none.rise.thin.100", "INV.A.Y.none.rise.thin.200"]
    bench = _lumped_bench(tmp_path, names)
    rows = [_bench_row(names[0], _figures(117.5)), _bench_row(names[1], _figures(117.5))]
    with pytest.raises(netbench.NetBenchError, match="table_delay_ps None"):
        netbench.simulate_lumped(_Lumped(), bench, rows)


# PATHS WITH BLANKS

def _blank_inputs(tmp_path):
    """The signoff header, its card and the cell files of the deck tests, in a folder with a blank."""
    folder = tmp_path / "bench work"
    folder.mkdir()
    setting, files, net_list = _deck_inputs(folder)
    (folder / "card.pm").write_text(".model nch nmos level=1\n")
    return folder.resolve(), setting, files, net_list


def _includes(text):
    return [line for line in text.splitlines() if line.startswith(".include")]


@pytest.mark.parametrize("kind", ["net", "pi"])
def test_net_decks_quote_includes_under_a_folder_with_a_blank(tmp_path, kind):
    folder, setting, files, net_list = _blank_inputs(tmp_path)

    job = net_deck.job(kind, _plan(), setting, _inverter_setup(), measure.Thresholds(), files, {}, net_list)

    cells = ["inv.sp"] + (["receiver.sp"] if kind == "net" else [])
    assert _includes(job.deck) == [f'.include "{folder / name}"' for name in ["header.spice", *cells]]
    assert [source for source, _ in deck.walk(job.deck, job.base)] == [
        "deck", *(str(folder / name) for name in ["header.spice", "card.pm", *cells])]


def test_path_deck_quotes_includes_under_a_folder_with_a_blank(tmp_path):
    folder = tmp_path / "bench work"
    folder.mkdir()
    path_list, plans = _path_plans(Stage("INVx2", "A", "Y", (), "thin", 50.0))
    setting, files, job = _path_job(folder, plans[0], path_list)
    (folder / "card.pm").write_text(".model nch nmos level=1\n")

    assert _includes(job.deck) == [f'.include "{path}"' for path in (setting.header, files["INVx2_ASAP7_75t_R"])]
    assert len(list(deck.walk(job.deck, job.base))) == 4


def test_cell_decks_quote_card_and_cell_under_a_folder_with_a_blank(tmp_path):
    folder, setting, files, _ = _blank_inputs(tmp_path)
    setup, series, corner = _inverter_setup(), _plan().series, kit.CORNERS["tt"]
    card, netlist = folder / "card.pm", files["INV"]

    jobs = [arc.job(setup, series, corner, card, measure.Thresholds(), [(10.0, 1.0)], netlist),
            operating_point.job(setup, series, corner, card, netlist),
            pincap.job(setup, "A", corner, card, netlist),
            operating_point.job(setup, series, corner, None, netlist, header=setting.header),
            pincap.job(setup, "A", corner, None, netlist, header=setting.header)]

    for job in jobs[:3]:
        assert _includes(job.deck) == [f'.include "{card}"', f'.include "{netlist}"']
        assert [source for source, _ in deck.walk(job.deck, job.base)] == ["deck", str(card), str(netlist)]
    for job in jobs[3:]:
        assert _includes(job.deck) == [f'.include "{setting.header}"', f'.include "{netlist}"']
        assert len(list(deck.walk(job.deck, job.base))) == 4


class _KitUnderABlank:
    def __init__(self, folder):
        self.folder = folder

    def card(self, corner_name):
        return self.folder / f"{corner_name} card.pm"

    def netlist(self, flavour):
        return self.folder / "cells.sp"


def test_kit_header_quotes_a_card_under_a_folder_with_a_blank(tmp_path):
    folder = tmp_path / "kit files"
    build = tmp_path / "build work"

    setting = netbench.kit_setting(_KitUnderABlank(folder), "R", "tt", build)

    assert setting.header == (build / "nets" / "tt" / "header.sp").resolve()
    card = folder / "tt card.pm"
    assert setting.header.read_text() == f'* kit corner tt\n.include "{card}"\n.temp 25\n.param vdd=0.7\n'


# COMMAND

def test_bench_outside_signoff_without_a_corner_is_refused(tmp_path, monkeypatch, capsys):
    for name in netbench.SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["--build", str(tmp_path), "nets-bench"]) == 2
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


@pytest.mark.ngspice
def test_bench_with_a_net_over_its_limit_stops_before_any_net_deck(tmp_path, capsys):
    net_list = nets.NetList("INVx2", 1.0, 20.0, (nets.parse("XOR2xp5.A.Y.B=0.rise.dual_rail.250"),),
                            (nets.parse("XOR2xp5.A.Y.B=0.rise.dual_rail.250"),))
    path = tmp_path / "nets.toml"
    path.write_text(nets.text(net_list, "for a test"))

    status = cli.main(["--build", str(tmp_path / "build"), "nets-bench", "--corner", "tt", "--nets", str(path)])

    assert status == 2
    assert "XOR2xp5.A.Y.B=0.rise.dual_rail.250" in capsys.readouterr().err

    # only the receiver's pin-capacitance deck, whose value the limit needs, has run
    records = list((tmp_path / "build" / "cache").rglob("*.json"))
    assert [cache.read_record(path)["name"] for path in records] == ["INVx2_ASAP7_75t_R/A/pincap/tt"]
    assert not (tmp_path / "build" / "nets" / "tt" / "nets.json").exists()


def _printed_rows():
    """Two nets as the bench has them once timed and run into Ceff1: BUFx4's shielded, NAND2xp33's not."""
    opensta = {"driver_delay_ps": 100.0, "receiver_slew_ps": 80.0}
    rows = []
    for name, own, kit_figures, net_ps in (
            ("BUFx4.A.Y.none.rise.thin.1000", _figures(123.0, 250.0, 92.0, share=0.5), _figures(150.0, inside=False),
             (120.0, 240.0, 100.0)),
            ("NAND2xp33.A.Y.B=1.rise.thin.100", _figures(52.0, 60.0, 41.0), _figures(55.0), (50.0, 58.0, 40.0))):
        row = _bench_row(name, own, kit_figures, net_ps)
        row["pi_delay_ps"] = net_ps[0]
        for library in netbench.LIBRARIES:
            row["sta"][library].update({calculator: opensta for calculator in sta.CALCULATORS})
        rows.append(row)
    rows[0]["sta"]["own"]["urban_pi"]["table_delay_ps"] = 118.0
    rows[1]["sta"]["own"]["urban_pi"] = {"error": "Ceff2 changed by more than 0.01 % at each of 50 iterations"}
    return rows


def _lumped_rows(runner, bench, rows):
    rows[0]["lumped"] = {"ceff1_ff": 50.0, "delay_ps": 116.0, "slew_ps": 90.0, "cpu_s": 0.5}
    rows[0]["ceff_split"] = netbench.delay_split(123.0, 118.0, 116.0, 120.0)
    rows[1]["lumped"], rows[1]["ceff_split"] = None, None
    return rows


def test_bench_prints_the_figures_of_our_calculator(tmp_path, monkeypatch, capsys):
    net_list = tmp_path / "nets.toml"
    names = [nets.parse(row["net"]) for row in _printed_rows()]
    net_list.write_text(nets.text(nets.NetList("INVx2", 1.0, 20.0, tuple(names), tuple(names)), "for a test"))
    rows = _printed_rows()
    monkeypatch.setattr(netbench, "prepare", lambda *arguments: None)
    monkeypatch.setattr(netbench, "simulate_bench", lambda *arguments: rows)
    reports = {library: sta.Report({}, (), ()) for library in netbench.LIBRARIES}
    monkeypatch.setattr(netbench, "time_nets", lambda *arguments: (reports, {"own": 0.1, "kit": 0.1}))
    monkeypatch.setattr(netbench, "simulate_lumped", _lumped_rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))

    status = cli.main(["--build", str(tmp_path / "build"), "nets-bench", "--corner", "tt", "--nets", str(net_list)])

    assert status == 0
    lines = capsys.readouterr().out.splitlines()
    # BUFx4: 2.5 % driver delay, 4.17 % far-end delay, 8 % far-end slew on a shielded net
    for line in ("ceff_delay_worst_pct = 2.500", "far_delay_worst_pct = 4.167", "far_slew_worst_pct = 0.000",
                 "far_slew_shielded_worst_pct = 8.000", "far_slew_unshielded_nets = 0", "far_slew_shielded_nets = 1",
                 "ceff_missing = 1", "kit_ceff_median_pct = 10.000", "kit_ceff_inside = 1", "kit_ceff_outside = 1",
                 "kit_ceff_missing = 0",
                 "NAND2xp33.A.Y.B=1.rise.thin.100: no figure of our calculator on our Liberty: Ceff2 changed by more "
                 "than 0.01 % at each of 50 iterations"):
        assert line in lines
    written = json.loads((tmp_path / "signoff" / "nets.json").read_text())
    assert written["nets"][0]["ceff_split"]["total_pct"] == pytest.approx(2.5)
    assert written["nets"][1]["lumped"] is None


# WRITES THAT FAIL

def disk_full(monkeypatch):
    """From now on every write stops after half its bytes with ENOSPC, as on a full disk."""
    def write_bytes(path, data):
        with open(path, "wb") as stream:
            stream.write(data[:len(data) // 2])
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(path))

    def write_text(path, data, encoding=None, errors=None, newline=None):
        write_bytes(path, data.encode(encoding or "utf-8"))

    monkeypatch.setattr(Path, "write_bytes", write_bytes)
    monkeypatch.setattr(Path, "write_text", write_text)


def test_failed_write_keeps_the_old_bench_results(tmp_path, monkeypatch, capsys):
    net = nets.parse("INVx2.A.Y.none.rise.thin.100")
    net_list = tmp_path / "nets.toml"
    net_list.write_text(nets.text(nets.NetList("INVx2", 1.0, 20.0, (net,), (net,)), "for a test"))
    build = tmp_path / "build"
    netbench.kit_setting(kit.Kit(), "R", "tt", build)
    results = build / "nets" / "tt" / "nets.json"
    results.write_text('{"corner": "tt", "nets": []}\n')
    rows = [{"net": net.name, "net_delay_ps": 10.0, "pi_delay_ps": 10.5}]
    monkeypatch.setattr(netbench, "prepare", lambda *arguments: None)
    monkeypatch.setattr(netbench, "simulate_bench", lambda *arguments: rows)
    reports = {library: sta.Report({}, (), ()) for library in netbench.LIBRARIES}
    monkeypatch.setattr(netbench, "time_nets", lambda *arguments: (reports, {"own": 0.1, "kit": 0.1}))
    monkeypatch.setattr(netbench, "simulate_lumped", lambda *arguments: rows)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    disk_full(monkeypatch)

    status = cli.main(["--build", str(build), "nets-bench", "--corner", "tt", "--nets", str(net_list)])

    assert status == 3
    assert "No space left on device" in capsys.readouterr().err
    assert results.read_text() == '{"corner": "tt", "nets": []}\n'
    assert sorted(path.name for path in results.parent.iterdir()) == ["header.sp", "nets.json"]


@pytest.mark.parametrize("written", ["header", "cell"])
def test_failed_write_keeps_the_old_header_and_cell_file(tmp_path, monkeypatch, written):
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", tmp_path)
    path = setting.header if written == "header" else netbench.cell_file(setting, "INVx2_ASAP7_75t_R", tmp_path)
    path.write_text("* an earlier file\n")
    disk_full(monkeypatch)

    with pytest.raises(OSError, match="No space left on device"):
        if written == "header":
            netbench.kit_setting(kit_access, "R", "tt", tmp_path)
        else:
            netbench.cell_file(setting, "INVx2_ASAP7_75t_R", tmp_path)

    assert path.read_text() == "* an earlier file\n"
    assert [entry.name for entry in path.parent.iterdir()] == [path.name]
