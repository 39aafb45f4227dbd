import subprocess
import sys

import pytest

from .test_inputs import ROOT, _environment, _records, _stand_in, project  # noqa: F401 (project is a fixture)

NET_LIST = ROOT / "benches" / "nets.toml"


def _argv(command, folder, *extra):
    """A run of INVx2 at tt on the small grid, or the nets bench on the kit's tt corner."""
    where = ["--build", str(folder / "build")]
    if command == "characterize":
        return [command, *where, "--grids", str(folder / "benches" / "grids"), "--cells", "INVx2", "--corner", "tt",
                *extra]
    if command == "refine":
        return [command, *where, "--grids", str(folder / "benches" / "grids"), "--cells", "INVx2", "--corner", "tt",
                *extra]
    return [command, *where, "--corner", "tt", "--nets", str(NET_LIST), *extra]


def _run(argv, folder, path_first=None):
    return subprocess.run([sys.executable, "-m", "urban_pi.cli", *argv], cwd=folder,
                          env=_environment(path_first), capture_output=True, text=True, check=False)


COMMANDS = ["characterize", "refine", "nets-bench"]


# A RUN THAT FINISHED WITH FAILED DECKS

@pytest.mark.ngspice
@pytest.mark.parametrize("command", COMMANDS)
def test_failed_deck_exits_1(project, tmp_path, command):
    failing = _stand_in(tmp_path / "failing", 'echo "Error: no such device in this stand-in"')
    result = _run(_argv(command, project), project, failing)

    assert result.returncode == 1, result.stderr
    assert "no such device in this stand-in" in result.stderr and "Traceback" not in result.stderr


@pytest.mark.ngspice
@pytest.mark.parametrize("command", COMMANDS)
def test_killed_ngspice_exits_1(project, tmp_path, command):
    killer = _stand_in(tmp_path / "killer", "kill -9 $$")
    result = _run(_argv(command, project), project, killer)

    assert result.returncode == 1, result.stderr
    assert "ended by signal SIGKILL" in result.stderr and "Traceback" not in result.stderr
    assert _records(project) == []


# INPUT ERRORS

BAD_INPUTS = {
    "characterize": (["--cells", "nokit_INVx2"], "cell nokit_INVx2_ASAP7_75t_R is not in the kit netlist"),
    "refine": (["--flavour", "Q"], "unknown flavour 'Q'"),
    "nets-bench": (["--flavour", "nokit"], "unknown flavour 'nokit'"),
}


@pytest.mark.parametrize("command", COMMANDS)
def test_bad_input_exits_2(project, command):
    extra, message = BAD_INPUTS[command]
    result = _run(_argv(command, project, *extra), project)

    assert result.returncode == 2, result.stderr
    assert message in result.stderr and "Traceback" not in result.stderr
    assert _records(project) == []


@pytest.mark.parametrize("command", [*COMMANDS, "net-list", "cache", "report"])
def test_build_folder_under_a_file_exits_2(project, command):
    blocker = project / "blocker"
    blocker.write_text("a file where the build folder would go\n")
    build = blocker / "build"
    argv = {"net-list": [command, "--build", str(build), "--output", str(project / "nets.toml")],
            "cache": [command, "--build", str(build), "--check"],
            "report": [command, "--build", str(build), "--output", str(project / "report.md")]}.get(command)
    if argv is None:
        argv = [part if part != str(project / "build") else str(build) for part in _argv(command, project)]
    result = _run(argv, project)

    assert result.returncode == 2, result.stderr
    assert f"build folder {build} cannot be made, since {blocker} is a file" in result.stderr
    assert "Traceback" not in result.stderr
