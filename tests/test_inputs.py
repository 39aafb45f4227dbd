import argparse
import json
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from urban_pi import cell, cli, grid, kit, refine, sample

from .processes import processes_under
from .test_netbench import disk_full

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SMALL_GRIDS = CASES / "inputs_grids"
GOOD_LIBRARY = ROOT / "libs" / "urban_pi_R_tt.lib"
GOOD_TABLES = ROOT / "tests" / "cases" / "tables" / "urban_pi_R_tt.lib"
GOOD_SUMMARY = b'{\n "points": 2, "cells": []\n}\n'
INVERTER = "INVx2_ASAP7_75t_R"


# PROJECT WITH EARLIER OUTPUTS

@pytest.fixture
def project(tmp_path):
    """A project with the 2 x 2 INVx2 grid and a good Liberty and summary from an earlier run."""
    folder = tmp_path / "project"
    shutil.copytree(SMALL_GRIDS, folder / "benches" / "grids")
    (folder / "build" / "lib" / "tt").mkdir(parents=True)
    shutil.copy(GOOD_LIBRARY, folder / "build" / "lib" / "tt" / "urban_pi_R_tt.lib")
    (folder / "build" / "lib" / "characterization.json").write_bytes(GOOD_SUMMARY)
    return folder


def assert_kept(folder):
    lib = folder / "build" / "lib"
    assert (lib / "tt" / "urban_pi_R_tt.lib").read_bytes() == GOOD_LIBRARY.read_bytes()
    assert (lib / "characterization.json").read_bytes() == GOOD_SUMMARY
    assert sorted(path.name for path in lib.rglob("*")) == ["characterization.json", "tt", "urban_pi_R_tt.lib"]


def run(argv, capsys):
    status = cli.main(argv)
    captured = capsys.readouterr()
    assert "Traceback" not in captured.out + captured.err
    return status, captured.out, captured.err


def in_project(folder, *argv):
    return ["characterize", "--build", str(folder / "build"), "--grids", str(folder / "benches" / "grids"), *argv]


# SAMPLE FILE

SAMPLES = {
    "unknown cell": ('cells = ["nokit_INVx2"]', "key 'cells': cell nokit_INVx2_ASAP7_75t_R is not in the kit netlist"),
    "other suffix": ('cells = ["INVx2_ASAP7_75t_Q"]',
                     "key 'cells': cell INVx2_ASAP7_75t_Q is not a name of flavour R; give the base name INVx2 or "
                     "the full name INVx2_ASAP7_75t_R"),
    "other flavour": ('cells = ["INVx2_ASAP7_75t_L"]', "give the base name INVx2 or the full name INVx2_ASAP7_75t_R"),
    "cells a string": ('cells = "INVx2"',
                       "key 'cells': a list of cell names is expected, got the string \"INVx2\"; write [\"INVx2\"]"),
    "cells a number": ("cells = [2]", "key 'cells': entry 1 is 2, not a cell name"),
    "cells empty": ("cells = []", "key 'cells': the list of cell names is empty"),
    "cell twice": ('cells = ["INVx2", "INVx2_ASAP7_75t_R"]', "cell INVx2_ASAP7_75t_R is given twice"),
    "corners a string": ('corners = "tt"', "key 'corners': a list of corner names is expected, got the string"),
    "corners empty": ("corners = []", "key 'corners': the list of corner names is empty"),
    "unknown corner": ('corners = ["nokit"]', "key 'corners': unknown corner 'nokit'"),
    "unknown flavour": ('flavour = "Q"', "key 'flavour': unknown flavour 'Q'"),
    "unknown library key": ("temp = 25", "[[library]] 1: unknown key 'temp'"),
}


def _sample_text(change):
    lines = {"flavour": 'flavour = "R"', "corners": 'corners = ["tt"]', "cells": 'cells = ["INVx2"]'}
    lines[change.split("=")[0].strip()] = change
    return "[[library]]\n" + "\n".join(lines.values()) + "\n"


@pytest.mark.parametrize("case", SAMPLES)
def test_bad_sample_stops_before_any_deck(project, capsys, case):
    change, message = SAMPLES[case]
    path = project / "benches" / "sample.toml"
    path.write_text(_sample_text(change))

    status, _, error = run(["characterize", "--sample", str(path)], capsys)

    assert status == 2
    assert f"sample {path}" in error and message in error
    assert not (project / "build" / "cache").exists()
    assert_kept(project)


@pytest.mark.parametrize("text, message", [
    ('name = "ci"\n[[library]]\nflavour = "R"\ncorners = ["tt"]\ncells = ["INVx2"]\n', "unknown key 'name'"),
    ('[[library]]\nflavour = "R"\ncorners = ["tt"]\n', "[[library]] 1: key 'cells' is missing"),
    ("# no library\n", "at least one [[library]] table"),
    ('[[library]]\nflavour = "R"\ncorners = ["tt"\n', "is not valid TOML"),
])
def test_bad_sample_structure_is_refused(project, capsys, text, message):
    path = project / "benches" / "sample.toml"
    path.write_text(text)
    status, _, error = run(["characterize", "--sample", str(path)], capsys)
    assert status == 2
    assert str(path) in error and message in error
    assert_kept(project)


def test_sample_with_bytes_that_are_not_utf8(project, capsys):
    path = project / "benches" / "sample.toml"
    path.write_bytes(b'[[library]]\nflavour = "R"\ncorners = ["tt"]\ncells = ["INVx2\xff"]\n')
    status, _, error = run(["characterize", "--sample", str(path)], capsys)
    assert status == 2
    assert f"sample {path} is not UTF-8 text: byte 0xff at offset" in error
    assert_kept(project)


def test_sample_and_cells_together_are_refused(project, capsys):
    path = project / "benches" / "sample.toml"
    path.write_text(_sample_text('cells = ["INVx2"]'))
    status, _, error = run(["characterize", "--sample", str(path), "--cells", "INVx2"], capsys)
    assert status == 2
    assert "--cells and --sample are given together" in error
    assert_kept(project)


def test_full_name_of_the_flavour_is_taken_as_it_stands():
    libraries = sample.from_command_line("R", "tt", "INVx2_ASAP7_75t_R,NAND2xp33")
    assert libraries[0].cells == (INVERTER, "NAND2xp33_ASAP7_75t_R")
    assert sample.cell_name("INVx2_ASAP7_75t_SL", "SL", "--cells") == "INVx2_ASAP7_75t_SL"


# COMMAND LINE

@pytest.mark.parametrize("argv, message", [
    (["--cells", "nokit_INVx2"], "--cells: cell nokit_INVx2_ASAP7_75t_R is not in the kit netlist"),
    (["--cells", "INVx2_ASAP7_75t_Q"], "--cells: cell INVx2_ASAP7_75t_Q is not a name of flavour R; give the base "
                                       "name INVx2 or the full name INVx2_ASAP7_75t_R"),
    (["--cells", "INVx2,"], "--cells: entry 2 is '', not a cell name"),
    (["--corner", "tt,nokit"], "--corner: unknown corner 'nokit'"),
    (["--corner", "tt,tt"], "--corner: corner tt is given twice"),
    (["--flavour", "Q"], "--flavour: unknown flavour 'Q'"),
])
def test_bad_command_line_stops_before_any_deck(project, capsys, argv, message):
    status, _, error = run(in_project(project, *argv), capsys)
    assert status == 2
    assert message in error
    assert not (project / "build" / "cache").exists()
    assert_kept(project)


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_workers_of_zero_or_less_are_refused(project, capsys, value):
    with pytest.raises(SystemExit) as stop:
        cli.main(in_project(project, "--workers", value))
    error = capsys.readouterr().err
    assert stop.value.code == 2
    assert "argument --workers" in error and "Traceback" not in error
    assert_kept(project)


def test_options_stand_before_or_after_the_subcommand():
    before = cli.parser().parse_args(["--workers", "2", "--build", "b1", "characterize"])
    after = cli.parser().parse_args(["characterize", "--workers", "3", "--build", "b2", "--keep-raw", "--debug"])
    plain = cli.parser().parse_args(["characterize"])
    assert (before.workers, before.build, before.keep_raw) == (2, Path("b1"), False)
    assert (after.workers, after.build, after.keep_raw, after.debug) == (3, Path("b2"), True, True)
    assert (plain.workers, plain.build, plain.debug) == (None, None, False)


def _options(parser):
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for name, command in action.choices.items():
                for option, text in _options(command):
                    yield f"{name} {option}", text
        elif action.option_strings and action.dest != "help":
            yield action.option_strings[0], action.help or ""


def test_every_option_gives_its_default():
    options = dict(_options(cli.parser()))
    assert [option for option, text in options.items() if "default" not in text] == []
    assert "all cores" in options["characterize --workers"]
    assert "<build>/cache" in options["cache --check"]


# KIT

def _kit_copy(tmp_path, card):
    """The kit with its tt card replaced: links to every other file, the card written or left out."""
    real = Path(os.environ["PDK_ROOT"]) / "asap7"
    copy = tmp_path / "pdk" / "asap7"
    copy.mkdir(parents=True)
    for entry in real.iterdir():
        if entry.name != "models":
            (copy / entry.name).symlink_to(entry)
    (copy / "models").mkdir()
    for entry in (real / "models").iterdir():
        if entry.name != "ngspice":
            (copy / "models" / entry.name).symlink_to(entry)
    (copy / "models" / "ngspice").mkdir()
    for entry in (real / "models" / "ngspice").iterdir():
        if entry.name != "7nm_TT.pm":
            (copy / "models" / "ngspice" / entry.name).symlink_to(entry)
    if card is not None:
        (copy / "models" / "ngspice" / "7nm_TT.pm").write_bytes(card)
    return copy


def test_missing_model_card_stops_before_any_deck(project, tmp_path, monkeypatch, capsys):
    copy = _kit_copy(tmp_path, None)
    monkeypatch.setenv("PDK_ROOT", str(copy.parent))
    status, _, error = run(in_project(project, "--cells", "INVx2"), capsys)
    assert status == 2
    assert f"kit file {copy / 'models/ngspice/7nm_TT.pm'} does not exist" in error
    assert_kept(project)


def test_truncated_model_card_stops_before_any_deck(project, tmp_path, monkeypatch, capsys):
    card = (Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / "7nm_TT.pm").read_bytes()
    copy = _kit_copy(tmp_path, card[:len(card) // 2])
    monkeypatch.setenv("PDK_ROOT", str(copy.parent))
    status, _, error = run(in_project(project, "--cells", "INVx2"), capsys)
    assert status == 2
    assert f"model card {copy / 'models/ngspice/7nm_TT.pm'} of corner tt defines no model pmos_rvt" in error
    assert_kept(project)


# GRIDS

def _grid_text(index_1=(10.0, 40.0), index_2=(1.44, 5.76), arcs=("Y/A",), **extra):
    data = {"cell": INVERTER, "arcs": {arc: {"index_1": list(index_1), "index_2": list(index_2)} for arc in arcs}}
    return json.dumps(data | extra)


GOOD_GRID = _grid_text()
GRIDS = {
    "cut short": (GOOD_GRID[:len(GOOD_GRID) // 2], "does not parse"),
    "a JSON list": ("[]", "holds a JSON list, not an object with 'arcs'"),
    "unit in an index": (_grid_text(index_1=(10.0, "20ps")), 'index_1 (slew, ps) holds "20ps", which is not a number'),
    "boolean in an index": (_grid_text(index_2=(1.44, True)), "index_2 (load, fF) holds true, which is not a number"),
    "empty index": (_grid_text(index_1=()), "index_1 (slew, ps) needs at least two values"),
    "one value": (_grid_text(index_2=(1.44,)), "index_2 (load, fF) needs at least two values"),
    "not increasing": (_grid_text(index_1=(5.0, 20.0, 10.0, 40.0)), "index_1 (slew, ps) does not increase strictly"),
    "repeated value": (_grid_text(index_2=(1.44, 1.44, 5.76)), "index_2 (load, fF) does not increase strictly"),
    "negative load": (_grid_text(index_2=(-1.0, 5.76)), "index_2 (load, fF) starts at load -1 fF"),
    "zero slew": (_grid_text(index_1=(0.0, 40.0)), "index_1 (slew, ps) starts at slew 0 ps"),
    "negative slew": (_grid_text(index_1=(-5.0, 40.0)), "index_1 (slew, ps) starts at slew -5 ps"),
    "13 values": (_grid_text(index_1=[5.0 * (value + 1) for value in range(13)]),
                  "index_1 (slew, ps) has 13 values; refinement stops a table at 12"),
    "arc the cell lacks": (_grid_text(arcs=("Y/A", "Y/B")), "has an index for arc Y/B, which INVx2_ASAP7_75t_R "
                                                            "does not have"),
    "arc missing": (_grid_text(arcs=("Y/B",)), "has no index for arc Y/A of INVx2_ASAP7_75t_R"),
    "unknown key": (_grid_text(comment="hand-made"), "has unknown key 'comment'"),
    "another cell": (json.dumps(json.loads(GOOD_GRID) | {"cell": "BUFx4_ASAP7_75t_R"}),
                     "is for cell BUFx4_ASAP7_75t_R, not INVx2_ASAP7_75t_R"),
}
STILL_MISSES = _grid_text(misses={"Y/A": {"kind": "cell_rise", "error_pct": 3.1}})


@pytest.mark.parametrize("case", [*GRIDS, "still misses"])
def test_bad_grid_stops_characterize_before_any_deck(project, capsys, case):
    text, message = GRIDS.get(case, (STILL_MISSES, "is still marked with misses (Y/A)"))
    path = grid.grid_path("R", INVERTER, project / "benches" / "grids")
    path.write_text(text)

    status, _, error = run(in_project(project, "--cells", "INVx2"), capsys)

    assert status == 2
    assert f"grid file {path}" in error and message in error
    assert not (project / "build" / "cache").exists()
    assert_kept(project)


@pytest.mark.parametrize("case", ["not increasing", "repeated value", "unit in an index", "13 values", "arc missing"])
def test_bad_grid_stops_refine_before_any_deck(project, capsys, case):
    text, message = GRIDS[case]
    path = grid.grid_path("R", INVERTER, project / "benches" / "grids")
    path.write_text(text)

    argv = ["refine", "--build", str(project / "build"), "--grids", str(project / "benches" / "grids"),
            "--cells", "INVx2", "--corner", "tt"]
    status, _, error = run(argv, capsys)

    assert status == 2
    assert f"grid file {path}" in error and message in error
    assert not (project / "build" / "cache").exists()
    assert path.read_text() == text


def test_arc_missing_from_the_grid_of_a_two_input_cell(project, capsys):
    path = grid.grid_path("R", "NAND2xp33_ASAP7_75t_R", project / "benches" / "grids")
    path.write_text(json.dumps({"arcs": {"Y/A": {"index_1": [10.0, 40.0], "index_2": [1.44, 5.76]}}}))
    status, _, error = run(in_project(project, "--cells", "NAND2xp33"), capsys)
    assert status == 2
    assert f"grid file {path} has no index for arc Y/B of NAND2xp33_ASAP7_75t_R" in error
    assert_kept(project)


def test_cell_without_a_grid_file_is_an_error(project, capsys):
    grid.grid_path("R", INVERTER, project / "benches" / "grids").unlink()
    status, _, error = run(in_project(project, "--cells", "INVx2"), capsys)
    assert status == 2
    assert f"{INVERTER} has no grid file {grid.grid_path('R', INVERTER, project / 'benches' / 'grids')}" in error
    assert "--kit-index" in error
    assert_kept(project)


class _LinearRunner:
    """Delays and slews linear in slew and load, so that interpolation misses no probe."""

    def run(self, jobs, stage=None):
        records = []
        for job in jobs:
            if job.measure.endswith("operating_point:measure_raw"):
                values = {"voltages": {}}
            else:
                points = [line.split() for line in job.deck.splitlines() if line.startswith(("alter cload", "tran "))]
                loads = [1e15 * float(fields[2]) for fields in points if fields[0] == "alter"]
                values = {"delay_ps": [10.0 + 2.0 * load for load in loads], "slew_ps": [5.0 + load for load in loads],
                          "settled": [True] * len(loads), "stalled": [False] * len(loads)}
            records.append({"name": job.name, "ok": True, "cpu_s": 0.0, "values": values})
        return records


def test_refine_starts_from_the_kit_index_of_a_cell_without_a_grid_file(tmp_path):
    kit_access = kit.Kit()
    setup = cell.cell_setup(kit_access, "R", "tt", INVERTER)
    start, source = grid.load_grid(setup, cell.cell_arcs(setup), tmp_path / "grids", kit_fallback=True,
                                   misses_allowed=True)
    assert source == grid.KIT_INDEX
    assert start == grid.kit_index(setup)

    refined, remaining = refine.refine_cell(_LinearRunner(), kit_access, "R", INVERTER, ["tt"], tmp_path,
                                                  tmp_path / "grids", start, progress=lambda text: None)

    assert remaining == {}
    saved = grid.read_grid(grid.grid_path("R", INVERTER, tmp_path / "grids"), INVERTER)
    assert saved == refined == start


def test_grid_file_round_trip_keeps_the_misses_mark(tmp_path):
    setup = cell.CellSetup(INVERTER, "R", [], ["A"], {"Y": "!A"}, {}, 0.0)
    misses = {"Y/A": {"kind": "cell_rise", "error_pct": 3.1}}
    path = grid.save_grid(setup, {("Y", "A"): ([10.0, 40.0], [1.44, 5.76])}, tmp_path, misses)
    assert json.loads(path.read_text())["misses"] == misses
    assert grid.read_grid(path, INVERTER, misses_allowed=True) == {("Y", "A"): ([10.0, 40.0], [1.44, 5.76])}
    with pytest.raises(grid.GridError, match="still marked with misses"):
        grid.read_grid(path, INVERTER)
    assert [entry.name for entry in path.parent.iterdir()] == [path.name]


# PROJECT FOLDERS

def test_sample_without_a_project_above_it_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    path = tmp_path / "loose" / "sample.toml"
    path.parent.mkdir()
    path.write_text(_sample_text('cells = ["INVx2"]'))
    status, _, error = run(["characterize", "--sample", str(path)], capsys)
    assert status == 2
    assert f"no project folder (one that holds benches/grids) at or above the sample {path}" in error
    assert "give --grids and --build" in error
    assert not (tmp_path / "loose" / "build").exists()


def test_run_outside_a_project_without_a_sample_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status, _, error = run(["characterize", "--cells", "INVx2"], capsys)
    assert status == 2
    assert "no project folder (one that holds benches/grids) at or above the current folder" in error
    assert not (tmp_path / "build").exists()


def test_project_is_the_nearest_folder_with_grids(tmp_path):
    (tmp_path / "outer" / "benches" / "grids").mkdir(parents=True)
    inner = tmp_path / "outer" / "inner"
    (inner / "benches" / "grids").mkdir(parents=True)
    (inner / "benches" / "deep").mkdir()
    assert grid.find_project(inner / "benches" / "deep") == inner.resolve()
    assert grid.find_project(tmp_path / "outer" / "benches") == (tmp_path / "outer").resolve()
    assert grid.find_project(tmp_path) is None


# UNEXPECTED ERRORS

def _bug(*arguments, **keywords):
    raise ZeroDivisionError("division by zero")


def test_unexpected_error_exits_3_with_a_hint(project, monkeypatch, capsys):
    monkeypatch.setattr(sample, "check_kit", _bug)
    status, _, error = run(in_project(project, "--cells", "INVx2"), capsys)
    assert status == 3
    assert error == ("urban-pi: unexpected ZeroDivisionError: division by zero; rerun with --debug for the "
                     "traceback\n")
    assert_kept(project)


def test_debug_prints_the_traceback(project, monkeypatch, capsys):
    monkeypatch.setattr(sample, "check_kit", _bug)
    status = cli.main(in_project(project, "--cells", "INVx2", "--debug"))
    error = capsys.readouterr().err
    assert status == 3
    assert error.startswith("Traceback") and "in _bug" in error
    assert error.endswith("urban-pi: unexpected ZeroDivisionError: division by zero\n")


# CHECK-NAMES

def test_check_names_takes_base_and_full_names(capsys):
    status, output, _ = run(["check-names", "--cells", "INVx2,BUFx4_ASAP7_75t_L"], capsys)
    assert status == 0
    assert [line.split()[:2] for line in output.splitlines()] == [
        ["R", "INVx2_ASAP7_75t_R"], ["L", "INVx2_ASAP7_75t_L"], ["L", "BUFx4_ASAP7_75t_L"],
        ["SL", "INVx2_ASAP7_75t_SL"]]


def test_check_names_lists_a_miss_and_refuses_another_suffix(capsys):
    status, output, _ = run(["check-names", "--flavours", "R", "--cells", "nokit_INVx2"], capsys)
    assert status == 1
    assert "nokit_INVx2_ASAP7_75t_R" in output and "MISSING" in output
    status, _, error = run(["check-names", "--flavours", "R", "--cells", "INVx2_ASAP7_75t_Q"], capsys)
    assert status == 2
    assert "--cells: cell INVx2_ASAP7_75t_Q is not a name of flavour R" in error


@pytest.mark.parametrize("argv", [["--flavour", "nokit"], ["--flavours", "R,nokit"]])
def test_check_names_of_a_flavour_the_kit_lacks_exits_2_naming_the_flavours(capsys, argv):
    status, output, error = run(["check-names", *argv], capsys)
    assert status == 2 and output == ""
    assert "unknown flavour 'nokit'; the flavours are R, L, SL" in error


@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_check_names_of_one_flavour_looks_in_that_flavour_only(capsys, flavour):
    status, output, _ = run(["check-names", "--flavour", flavour, "--cells", "INVx2"], capsys)
    assert status == 0
    assert [line.split()[:3] for line in output.splitlines()] == [[flavour, f"INVx2_ASAP7_75t_{flavour}", "found"]]


def test_characterize_of_a_flavour_the_kit_lacks_exits_2_naming_the_flavours(project, capsys):
    status, _, error = run(in_project(project, "--flavour", "nokit"), capsys)
    assert status == 2
    assert "--flavour: unknown flavour 'nokit'; the flavours are R, L, SL" in error
    assert not (project / "build" / "cache").exists()
    assert_kept(project)


# RUNS THAT SIMULATE
# These run INVx2 alone at tt on the 2 x 2 grid: two operating points, two arc decks and one pin-capacitance deck.

def _command(folder, *argv):
    return [sys.executable, "-m", "urban_pi.cli", *in_project(folder, "--cells", "INVx2", "--corner", "tt", *argv)]


def _environment(path_first=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if path_first:
        environment["PATH"] = f"{path_first}{os.pathsep}{environment['PATH']}"
    return environment


def _stand_in(folder, body):
    """An ngspice first on PATH that hands --version to the real one and does something else otherwise."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nif [ "$1" = "--version" ]; then exec {shutil.which("ngspice")} "$@"; fi\n{body}\n')
    script.chmod(0o755)
    return folder


def _records(folder):
    return sorted((folder / "build" / "cache").rglob("*.json"))


@pytest.mark.ngspice
def test_good_run_takes_a_full_name_and_options_after_the_subcommand(project, capsys):
    argv = in_project(project, "--workers", "2", "--cells", INVERTER, "--corner", "tt")
    status, output, _ = run(argv, capsys)

    assert status == 0
    lib = project / "build" / "lib"
    assert f"wrote {lib / 'tt' / 'urban_pi_R_tt.lib'} with 1 cells" in output
    assert (lib / "tt" / "urban_pi_R_tt.lib").read_bytes() != GOOD_LIBRARY.read_bytes()
    summary = json.loads((lib / "characterization.json").read_text())
    assert summary["points"] == 8 and summary["kit_index"] == []
    assert summary["cells"][0]["grid"] == {"Y/A": "2x2"}
    assert sorted(path.name for path in lib.rglob("*")) == ["characterization.json", "tt", "urban_pi_R_tt.lib"]


def _good_run(folder):
    result = subprocess.run(_command(folder), cwd=folder, env=_environment(), capture_output=True, text=True,
                            check=False)
    assert result.returncode == 0, result.stderr
    return (folder / "build" / "lib" / "tt" / "urban_pi_R_tt.lib").read_bytes(), \
        (folder / "build" / "lib" / "characterization.json").read_bytes()


def _first_value(data, key):
    """The path to the first number of a list under key, anywhere in a record."""
    if isinstance(data, dict):
        for name, value in data.items():
            if name == key and isinstance(value, list) and value:
                return [name, 0]
            found = _first_value(value, key)
            if found is not None:
                return [name, *found]
    return None


def _edit_value(path):
    record = json.loads(path.read_text())
    where = _first_value(record, "delay_ps")
    holder = record
    for step in where[:-1]:
        holder = holder[step]
    holder[where[-1]] += 1.0
    path.write_text(json.dumps(record, indent=1, sort_keys=True))


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The build folder of one good run, copied into each test that damages its cache."""
    folder = tmp_path_factory.mktemp("simulated") / "project"
    shutil.copytree(SMALL_GRIDS, folder / "benches" / "grids")
    _good_run(folder)
    return folder / "build"


@pytest.mark.ngspice
@pytest.mark.parametrize("damage", ["truncated", "empty", "edited value"])
def test_bad_cache_record_is_an_input_error_and_drops(project, simulated, damage, capsys):
    shutil.rmtree(project / "build")
    shutil.copytree(simulated, project / "build", ignore=shutil.ignore_patterns("run", "inputs"))
    library = (project / "build" / "lib" / "tt" / "urban_pi_R_tt.lib").read_bytes()
    summary = (project / "build" / "lib" / "characterization.json").read_bytes()
    arcs = [path for path in _records(project) if "delay_ps" in path.read_text()]
    target = arcs[0]
    if damage == "truncated":
        target.write_bytes(target.read_bytes()[:len(target.read_bytes()) // 2])
    elif damage == "empty":
        target.write_bytes(b"")
    else:
        _edit_value(target)

    again = subprocess.run(_command(project), cwd=project, env=_environment(), capture_output=True, text=True,
                           check=False)
    assert again.returncode == 2
    assert str(target.resolve()) in again.stderr or str(target) in again.stderr
    assert "urban-pi cache --build" in again.stderr and "Traceback" not in again.stderr
    assert (project / "build" / "lib" / "tt" / "urban_pi_R_tt.lib").read_bytes() == library
    assert (project / "build" / "lib" / "characterization.json").read_bytes() == summary

    cache = ["cache", "--build", str(project / "build")]
    status, output, _ = run([*cache, "--check"], capsys)
    assert status == 1
    assert target.name in output
    command = shlex.split(again.stderr.partition("drop it with: ")[2].splitlines()[0])
    assert command[:2] == ["urban-pi", "cache"] and "--drop" in command
    status, _, error = run(command[1:], capsys)
    assert status == 0, error
    assert not target.exists()
    assert run([*cache, "--check"], capsys)[0] == 0
    assert run(in_project(project, "--cells", "INVx2", "--corner", "tt"), capsys)[0] == 0


def test_cache_drop_of_a_name_that_is_no_record_is_refused(project, capsys):
    (project / "build" / "cache").mkdir()
    status, _, error = run(["cache", "--build", str(project / "build"), "--drop", "0" * 64], capsys)
    assert status == 2
    assert "0" * 64 in error


@pytest.mark.ngspice
def test_ngspice_killed_mid_run_keeps_the_outputs_and_caches_nothing(project, tmp_path):
    killer = _stand_in(tmp_path / "killer", "kill -9 $$")
    result = subprocess.run(_command(project), cwd=project, env=_environment(killer), capture_output=True, text=True,
                            check=False)

    assert result.returncode == 1
    assert f"{INVERTER}/tt" in result.stderr and "Traceback" not in result.stderr
    assert "earlier outputs" in result.stderr
    assert_kept(project)
    assert _records(project) == []

    # The killed decks left no record, so the real ngspice runs them now.
    assert subprocess.run(_command(project), cwd=project, env=_environment(), capture_output=True,
                          check=False).returncode == 0


@pytest.mark.ngspice
def test_failed_decks_exit_1_and_keep_the_outputs(project, tmp_path):
    failing = _stand_in(tmp_path / "failing", 'echo "Error: no such device in this stand-in"')
    result = subprocess.run(_command(project), cwd=project, env=_environment(failing), capture_output=True,
                            text=True, check=False)

    assert result.returncode == 1
    assert f"failed: {INVERTER}/tt" in result.stderr and "no such device in this stand-in" in result.stderr
    assert "1 of 1 cells and corners failed" in result.stderr and "Traceback" not in result.stderr
    assert_kept(project)


@pytest.mark.ngspice
@pytest.mark.parametrize("number, status, word", [(signal.SIGINT, 130, "interrupted"),
                                                  (signal.SIGTERM, 143, "terminated")])
def test_signal_stops_every_worker_and_ngspice(project, tmp_path, number, status, word):
    sleeper = _stand_in(tmp_path / "sleeper", "exec sleep 60")
    build = (project / "build").resolve()
    process = subprocess.Popen(_command(project), cwd=tmp_path, env=_environment(sleeper), stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        deadline = time.monotonic() + 30.0
        while not processes_under(build):
            assert process.poll() is None and time.monotonic() < deadline, "no ngspice started"
            time.sleep(0.1)
        process.send_signal(number)
        _, error = process.communicate(timeout=30.0)

        assert process.returncode == status
        assert len(error.splitlines()) == 1 and word in error and "Traceback" not in error
        time.sleep(1.0)
        assert processes_under(build) == []
        assert_kept(project)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
        for pid in processes_under(build):
            os.kill(pid, signal.SIGKILL)


@pytest.mark.ngspice
def test_run_from_outside_the_checkout_uses_the_sample_project(project, tmp_path, monkeypatch, capsys):
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    path = project / "benches" / "sample.toml"
    path.write_text(_sample_text('cells = ["INVx2"]'))

    status, output, _ = run(["characterize", "--sample", str(path)], capsys)

    assert status == 0
    assert f"wrote {project.resolve() / 'build' / 'lib' / 'tt' / 'urban_pi_R_tt.lib'} with 1 cells" in output
    summary = json.loads((project / "build" / "lib" / "characterization.json").read_text())
    assert summary["grids"] == str(project.resolve() / "benches" / "grids")
    assert summary["cells"][0]["grid"] == {"Y/A": "2x2"}
    assert not (elsewhere / "build").exists()


@pytest.mark.ngspice
def test_kit_index_is_taken_only_on_request(project, capsys):
    grid.grid_path("R", INVERTER, project / "benches" / "grids").unlink()
    status, output, _ = run(in_project(project, "--cells", "INVx2", "--kit-index"), capsys)
    assert status == 0
    assert f"{INVERTER}/tt: no grid file under" in output and "the kit's index is taken (--kit-index)" in output
    summary = json.loads((project / "build" / "lib" / "characterization.json").read_text())
    assert summary["kit_index"] == [f"{INVERTER}/tt"]
    assert summary["cells"][0]["grid"] == {"Y/A": "7x7"}


# KILLS OF A RUN OF SEVERAL CELLS
# Two workers for the six operating-point decks of INVx2 and NAND2xp33 leave decks queued in the pool when the
# signal comes. The stop races the pool's management thread, so each signal is sent to several runs.

KILLS = 3


@pytest.mark.ngspice
@pytest.mark.parametrize("number, status, word", [(signal.SIGINT, 130, "interrupted"),
                                                  (signal.SIGTERM, 143, "terminated")])
def test_kill_of_several_cells_prints_one_line(project, tmp_path, number, status, word):
    sleeper = _stand_in(tmp_path / "sleeper", "exec sleep 60")
    build = (project / "build").resolve()
    command = _command(project, "--cells", "INVx2,NAND2xp33", "--workers", "2")
    for _ in range(KILLS):
        process = subprocess.Popen(command, cwd=tmp_path, env=_environment(sleeper), stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True, start_new_session=True)
        try:
            deadline = time.monotonic() + 30.0
            while not processes_under(build):
                assert process.poll() is None and time.monotonic() < deadline, "no ngspice started"
                time.sleep(0.1)

            # Ctrl-C at the terminal reaches the whole process group, a SIGTERM only the main process.
            if number == signal.SIGINT:
                os.killpg(process.pid, number)
            else:
                process.send_signal(number)
            _, error = process.communicate(timeout=30.0)

            assert process.returncode == status
            assert error == f"urban-pi: {word}; the workers and their ngspice runs are stopped\n"
            assert_kept(project)
        finally:
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
            for pid in processes_under(build):
                os.kill(pid, signal.SIGKILL)


# NET LIST COMMAND

def _without_cell(text, name):
    start = text.index(f"\n  cell ({name}) {{\n")
    end = text.index("\n  }\n", start) + len("\n  }")
    return text[:start] + text[end:]


def _libraries_project(folder, corner=None, base=None):
    """A project with the sample tables at every corner, less the cell base at corner."""
    (folder / "benches" / "grids").mkdir(parents=True)
    text = GOOD_TABLES.read_text()
    for name in kit.CORNERS:
        path = folder / "build" / "tables" / name / f"urban_pi_R_{name}.lib"
        path.parent.mkdir(parents=True)
        path.write_text(_without_cell(text, kit.cell_name(base, "R")) if name == corner else text)
    return folder


@pytest.mark.parametrize("corner, base", [("tt", "NAND2xp33"), ("ss", "INVx2")])
def test_net_list_names_the_library_and_the_cells_to_characterise(tmp_path, monkeypatch, capsys, corner, base):
    folder = _libraries_project(tmp_path / "project", corner, base)
    monkeypatch.chdir(folder)
    output = folder / "benches" / "nets.toml"

    status, _, error = run(["net-list", "--output", str(output)], capsys)

    assert status == 2
    lacking = Path("build") / "tables" / corner / f"urban_pi_R_{corner}.lib"
    assert f"{lacking} has no cell {kit.cell_name(base, 'R')}" in error
    assert f"--cells {','.join((*kit.DRIVERS, kit.RECEIVER))}" in error
    assert not output.exists()


def test_failed_write_keeps_the_old_net_list(tmp_path, monkeypatch, capsys):
    folder = _libraries_project(tmp_path / "project")
    output = folder / "benches" / "nets.toml"
    output.write_text("# an earlier net list\n")
    disk_full(monkeypatch)

    status, _, error = run(["--build", str(folder / "build"), "net-list", "--output", str(output)], capsys)

    assert status == 3
    assert "No space left on device" in error
    assert output.read_text() == "# an earlier net list\n"
    assert sorted(path.name for path in output.parent.iterdir()) == ["grids", "nets.toml"]
