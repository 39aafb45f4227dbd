import dataclasses
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from urban_pi import cell, characterize, cli, grid, kit, measure, ngspice, refine
from urban_pi.testbench import arc, operating_point, pincap
from urban_pi.cell import Series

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

    merged, chosen = characterize.slowest(states)

    assert merged["cell_rise"].tolist() == [[20, 30]]
    assert merged["rise_transition"].tolist() == [[3, 2]]
    assert merged["cell_fall"].tolist() == [[7, 8]]
    assert merged["fall_transition"].tolist() == [[70, 60]]
    second_position = 1 - order
    assert chosen["rise"].tolist() == [[second_position, 1 - second_position]]


# REFINEMENT BOUNDS

def _center_miss(simulated):
    tables = {"cell_rise": np.array([[10.0, 30.0], [50.0, 110.0]])}
    return refine.interpolation_misses([10.0, 20.0], [1.0, 3.0], tables, [(15.0, 2.0)],
                                             {"cell_rise": [simulated]})


def test_interpolation_miss_needs_both_bounds():
    # bilinear at the centre: (10 + 30 + 50 + 110) / 4 = 50 ps
    assert _center_miss(48.7) != []
    assert _center_miss(48.8) == []
    assert _center_miss(51.3) != []
    assert _center_miss(51.2) == []


def test_interpolation_miss_percent_bound_alone_does_not_add_points():
    tables = {"cell_rise": np.array([[10.0, 10.0], [10.0, 10.0]])}
    found = refine.interpolation_misses([10.0, 20.0], [1.0, 3.0], tables, [(15.0, 2.0)],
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
        arc.measure_raw(raw, request)


# PIN CAPACITANCE AGAINST AN IDEAL CAPACITOR

@pytest.mark.ngspice
def test_pincap_of_ideal_capacitor_is_its_value(tmp_path):
    netlist = tmp_path / "cap.sp"
    netlist.write_text(".subckt CAP0P5 VSS VDD A Y\nc1 A VSS 0.5f\nr1 Y VSS 1k\n.ends\n")
    setup = cell.CellSetup("CAP0P5", "R", ["VSS", "VDD", "A", "Y"], ["A"], {"Y": "!A"}, {}, 0.0)
    card = tmp_path / "card.pm"
    card.write_text("* no devices\n")
    corner = kit.CORNERS["tt"]
    runner = ngspice.Runner(tmp_path / "build", OSDI, workers=1)

    record = runner.run([pincap.job(setup, "A", corner, card, netlist.resolve())])[0]

    assert record["ok"], record.get("message")
    assert record["values"]["rise_capacitance_ff"] == pytest.approx(0.5, rel=0.005)
    assert record["values"]["fall_capacitance_ff"] == pytest.approx(0.5, rel=0.005)


# COMMAND ERRORS

def test_unknown_cell_stops_the_run_before_any_deck(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path), "characterize", "--corner", "tt", "--cells", "NOCELLx1",
                       "--grids", str(tmp_path / "grids")])
    error = capsys.readouterr().err
    assert status == 2
    assert "--cells: cell NOCELLx1_ASAP7_75t_R is not in the kit netlist" in error
    assert not (tmp_path / "lib").exists() and not (tmp_path / "cache").exists()


def test_missing_model_card_is_a_clear_error(tmp_path, monkeypatch, capsys):
    fake = tmp_path / "pdk" / "asap7"
    (fake / "models" / "osdi").mkdir(parents=True)
    shutil.copy(OSDI, fake / "models" / "osdi" / "bsimcmg.osdi")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    with pytest.raises(kit.KitError, match="7nm_TT.pm"):
        kit.Kit().card("tt")
    status = cli.main(["--build", str(tmp_path / "build"), "characterize", "--corner", "tt", "--cells", "INVx2",
                       "--grids", str(tmp_path / "grids")])
    assert status == 2
    assert "does not exist" in capsys.readouterr().err


def test_garbled_grid_file_is_an_error(tmp_path):
    setup = cell.CellSetup("INVx2_ASAP7_75t_R", "R", [], ["A"], {"Y": "!A"}, {}, 0.0)
    path = grid.grid_path("R", setup.name, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text("{ not json")
    with pytest.raises(grid.GridError, match=str(path)):
        grid.load_grid(setup, cell.cell_arcs(setup), tmp_path)


# STOP TIME AND RETRIES

class _Runner:
    def __init__(self, settled_by_call):
        self.settled_by_call = settled_by_call
        self.stops = []

    def run(self, jobs, stage=None):
        if jobs[0].measure.endswith("operating_point:measure_raw"):
            return [{"name": job.name, "ok": True, "cpu_s": 0.0, "values": {"voltages": {"xdut.n1": 0.7}}}
                    for job in jobs]
        assert ".nodeset v(xdut.n1)=0.7" in jobs[0].deck
        call = len(self.stops)
        self.stops.append([float(line.split()[2].rstrip("p")) for line in jobs[0].deck.splitlines()
                           if line.startswith("tran ")])
        settled = self.settled_by_call[call]
        return [{"name": job.name, "ok": True, "cpu_s": 0.0,
                 "values": {"delay_ps": [1.0], "slew_ps": [1.0], "settled": [settled], "stalled": [False]}}
                for job in jobs]


def _inverter():
    from urban_pi.table import Table
    delay = Table([5.0, 10.0], [1.0, 2.0], [[10.0, 20.0], [30.0, 40.0]])
    slew = Table([5.0, 10.0], [1.0, 2.0], [[4.0, 8.0], [6.0, 10.0]])
    kit_arcs = {("Y", "A"): {"cell_rise": delay, "cell_fall": delay, "rise_transition": slew, "fall_transition": slew}}
    return cell.CellSetup("INV", "R", ["VSS", "VDD", "A", "Y"], ["A"], {"Y": "!A"}, kit_arcs, 0.0)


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
    with pytest.raises(ngspice.DeckFailed, match="did not settle"):
        _run(runner, tmp_path)
    assert len(runner.stops) == 3
    assert runner.stops[2][0] == pytest.approx(5.0 + 6.25 + 4 * (10.0 + 8.0))


# ASSEMBLY OF A NON-UNATE CELL

class _AnyRunner:
    def run(self, jobs, stage=None):
        records = []
        for job in jobs:
            if job.measure.endswith("operating_point:measure_raw"):
                values = {"voltages": {}}
            elif job.measure.endswith("pincap:measure_raw"):
                values = {"rise_capacitance_ff": 0.5, "fall_capacitance_ff": 0.7}
            else:
                count = job.request["points"]
                delay = 10.0 if "side !B" in job.deck.splitlines()[0] else 20.0
                values = {"delay_ps": [delay] * count, "slew_ps": [5.0] * count, "settled": [True] * count,
                          "stalled": [False] * count}
            records.append({"name": job.name, "ok": True, "cpu_s": 0.01, "values": values})
        return records


def test_xor_arcs_carry_both_senses(tmp_path):
    kit_access = kit.Kit()
    setup = cell.cell_setup(kit_access, "R", "tt", "XOR2xp5_ASAP7_75t_R")
    index, _ = grid.load_grid(setup, cell.cell_arcs(setup), tmp_path / "grids", kit_fallback=True)
    model, figures = characterize.characterize_cell(_AnyRunner(), kit_access, "R", "tt", "XOR2xp5_ASAP7_75t_R",
                                                    tmp_path, index)
    arcs = [(arc.related, arc.when, arc.sense) for arc in model.outputs["Y"].arcs]

    # Y = A ^ B: with B low the output follows A, with B high it inverts it
    assert ("A", "!B", "positive_unate") in arcs
    assert ("A", "B", "negative_unate") in arcs
    assert ("B", "!A", "positive_unate") in arcs
    assert ("B", "A", "negative_unate") in arcs
    assert ("A", None, "positive_unate") in arcs and ("A", None, "negative_unate") in arcs
    assert model.inputs["A"] == pytest.approx((0.6, 0.5, 0.7))
    assert figures["series"] == 8


class _StallingRunner(_Runner):
    def __init__(self, stalls):
        super().__init__([True] * (stalls + 1))
        self.stalls = stalls
        self.steps = []
        self.rules = []

    def run(self, jobs, stage=None):
        if jobs[0].measure.endswith("operating_point:measure_raw"):
            return super().run(jobs)
        self.steps.append([float(line.split()[1].rstrip("p")) for line in jobs[0].deck.splitlines()
                           if line.startswith("tran ")][0])
        self.rules.append([line[len("option "):] for line in jobs[0].deck.splitlines()
                           if line.startswith("option ")][0])
        if len(self.steps) <= self.stalls:
            assert job_tolerates_stalls(jobs[0])
            return [{"name": job.name, "ok": True, "cpu_s": 0.0,
                     "values": {"delay_ps": [None], "slew_ps": [None], "settled": [False], "stalled": [True]}}
                    for job in jobs]
        return super().run(jobs)


def job_tolerates_stalls(job):
    return "timestep too small" in job.request["tolerate"]


def test_stalled_point_climbs_the_ladder(tmp_path):
    runner = _StallingRunner(3)
    _run(runner, tmp_path)
    # the kit's slew of 4 ps over 25 steps, then over 50, 400 and 400
    assert runner.steps == [pytest.approx(4.0 / 25), pytest.approx(4.0 / 50), pytest.approx(4.0 / 400),
                            pytest.approx(4.0 / 400)]
    assert runner.rules == ["method=trapezoidal maxord=2", "method=gear maxord=2", "method=gear maxord=2",
                            "method=gear maxord=1"]


def test_point_stalled_under_every_rule_fails(tmp_path):
    with pytest.raises(ngspice.DeckFailed, match="under every integration rule"):
        _run(_StallingRunner(4), tmp_path)


@pytest.mark.ngspice
def test_measure_arc_marks_a_transient_that_ended_early(tmp_path):
    raw = run_deck("characterize_two_transients.sp", tmp_path)
    request = {"points": 2, "vdd": 1.0, "thresholds": {}, "input_edge": "rise", "output_edge": "rise",
               "stops_ps": [200.0, 200.0]}
    values = arc.measure_raw(raw, request)
    assert values["stalled"] == [False, True]
    assert values["delay_ps"][1] is None

    # RC of 10 ps behind a 20 ps ramp: t + 10 exp(-t / 10) = 20 ps gives t = 18.41 ps, 8.41 ps after the input
    assert values["delay_ps"][0] == pytest.approx(8.41, abs=0.05)


def test_other_ngspice_failure_is_not_retried(tmp_path):
    class Failing(_Runner):
        def run(self, jobs, stage=None):
            if jobs[0].measure.endswith("operating_point:measure_raw"):
                return super().run(jobs)
            self.stops.append(None)
            return [{"name": job.name, "ok": False, "cpu_s": 0.0, "message": "Error: unknown subckt"} for job in jobs]

    runner = Failing([True])
    with pytest.raises(ngspice.DeckFailed, match="unknown subckt"):
        _run(runner, tmp_path)
    assert len(runner.stops) == 1


# A STALL OF THE TRAPEZOIDAL RULE ON FAx1

@pytest.mark.ngspice
def test_fax1_point_that_stalls_under_the_trapezoidal_rule(tmp_path):
    kit_access = kit.Kit()
    name = "FAx1_ASAP7_75t_R"
    setup = cell.cell_setup(kit_access, "R", "tt", name)
    netlist = cell.write_cell_netlist(kit_access, "R", name, tmp_path)
    series = [chosen for chosen in cell.series_of(setup)
              if (chosen.output, chosen.related, chosen.input_edge, chosen.state) == ("SN", "B", "rise",
                                                                                     (("A", 1), ("CI", 1)))][0]
    corner, card, thresholds = kit.CORNERS["tt"], kit_access.card("tt"), kit_access.thresholds("R", "tt")
    runner = ngspice.Runner(tmp_path / "build", OSDI)
    voltages = runner.run([operating_point.job(setup, series, corner, card, netlist)])[0]["values"]["voltages"]
    points = [(40.0, 11.52)] * 2

    # The trapezoidal rule stalls at this point with CON loaded, and Gear's rule at the next rung passes
    job = arc.job(setup, series, corner, card, thresholds, points, netlist, voltages=voltages,
                               rungs=arc.LADDER[:2])
    record = runner.run([job])[0]

    assert record["ok"], record.get("message")
    assert record["values"]["stalled"] == [True, False]
    results = characterize.run_series(runner, setup, [series], corner, card, thresholds, lambda _: [(40.0, 11.52)],
                                      netlist)
    assert results[series]["values"]["delay_ps"][0] == pytest.approx(record["values"]["delay_ps"][1])


# LOADS ON EVERY OUTPUT

# Side states in which CON switches with SN, one for each input
CON_SWITCHES = {"A": (("B", 1), ("CI", 0)), "B": (("A", 1), ("CI", 0)), "CI": (("A", 1), ("B", 0))}


def _fax1_sn_series(kit_access, related="A"):
    setup = cell.cell_setup(kit_access, "R", "tt", "FAx1_ASAP7_75t_R")
    series = [chosen for chosen in cell.series_of(setup)
              if (chosen.output, chosen.related, chosen.input_edge, chosen.state) == ("SN", related, "rise",
                                                                                     CON_SWITCHES[related])][0]
    return setup, series


def test_fax1_arc_deck_loads_both_outputs_with_the_point_load(tmp_path):
    kit_access = kit.Kit()
    setup, series = _fax1_sn_series(kit_access)
    job = arc.job(setup, series, kit.CORNERS["tt"], "card.pm", kit_access.thresholds("R", "tt"),
                               [(20.0, 2.88), (80.0, 23.04)], tmp_path / "FAx1.sp",
                               voltages={"open_CON": 0.7, "xdut.n1": 0.3})

    assert "cload out 0 1f" in job.deck
    assert "cload_CON other_CON 0 1f" in job.deck
    assert "xdut vss vdd in side_B side_CI other_CON out FAx1_ASAP7_75t_R" in job.deck
    assert ".nodeset v(other_CON)=0.7" in job.deck
    for load in ("2.88", "23.04"):
        assert f"alter cload {load}e-15" in job.deck
        assert f"alter cload_CON {load}e-15" in job.deck


def test_inverter_arc_deck_holds_one_load(tmp_path):
    kit_access = kit.Kit()
    setup = cell.cell_setup(kit_access, "R", "tt", "INVx2_ASAP7_75t_R")
    series = cell.series_of(setup)[0]
    job = arc.job(setup, series, kit.CORNERS["tt"], "card.pm", kit_access.thresholds("R", "tt"),
                               [(20.0, 2.88)], tmp_path / "INVx2.sp")

    assert [line for line in job.deck.splitlines() if line.startswith("cload")] == ["cload out 0 1f"]
    assert [line for line in job.deck.splitlines() if line.startswith("alter cload")] == ["alter cload 2.88e-15"]


@dataclasses.dataclass
class SNPoint:
    runner: ngspice.Runner
    setup: cell.CellSetup
    series: Series
    netlist: Path
    corner: kit.Corner
    card: Path
    thresholds: measure.Thresholds
    job: ngspice.Job


def _fax1_sn_point(build, point, related="A", scale=1.0, workers=1):
    """The FAx1 SN series at tt from one input, with its runner and its arc deck on one point from its own
    operating point."""
    kit_access = kit.Kit()
    setup, series = _fax1_sn_series(kit_access, related)
    netlist = cell.write_cell_netlist(kit_access, "R", setup.name, build)
    corner, card, thresholds = kit.CORNERS["tt"], kit_access.card("tt"), kit_access.thresholds("R", "tt")
    runner = ngspice.Runner(build / "build", OSDI, workers=workers)
    voltages = runner.run([operating_point.job(setup, series, corner, card, netlist)])[0]["values"]["voltages"]
    job = arc.job(setup, series, corner, card, thresholds, [point], netlist, [scale], voltages)
    return SNPoint(runner, setup, series, netlist, corner, card, thresholds, job)


@pytest.mark.ngspice
def test_sn_delay_with_con_loaded_exceeds_con_open(tmp_path):
    found = _fax1_sn_point(tmp_path, (60.0, 10.0), workers=2)
    runner, loaded = found.runner, found.job

    # CON open: the same deck with CON's capacitor and its alter line taken out
    kept = [line for line in loaded.deck.splitlines() if "cload_CON" not in line]
    assert len(kept) == len(loaded.deck.splitlines()) - 2
    opened = dataclasses.replace(loaded, name=loaded.name + "/con_open", deck="\n".join(kept) + "\n")

    records = runner.run([loaded, opened])
    assert all(record["ok"] for record in records), [record.get("message") for record in records]
    with_con, without_con = (record["values"]["delay_ps"][0] for record in records)

    # CON switches with SN here, so its load slows the SN edge; a probe measured about 216 ps against 112 ps
    assert with_con > 1.5 * without_con


@pytest.fixture(scope="module")
def sn_build(tmp_path_factory):
    return tmp_path_factory.mktemp("fax1_sn")


# Our tables take CON at SN's load, as signoff's decks do, so only the middle case holds the arc bound of 5 %.
@pytest.mark.ngspice
@pytest.mark.parametrize("related, con_ff", [(related, con_ff) for related in CON_SWITCHES
                                             for con_ff in (None, 2.88, 28.8)],
                         ids=[f"{related}-con_{name}" for related in CON_SWITCHES
                              for name in ("open", "2.88", "28.8")])
def test_sn_table_holds_whatever_con_drives(sn_build, related, con_ff):
    # Eight times the stop time, since 28.8 fF on CON makes SN about four times slower than the kit's table says
    found = _fax1_sn_point(sn_build, (20.0, 2.88), related, scale=8.0)
    job = found.job

    # CON's capacitor takes its own value, or goes with its alter line to leave CON open
    if con_ff is None:
        lines = [line for line in job.deck.splitlines() if "cload_CON" not in line]
    else:
        lines = [f"alter cload_CON {con_ff:g}e-15" if line.startswith("alter cload_CON ") else line
                 for line in job.deck.splitlines()]
    record = found.runner.run([dataclasses.replace(job, name=f"{job.name}/con_{con_ff}",
                                                   deck="\n".join(lines) + "\n")])[0]
    assert record["ok"], record.get("message")
    simulated = record["values"]["delay_ps"][0]

    # The table's entry at the point, as characterisation simulates it
    results = characterize.run_series(found.runner, found.setup, [found.series], found.corner, found.card,
                                      found.thresholds, lambda _: [(20.0, 2.88)], found.netlist)
    table = results[found.series]["values"]["delay_ps"][0]
    assert table == pytest.approx(simulated, rel=0.05)