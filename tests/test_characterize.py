import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from urban_pi import characterize, cli, kit, measure, ngspice
from urban_pi.characterize import Series

from .test_rawfile import run_deck

CASES = Path(__file__).parent / "cases"
OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))


# SERIES

def test_output_edge_follows_sense():
    inverting = Series("C", "Y", "A", (), "negative_unate", "rise")
    following = Series("C", "Y", "A", (), "positive_unate", "rise")
    assert inverting.output_edge == "fall"
    assert following.output_edge == "rise"
    assert Series("C", "Y", "A", (), "negative_unate", "fall").output_edge == "rise"


# SLOWEST SIDE STATE

def _tables(rise_delay, rise_slew, fall_delay, fall_slew):
    return {"cell_rise": np.array(rise_delay, float), "rise_transition": np.array(rise_slew, float),
            "cell_fall": np.array(fall_delay, float), "fall_transition": np.array(fall_slew, float)}


@pytest.mark.parametrize("order", [0, 1])
def test_default_arc_takes_slowest_state_at_each_point(order):
    first = _tables([[10, 30]], [[1, 2]], [[5, 8]], [[50, 60]])
    second = _tables([[20, 25]], [[3, 4]], [[7, 6]], [[70, 80]])
    states = [first, second] if order == 0 else [second, first]

    merged = characterize.slowest(states)

    assert merged["cell_rise"].tolist() == [[20, 30]]
    assert merged["rise_transition"].tolist() == [[3, 2]]
    assert merged["cell_fall"].tolist() == [[7, 8]]
    assert merged["fall_transition"].tolist() == [[70, 60]]


# REFINEMENT BOUNDS

def _center_miss(simulated):
    tables = {"cell_rise": np.array([[10.0, 30.0], [50.0, 110.0]])}
    return characterize.interpolation_misses([10.0, 20.0], [1.0, 3.0], tables, [(15.0, 2.0)],
                                             {"cell_rise": [simulated]})


def test_interpolation_miss_needs_both_bounds():
    # bilinear at the centre: (10 + 30 + 50 + 110) / 4 = 50 ps
    assert _center_miss(48.7) != []
    assert _center_miss(48.8) == []
    assert _center_miss(51.3) != []
    assert _center_miss(51.2) == []


def test_interpolation_miss_percent_bound_alone_does_not_add_points():
    tables = {"cell_rise": np.array([[10.0, 10.0], [10.0, 10.0]])}
    found = characterize.interpolation_misses([10.0, 20.0], [1.0, 3.0], tables, [(15.0, 2.0)],
                                              {"cell_rise": [10.9]})
    assert found == []


def test_interpolation_miss_reports_percent_and_sign():
    found = _center_miss(40.0)
    assert found[0]["error_ps"] == pytest.approx(10.0)
    assert found[0]["error_pct"] == pytest.approx(25.0)


# MEASUREMENT RECORDS

@pytest.mark.ngspice
def test_measure_arc_rejects_wrong_plot_count(tmp_path):
    raw = run_deck("rc_append.sp", tmp_path)
    request = {"points": 3, "vdd": 1.0, "thresholds": {}, "input_edge": "rise", "output_edge": "rise"}
    with pytest.raises(measure.MeasureError, match="2 plots for 3 points"):
        characterize.measure_arc(raw, request)


# PIN CAPACITANCE AGAINST AN IDEAL CAPACITOR

@pytest.mark.ngspice
def test_pincap_of_ideal_capacitor_is_its_value(tmp_path):
    cell = tmp_path / "cap.sp"
    cell.write_text(".subckt CAP0P5 VSS VDD A Y\nc1 A VSS 0.5f\nr1 Y VSS 1k\n.ends\n")
    setup = characterize.CellSetup("CAP0P5", "R", ["VSS", "VDD", "A", "Y"], ["A"], {"Y": "!A"}, {}, 0.0)
    card = tmp_path / "card.pm"
    card.write_text("* no devices\n")
    corner = kit.CORNERS["tt"]
    runner = ngspice.Runner(tmp_path / "build", OSDI, workers=1)

    record = runner.run([characterize.pincap_job(setup, "A", corner, card, cell.resolve())])[0]

    assert record["ok"], record.get("message")
    assert record["values"]["rise_capacitance_ff"] == pytest.approx(0.5, rel=0.005)
    assert record["values"]["fall_capacitance_ff"] == pytest.approx(0.5, rel=0.005)


# COMMAND ERRORS

@pytest.mark.ngspice
def test_unknown_cell_is_left_out_and_listed(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path), "characterize", "--corner", "tt", "--cells", "NOCELLx1",
                       "--grids", str(tmp_path / "grids")])
    output = capsys.readouterr().out
    assert status == 1
    assert "NOCELLx1_ASAP7_75t_R/tt" in output
    report = json.loads((tmp_path / "lib" / "characterization.json").read_text())
    assert report["failed"] and report["points"] == 0


def test_missing_model_card_is_a_clear_error(tmp_path, monkeypatch, capsys):
    fake = tmp_path / "pdk" / "asap7"
    (fake / "models" / "osdi").mkdir(parents=True)
    shutil.copy(OSDI, fake / "models" / "osdi" / "bsimcmg.osdi")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    with pytest.raises(kit.KitError, match="7nm_TT.pm"):
        kit.Kit().card("tt")
    status = cli.main(["--build", str(tmp_path / "build"), "characterize", "--corner", "tt", "--cells", "INVx2",
                       "--grids", str(tmp_path / "grids")])
    assert status != 0
    assert "does not exist" in capsys.readouterr().out


def test_garbled_grid_file_is_an_error(tmp_path):
    setup = characterize.CellSetup("INVx2_ASAP7_75t_R", "R", [], ["A"], {"Y": "!A"}, {}, 0.0)
    path = characterize.grid_path("R", setup.name, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    with pytest.raises(characterize.CharacterizeError, match=str(path)):
        characterize.load_grid(setup, tmp_path)


# STOP TIME AND RETRIES

class _Runner:
    def __init__(self, settled_by_call):
        self.settled_by_call = settled_by_call
        self.stops = []

    def run(self, jobs):
        call = len(self.stops)
        self.stops.append([float(line.split()[2].rstrip("p")) for line in jobs[0].deck.splitlines()
                           if line.startswith("tran ")])
        settled = self.settled_by_call[call]
        return [{"name": job.name, "ok": True, "cpu_s": 0.0,
                 "values": {"delay_ps": [1.0], "slew_ps": [1.0], "settled": [settled]}} for job in jobs]


def _inverter():
    from urban_pi.table import Table
    delay = Table([5.0, 10.0], [1.0, 2.0], [[10.0, 20.0], [30.0, 40.0]])
    slew = Table([5.0, 10.0], [1.0, 2.0], [[4.0, 8.0], [6.0, 10.0]])
    kit_arcs = {("Y", "A"): {"cell_rise": delay, "cell_fall": delay, "rise_transition": slew, "fall_transition": slew}}
    return characterize.CellSetup("INV", "R", ["VSS", "VDD", "A", "Y"], ["A"], {"Y": "!A"}, kit_arcs, 0.0)


def _run(runner, tmp_path):
    setup = _inverter()
    series = [Series("INV", "Y", "A", (), "negative_unate", "rise")]
    return characterize.run_series(runner, setup, series, kit.CORNERS["tt"], tmp_path / "card.pm",
                                   measure.Thresholds(), lambda _: [(5.0, 1.0)], tmp_path / "cell.sp")


def test_stop_time_follows_the_driver_table(tmp_path):
    runner = _Runner([True])
    _run(runner, tmp_path)
    # 5 ps start, 6.25 ps ramp, delay 10 ps and twice the 4 ps slew
    assert runner.stops == [[pytest.approx(5.0 + 6.25 + 10.0 + 8.0)]]


def test_unsettled_series_runs_again_at_twice_the_stop(tmp_path):
    runner = _Runner([False, True])
    _run(runner, tmp_path)
    assert runner.stops[1][0] == pytest.approx(5.0 + 6.25 + 2 * (10.0 + 8.0))


def test_series_unsettled_after_two_retries_fails(tmp_path):
    runner = _Runner([False, False, False])
    with pytest.raises(characterize.CharacterizeError, match="not settled"):
        _run(runner, tmp_path)
    assert len(runner.stops) == 3
    assert runner.stops[2][0] == pytest.approx(5.0 + 6.25 + 4 * (10.0 + 8.0))
