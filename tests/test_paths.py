import dataclasses
import math
import os
import re
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty
from scipy import optimize

from urban_pi import cache, cell, cli, kit, liberty, logic, measure, netbench, ngspice, pathbench, paths, reduce, wire
from urban_pi.nets import Arc
from urban_pi.pathbench import PathBenchError
from urban_pi.paths import PathError, PathList, Stage, TimedPath
from urban_pi.table import Table
from urban_pi.testbench import common
from urban_pi.testbench import net as net_deck
from urban_pi.testbench import path as path_deck

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PATH_LIST_FILE = ROOT / "benches" / "paths.toml"
SAMPLE_LIBRARY = ROOT / "libs" / "urban_pi_R_tt.lib"
OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))

NAND2 = Arc(("A", "B"), "!(A & B)", 23.04)
XOR2 = Arc(("A", "B"), "(A ^ B)", 23.04)
AOI22 = Arc(("A1", "A2", "B1", "B2"), "(!((A1 * A2) + (B1 * B2)))", 23.04)
BUFFER = Arc(("A",), "A", 184.32)
INVERTER = Arc(("A",), "(!A)", 92.16)
ARCS = {("NAND2xp33", "Y"): NAND2, ("XOR2xp5", "Y"): XOR2, ("AOI22xp5", "Y"): AOI22, ("BUFx4", "Y"): BUFFER,
        ("INVx2", "Y"): INVERTER}
PIN_FF = 0.5
THIN_100_FF = wire.chain("thin", 100.0).total_capacitance_ff


def _pin_ff(cell_name, pin):
    return PIN_FF


def _path(*stages, name="chain"):
    return TimedPath(name, tuple(stages))


def _four(*changes):
    """Four stages, NAND2, AOI22, XOR2 and BUFx4, with any of them replaced by position."""
    stages = [Stage("NAND2xp33", "A", "Y", (("B", 1),), "thin", 50.0),
              Stage("AOI22xp5", "A1", "Y", (("A2", 1), ("B1", 0), ("B2", 0)), "thick", 50.0),
              Stage("XOR2xp5", "B", "Y", (("A", 1),), "dual_rail", 25.0),
              Stage("BUFx4", "A", "Y", (), "thin", 100.0)]
    for position, stage in changes:
        stages[position] = stage
    return _path(*stages)


# PATH LIST FILE

GOOD_STAGES = [
    '{ cell = "NAND2xp33", input = "A", output = "Y", state = "B=1", wire = "thin", length_um = 50 }',
    '{ cell = "AOI22xp5", input = "A1", output = "Y", state = "A2=1_B1=0_B2=0", wire = "thick", length_um = 25 }',
    '{ cell = "XOR2xp5", input = "B", output = "Y", state = "A=1", wire = "dual_rail", length_um = 50 }',
    '{ cell = "BUFx4", input = "A", output = "Y", state = "none", wire = "thin", length_um = 100 }',
]


def _write(tmp_path, header=None, paths_text=None):
    header = header if header is not None else 'receiver = "INVx2"\nreceiver_load_ff = 1\ninput_slew_ps = 20\n'
    if paths_text is None:
        paths_text = f'[[path]]\nname = "first"\nstages = [\n{",".join(GOOD_STAGES)}\n]\n'
    path = tmp_path / "paths.toml"
    path.write_text(header + "\n" + paths_text)
    return path


def test_read_good_list(tmp_path):
    path_list = paths.read(_write(tmp_path))

    assert (path_list.receiver, path_list.receiver_load_ff, path_list.input_slew_ps) == ("INVx2", 1.0, 20.0)
    (timed,) = path_list.paths
    assert timed.name == "first"
    assert timed.stages[0] == Stage("NAND2xp33", "A", "Y", (("B", 1),), "thin", 50.0)
    assert timed.stages[1].state == (("A2", 1), ("B1", 0), ("B2", 0))
    assert timed.stages[3].state == ()
    assert [stage.wire for stage in timed.stages] == ["thin", "thick", "dual_rail", "thin"]


def _stages(*replacements):
    stages = list(GOOD_STAGES)
    for position, text in replacements:
        stages[position] = text
    return f'[[path]]\nname = "first"\nstages = [\n{",".join(stages)}\n]\n'


@pytest.mark.parametrize("paths_text, message", [
    (_stages((0, GOOD_STAGES[0].replace("NAND2xp33", "NAND3xp33"))),
     "path first stage 1: unknown cell 'NAND3xp33'"),
    (_stages((1, GOOD_STAGES[1].replace('length_um = 25', 'length_um = 30'))),
     "path first stage 2: a thick wire of 30.0 um is not a whole number of 25 um segments"),
    (_stages((1, GOOD_STAGES[1].replace('length_um = 25', 'length_um = "25"'))),
     "path first stage 2: the length '25' is not a number of um"),
    (_stages((2, GOOD_STAGES[2].replace("dual_rail", "triple"))), "path first stage 3: unknown wire 'triple'"),
    (_stages((2, GOOD_STAGES[2].replace('"A=1"', '"A=2"'))), "path first stage 3: the state 'A=2' is neither"),
    (_stages((2, GOOD_STAGES[2].replace('"A=1"', '"A=1_A=0"'))), "path first stage 3: the state A=1_A=0 names a "
                                                                  "side pin twice"),
    (_stages((3, GOOD_STAGES[3].replace('output = "Y", ', ''))), "path first stage 4 lacks output"),
    (_stages((3, GOOD_STAGES[3].replace('}', ', drive = 4 }'))), "path first stage 4 has unknown keys drive"),
    (_stages((3, GOOD_STAGES[3].replace('input = "A"', 'input = ""'))), "the input pin '' is not a pin name"),
    (f'[[path]]\nname = "short"\nstages = [\n{",".join(GOOD_STAGES[:3])}\n]\n',
     "path short has 3 stages; a timed path has 4 or more"),
    (_stages().replace('"first"', '"first__one"'), "the name 'first__one' must be letters and digits"),
    (_stages().replace('"first"', '"1st"'), "the name '1st' must be letters and digits"),
    (_stages().replace('"first"', '"first\\n"'), "the name 'first\\n' must be letters and digits"),
    (_stages((2, GOOD_STAGES[2].replace('"A=1"', '"A=1\\n"'))), "path first stage 3: the state 'A=1\\n' is neither"),
    (_stages() + "\n" + _stages(), "path first is given twice"),
    (_stages().replace('name = "first"\n', 'name = "first"\nclock = 1\n'), "path table 1 has unknown keys clock"),
    ("path = 3\n", "path must be a list of [[path]] tables"),
    ("", "lacks path"),
])
def test_read_refuses(tmp_path, paths_text, message):
    path = _write(tmp_path, paths_text=paths_text)
    with pytest.raises(PathError, match=re.escape(f"path list {path}") + ".*" + re.escape(message)):
        paths.read(path)


@pytest.mark.parametrize("header, message", [
    ('receiver = "BUFx4"\nreceiver_load_ff = 1\ninput_slew_ps = 20\n', "the receiver is INVx2, not BUFx4"),
    ('receiver = "INVx2"\nreceiver_load_ff = 1\ninput_slew_ps = 0\n', "input_slew_ps = 0 must be a positive"),
    ('receiver = "INVx2"\nreceiver_load_ff = true\ninput_slew_ps = 20\n', "receiver_load_ff = True must be"),
    ('receiver = "INVx2"\ninput_slew_ps = 20\n', "lacks receiver_load_ff"),
    ('receiver = "INVx2"\nreceiver_load_ff = 1\ninput_slew_ps = 20\nclock_ps = 5\n', "unknown keys clock_ps"),
])
def test_read_refuses_header(tmp_path, header, message):
    path = _write(tmp_path, header=header)
    with pytest.raises(PathError, match=re.escape(message)):
        paths.read(path)


def test_read_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(PathError, match=re.escape(f"path list {tmp_path / 'absent.toml'} does not read")):
        paths.read(tmp_path / "absent.toml")
    garbled = _write(tmp_path, paths_text='[[path]]\nname = "first\n')
    with pytest.raises(PathError, match=re.escape(f"path list {garbled} does not read")):
        paths.read(garbled)


def test_committed_path_list_checks_against_the_kit_and_our_sample_library():
    path_list = paths.read(PATH_LIST_FILE)
    kit_access = kit.Kit()
    setting = netbench.Setting(kit.corner("tt"), "R", Path("header.sp"), kit_access.netlist("R"))
    setups = pathbench.stage_setups(kit_access, setting, path_list)
    pin_ff = pathbench.pin_capacitance(liberty.read_library(SAMPLE_LIBRARY), "R")

    assert len(path_list.paths) >= 3
    for timed in path_list.paths:
        assert len(timed.stages) >= paths.LEAST_STAGES
        paths.check(timed, netbench.driver_arcs(setups), pin_ff)

    # A path passes through a cell that is not unate in its input
    def unate(stage):
        setup = setups[stage.cell]
        senses = {sense for _, sense in logic.side_states(setup.outputs[stage.output], stage.input, setup.inputs)}
        return len(senses) == 1
    assert any(not unate(stage) for timed in path_list.paths for stage in timed.stages)


# CHECKS

def test_good_path_gives_the_sense_of_every_stage():
    assert paths.check(_four(), ARCS, _pin_ff) == ("negative_unate", "negative_unate", "negative_unate",
                                                   "positive_unate")


def test_path_over_max_capacitance_and_path_with_controlling_side_input_are_refused():
    over = _four((1, Stage("AOI22xp5", "A1", "Y", (("A2", 1), ("B1", 0), ("B2", 0)), "thin", 150.0)))
    controlled = _four((0, Stage("NAND2xp33", "A", "Y", (("B", 0),), "thin", 50.0)))

    with pytest.raises(PathError, match=re.escape("path chain stage 2 (AOI22xp5 A1 to Y with A2 & !B1 & !B2): "
                                                  "24.66 fF of wire and input pin is over the max_capacitance of "
                                                  "AOI22xp5 Y, 23.04 fF")):
        paths.check(over, ARCS, _pin_ff)
    with pytest.raises(PathError, match=re.escape("path chain stage 1 (NAND2xp33 A to Y with !B): side state !B "
                                                  "does not sensitise A; it allows B")):
        paths.check(controlled, ARCS, _pin_ff)


@pytest.mark.parametrize("margin_ff, refused", [(1e-6, True), (-1e-6, False)])
def test_load_just_past_and_within_the_limit(margin_ff, refused):
    # The last stage's load is its wire and the receiver's pin
    last = Stage("NAND2xp33", "A", "Y", (("B", 1),), "thin", 100.0)
    timed = _four((3, last))

    def pin_ff(cell_name, pin):
        return NAND2.max_capacitance_ff - THIN_100_FF + margin_ff if cell_name == "INVx2" else PIN_FF

    if refused:
        with pytest.raises(PathError, match=r"path chain stage 4 .* over the max_capacitance of NAND2xp33 Y"):
            paths.check(timed, ARCS, pin_ff)
    else:
        paths.check(timed, ARCS, pin_ff)


def test_load_counts_the_next_stage_pin():
    pins = {("AOI22xp5", "A1"): 1.25, ("XOR2xp5", "B"): 2.5, ("BUFx4", "A"): 0.75, ("INVx2", "A"): 0.6}
    timed = _four()

    def pin_ff(cell_name, pin):
        return pins[(cell_name, pin)]

    loads = [paths.load_ff(timed, position, pin_ff, "INVx2") for position in range(4)]
    wires = [wire.chain(stage.wire, stage.length_um).total_capacitance_ff for stage in timed.stages]
    assert loads == pytest.approx([wires[0] + 1.25, wires[1] + 2.5, wires[2] + 0.75, wires[3] + 0.6])


@pytest.mark.parametrize("stage, message", [
    (Stage("XOR2xp5", "C", "Y", (("A", 1),), "thin", 25.0), "path chain stage 3 (XOR2xp5 C to Y with A): C is not an "
                                                              "input; the inputs are A, B"),
    (Stage("XOR2xp5", "B", "Z", (("A", 1),), "thin", 25.0), "path chain stage 3 (XOR2xp5 B to Z with A): Z is not an "
                                                              "output of XOR2xp5; the outputs are Y"),
    (Stage("NAND3xp33", "B", "Y", (("A", 1),), "thin", 25.0), "path chain stage 3 (NAND3xp33 B to Y with A): unknown "
                                                                "cell NAND3xp33"),
    (Stage("XOR2xp5", "B", "Y", (("C", 1),), "thin", 25.0), "side state C does not sensitise B; it allows !A, A"),
])
def test_unknown_cell_pin_or_state_is_refused(stage, message):
    with pytest.raises(PathError, match=re.escape(message)):
        paths.check(_four((2, stage)), ARCS, _pin_ff)


@pytest.mark.parametrize("limit", [math.inf, math.nan])
def test_limit_that_is_not_finite_is_refused(limit):
    arcs = ARCS | {("BUFx4", "Y"): Arc(("A",), "A", limit)}
    with pytest.raises(PathError, match="path chain stage 4 .* max_capacitance of BUFx4 Y"):
        paths.check(_four(), arcs, _pin_ff)


def test_input_edges_follow_the_senses():
    senses = ("negative_unate", "positive_unate", "negative_unate", "negative_unate")
    assert paths.input_edges(senses, "rise") == (("rise", "fall", "fall", "rise"), "fall")
    assert paths.input_edges(senses, "fall") == (("fall", "rise", "rise", "fall"), "rise")
    with pytest.raises(PathError, match="neither rise nor fall"):
        paths.input_edges(senses, "high")


# DECK

def _setup(name, inputs, outputs, limit=23.04):
    delay = Table([5.0, 50.0], [1.0, 100.0], [[10.0, 60.0], [30.0, 90.0]])
    slew = Table([5.0, 50.0], [1.0, 100.0], [[4.0, 40.0], [6.0, 44.0]])
    tables = {"cell_rise": delay, "cell_fall": delay, "rise_transition": slew, "fall_transition": slew}
    return cell.CellSetup(f"{name}_ASAP7_75t_R", "R", ["VSS", "VDD", *inputs, *outputs], list(inputs), dict(outputs),
                          {(output, pin): tables for output in outputs for pin in inputs}, 0.0,
                          {output: limit for output in outputs})


SETUPS = {"NAND2xp33": _setup("NAND2xp33", ["A", "B"], {"Y": "!(A & B)"}),
          "FAx1": _setup("FAx1", ["A", "B", "CI"], {"CON": "!((A * B) + (CI * (A + B)))", "SN": "(A ^ B ^ CI)"},
                         46.08),
          "INVx2": _setup("INVx2", ["A"], {"Y": "!A"}, 92.16)}
RECEIVER = "INVx2_ASAP7_75t_R"


def _deck_inputs(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include card.pm\n.temp 100\n.param vdd=0.63\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environment = {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.63", "SIGNOFF_TEMP": "100",
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    setting = netbench.signoff_setting("R", environment)
    files = {}
    for setup in SETUPS.values():
        files[setup.name] = tmp_path / f"{setup.name}.sp"
        files[setup.name].write_text(f".subckt {setup.name} {' '.join(setup.ports)}\n.ends\n")
    return setting, files


def _plans(*stages):
    path_list = PathList("INVx2", 1.0, 20.0, (_path(*stages, name="small"),))
    return path_list, pathbench.plan_paths(SETUPS, path_list, _pin_ff)


def _job(tmp_path, plan, path_list, voltages=None, scale=1.0):
    setting, files = _deck_inputs(tmp_path)
    voltages = voltages or [{"out": 0.0}] * (len(plan.stages) + 1)
    by_name = {setup.name: setup for setup in SETUPS.values()}
    return setting, files, path_deck.job(plan, setting, by_name, measure.Thresholds(), files, voltages, path_list,
                                         RECEIVER, scale)


def test_deck_of_a_small_path_holds_header_cells_chains_and_receiver_and_no_card(tmp_path):
    path_list, plans = _plans(Stage("NAND2xp33", "A", "Y", (("B", 1),), "thin", 50.0),
                              Stage("INVx2", "A", "Y", (), "thick", 25.0))
    rise = plans[0]
    voltages = [{"out": 0.63, "xdut.n1": 0.3}, {"out": 0.0}, {"out": 0.63, "xdut.n2": 0.1}]
    setting, files, job = _job(tmp_path, rise, path_list, voltages)
    lines = job.deck.splitlines()

    assert lines[0] == "* urban-pi path small from a rise input"
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f'.include "{path}"' for path in (setting.header, files["NAND2xp33_ASAP7_75t_R"],
                                                          files[RECEIVER])]
    assert not any(re.match(r"(?i)^\.(temp|lib|model|param)\b", line) or "7nm_" in line for line in lines)
    assert "vdd vdd 0 0.63" in lines
    assert "vside_s1_B side_s1_B 0 0.63" in lines
    assert "xs1 vss vdd in side_s1_B s1_out NAND2xp33_ASAP7_75t_R" in lines
    assert "xs2 vss vdd s2_in s2_out INVx2_ASAP7_75t_R" in lines
    for line in [*net_deck.chain_lines(wire.chain("thin", 50.0), "s1_out", "s1_", "s2_in"),
                 *net_deck.chain_lines(wire.chain("thick", 25.0), "s2_out", "s2_", "end")]:
        assert line in lines
    assert "xreceiver vss vdd end receiver_out INVx2_ASAP7_75t_R" in lines
    assert "creceiver_load receiver_out 0 1f" in lines
    assert {".nodeset v(s1_out)=0.63", ".nodeset v(xs1.n1)=0.3", ".nodeset v(s2_out)=0",
            ".nodeset v(receiver_out)=0.63", ".nodeset v(xreceiver.n2)=0.1"} <= set(lines)
    assert "write out.raw v(in) v(s1_out) v(s2_in) v(s2_out) v(end) v(receiver_out)" in lines

    # The NAND inverts the rising input and the inverter restores it
    assert (rise.launch, rise.end_edge) == ("rise", "rise")
    assert job.request["edges"] == {"s1_out": "fall", "s2_in": "fall", "s2_out": "rise", "end": "rise",
                                    "receiver_out": "fall"}
    assert job.request["vdd"] == 0.63


def test_stop_time_sums_the_stages_and_doubles_with_the_scale(tmp_path):
    path_list, plans = _plans(Stage("NAND2xp33", "A", "Y", (("B", 1),), "thin", 50.0),
                              Stage("INVx2", "A", "Y", (), "thick", 25.0))
    plan = plans[1]
    _, _, first = _job(tmp_path, plan, path_list)
    _, _, doubled = _job(tmp_path, plan, path_list, scale=2.0)

    # 5 ps start and 25 ps ramp, then the kit's delay, twice its slew and three Elmore delays of each stage
    stages = sum(stage.delay_ps + 2.0 * stage.transition_ps + 3.0 * stage.elmore_ps for stage in plan.stages)
    assert first.request["stop_ps"] == pytest.approx(5.0 + 25.0 + stages)
    assert doubled.request["stop_ps"] == pytest.approx(5.0 + 25.0 + 2.0 * stages)
    step = min([stage.transition_ps for stage in plan.stages] + [20.0]) / 25.0
    assert f"tran {step:.4g}p {first.request['stop_ps']:.6f}p 0 {step:.4g}p" in first.deck


def test_stage_estimates_chain_the_kit_slew():
    _, plans = _plans(Stage("NAND2xp33", "A", "Y", (("B", 1),), "thin", 50.0),
                              Stage("INVx2", "A", "Y", (), "thick", 25.0))
    first, second = plans[0].stages
    load = wire.chain("thick", 25.0).total_capacitance_ff + PIN_FF
    assert (first.delay_ps, first.transition_ps) == cell.estimate(
        SETUPS["NAND2xp33"], first.series, 20.0, wire.chain("thin", 50.0).total_capacitance_ff + PIN_FF)
    assert (second.delay_ps, second.transition_ps) == cell.estimate(SETUPS["INVx2"], second.series,
                                                                    first.transition_ps, load)


def test_output_not_taken_carries_a_copy_of_the_wire_and_of_what_it_drives(tmp_path):
    carry = Stage("FAx1", "A", "CON", (("B", 1), ("CI", 0)), "thin", 50.0)
    path_list, plans = _plans(carry, Stage("NAND2xp33", "B", "Y", (("A", 1),), "thin", 25.0), carry)
    _, _, job = _job(tmp_path, plans[0], path_list, [{"out": 0.0, "open_sn": 0.63}, {"out": 0.0}, {"out": 0.0},
                                                     {"out": 0.0}])
    lines = job.deck.splitlines()

    # In the middle, a copy of the next stage with its own side pins; at the end, a copy of the receiver
    assert "xs1 vss vdd in side_s1_B side_s1_CI s1_out s1_SN FAx1_ASAP7_75t_R" in lines
    assert "rs1_SN_0 s1_SN s1_SN_w1 27.499" in lines
    assert "xs1_SN_copy vss vdd side_s2_A s1_SN_far s1_SN_copy_Y NAND2xp33_ASAP7_75t_R" in lines
    assert "xs3_SN_receiver vss vdd s3_SN_far s3_SN_receiver_out INVx2_ASAP7_75t_R" in lines
    assert "cs3_SN_receiver_load s3_SN_receiver_out 0 1f" in lines
    assert ".nodeset v(s1_sn)=0.63" in lines


def test_operating_point_with_a_node_the_path_lacks_is_refused(tmp_path):
    path_list, plans = _plans(Stage("NAND2xp33", "A", "Y", (("B", 1),), "thin", 50.0))
    with pytest.raises(common.TestbenchError, match="xreceiver has a node vin"):
        _job(tmp_path, plans[0], path_list, [{"out": 0.0}, {"out": 0.0, "vin": 0.63}])


# MEASUREMENT

def _exact_rc(tau, ramp, fraction):
    """Time after the ramp starts at which a unit ramp of the given length through one RC section reaches fraction."""
    def during(time):
        return (time - tau * (1.0 - math.exp(-time / tau))) / ramp

    if during(ramp) >= fraction:
        return optimize.brentq(lambda time: during(time) - fraction, 0.0, ramp, xtol=1e-12)
    return -tau * math.log((1.0 - fraction) * ramp / (tau * (math.exp(ramp / tau) - 1.0)))


def _rc_request(stop_ps=1500.0):
    return {"vdd": 0.7, "thresholds": dataclasses.asdict(measure.Thresholds()), "input_edge": "rise",
            "edges": {"s1_out": "rise", "end": "rise", "receiver_out": "fall"}, "stop_ps": stop_ps}


def _run_rc(tmp_path, request, deck=None):
    runner = ngspice.Runner(tmp_path / "build", OSDI, workers=1, progress=lambda text: None)
    job = ngspice.Job("rc path", deck or (CASES / "path_rc.sp").read_text(), str(tmp_path),
                      cache.measurement_name(path_deck.measure_raw), request)
    try:
        return runner.run([job])[0]
    finally:
        runner.close()


@pytest.mark.ngspice
def test_measurement_of_an_rc_path_against_its_exact_ramp_response(tmp_path):
    record = _run_rc(tmp_path, _rc_request())
    assert record["ok"], record.get("message")

    # tau 100 ps behind a 25 ps ramp that starts at 5 ps and crosses 50 % at 17.5 ps
    delay = _exact_rc(100.0, 25.0, 0.5) + 5.0 - 17.5
    slew = _exact_rc(100.0, 25.0, 0.9) - _exact_rc(100.0, 25.0, 0.1)
    assert delay == pytest.approx(69.575, abs=0.01)
    values = record["values"]
    assert values["settled"] is True
    for probe in ("s1_out", "end", "receiver_out"):
        assert values["delay_ps"][probe] == pytest.approx(delay, abs=0.05), probe
        assert values["slew_ps"][probe] == pytest.approx(slew, abs=0.05), probe


@pytest.mark.ngspice
def test_rc_path_stopped_early_is_unsettled(tmp_path):
    deck = (CASES / "path_rc.sp").read_text().replace("tran 0.1p 1500p", "tran 0.1p 150p")
    record = _run_rc(tmp_path, _rc_request(150.0), deck)
    assert record["ok"], record.get("message")
    assert record["values"] == {"settled": False}


@pytest.mark.ngspice
def test_transient_that_ends_before_its_stop_time_fails(tmp_path):
    record = _run_rc(tmp_path, _rc_request(2000.0))
    assert not record["ok"]
    assert "before its stop time of 2000.0 ps" in record["message"]


def _values():
    return {"settled": True, "delay_ps": {"s1_out": 70.0, "end": 70.1, "receiver_out": 71.0},
            "slew_ps": {"s1_out": 200.0, "end": 200.0, "receiver_out": 201.0}}


@pytest.mark.parametrize("change, message", [
    (lambda values: values["delay_ps"].pop("end"), "delay_ps lacks field end"),
    (lambda values: values["slew_ps"].update(far=1.0), "slew_ps has unknown field far"),
    (lambda values: values["delay_ps"].update(end="70"), r"delay_ps\[end\] is '70'"),
    (lambda values: values.update(settled=1), "settled is 1, not true or false"),
    (lambda values: values.update(settled=False), "values has unknown field delay_ps"),
    (lambda values: values.pop("slew_ps"), "values lacks field slew_ps"),
])
def test_record_check_refuses_garbled_values(change, message):
    name = cache.measurement_name(path_deck.measure_raw)
    cache.check(name, _values(), _rc_request())
    cache.check(name, {"settled": False}, _rc_request())
    values = _values()
    change(values)
    with pytest.raises(cache.RecordError, match=message):
        cache.check(name, values, _rc_request())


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
        return [{"name": job.name, "ok": True, "values": {"settled": self.settled_by_call[call]}} for job in jobs]


def _make(plan, scale):
    return ngspice.Job(plan.name, "", "", "", {"scale": scale})


SMALL = path_deck.Plan("small", "rise", (), "fall")


def test_unsettled_path_runs_again_at_twice_the_stop_time():
    runner = _Runner([False, False, True])
    assert pathbench.run_settled(runner, _make, [SMALL])["small.rise"]["values"]["settled"]
    assert runner.scales == [[1.0], [2.0], [4.0]]


def test_path_still_unsettled_after_two_retries_fails():
    runner = _Runner([False, False, False])
    with pytest.raises(ngspice.DeckFailed, match="did not settle"):
        pathbench.run_settled(runner, _make, [SMALL])


def test_failed_path_deck_is_not_retried():
    runner = _Runner([True], ok=False)
    with pytest.raises(ngspice.DeckFailed, match="unknown subckt"):
        pathbench.run_settled(runner, _make, [SMALL])
    assert runner.scales == [[1.0]]


# OPENSTA

def test_paths_refuse_a_build_without_the_written_liberty(tmp_path):
    (tmp_path / "tables" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, tmp_path / "tables" / "tt" / "urban_pi_R_tt.lib")
    setting = netbench.Setting(kit.corner("tt"), "R", Path("header.sp"), Path("cells.sp"))
    with pytest.raises(PathBenchError, match=r"lib/tt/urban_pi_R_tt\.lib does not exist; characterise the R library"):
        pathbench.own_library(setting, tmp_path)


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """OpenSTA on the committed paths with our sample Liberty at tt, with a made-up ngspice delay of 1 ps."""
    build = tmp_path_factory.mktemp("paths") / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "lib" / "tt" / "urban_pi_R_tt.lib")
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", build)
    path_list = paths.read(PATH_LIST_FILE)
    setups = pathbench.stage_setups(kit_access, setting, path_list)
    plans = pathbench.plan_paths(setups, path_list, pathbench.pin_capacitance(liberty.read_library(SAMPLE_LIBRARY),
                                                                             "R"))
    rows = [{"path": plan.path, "launch": plan.launch, "end_edge": plan.end_edge, "ngspice_delay_ps": 1.0}
            for plan in plans]
    report = pathbench.time_paths(kit_access, setting, path_list, rows, build)
    log = (build / "paths" / "tt" / "sta.log").read_text()
    return path_list, setups, rows, report, log


def test_opensta_times_every_path_from_both_edges(timed):
    path_list, _, rows, report, _ = timed
    receiver_ff = max(liberty.pin_capacitance(liberty.read_library(SAMPLE_LIBRARY), RECEIVER, "A").values())
    by_name = {timed.name: timed for timed in path_list.paths}
    assert report.warnings == ()
    assert len(rows) == 2 * len(path_list.paths)
    for row in rows:
        outputs = row["sta_stage_outputs_ps"]
        assert all(later > earlier for earlier, later in zip([0.0, *outputs], outputs)), row["path"]
        assert row["sta_slew_ps"] > 0.0

        # The last wire adds about its Elmore delay to the receiver pin
        last = by_name[row["path"]].stages[-1]
        elmore = reduce.elmore(reduce.tree_of(wire.chain(last.wire, last.length_um), receiver_ff))["far"]
        assert row["sta_delay_ps"] - outputs[-1] == pytest.approx(elmore, rel=0.02), row["path"]


def test_netlist_ties_side_pins_and_leaves_the_sum_open(timed):
    path_list, setups, _, _, _ = timed
    carry = next(timed for timed in path_list.paths if any(stage.cell == "FAx1" for stage in timed.stages))
    text = pathbench.module(carry, setups, RECEIVER)
    position = next(position for position, stage in enumerate(carry.stages) if stage.cell == "FAx1")
    wires = [f"{carry.name}__w{number}" for number in (position, position + 1)]
    assert (f"  FAx1_ASAP7_75t_R s{position + 1} (.A({wires[0]}), .B(1'b1), .CI(1'b0), .CON({wires[1]}), "
            f".SN());") in text.splitlines()
    assert f"{carry.name}/s{position + 1}/SN" in pathbench.unwired_pins(path_list, setups)


def _unwired(timed):
    path_list, setups, _, _, _ = timed
    return pathbench.unwired_pins(path_list, setups)


def _section(log, name, launch):
    start = log.index(f"PATH {name} {launch}\n")
    end = min(position for position in (log.find("\nPATH ", start + 1), log.find("\nDONE", start + 1))
              if position >= 0)
    return start, end + 1


def test_report_parses_to_the_arrivals_of_the_run(timed):
    path_list, _, rows, _, log = timed
    report = pathbench.parse(log, path_list, _unwired(timed))
    for row in rows:
        assert report.arrivals[(row["path"], row["launch"])].end_ps == row["sta_delay_ps"]


@pytest.mark.parametrize("mutate, message", [
    (lambda log: log.replace("Path Type: max\n", "Path Type: max\nPath Type: hold\n", 1), "cannot read 'Path Type"),
    (lambda log: log.replace("DONE\n", "Error: paths.tcl, 30 no such pin.\nDONE\n"), "OpenSTA reports 'Error"),
    (lambda log: log.replace("DONE\n", ""), "ends before DONE"),
    (lambda log: log + "Startpoint: x (input port)\n", "follows DONE"),
])
def test_report_with_an_unknown_or_error_line_fails(timed, mutate, message):
    path_list, _, _, _, log = timed
    garbled = mutate(log)
    assert garbled != log
    with pytest.raises(PathBenchError, match=re.escape(message)):
        pathbench.parse(garbled, path_list, _unwired(timed))


def test_report_without_a_path_fails(timed):
    path_list, _, _, _, log = timed
    name = path_list.paths[1].name
    start, end = _section(log, name, "fall")
    with pytest.raises(PathBenchError, match=f"path {name}: no fall section"):
        pathbench.parse(log[:start] + log[end:], path_list, _unwired(timed))
    with pytest.raises(PathBenchError, match="OpenSTA found no path"):
        pathbench.parse(log[:start] + f"PATH {name} fall\nNo paths found.\n" + log[end:], path_list,
                        _unwired(timed))


def test_report_whose_path_misses_the_end_pin_fails(timed):
    path_list, _, _, _, log = timed
    name = path_list.paths[0].name
    start, end = _section(log, name, "rise")
    section = "\n".join(line for line in log[start:end].splitlines() if f"{name}/rcv/A " not in line) + "\n"
    with pytest.raises(PathBenchError, match=re.escape(f"does not pass {name}/rcv/A")):
        pathbench.parse(log[:start] + section + log[end:], path_list, _unwired(timed))


def test_report_that_launches_on_the_other_edge_fails(timed):
    path_list, _, _, _, log = timed
    name = path_list.paths[0].name
    start, end = _section(log, name, "rise")
    section = log[start:end].replace("^ input external delay", "v input external delay")
    with pytest.raises(PathBenchError, match="launches the path on the other edge"):
        pathbench.parse(log[:start] + section + log[end:], path_list, _unwired(timed))


def test_end_edge_other_than_ngspice_fails(timed, tmp_path):
    path_list, _, rows, _, _ = timed
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "lib" / "tt" / "urban_pi_R_tt.lib")
    kit_access = kit.Kit()
    flipped = [{**row} for row in rows]
    flipped[-1]["end_edge"] = "rise" if flipped[-1]["end_edge"] == "fall" else "fall"
    with pytest.raises(PathBenchError, match=f"path {flipped[-1]['path']} from a {flipped[-1]['launch']} input ends"):
        pathbench.time_paths(kit_access, netbench.kit_setting(kit_access, "R", "tt", build), path_list, flipped, build)


def test_opensta_missing_or_failing_fails(timed, tmp_path, monkeypatch):
    path_list, _, rows, _, _ = timed
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "lib" / "tt" / "urban_pi_R_tt.lib")
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", build)

    script = tmp_path / "paths.tcl"
    script.write_text("no_such_command\n")
    monkeypatch.setattr(pathbench, "TCL", script)
    with pytest.raises(PathBenchError, match="OpenSTA exited with 1"):
        pathbench.time_paths(kit_access, setting, path_list, [{**row} for row in rows], build)

    monkeypatch.setattr(pathbench.shutil, "which", lambda name: None)
    with pytest.raises(PathBenchError, match="OpenSTA .sta. is not on PATH"):
        pathbench.time_paths(kit_access, setting, path_list, [{**row} for row in rows], build)


def test_report_counts_warnings(timed):
    path_list, _, _, _, log = timed
    warned = log.replace("DONE\n", "Warning: paths.tcl line 12, set_load on a pin.\nDONE\n")
    assert pathbench.parse(warned, path_list, _unwired(timed)).warnings == (
        "paths.tcl line 12, set_load on a pin.",)


def test_report_with_a_wire_without_parasitics_fails(timed):
    path_list, _, _, _, log = timed
    name = path_list.paths[0].name
    count = re.search(r"Found (\d+) unannotated drivers\.\n", log)
    listed = (f"Found {int(count.group(1)) + 1} unannotated drivers.\n {name}/s2/Y\n")
    garbled = log.replace(count.group(0), listed)
    with pytest.raises(PathBenchError, match=re.escape(f"drivers without parasitics: {name}/s2/Y")):
        pathbench.parse(garbled, path_list, _unwired(timed))
    with pytest.raises(PathBenchError, match="counts"):
        pathbench.parse(log.replace(count.group(0), f"Found {int(count.group(1)) + 1} unannotated drivers.\n"),
                        path_list, _unwired(timed))


def test_opensta_times_each_path_on_its_own_arcs(timed):
    _, _, rows, _, _ = timed
    for row in rows:
        assert row["sta_own_arcs_warnings"] == []
        assert len(row["sta_own_arcs_stage_outputs_ps"]) == len(row["sta_stage_outputs_ps"])
        assert row["sta_own_arcs_delay_ps"] <= row["sta_delay_ps"] + 1e-6, row["path"]

        # The first stage sees the input port's slew in both runs
        assert row["sta_own_arcs_stage_outputs_ps"][0] == row["sta_stage_outputs_ps"][0], row["path"]
    assert max(row["sta_delay_ps"] - row["sta_own_arcs_delay_ps"] for row in rows) > 1.0


# OWN ARCS

def _arc(related, sense, when, mark):
    """An arc whose every table value is its mark, so that a copy shows which arcs it kept."""
    values = [[float(mark)] * 2 for _ in range(2)]
    return liberty.ArcModel(related, sense, when, [5.0, 50.0], [1.0, 10.0],
                            {kind: values for kind in liberty.TABLES})


AOI22_ARCS = [_arc("A1", "negative_unate", "A2 & !B1 & !B2", 1), _arc("A1", "negative_unate", "A2 & !B1 & B2", 2),
              _arc("A1", "negative_unate", "A2 & B1 & !B2", 3), _arc("A1", "negative_unate", None, 4),
              _arc("A2", "negative_unate", "A1 & !B1 & !B2", 5), _arc("A2", "negative_unate", None, 6)]
XOR2_ARCS = [_arc("A", "positive_unate", "!B", 11), _arc("A", "negative_unate", "B", 12),
             _arc("A", "negative_unate", None, 13), _arc("A", "positive_unate", None, 14),
             _arc("B", "positive_unate", "!A", 15), _arc("B", "negative_unate", "A", 16),
             _arc("B", "negative_unate", None, 17), _arc("B", "positive_unate", None, 18)]
BUFFER_ARCS = [_arc("A", "positive_unate", None, 21)]
BUFFER_STAGE = Stage("BUFx4", "A", "Y", (), "thin", 100.0)


def _small_library(tmp_path, xor2_arcs=tuple(XOR2_ARCS)):
    def model(base, inputs, function, arcs):
        return liberty.CellModel(kit.cell_name(base, "R"), 1.0, {pin: (0.5, 0.5, 0.5) for pin in inputs},
                                 {"Y": liberty.OutputModel(function, 23.04, list(arcs))})

    cells = [model("AOI22xp5", ("A1", "A2", "B1", "B2"), "(!((A1 * A2) + (B1 * B2)))", AOI22_ARCS),
             model("XOR2xp5", ("A", "B"), "(A ^ B)", xor2_arcs), model("BUFx4", ("A",), "A", BUFFER_ARCS)]
    written = liberty.write_library(tmp_path / "small.lib", "small", kit.corner("tt"), measure.Thresholds(), cells)
    return liberty.read_library(written)


def _kept(library, base, related):
    """The mark and sense of every arc from related to Y of a cell, in the library's order."""
    (group,) = library.get_groups("cell", kit.cell_name(base, "R"))
    (pin,) = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "Y"]
    return [(int(timing.get_groups("cell_rise")[0].get_array("values")[0][0]), str(timing["timing_sense"]))
            for timing in pin.get_groups("timing") if str(timing["related_pin"]).strip('"') == related]


@pytest.mark.parametrize("state, mark", [((("A2", 1), ("B1", 0), ("B2", 0)), 1),
                                         ((("A2", 1), ("B1", 0), ("B2", 1)), 2),
                                         ((("A2", 1), ("B1", 1), ("B2", 0)), 3)])
def test_own_arcs_copy_keeps_the_arc_of_an_aoi22_stage_and_nothing_else_from_its_input(tmp_path, state, mark):
    library = _small_library(tmp_path)
    stage = Stage("AOI22xp5", "A1", "Y", state, "thick", 50.0)

    copied = pathbench.own_arcs_library(library, _path(stage, BUFFER_STAGE), "R")

    assert _kept(copied, "AOI22xp5", "A1") == [(mark, "negative_unate")]
    assert _kept(copied, "AOI22xp5", "A2") == [(5, "negative_unate"), (6, "negative_unate")]
    assert _kept(copied, "XOR2xp5", "A") == _kept(library, "XOR2xp5", "A")
    assert _kept(copied, "BUFx4", "A") == [(21, "positive_unate")]
    assert [found for found, _ in _kept(library, "AOI22xp5", "A1")] == [1, 2, 3, 4]
    assert _kept(parse_liberty(str(copied)), "AOI22xp5", "A1") == [(mark, "negative_unate")]


@pytest.mark.parametrize("related, state, kept, other", [
    ("A", (("B", 0),), (11, "positive_unate"), "B"),
    ("A", (("B", 1),), (12, "negative_unate"), "B"),
    ("B", (("A", 0),), (15, "positive_unate"), "A"),
    ("B", (("A", 1),), (16, "negative_unate"), "A"),
])
def test_own_arcs_copy_keeps_the_sense_of_an_xor2_stage(tmp_path, related, state, kept, other):
    library = _small_library(tmp_path)
    stage = Stage("XOR2xp5", related, "Y", state, "thin", 50.0)

    copied = pathbench.own_arcs_library(library, _path(BUFFER_STAGE, stage), "R")

    assert _kept(copied, "XOR2xp5", related) == [kept]
    assert _kept(copied, "XOR2xp5", other) == _kept(library, "XOR2xp5", other)
    assert len(_kept(copied, "AOI22xp5", "A1")) == 4


def test_own_arcs_copy_serves_both_inputs_of_one_cell(tmp_path):
    library = _small_library(tmp_path)
    stages = [Stage("XOR2xp5", "A", "Y", (("B", 0),), "thin", 50.0), BUFFER_STAGE,
              Stage("XOR2xp5", "B", "Y", (("A", 1),), "thin", 50.0),
              Stage("AOI22xp5", "A1", "Y", (("A2", 1), ("B1", 0), ("B2", 0)), "thin", 25.0)]

    copied = pathbench.own_arcs_library(library, _path(*stages), "R")

    assert _kept(copied, "XOR2xp5", "A") == [(11, "positive_unate")]
    assert _kept(copied, "XOR2xp5", "B") == [(16, "negative_unate")]
    assert _kept(copied, "AOI22xp5", "A1") == [(1, "negative_unate")]


@pytest.mark.parametrize("stage, xor2_arcs, message", [
    (Stage("AOI22xp5", "A1", "Y", (("A2", 1), ("B1", 1), ("B2", 1)), "thin", 50.0), XOR2_ARCS,
     "0 conditional arcs hold from A1 to Y in our Liberty"),
    (Stage("AOI22xp5", "A1", "Y", (("A2", 1), ("B1", 0)), "thin", 50.0), XOR2_ARCS,
     "our Liberty conditions an arc from A1 on A2 & !B1 & !B2, which names pins that the side state does not set"),
    (Stage("XOR2xp5", "A", "Y", (("B", 0),), "thin", 50.0), [arc for arc in XOR2_ARCS if arc.when is None],
     "2 arcs without a condition lead from A to Y in our Liberty"),
    (Stage("NAND2xp33", "A", "Y", (("B", 1),), "thin", 50.0), XOR2_ARCS,
     "our Liberty has 0 cells named NAND2xp33_ASAP7_75t_R"),
    (Stage("XOR2xp5", "A", "Z", (("B", 0),), "thin", 50.0), XOR2_ARCS,
     "cell XOR2xp5_ASAP7_75t_R of our Liberty has 0 pins named Z"),
], ids=["no arc holds", "state lacks a pin", "two default arcs", "no cell", "no output"])
def test_own_arcs_copy_without_one_arc_for_the_stage_fails(tmp_path, stage, xor2_arcs, message):
    library = _small_library(tmp_path, xor2_arcs)
    with pytest.raises(PathBenchError, match=re.escape(f"path chain stage 2 ({stage.label}): {message}")):
        pathbench.own_arcs_library(library, _path(BUFFER_STAGE, stage), "R")


def test_path_passing_one_arc_in_two_side_states_is_refused(tmp_path):
    first = Stage("XOR2xp5", "B", "Y", (("A", 1),), "thin", 50.0)
    other = Stage("XOR2xp5", "B", "Y", (("A", 0),), "thin", 50.0)
    message = ("path chain stage 1 (XOR2xp5 B to Y with A) and stage 3 pass XOR2xp5 from B to Y in two side "
               "states; a copy of our Liberty keeps one arc from B to Y")

    with pytest.raises(PathBenchError, match=re.escape(message)):
        pathbench.own_arcs(_path(first, BUFFER_STAGE, other, BUFFER_STAGE))
    with pytest.raises(PathBenchError, match=re.escape(message)):
        pathbench.own_arcs_library(_small_library(tmp_path), _path(first, BUFFER_STAGE, other), "R")


def test_path_passing_one_arc_twice_in_one_side_state_or_two_inputs_of_a_cell_is_taken():
    state = (("A2", 1), ("B1", 0), ("B2", 0))
    reordered = (("B2", 0), ("A2", 1), ("B1", 0))
    stages = [Stage("AOI22xp5", "A1", "Y", state, "thin", 25.0),
              Stage("XOR2xp5", "A", "Y", (("B", 0),), "thin", 25.0),
              Stage("AOI22xp5", "A1", "Y", reordered, "thin", 25.0),
              Stage("XOR2xp5", "B", "Y", (("A", 1),), "thin", 25.0)]

    found = pathbench.own_arcs(_path(*stages))

    assert found == {("AOI22xp5", "A1", "Y"): (0, state), ("XOR2xp5", "A", "Y"): (1, (("B", 0),)),
                     ("XOR2xp5", "B", "Y"): (3, (("A", 1),))}


def test_no_committed_path_passes_one_arc_in_two_side_states():
    for timed in paths.read(PATH_LIST_FILE).paths:
        pathbench.own_arcs(timed)


# FIGURES

def _row(name, sta_ps, ngspice_ps):
    return {"path": name, "launch": "rise", "sta_delay_ps": sta_ps, "ngspice_delay_ps": ngspice_ps}


def test_error_is_signed_against_ngspice():
    assert pathbench.error_pct(_row("a", 110.0, 100.0)) == pytest.approx(10.0)
    assert pathbench.error_pct(_row("a", 95.0, 100.0)) == pytest.approx(-5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_picks_the_largest_magnitude_in_either_order(order):
    rows = [_row("slow", 108.0, 100.0), _row("fast", 90.0, 100.0), _row("close", 100.5, 100.0)][::order]
    worst, row = pathbench.worst_error(rows)
    assert worst == pytest.approx(10.0)
    assert row["path"] == "fast"


@pytest.mark.parametrize("sta_ps, ngspice_ps", [(100.0, 0.0), (100.0, -5.0), (math.nan, 100.0), (100.0, math.inf)])
def test_worst_error_refuses_delays_that_cannot_be_compared(sta_ps, ngspice_ps):
    with pytest.raises(PathBenchError, match="cannot be compared"):
        pathbench.worst_error([_row("a", 100.0, 100.0), _row("b", sta_ps, ngspice_ps)])


def test_worst_error_of_no_path_fails():
    with pytest.raises(PathBenchError, match="no path"):
        pathbench.worst_error([])


# COMMAND

def test_bench_outside_signoff_without_a_corner_is_refused(tmp_path, monkeypatch, capsys):
    for name in netbench.SIGNOFF_VARIABLES:
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["--build", str(tmp_path), "paths-bench"]) == 2
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_bench_with_a_stage_over_its_limit_stops_before_any_deck(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "lib" / "tt" / "urban_pi_R_tt.lib")
    stages = [GOOD_STAGES[0].replace("length_um = 50", "length_um = 150"), *GOOD_STAGES[1:]]
    path = _write(tmp_path, paths_text=f'[[path]]\nname = "long"\nstages = [\n{",".join(stages)}\n]\n')

    status = cli.main(["--build", str(build), "paths-bench", "--corner", "tt", "--paths", str(path)])

    assert status == 2
    assert "path long stage 1 (NAND2xp33 A to Y with B)" in capsys.readouterr().err
    assert not list((build / "cache").rglob("*.json"))


def test_bench_with_one_arc_in_two_side_states_stops_before_any_deck(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "lib" / "tt" / "urban_pi_R_tt.lib")
    stages = [GOOD_STAGES[2].replace("dual_rail", "thin"), GOOD_STAGES[0],
              GOOD_STAGES[2].replace("dual_rail", "thin").replace('"A=1"', '"A=0"'), GOOD_STAGES[3]]
    path = _write(tmp_path, paths_text=f'[[path]]\nname = "twice"\nstages = [\n{",".join(stages)}\n]\n')

    status = cli.main(["--build", str(build), "paths-bench", "--corner", "tt", "--paths", str(path)])

    assert status == 2
    assert ("path twice stage 1 (XOR2xp5 B to Y with A) and stage 3 pass XOR2xp5 from B to Y in two side states"
            in capsys.readouterr().err)
    assert not list((build / "cache").rglob("*.json"))
