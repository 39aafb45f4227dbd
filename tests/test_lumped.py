import dataclasses
import math
import os
from pathlib import Path

import numpy as np
import pytest

from urban_pi import cache, cell, kit, liberty, measure, nets, netbench, ngspice, reduce, wire
from urban_pi.cell import Series
from urban_pi.testbench import common, lumped
from urban_pi.testbench import net as net_deck

from .test_netbench import _deck_inputs, _includes, _inverter_setup, _plan

OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))
SAMPLE_LIBRARY = Path(__file__).parent.parent / "libs" / "urban_pi_R_tt.lib"


# DECK

def test_lumped_deck_begins_with_its_title_and_drives_one_capacitor(tmp_path):
    setting, files, net_list = _deck_inputs(tmp_path)
    plan = _plan()

    job = lumped.job(plan, setting, _inverter_setup(), measure.Thresholds(), files, {}, net_list, 108.25)

    lines = job.deck.splitlines()
    assert lines[0] == f"* urban-pi lumped Ceff1 of {plan.net.name}"
    assert "cload out 0 108.25f" in lines
    assert "xdut vss vdd in out INV" in lines
    assert _includes(job.deck) == [f'.include "{setting.header}"', f'.include "{files["INV"]}"']
    assert not any(word in job.deck for word in ("receiver", "far", "rpi", "cnear"))
    assert "write out.raw v(in) v(out)" in lines
    assert job.name == f"{plan.net.name}/ss/lumped"
    assert job.request["probes"] == ["out"]


def test_other_output_of_a_two_output_cell_carries_the_same_capacitor(tmp_path):
    setting, files, net_list = _deck_inputs(tmp_path)
    setup = _inverter_setup({"CON": "!A", "SN": "!A"})
    voltages = {"open_CON": 0.7, "xdut.n1": 0.3}

    job = lumped.job(_plan(output="SN"), setting, setup, measure.Thresholds(), files, voltages, net_list, 41.5)

    lines = job.deck.splitlines()
    assert "xdut vss vdd in out_CON out INV" in lines
    assert "cload out 0 41.5f" in lines
    assert "cCON_load out_CON 0 41.5f" in lines
    assert ".nodeset v(out_CON)=0.7" in lines
    assert ".nodeset v(xdut.n1)=0.3" in lines


def test_lumped_deck_stops_and_steps_as_the_net_deck(tmp_path):
    setting, files, net_list = _deck_inputs(tmp_path)
    plan = _plan()
    for scale in (1.0, 4.0):
        ours = lumped.job(plan, setting, _inverter_setup(), measure.Thresholds(), files, {}, net_list, 20.0, scale)
        theirs = net_deck.job("net", plan, setting, _inverter_setup(), measure.Thresholds(), files, {}, net_list,
                              scale)
        assert ours.request["stop_ps"] == theirs.request["stop_ps"]
        tran = [line for line in ours.deck.splitlines() if line.startswith("tran ")]
        assert tran == [line for line in theirs.deck.splitlines() if line.startswith("tran ")]


@pytest.mark.parametrize("ceff1_ff", [0.0, -3.0, math.nan, math.inf])
def test_lumped_deck_refuses_a_capacitance_that_is_not_positive(tmp_path, ceff1_ff):
    setting, files, net_list = _deck_inputs(tmp_path)
    with pytest.raises(common.TestbenchError, match="lumped deck"):
        lumped.job(_plan(), setting, _inverter_setup(), measure.Thresholds(), files, {}, net_list, ceff1_ff)


def test_lumped_deck_quotes_includes_under_a_folder_with_a_blank(tmp_path):
    folder = tmp_path / "bench work"
    folder.mkdir()
    setting, files, net_list = _deck_inputs(folder)

    job = lumped.job(_plan(), setting, _inverter_setup(), measure.Thresholds(), files, {}, net_list, 20.0)

    assert _includes(job.deck) == [f'.include "{folder / name}"' for name in ("header.spice", "inv.sp")]


# RECORD CHECK

CHECK = cache.measurement_name(lumped.measure_raw)


def test_record_check_is_registered_and_passes_a_settled_record():
    cache.check(CHECK, {"settled": True, "delay_ps": 40.5, "slew_ps": 70.2}, {})
    cache.check(CHECK, {"settled": False}, {})


@pytest.mark.parametrize("values, message", [
    ({"settled": True, "delay_ps": 40.5}, "lacks field slew_ps"),
    ({"delay_ps": 40.5, "slew_ps": 70.2}, "lacks field settled"),
    ({"settled": "yes", "delay_ps": 40.5, "slew_ps": 70.2}, "not true or false"),
    ({"settled": True, "delay_ps": "40.5", "slew_ps": 70.2}, "not a finite number"),
    ({"settled": True, "delay_ps": 40.5, "slew_ps": float("nan")}, "not a finite number"),
    ({"settled": False, "delay_ps": 40.5}, "unknown field delay_ps"),
    ({"settled": True, "delay_ps": 40.5, "slew_ps": 70.2, "far": 1.0}, "unknown field far"),
])
def test_record_check_refuses_a_missing_or_garbled_field(values, message):
    with pytest.raises(cache.RecordError, match=message):
        cache.check(CHECK, values, {})


# MEASUREMENT

def _raw(path, time_ps, vin, vout):
    """A binary raw file of one transient plot of time, v(in) and v(out)."""
    header = ("Title: * urban-pi lumped case\nDate: Thu Jan  1 00:00:00  1970\nPlotname: Transient Analysis\n"
              f"Flags: real\nNo. Variables: 3\nNo. Points: {len(time_ps)}\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(in)\tvoltage\n\t2\tv(out)\tvoltage\nBinary:\n")
    table = np.column_stack([1e-12 * np.asarray(time_ps), vin, vout]).astype("<f8")
    path.write_bytes(header.encode() + table.tobytes())
    return path


def _request(stop_ps=400.0):
    return {"vdd": 1.0, "thresholds": dataclasses.asdict(measure.Thresholds()), "input_edge": "rise",
            "output_edge": "fall", "probes": ["out"], "stop_ps": stop_ps}


def _step_response(tmp_path, tau_ps, stop_ps=400.0):
    """An input step at 10 ps and the output falling from it with the time constant tau."""
    time = np.linspace(0.0, stop_ps, 40001)
    vin = np.clip((time - 9.95) / 0.1, 0.0, 1.0)
    vout = np.where(time < 10.0, 1.0, np.exp(-(time - 10.0) / tau_ps))
    return _raw(tmp_path / "out.raw", time, vin, vout)


def test_measurement_of_an_exponential_edge_by_hand(tmp_path):
    values = lumped.measure_raw(_step_response(tmp_path, 20.0), _request())

    # 50 % at tau ln 2 after the step; 90 % to 10 % in tau ln 9
    assert values["settled"] is True
    assert values["delay_ps"] == pytest.approx(20.0 * math.log(2.0), abs=0.01)
    assert values["slew_ps"] == pytest.approx(20.0 * math.log(9.0), abs=0.01)


def test_unsettled_output_is_reported_without_figures(tmp_path):
    # 400 ps is 4 time constants of 100 ps, so the output stands at 1.8 % of the rail
    assert lumped.measure_raw(_step_response(tmp_path, 100.0), _request()) == {"settled": False}


def test_transient_that_ends_before_its_stop_time_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="before its stop time"):
        lumped.measure_raw(_step_response(tmp_path, 20.0), _request(stop_ps=500.0))


# AGAINST OUR TABLE

@pytest.mark.ngspice
def test_inverter_into_a_table_load_meets_our_table(tmp_path):
    """INVx2 at tt, 20 ps rising input into 23.04 fF, a point of our tt table's index, so that the table's value
    is a characterised one and no interpolation stands between them."""
    build = tmp_path / "build"
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", build)
    name = "INVx2_ASAP7_75t_R"
    setup = cell.cell_setup(kit_access, "R", "tt", name)
    series = Series(name, "Y", "A", (), "negative_unate", "rise")
    files = {name: netbench.cell_file(setting, name, build)}
    runner = ngspice.Runner(build, OSDI, workers=1, progress=lambda text: None)
    voltages = netbench.operating_points(runner, [series], {name: setup}, setting, files, "op")[netbench.start(series)]

    load_ff = 23.04
    chain = wire.chain("thin", 50.0)
    net = nets.Net("INVx2", "A", "Y", (), "rise", "thin", 50.0)
    delay, transition = cell.estimate(setup, series, 20.0, load_ff)
    plan = net_deck.Plan(net, series, chain, reduce.pi_model(reduce.tree_of(chain, 1.0)), 0.0, 1.0, delay, transition)
    net_list = nets.NetList("INVx2", 1.0, 20.0, (), ())
    job = lumped.job(plan, setting, setup, kit_access.thresholds("R", "tt"), files, voltages, net_list, load_ff)
    record = runner.run([job])[0]
    assert record["ok"], record.get("message")
    values = record["values"]
    assert values["settled"]

    library = liberty.read_library(SAMPLE_LIBRARY)
    table_delay = liberty.timing_table(library, name, "Y", "A", None, "cell_fall").lookup(20.0, load_ff)
    table_slew = liberty.timing_table(library, name, "Y", "A", None, "fall_transition").lookup(20.0, load_ff)
    assert values["delay_ps"] == pytest.approx(table_delay, rel=0.02)
    assert values["slew_ps"] == pytest.approx(table_slew, rel=0.02)
