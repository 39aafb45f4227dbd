import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from urban_pi import cli, config, drift, driftbench, edits, kit, nets, netbench, ngspice, results
from urban_pi.driftbench import DriftBenchError
from urban_pi.results import ResultsError

from .test_edits import _Capture
from .test_inputs import _environment, _stand_in

ROOT = Path(__file__).parent.parent
SAMPLE_LIBRARY = ROOT / "tests" / "cases" / "tables" / "urban_pi_R_tt.lib"
CASES = ROOT / "tests" / "cases" / "drift"
CARD = Path(os.path.expandvars("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"))
NET = "NAND2xp33.A.Y.B=1.rise.thin.100"

# The pull-down's work function 20 mV above the kit's, which slows the falling output of a rising input
PHIG = ("phig    = 4.372", "phig    = 4.392")


def _project(tmp_path, build_name="build"):
    """A build folder with our sample Liberty, a one-net list and a copy of the typical card."""
    build = tmp_path / build_name
    (build / "tables" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "tables" / "tt" / "urban_pi_R_tt.lib")
    (tmp_path / "nets.toml").write_text(
        'receiver = "INVx2"\nreceiver_load_ff = 1\ninput_slew_ps = 20\nother_output = "copy"\n'
        f'nets = ["{NET}"]\nsample = ["{NET}"]\n')
    shutil.copy(CARD, tmp_path / "card.pm")
    return build


def _configuration(folder, file_name="tt.toml", name="tt", pin=None, temp=25, flavour="R"):
    include = f'{{ path = "card.pm", sha256 = "{pin}" }}' if pin else '"card.pm"'
    path = folder / file_name
    path.write_text(f'name = "{name}"\nflavour = "{flavour}"\ncorner = "tt"\ntemp = {temp}\nvdd = 0.7\n'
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
    figures = reference["nets"][0]["ceff"]
    assert set(figures) == set(results.CEFF_FIGURES)
    assert all(type(figures[key]) is int and figures[key] >= 1 for key in ("iterations1", "iterations2"))
    assert figures["ceff1_ff"] <= figures["ceff2_ff"] and figures["far_delay_ps"] > figures["driver_delay_ps"]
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
    lost.write_text(json.dumps(drift.seal(missing)))
    status, _, error = _drift(tmp_path, reference, lost, capsys)
    assert status == 2 and gone in error

    garbled = tmp_path / reference.name
    garbled.write_text(reference.read_text()[:-40])
    status, _, error = _drift(tmp_path, reference, garbled, capsys)
    assert status == 2 and str(garbled) in error and "Traceback" not in error

    status, _, error = _drift(tmp_path, reference, tmp_path / "nowhere.json", capsys)
    assert status == 2 and "nowhere.json" in error


def test_drift_of_a_stored_set_with_one_figure_raised_5_pct_exits_2_naming_the_file(tmp_path, capsys):
    reference, document = _committed()
    changed = json.loads(json.dumps(document))
    changed["nets"][0]["far_delay_ps"] *= 1.05
    (tmp_path / "changed").mkdir()
    path = tmp_path / "changed" / reference.name
    path.write_text(results.text(changed))
    status, output, error = _drift(tmp_path, reference, path, capsys)

    assert status == 2 and output == ""
    assert f"result set {path} no longer matches its digest" in error
    assert "rerun its configuration with urban-pi nets CONFIG" in error and "Traceback" not in error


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


@pytest.mark.ngspice
def test_nets_runs_in_a_build_folder_with_a_blank(tmp_path, capsys):
    build = _project(tmp_path, "my build")
    status = cli.main(["--build", str(build), "nets", str(_configuration(tmp_path))])
    output = capsys.readouterr()

    assert status == 0, output.err
    (stored,) = (build / "results").glob("tt-*.json")
    assert drift.load_set(stored)["nets"][0]["net"] == NET
    assert "model extrapolation" not in output.out


@pytest.mark.ngspice
def test_nets_marks_a_temperature_just_below_the_model_range_as_extrapolation(tmp_path, capsys):
    build = _project(tmp_path)
    status = cli.main(["--build", str(build), "nets", str(_configuration(tmp_path, temp=-40.5))])
    output = capsys.readouterr()

    assert status == 0, output.err
    assert "model extrapolation: -40.5 C lies outside the model card's range of -40 C to 125 C" in output.out


# FLAVOURS

def _flavoured(folder, flavour):
    """The committed reference as a set of another flavour, under its own name in its own folder."""
    _, document = _committed()
    changed = json.loads(json.dumps(document))
    changed["name"] = f"reference_{flavour}"
    changed["set"] = f"reference_{flavour}-{document['set'].rpartition('-')[2]}"
    changed["configuration"]["flavour"] = flavour
    changed["inputs"]["files"] = {name.replace("_ASAP7_75t_R-", f"_ASAP7_75t_{flavour}-"): value
                                  for name, value in document["inputs"]["files"].items()}
    path = folder / flavour / f"{changed['set']}.json"
    path.parent.mkdir()
    path.write_text(results.text(drift.seal(changed)))
    return path, changed["set"]


@pytest.mark.parametrize("order", [1, -1])
def test_drift_of_stored_sets_of_two_flavours_exits_2_naming_both(tmp_path, capsys, order):
    reference, document = _committed()
    other, name = _flavoured(tmp_path, "L")
    sides = [(reference, document["set"], "R"), (other, name, "L")][::order]
    status, output, error = _drift(tmp_path, sides[0][0], sides[1][0], capsys)

    assert status == 2 and output == ""
    assert (f"the reference set {sides[0][1]} is of flavour {sides[0][2]} and the candidate set {sides[1][1]} of "
            f"flavour {sides[1][2]}") in error
    assert not (tmp_path / "build" / "drift").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_drift_of_configurations_of_two_flavours_exits_2_before_any_deck(tmp_path, capsys, order):
    build = _project(tmp_path)
    ours, theirs = _configuration(tmp_path), _configuration(tmp_path, "tt_L.toml", "tt_L", flavour="L")
    sides = [(ours, "R"), (theirs, "L")][::order]
    status, _, error = _drift(tmp_path, sides[0][0], sides[1][0], capsys)

    assert status == 2
    assert (f"the reference configuration {sides[0][0]} is of flavour {sides[0][1]} and the candidate "
            f"configuration {sides[1][0]} of flavour {sides[1][1]}") in error
    assert not (build / "cache").exists() and not (build / "results").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_drift_of_a_stored_set_and_a_configuration_of_two_flavours_exits_2_before_any_deck(tmp_path, capsys, order):
    build = _project(tmp_path)
    reference, document = _committed()
    configuration = _configuration(tmp_path, "tt_L.toml", "tt_L", flavour="L")
    sides = [(reference, f"set {document['set']}", "R"), (configuration, f"configuration {configuration}", "L")]
    sides = sides[::order]
    status, _, error = _drift(tmp_path, sides[0][0], sides[1][0], capsys)

    assert status == 2
    assert (f"the reference {sides[0][1]} is of flavour {sides[0][2]} and the candidate {sides[1][1]} of flavour "
            f"{sides[1][2]}") in error
    assert not (build / "cache").exists() and not (build / "results").exists()


# SIDES

def test_drift_of_one_stored_set_against_itself_says_so(tmp_path, capsys):
    reference, document = _committed()
    status, output, _ = _drift(tmp_path, reference, reference, capsys)
    assert status == 0 and "Both sides  one stored set, read from one file" in output.splitlines()

    (tmp_path / "copy").mkdir()
    shutil.copy(reference, tmp_path / "copy")
    status, output, _ = _drift(tmp_path, reference, tmp_path / "copy" / reference.name, capsys)
    assert status == 0 and f"Both sides  the same set {document['set']}" in output.splitlines()


# OUTPUTS

def _sides(tmp_path):
    """Copies of the committed reference and its up candidate, and the bytes of each."""
    folder = tmp_path / "sets"
    folder.mkdir()
    paths = [Path(shutil.copy(path, folder)) for path in (_committed()[0], next(CASES.glob("up-*.json")))]
    return paths, {path: path.read_bytes() for path in paths}


def test_drift_refuses_an_output_onto_a_side_a_stored_set_or_a_cache_record(tmp_path, capsys):
    (reference, candidate), kept = _sides(tmp_path)
    build = tmp_path / "build"
    stored, _ = results.store(drift.load_set(reference), build)
    record = build / "cache" / "ab" / f"ab{'0' * 62}.json"
    record.parent.mkdir(parents=True)
    record.write_text("{}\n")
    kept.update({stored: stored.read_bytes(), record: record.read_bytes()})

    for option, target, reason in [
            ("--csv", reference, "the reference"), ("--markdown", candidate, "the candidate"),
            ("--csv", stored, "stored result sets"), ("--markdown", build / "results" / "new.md", "stored result sets"),
            ("--csv", build / "drift" / ".." / "results" / stored.name, "stored result sets"),
            ("--markdown", record, "cache records"), ("--csv", build / "cache" / "drift.csv", "cache records")]:
        status = cli.main(["--build", str(build), "drift", str(reference), str(candidate), option, str(target)])
        output = capsys.readouterr()
        assert status == 2, (option, target, output.err)
        assert f"{option} {target}" in output.err and reason in output.err and "Traceback" not in output.err
        assert output.out == ""
    assert {path: path.read_bytes() for path in kept} == kept
    assert not (build / "drift").exists() and not (build / "results" / "new.md").exists()
    assert not (build / "cache" / "drift.csv").exists()


def test_drift_refuses_one_file_for_both_tables_and_a_folder_for_one(tmp_path, capsys):
    (reference, candidate), _ = _sides(tmp_path)
    build = tmp_path / "build"
    target = tmp_path / "table"
    status = cli.main(["--build", str(build), "drift", str(reference), str(candidate), "--csv", str(target),
                       "--markdown", str(target)])
    assert status == 2 and "--csv and --markdown name one file" in capsys.readouterr().err

    target.mkdir()
    status = cli.main(["--build", str(build), "drift", str(reference), str(candidate), "--csv", str(target)])
    error = capsys.readouterr().err
    assert status == 2 and f"--csv {target} is a folder" in error
    assert not (build / "drift").exists()


@pytest.mark.parametrize("target, reason", [
    ("folder", "is a folder"), ("build/results/nets.toml", "stored result sets"),
    ("build/cache/ab/nets.toml", "cache records"), ("blocker/nets.toml", "is a file and not a folder")])
def test_net_list_refuses_an_output_that_is_a_folder_or_in_the_stores(tmp_path, capsys, target, reason):
    (tmp_path / "folder").mkdir()
    (tmp_path / "blocker").write_text("a file where a folder would go\n")
    build = tmp_path / "build"
    status = cli.main(["--build", str(build), "net-list", "--output", str(tmp_path / target)])
    error = capsys.readouterr().err
    assert status == 2 and f"--output {tmp_path / target}" in error and reason in error
    assert "Traceback" not in error and not (tmp_path / target).is_file()


def test_drift_writes_its_tables_into_a_build_folder_with_a_blank(tmp_path, capsys):
    (reference, candidate), _ = _sides(tmp_path)
    build = tmp_path / "my build"
    status = cli.main(["--build", str(build), "drift", str(reference), str(candidate)])
    assert status == 1, capsys.readouterr().err
    assert len(list((build / "drift").glob("*.csv"))) == 1 and len(list((build / "drift").glob("*.md"))) == 1


# READ-ONLY BUILD FOLDER

@pytest.fixture
def unwritable(tmp_path):
    """Copies of the committed sets, a configuration and a build folder that no command may write."""
    for path in (_committed()[0], next(CASES.glob("up-*.json"))):
        shutil.copy(path, tmp_path)
    build = _project(tmp_path)
    _configuration(tmp_path)
    build.chmod(0o555)
    try:
        yield tmp_path
    finally:
        build.chmod(0o755)


def _as_reader(argv, folder):
    """A command in folder. Root writes any folder, so as root it runs without the capabilities that allow that."""
    prefix = []
    if os.geteuid() == 0:
        setpriv = shutil.which("setpriv")
        if not setpriv:
            pytest.fail("a command run as root writes a read-only folder, and setpriv is not on PATH to stop that")
        dropped = "-dac_override,-dac_read_search"
        prefix = [setpriv, f"--bounding-set={dropped}", f"--inh-caps={dropped}"]
    return subprocess.run([*prefix, sys.executable, "-m", "urban_pi.cli", *argv], cwd=folder, env=_environment(),
                          capture_output=True, text=True, check=False)


def test_drift_of_stored_sets_in_a_read_only_build_prints_its_table_and_exits_2(unwritable):
    reference, candidate = (next(unwritable.glob(f"{kind}-*.json")) for kind in ("reference", "up"))
    found = _as_reader(["--build", "build", "drift", reference.name, candidate.name, "--thresholds",
                        str(ROOT / drift.THRESHOLDS)], unwritable)

    assert found.returncode == 2, found.stderr
    assert "Flagged nets  1" in found.stdout and "far_delay_ps" in found.stdout
    assert "could not write the drift table" in found.stderr and "Traceback" not in found.stderr
    assert not (unwritable / "build" / "drift").exists()


@pytest.mark.parametrize("command", ["nets", "drift"])
def test_a_run_into_a_read_only_build_exits_2_before_any_deck(unwritable, command):
    argv = {"nets": ["nets", "tt.toml"], "drift": ["drift", next(unwritable.glob("reference-*.json")).name, "tt.toml",
                                                   "--thresholds", str(ROOT / drift.THRESHOLDS)]}[command]
    found = _as_reader(["--build", "build", *argv], unwritable)

    assert found.returncode == 2, found.stderr
    assert "build folder build cannot be written" in found.stderr and "Traceback" not in found.stderr
    assert list((unwritable / "build").iterdir()) == [unwritable / "build" / "tables"]


# DEVICE EDITS

@pytest.mark.parametrize("cell, decks", [("INVx2_ASAP7_75t_R", []),
                                         ("NAND2xp33_ASAP7_75t_R", ["INVx2_ASAP7_75t_R/A/pincap/tt"])])
def test_an_edit_of_a_missing_device_is_refused_after_the_decks_the_doc_names(tmp_path, cell, decks):
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", tmp_path)
    edited = netbench.Setting(setting.corner, "R", setting.header, setting.netlist, edits=(edits.Edit(cell, "M9", 1),))
    net = nets.parse("NAND2xp33.A.Y.B=1.fall.thin.100")
    runner = _Capture()
    with pytest.raises(edits.EditError, match=f"cell {cell} has 0 devices named M9"):
        netbench.simulate_nets(runner, kit_access, edited, nets.NetList("INVx2", 1.0, 20.0, (net,), (net,)),
                               tmp_path, playback=False)
    assert [job.name for job in runner.jobs] == decks


# DRIFT BENCH

def _derive():
    sys.path.insert(0, str(CASES))
    try:
        import derive
    finally:
        sys.path.remove(str(CASES))
    return derive


def test_committed_sets_are_sealed_and_the_candidates_are_what_the_generator_derives():
    derive = _derive()
    path, reference = _committed()
    assert path.read_text() == results.text(reference)
    assert reference["digest"] == drift.set_digest(reference)
    for document in derive.derive(reference, drift.read_thresholds(ROOT / drift.THRESHOLDS)):
        assert (CASES / f"{document['set']}.json").read_text() == results.text(document)


def test_the_generator_seals_a_reference_stored_without_a_digest_and_refuses_a_changed_one(tmp_path):
    derive = _derive()
    path, reference = _committed()
    unsealed = {key: value for key, value in reference.items() if key != "digest"}
    (tmp_path / path.name).write_text(results.text(unsealed))
    assert derive.reference_set(tmp_path / path.name) == reference

    changed = json.loads(json.dumps(reference))
    changed["nets"][0]["far_delay_ps"] *= 1.05
    (tmp_path / path.name).write_text(results.text(changed))
    with pytest.raises(drift.DriftError, match="no longer matches its digest"):
        derive.reference_set(tmp_path / path.name)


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
    up.write_text(results.text(drift.seal(stray)))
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
    (build / "tables" / "ss").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "tables" / "ss" / "urban_pi_R_ss.lib")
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
