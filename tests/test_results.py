import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from urban_pi import cli, config, drift, driftbench, kit, ngspice, results
from urban_pi.driftbench import DriftBenchError
from urban_pi.results import ResultsError

from .test_inputs import _environment, _stand_in

ROOT = Path(__file__).parent.parent
SAMPLE_LIBRARY = ROOT / "libs" / "urban_pi_R_tt.lib"
CASES = ROOT / "tests" / "cases" / "drift"
CARD = Path(os.path.expandvars("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"))
NET = "NAND2xp33.A.Y.B=1.rise.thin.100"

# The pull-down's work function 20 mV above the kit's, which slows the falling output of a rising input
PHIG = ("phig    = 4.372", "phig    = 4.392")


def _project(tmp_path):
    """A build folder with our sample Liberty, a one-net list and a copy of the typical card."""
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "lib" / "tt" / "urban_pi_R_tt.lib")
    (tmp_path / "nets.toml").write_text(
        'receiver = "INVx2"\nreceiver_load_ff = 1\ninput_slew_ps = 20\nother_output = "copy"\n'
        f'nets = ["{NET}"]\nsample = ["{NET}"]\n')
    shutil.copy(CARD, tmp_path / "card.pm")
    return build


def _configuration(folder, file_name="tt.toml", name="tt", pin=None):
    include = f'{{ path = "card.pm", sha256 = "{pin}" }}' if pin else '"card.pm"'
    path = folder / file_name
    path.write_text(f'name = "{name}"\nflavour = "R"\ncorner = "tt"\ntemp = 25\nvdd = 0.7\n'
                    f'include = [{include}]\nnets = "nets.toml"\n')
    return path


def _run(runner, build, path):
    return results.run_configuration(runner, kit.Kit(), config.read(path), build)


# RESULT SETS OF REAL RUNS

@pytest.mark.ngspice
def test_identical_configurations_give_equal_sets_from_the_same_records(tmp_path):
    build = _project(tmp_path)
    first, second = _configuration(tmp_path), _configuration(tmp_path, "copy.toml")
    with ngspice.Runner(build, kit.Kit().osdi, workers=2) as runner:
        reference = _run(runner, build, first)
        simulated = runner.simulated
        candidate = _run(runner, build, second)

    assert simulated == 3 and runner.simulated == 3 and runner.cached == 3
    assert candidate == reference
    assert re.fullmatch(r"tt-[0-9a-f]{12}", reference["set"])
    assert [row["net"] for row in reference["nets"]] == [NET]
    assert set(reference["nets"][0]["ceff"]) == set(results.CEFF_FIGURES)
    comparison = drift.compare(reference, candidate, drift.read_thresholds(ROOT / drift.THRESHOLDS))
    assert comparison.flagged_nets == () and comparison.differing_inputs == ()


@pytest.mark.ngspice
def test_new_osdi_binary_gives_a_new_set_that_drift_names(tmp_path):
    build = _project(tmp_path)
    path = _configuration(tmp_path)
    osdi = tmp_path / "bsimcmg.osdi"
    osdi.write_bytes(kit.Kit().osdi.read_bytes() + b"\0")
    with ngspice.Runner(build, kit.Kit().osdi, workers=2) as runner:
        reference = _run(runner, build, path)
    with ngspice.Runner(build, osdi, workers=2) as runner:
        candidate = _run(runner, build, path)

    assert runner.simulated == 3
    assert candidate["set"] != reference["set"]
    comparison = drift.compare(reference, candidate, drift.read_thresholds(ROOT / drift.THRESHOLDS))
    assert [entry[0] for entry in comparison.differing_inputs] == ["osdi"]
    assert comparison.differing_inputs[0][1:] == (ngspice.file_hash(kit.Kit().osdi), ngspice.file_hash(osdi))


@pytest.mark.ngspice
def test_card_edited_in_place_gives_a_new_set_beside_the_stored_one(tmp_path):
    build = _project(tmp_path)
    path = _configuration(tmp_path)
    with ngspice.Runner(build, kit.Kit().osdi, workers=2) as runner:
        stored_path, written = results.store(_run(runner, build, path), build)
    stored_text = stored_path.read_text()
    assert written

    # The card is edited under the same name, as a model release would
    card = tmp_path / "card.pm"
    text = card.read_text()
    assert text.count(PHIG[0]) == 1
    card.write_text(text.replace(*PHIG))
    with ngspice.Runner(build, kit.Kit().osdi, workers=2) as runner:
        new_path, written = results.store(_run(runner, build, path), build)

    assert runner.simulated == 3 and written and new_path != stored_path
    assert stored_path.read_text() == stored_text
    comparison = drift.compare(drift.load_set(stored_path), drift.load_set(new_path),
                               drift.read_thresholds(ROOT / drift.THRESHOLDS))
    assert [entry[0] for entry in comparison.differing_inputs] == ["files card.pm"]
    assert comparison.flagged_nets == (NET,)
    moved = {row.quantity: row for row in comparison.rows}
    assert moved["driver_delay_ps"].flagged and moved["driver_delay_ps"].drift_pct > 1.0


# STORE

def _committed():
    (path,) = sorted(CASES.glob("reference-*.json"))
    return path, drift.load_set(path)


def test_stored_set_of_the_same_name_is_never_overwritten(tmp_path):
    _, document = _committed()
    path, written = results.store(document, tmp_path)
    assert written and results.store(document, tmp_path) == (path, False)

    changed = json.loads(json.dumps(document))
    changed["nets"][0]["far_delay_ps"] *= 1.5
    with pytest.raises(ResultsError, match=f"{re.escape(str(path))} holds other figures .* it is kept"):
        results.store(changed, tmp_path)
    assert path.read_text() == results.text(document)


def test_set_name_covers_keys_configuration_liberty_and_calculator():
    _, document = _committed()
    name = results.set_name(document["name"], document["keys"], document["inputs"])
    assert name == document["set"]
    for change in ({"keys": document["keys"][1:]}, {"configuration": "0" * 64}, {"liberty": "0" * 64},
                   {"set_code": "0" * 64}):
        inputs = {**document["inputs"], **{key: value for key, value in change.items() if key != "keys"}}
        keys = change.get("keys", document["keys"])
        assert results.set_name(document["name"], keys, inputs) != name, change


def test_decks_that_reach_two_files_of_one_name_are_refused(tmp_path):
    recorder = results.Recorder(None)
    recorder._file(str(tmp_path / "a" / "card.pm"), "* one")
    with pytest.raises(ResultsError, match="two files named card.pm"):
        recorder._file(str(tmp_path / "b" / "card.pm"), "* two")


def test_missing_liberty_is_refused(tmp_path):
    setting = type("Setting", (), {"corner": kit.corner("tt"), "flavour": "R"})()
    with pytest.raises(ResultsError, match="characterise the R library at tt first"):
        results.own_library(setting, tmp_path)


# COMMANDS

def _drift(tmp_path, reference, candidate, capsys):
    status = cli.main(["--build", str(tmp_path / "build"), "drift", str(reference), str(candidate)])
    output = capsys.readouterr()
    return status, output.out, output.err


def test_drift_exits_1_on_a_flagged_row_and_0_without(tmp_path, capsys):
    reference, _ = _committed()
    status, output, _ = _drift(tmp_path, reference, next(CASES.glob("up-*.json")), capsys)
    assert status == 1 and "Flagged nets  1" in output
    status, output, _ = _drift(tmp_path, reference, next(CASES.glob("short-*.json")), capsys)
    assert status == 0 and "Flagged nets  0" in output
    assert len(list((tmp_path / "build" / "drift").glob("*.csv"))) == 2


def test_drift_with_a_net_missing_or_a_garbled_set_exits_2(tmp_path, capsys):
    reference, document = _committed()
    missing = json.loads(json.dumps(document))
    gone = missing["nets"].pop(1)["net"]
    (tmp_path / "lost").mkdir()
    lost = tmp_path / "lost" / reference.name
    lost.write_text(json.dumps(missing))
    status, _, error = _drift(tmp_path, reference, lost, capsys)
    assert status == 2 and gone in error

    garbled = tmp_path / reference.name
    garbled.write_text(reference.read_text()[:-40])
    status, _, error = _drift(tmp_path, reference, garbled, capsys)
    assert status == 2 and str(garbled) in error and "Traceback" not in error

    status, _, error = _drift(tmp_path, reference, tmp_path / "nowhere.json", capsys)
    assert status == 2 and "nowhere.json" in error


def test_pinned_include_that_no_longer_matches_stops_the_run_with_exit_2(tmp_path, capsys):
    _project(tmp_path)
    found = config.read(_configuration(tmp_path)).includes[0]
    pinned = "0" * 64
    path = _configuration(tmp_path, "pinned.toml", pin=pinned)
    status, _, error = _drift(tmp_path, path, path, capsys)

    assert status == 2
    assert pinned in error and ngspice.file_hash(found.path) in error
    assert not (tmp_path / "build" / "cache").exists()


def _command(argv, folder, path_first=None):
    return subprocess.run([sys.executable, "-m", "urban_pi.cli", *argv], cwd=folder,
                          env=_environment(path_first), capture_output=True, text=True, check=False)


@pytest.mark.ngspice
def test_failed_deck_exits_2_for_drift_and_1_for_nets(tmp_path):
    build = _project(tmp_path)
    path = _configuration(tmp_path)
    failing = _stand_in(tmp_path / "failing", 'echo "Error: no such device in this stand-in"')
    reference, _ = _committed()

    found = _command(["--build", str(build), "drift", str(reference), str(path), "--thresholds",
                      str(ROOT / drift.THRESHOLDS)], tmp_path, failing)
    assert found.returncode == 2, found.stderr
    assert "no such device in this stand-in" in found.stderr and "drift table is not made" in found.stderr

    found = _command(["--build", str(build), "nets", str(path)], tmp_path, failing)
    assert found.returncode == 1, found.stderr
    assert not (build / "results").exists()


# DRIFT BENCH

def test_committed_candidates_are_what_the_generator_derives():
    sys.path.insert(0, str(CASES))
    try:
        import derive
    finally:
        sys.path.remove(str(CASES))
    _, reference = _committed()
    for document in derive.derive(reference, drift.read_thresholds(ROOT / drift.THRESHOLDS)):
        assert (CASES / f"{document['set']}.json").read_text() == results.text(document)


def test_committed_cases_give_one_flag_up_and_down_and_none_short():
    reference, moved = driftbench.committed_cases(CASES)
    figures, _ = driftbench.moved_figures(reference, moved, drift.read_thresholds(ROOT / drift.THRESHOLDS))
    assert figures == {"up_flags": 1, "down_flags": 1, "wrong_net_flags": 0, "short_flags": 0}


def test_a_flag_on_another_net_counts_as_a_wrong_net():
    reference, moved = driftbench.committed_cases(CASES)
    up = json.loads(json.dumps(moved[0].document))
    other = next(row for row in up["nets"] if row["net"] != moved[0].net)
    other["driver_slew_ps"] *= 1.5
    cases = [driftbench.Moved("up", up, moved[0].net), *moved[1:]]
    figures, _ = driftbench.moved_figures(reference, cases, drift.read_thresholds(ROOT / drift.THRESHOLDS))
    assert figures["up_flags"] == 2 and figures["wrong_net_flags"] == 1


def test_missing_or_stray_committed_sets_are_refused(tmp_path):
    for path in CASES.glob("*-*.json"):
        shutil.copy(path, tmp_path)
    (up,) = tmp_path.glob("up-*.json")
    stray = json.loads(up.read_text())
    stray["configuration"]["derived_from"] = "other-000000000000"
    up.write_text(results.text(stray))
    with pytest.raises(DriftBenchError, match="is not derived from reference-"):
        driftbench.committed_cases(tmp_path)

    up.unlink()
    with pytest.raises(DriftBenchError, match="holds 0 result sets named up-"):
        driftbench.committed_cases(tmp_path)


def test_reordered_header_keeps_its_comments_first_and_reverses_the_rest(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include /kit/card.pm\n.option seed=1\n.temp 100\n.param vdd=0.63\n")
    written = driftbench.reordered_header(header, tmp_path / "out")
    assert written.read_text() == "* ss\n.param vdd=0.63\n.temp 100\n.option seed=1\n.include /kit/card.pm\n"

    header.write_text("* ss\n.include /kit/card.pm\n")
    with pytest.raises(DriftBenchError, match="1 element lines"):
        driftbench.reordered_header(header, tmp_path / "out")
    header.write_text("* ss\n.param vdd=0.63\n+ temp=100\n.include /kit/card.pm\n")
    with pytest.raises(DriftBenchError, match="continues a line"):
        driftbench.reordered_header(header, tmp_path / "out")


# CORNER IDENTITY

@pytest.mark.ngspice
def test_ss_configuration_that_includes_the_tt_card_is_a_corner_mismatch(tmp_path, capsys):
    build = _project(tmp_path)

    # Our tt sample stands in for the ss Liberty, which only the Ceff figures read and this test does not look at
    (build / "lib" / "ss").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "lib" / "ss" / "urban_pi_R_ss.lib")
    body = 'flavour = "R"\ncorner = "ss"\ntemp = 100\nvdd = 0.63\nnets = "nets.toml"\n'
    (tmp_path / "ss.toml").write_text(f'name = "ss"\n{body}include = ["{CARD.parent / "7nm_SS.pm"}"]\n')
    (tmp_path / "ss_tt.toml").write_text(f'name = "ss_tt"\n{body}include = ["{CARD}"]\n')

    status, output, _ = _drift(tmp_path, tmp_path / "ss.toml", tmp_path / "ss_tt.toml", capsys)

    assert status == 1
    assert "ss_tt-" in output and "claims ss and includes the kit card of tt" in output
    stored = {path.name.partition("-")[0]: drift.load_set(path) for path in (build / "results").glob("*.json")}
    assert stored["ss"]["cards"] == {"7nm_SS.pm": "ss"} and drift.corner_mismatch(stored["ss"]) == ()
    assert stored["ss_tt"]["cards"] == {"7nm_TT.pm": "tt"} and drift.corner_mismatch(stored["ss_tt"]) == ("tt",)


def test_card_copied_and_edited_in_one_value_is_no_kit_corner(tmp_path):
    recorder = results.Recorder(None, kit.Kit().card_corners())
    text = CARD.read_text()
    recorder._file(str(tmp_path / "copy" / "7nm_TT.pm"), text)
    recorder._file(str(tmp_path / "edited.pm"), text.replace(PHIG[0], PHIG[1]))
    assert recorder.cards == {"7nm_TT.pm": "tt"}
