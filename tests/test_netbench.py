import dataclasses
import errno
import math
import os
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

from urban_pi import cache, cell, cli, deck, kit, liberty, measure, nets, netbench, ngspice, reduce, sta, wire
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
    monkeypatch.setattr(netbench, "simulate_nets", lambda *arguments: rows)
    reports = {library: sta.Report({}, (), ()) for library in netbench.LIBRARIES}
    monkeypatch.setattr(netbench, "time_nets", lambda *arguments: (reports, {"own": 0.1, "kit": 0.1}))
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
