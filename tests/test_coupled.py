import dataclasses
import os
from pathlib import Path

import numpy as np
import pytest

from urban_pi import cache, cell, kit, measure, nets, netbench, ngspice, reduce, wire
from urban_pi.cell import Series
from urban_pi.testbench import common, coupled
from urban_pi.testbench import net as net_deck

from .test_netbench import _deck_inputs, _includes, _inverter_setup, _plan

OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))

VICTIM = {"out": 0.0, "xdut.n1": 0.7}
OTHER_EDGE = {"out": 0.7, "xdut.n1": 0.0}


def _job(tmp_path, case, setup=None, plan=None, voltages=VICTIM, neighbour_voltages=None, scale=1.0):
    setting, files, net_list = _deck_inputs(tmp_path)
    neighbour_voltages = neighbour_voltages or (OTHER_EDGE if case == "opposite" else VICTIM)
    return coupled.job(case, plan or _plan(), setting, setup or _inverter_setup(), measure.Thresholds(), files,
                       voltages, neighbour_voltages, net_list, scale)


def _lines(job, section):
    """The element lines of one section of a deck, from its capitals comment to the next."""
    lines, inside = [], False
    for line in job.deck.splitlines():
        if line.startswith("* "):
            inside = line == f"* {section}"
            continue
        if inside and line:
            lines.append(line)
    return lines


# DECK

def test_coupled_deck_begins_with_its_title_and_includes(tmp_path):
    setting, files, _ = _deck_inputs(tmp_path)
    job = _job(tmp_path, "same")

    assert job.deck.splitlines()[0] == f"* urban-pi coupled same {_plan().net.name}"
    assert _includes(job.deck) == [f'.include "{setting.header}"', f'.include "{files["INV"]}"',
                                   f'.include "{files["INVx2_ASAP7_75t_R"]}"']
    assert job.name == f"{_plan().net.name}/ss/coupled/same"


def test_three_drivers_and_three_receivers(tmp_path):
    lines = _job(tmp_path, "same").deck.splitlines()

    assert "xdut vss vdd in out INV" in lines
    assert "xleft vss vdd left_in left_out INV" in lines
    assert "xright vss vdd right_in right_out INV" in lines
    for prefix in ("", "left_", "right_"):
        assert f"x{prefix}receiver vss vdd {prefix}far {prefix}receiver_out INVx2_ASAP7_75t_R" in lines
        assert f"c{prefix}receiver_load {prefix}receiver_out 0 1f" in lines


def test_each_line_keeps_its_ground_capacitance_and_resistance(tmp_path):
    # 100 um of thin wire is four segments, so five nodes
    lines = _job(tmp_path, "quiet").deck.splitlines()
    thin = wire.WIRES["thin"]

    for prefix, near, far in (("", "out", "far"), ("left_", "left_out", "left_far"),
                              ("right_", "right_out", "right_far")):
        nodes = [near, f"{prefix}w1", f"{prefix}w2", f"{prefix}w3", far]
        for position in range(4):
            assert f"r{prefix}{position} {nodes[position]} {nodes[position + 1]} {thin.resistance_ohm:.9g}" in lines
        shares = [thin.ground_ff / 2, thin.ground_ff, thin.ground_ff, thin.ground_ff, thin.ground_ff / 2]
        for position, (node, share) in enumerate(zip(nodes, shares)):
            assert f"c{prefix}{position} {node} 0 {share:.9g}f" in lines


def test_victim_couples_to_each_neighbour_segment_by_segment(tmp_path):
    lines = _lines(_job(tmp_path, "same"), "COUPLING")
    coupling = wire.WIRES["thin"].coupling_ff
    shares = [coupling / 2, coupling, coupling, coupling, coupling / 2]

    victim = ["out", "w1", "w2", "w3", "far"]
    expected = []
    for side in ("left", "right"):
        neighbour = [f"{side}_out", f"{side}_w1", f"{side}_w2", f"{side}_w3", f"{side}_far"]
        expected += [f"ccouple_{side}{position} {node} {other} {share:.9g}f"
                     for position, (node, other, share) in enumerate(zip(victim, neighbour, shares))]
        expected += [f"cquiet_{side}{position} {other} 0 {share:.9g}f"
                     for position, (other, share) in enumerate(zip(neighbour, shares))]
    assert sorted(lines) == sorted(expected)


def test_couplings_add_up_to_the_single_net(tmp_path):
    # Each line carries Cg + 2 Cc once its couplings are counted to ground, to the 9 digits the deck prints
    job = _job(tmp_path, "quiet", plan=_plan(length_um=250.0))
    total = {"": 0.0, "left_": 0.0, "right_": 0.0}
    lines = _lines(job, "VICTIM, NEIGHBOURS AND RECEIVERS") + _lines(job, "COUPLING")
    for line in lines:
        if not line.startswith("c") or "receiver" in line:
            continue
        name, first, second, value = line.split()
        farad = float(value.rstrip("f"))
        for prefix in total:
            near = f"{prefix}out"
            nodes = {near, f"{prefix}far"} | {f"{prefix}w{position}" for position in range(1, 10)}
            total[prefix] += farad * ((first in nodes) + (second in nodes))
    for prefix in total:
        assert total[prefix] == pytest.approx(wire.chain("thin", 250.0).total_capacitance_ff, rel=1e-8)


@pytest.mark.parametrize("case, left, right", [
    ("same", "pwl(0 0 5p 0 11.25p 0.1575 17.5p 0.315 23.75p 0.4725 30p 0.63)", None),
    ("opposite", "pwl(0 0.63 5p 0.63 11.25p 0.4725 17.5p 0.315 23.75p 0.1575 30p 0)", None),
    ("quiet", "0", None),
])
def test_neighbour_sources_follow_the_case(tmp_path, case, left, right):
    lines = _lines(_job(tmp_path, case), "DRIVERS")

    assert "vin in 0 pwl(0 0 5p 0 11.25p 0.1575 17.5p 0.315 23.75p 0.4725 30p 0.63)" in lines
    assert f"vleft_in left_in 0 {left}" in lines
    assert f"vright_in right_in 0 {left}" in lines


def test_quiet_neighbours_hold_the_victims_starting_level_on_a_falling_edge(tmp_path):
    plan = _plan()
    falling = dataclasses.replace(plan, series=dataclasses.replace(plan.series, input_edge="fall"))
    lines = _lines(_job(tmp_path, "quiet", plan=falling), "DRIVERS")

    assert "vleft_in left_in 0 0.63" in lines
    assert "vright_in right_in 0 0.63" in lines


def test_neighbours_take_their_own_operating_point(tmp_path):
    job = _job(tmp_path, "opposite")
    lines = _lines(job, "OPERATING POINT OF THE STARTING STATE")

    assert ".nodeset v(out)=0" in lines and ".nodeset v(xdut.n1)=0.7" in lines
    for side in ("left", "right"):
        assert f".nodeset v({side}_out)=0.7" in lines
        assert f".nodeset v(x{side}.n1)=0" in lines


def test_neighbours_settle_where_their_case_leaves_them(tmp_path):
    # The inverter's output falls with a rising input
    assert _job(tmp_path, "same").request["neighbour_edge"] == "fall"
    assert _job(tmp_path, "opposite").request["neighbour_edge"] == "rise"
    assert _job(tmp_path, "quiet").request["neighbour_edge"] == "rise"
    assert _job(tmp_path, "same").request["probes"] == ["out", "far", "receiver_out"]
    assert "write out.raw v(in) v(out) v(far) v(receiver_out) v(left_far) v(right_far)" in _job(tmp_path, "same").deck


def test_stop_time_and_step_are_the_net_decks(tmp_path):
    setting, files, net_list = _deck_inputs(tmp_path)
    for scale in (1.0, 2.0):
        ours = _job(tmp_path, "same", scale=scale)
        theirs = net_deck.job("net", _plan(), setting, _inverter_setup(), measure.Thresholds(), files, VICTIM,
                              net_list, scale)
        assert ours.request["stop_ps"] == theirs.request["stop_ps"]
        tran = [line for line in ours.deck.splitlines() if line.startswith("tran")]
        assert tran == [line for line in theirs.deck.splitlines() if line.startswith("tran")]


def test_other_output_of_each_driver_carries_the_single_net(tmp_path):
    setup = _inverter_setup({"CON": "!A", "SN": "!A"})
    voltages = {"out": 0.0, "open_CON": 0.7, "xdut.n1": 0.3}
    job = _job(tmp_path, "same", setup=setup, plan=_plan(output="SN"), voltages=voltages,
               neighbour_voltages=voltages)
    lines = job.deck.splitlines()
    single = wire.chain("thin", 100.0)

    assert "xdut vss vdd in out_CON out INV" in lines
    assert "xleft vss vdd left_in left_out_CON left_out INV" in lines
    for near, prefix in (("out_CON", "CON_"), ("left_out_CON", "left_CON_"), ("right_out_CON", "right_CON_")):
        assert f"c{prefix}0 {near} 0 {single.capacitances_ff[0]:.9g}f" in lines
        assert f"x{prefix}receiver vss vdd {prefix}far {prefix}receiver_out INVx2_ASAP7_75t_R" in lines
    assert ".nodeset v(out_CON)=0.7" in lines
    assert ".nodeset v(left_out_CON)=0.7" in lines
    assert ".nodeset v(xright.n1)=0.3" in lines
    assert not any(line.startswith("ccouple") and "CON" in line for line in lines)


def test_operating_point_node_without_a_place_on_a_neighbour_is_refused():
    assert coupled.neighbour_operating_point({"out": 0.7, "open_CON": 0.0, "xdut.n1": 0.3}, "left") == \
        {"left_out": 0.7, "left_out_CON": 0.0, "xleft.n1": 0.3}
    with pytest.raises(common.TestbenchError, match="node far has no place on the right neighbour"):
        coupled.neighbour_operating_point({"out": 0.7, "far": 0.7}, "right")


@pytest.mark.parametrize("case", ["Same", "aligned", "", None])
def test_case_not_of_the_three_is_refused(tmp_path, case):
    with pytest.raises(common.TestbenchError, match="is not a coupled case; the cases are same, quiet, opposite"):
        _job(tmp_path, case)


def test_neighbour_of_each_case_starts_from_its_own_edge():
    series = Series("INV", "Y", "A", (), "negative_unate", "rise")
    assert coupled.neighbour_series(series, "same") == series
    assert coupled.neighbour_series(series, "quiet") == series
    assert coupled.neighbour_series(series, "opposite") == dataclasses.replace(series, input_edge="fall")
    with pytest.raises(common.TestbenchError, match="not a coupled case"):
        coupled.neighbour_series(series, "against")


# SINGLE-NET MODEL

def test_single_net_model_at_beta_1_is_the_plan():
    plan = _plan(length_um=250.0)
    plan = dataclasses.replace(plan, elmore_ps=reduce.elmore(reduce.tree_of(plan.chain, plan.receiver_ff))["far"])
    assert coupled.single_net_plan(plan, 1.0) == plan


@pytest.mark.parametrize("beta", [0.0, 2.0])
def test_single_net_model_takes_the_chain_and_its_reduction_at_beta(beta):
    plan = coupled.single_net_plan(_plan(length_um=250.0), beta)
    chain = wire.chain("thin", 250.0, beta)
    tree = reduce.tree_of(chain, plan.receiver_ff)

    assert plan.chain == chain
    assert plan.pi == reduce.pi_model(tree)
    assert plan.elmore_ps == reduce.elmore(tree)["far"]


@pytest.mark.parametrize("beta", [-0.25, 3.25])
def test_single_net_model_refuses_beta_outside_0_to_3(beta):
    with pytest.raises(wire.WireError, match="lies outside 0 to 3"):
        coupled.single_net_plan(_plan(), beta)


# MEASUREMENT AND RECORD CHECK

def _request(**changes):
    request = {"vdd": 0.7, "thresholds": dataclasses.asdict(measure.Thresholds()), "input_edge": "rise",
               "output_edge": "fall", "neighbour_edge": "rise", "probes": ["out", "far", "receiver_out"],
               "stop_ps": 100.0}
    return request | changes


def _values():
    return {"settled": True, "delay_ps": {"out": 10.0, "far": 20.0, "receiver_out": 30.0},
            "slew_ps": {"out": 15.0, "far": 25.0, "receiver_out": 12.0}}


def test_record_check_is_registered_and_passes_a_settled_record():
    cache.check(cache.measurement_name(coupled.measure_raw), _values(), _request())
    cache.check(cache.measurement_name(coupled.measure_raw), {"settled": False}, _request())


@pytest.mark.parametrize("values, message", [
    ({"settled": True}, "lacks field delay_ps"),
    ({"settled": False, "delay_ps": {}}, "unknown field delay_ps"),
    (_values() | {"settled": 1}, "settled"),
    (_values() | {"delay_ps": {"out": 10.0, "far": 20.0}}, "receiver_out"),
    (_values() | {"slew_ps": {"out": 15.0, "far": float("nan"), "receiver_out": 12.0}}, "far"),
    ({"delay_ps": {}}, "lacks field settled"),
])
def test_record_check_refuses_a_missing_or_garbled_field(values, message):
    with pytest.raises(cache.RecordError, match=message):
        cache.check(cache.measurement_name(coupled.measure_raw), values, _request())


# NGSPICE ON ONE NET

def _grounded(job):
    """The deck with the victim's couplings taken to ground instead of to the neighbours' lines."""
    lines = [" ".join([*line.split()[:2], "0", line.split()[3]]) if line.startswith("ccouple_") else line
             for line in job.deck.splitlines()]
    return dataclasses.replace(job, name=f"{job.name}/grounded", deck="\n".join(lines) + "\n")


@pytest.fixture(scope="module", params=["rise", "fall"])
def delays(request, tmp_path_factory):
    """Far-end and driver-output delays of INVx2 into 250 um of thin wire at tt: the single-net model at beta 0, 1
    and 2, the three coupled cases, and the quiet case with its couplings grounded."""
    edge = request.param
    build = tmp_path_factory.mktemp("coupled") / "build"
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", build)
    name, receiver = "INVx2_ASAP7_75t_R", "INVx2_ASAP7_75t_R"
    setup = cell.cell_setup(kit_access, "R", "tt", name)
    net = nets.parse(f"INVx2.A.Y.none.{edge}.thin.250")
    series = Series(name, "Y", "A", (), "negative_unate", edge)
    files = {name: netbench.cell_file(setting, name, build)}
    net_list = nets.NetList(receiver, 1.0, 20.0, (), ())
    thresholds = kit_access.thresholds("R", "tt")

    # The receiver pin only sets the stop time here, since the decks carry INVx2 itself
    chain = wire.chain("thin", 250.0)
    tree = reduce.tree_of(chain, 0.6)
    delay, transition = cell.estimate(setup, series, 20.0, chain.total_capacitance_ff + 0.6)
    plan = net_deck.Plan(net, series, chain, reduce.pi_model(tree), reduce.elmore(tree)["far"], 0.6, delay,
                         transition)

    with ngspice.Runner(build, OSDI, workers=2, progress=lambda text: None) as runner:
        other = coupled.neighbour_series(series, "opposite")
        voltages = netbench.operating_points(runner, [series, other], {name: setup}, setting, files, "op")
        victim = voltages[netbench.start(series)]

        def single(beta, scale):
            return net_deck.job("net", coupled.single_net_plan(plan, beta), setting, setup, thresholds, files,
                                victim, net_list, scale)

        def pair(case, scale):
            neighbour = voltages[netbench.start(coupled.neighbour_series(series, case.split("/")[0]))]
            job = coupled.job(case.split("/")[0], plan, setting, setup, thresholds, files, victim, neighbour,
                              net_list, scale)
            return _grounded(job) if case.endswith("/grounded") else job

        models = netbench.run_settled(runner, single, [0.0, 1.0, 2.0], key=lambda beta: beta)
        cases = netbench.run_settled(runner, pair, [*coupled.CASES, "quiet/grounded"], key=lambda case: case)
    return {key: record["values"]["delay_ps"] for key, record in (models | cases).items()}


@pytest.mark.ngspice
def test_quiet_deck_with_grounded_couplings_is_the_single_net(delays):
    # The same circuit for the victim, so only the solver parts them (6e-10 in our run). Each of the inner coupling
    # capacitors is 4 % of the victim's 40.3 fF, so a missing one moves the delays by far more.
    for probe in ("out", "far", "receiver_out"):
        assert delays["quiet/grounded"][probe] == pytest.approx(delays[1.0][probe], rel=1e-6)


@pytest.mark.ngspice
def test_quiet_neighbours_at_beta_1_give_the_single_net_delay(delays):
    # The single net counts each coupling once to ground, which is the victim's load when its neighbours are held
    assert delays["quiet"]["far"] == pytest.approx(delays[1.0]["far"], rel=0.01)


@pytest.mark.ngspice
def test_quiet_neighbours_held_by_their_drivers_follow_the_victim(delays):
    # A quiet line's driver holds it through its own wire, and its far end moves towards the victim's edge by 72 to
    # 104 mV in our run, so the victim reads 14 to 19 % faster at its far end than against grounded neighbours.
    assert delays["same"]["far"] < delays["quiet"]["far"] < delays[1.0]["far"]


@pytest.mark.ngspice
def test_same_way_switching_is_faster_and_opposite_slower(delays):
    for probe in ("out", "far"):
        assert delays["same"][probe] < delays["quiet"][probe] < delays["opposite"][probe]


@pytest.mark.ngspice
def test_single_net_model_brackets_the_cases_the_same_way(delays):
    far = {key: value["far"] for key, value in delays.items()}
    assert far[0.0] < far[1.0] < far[2.0]

    # Each switching case lies nearer its own nominal factor
    assert abs(far["same"] - far[0.0]) < abs(far["same"] - far[2.0])
    assert abs(far["opposite"] - far[2.0]) < abs(far["opposite"] - far[0.0])
