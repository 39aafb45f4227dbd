import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from urban_pi import nets, spef, sta

ROOT = Path(__file__).parent.parent
SAMPLE_LIBRARY = ROOT / "tests" / "cases" / "tables" / "urban_pi_R_tt.lib"

# Three drivers: a NAND2 in one side state, the non-unate XOR2 and FAx1 with its second output left open
NETS = ("NAND2xp33.A.Y.B=1.rise.thin.50", "XOR2xp5.A.Y.B=0.fall.thick.100", "FAx1.A.SN.B=1_CI=0.rise.thin.100")


def _bench_module(name):
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


ceff_speed = _bench_module("ceff_speed")


@pytest.fixture
def build(tmp_path):
    """A build folder with our sample Liberty at tt, and a net list of the three nets beside it."""
    folder = tmp_path / "build"
    (folder / "tables" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, folder / "tables" / "tt" / "urban_pi_R_tt.lib")
    listed = tuple(nets.parse(name) for name in NETS)
    net_list = nets.NetList("INVx2", 1.0, 20.0, listed, listed)
    (tmp_path / "nets.toml").write_text(nets.text(net_list, "for the speed bench's test"))
    return folder


def _run(build, capsys, *argv):
    status = ceff_speed.main(["--build", str(build), "--nets", str(build.parent / "nets.toml"), *argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# A RUN ON THE WHOLE NET LIST
# As a script, in a process of its own, so that BLAS takes its one thread before numpy loads

def test_whole_net_list_gives_both_rates_and_their_ratio(build):
    # Three nets take OpenSTA a few milliseconds, which its CPU clock may read as nothing, so the rates are
    # measured over the whole committed net list
    output = build.parent / "speed.json"
    count = len(nets.read(ROOT / "benches" / "nets.toml").nets)
    found = subprocess.run([sys.executable, str(ROOT / "benches" / "ceff_speed.py"), "--build", str(build), "--nets",
                            str(ROOT / "benches" / "nets.toml"), "--output", str(output)],
                           cwd=build.parent, capture_output=True, text=True, check=False)
    status, printed, error = found.returncode, found.stdout, found.stderr
    assert status == 0, error

    lines = printed.splitlines()
    ours = [line for line in lines if line.startswith(f"our calculator: {count} nets, 0 without a figure")]
    theirs = [line for line in lines if line.startswith("OpenSTA ") and f"report_dcalc under dmp_ceff_two_pole: {count} nets"
              in line]
    assert len(ours) == 1 and len(theirs) == 1
    assert re.search(r", \d+\.\d nets a second$", ours[0]) and re.search(r", \d+\.\d nets a second$", theirs[0])
    assert any(re.fullmatch(r"ratio of our nets a second to OpenSTA's: \d+\.\d{3}", line) for line in lines)
    assert any(line.startswith("load average: before ") and line.endswith("; OPENBLAS_NUM_THREADS 1")
               for line in lines)

    found = json.loads(output.read_text())
    assert found["nets"] == count and found["ours"]["without_figure"] == 0
    assert found["ours"]["nets_per_s"] == pytest.approx(count / found["ours"]["user_cpu_s"])
    assert found["opensta"]["nets_per_s"] == pytest.approx(count / found["opensta"]["user_cpu_s"])
    assert found["ratio"] == pytest.approx(found["ours"]["nets_per_s"] / found["opensta"]["nets_per_s"])
    assert found["opensta"]["arcs_reported"] >= count

    # Nothing is left in the build folder
    assert sorted(path.relative_to(build).as_posix() for path in build.rglob("*")) == [
        "tables", "tables/tt", "tables/tt/urban_pi_R_tt.lib"]


# BAD INPUT

def test_missing_liberty_exits_2_naming_it(build, capsys):
    library = build / "tables" / "tt" / "urban_pi_R_tt.lib"
    library.unlink()
    status, printed, error = _run(build, capsys)
    assert status == 2 and printed == ""
    assert f"{library} does not exist; characterise the R library at tt first" in error


def test_liberty_of_another_corner_is_not_taken(build, capsys):
    status, printed, error = _run(build, capsys, "--corner", "ff")
    assert status == 2 and printed == ""
    assert f"{build / 'tables' / 'ff' / 'urban_pi_R_ff.lib'} does not exist" in error


def test_garbled_liberty_exits_2_naming_it(build, capsys):
    library = build / "tables" / "tt" / "urban_pi_R_tt.lib"
    library.write_text(library.read_text()[:5000])
    status, printed, error = _run(build, capsys)
    assert status == 2 and printed == ""
    assert f"{library} does not read" in error


def test_liberty_without_a_driver_of_the_nets_exits_2(build, capsys):
    library = build / "tables" / "tt" / "urban_pi_R_tt.lib"
    text = library.read_text()
    start = text.index("cell (XOR2xp5_ASAP7_75t_R)")
    library.write_text(text[:start] + text[text.index("cell (", start + 1):])
    status, printed, error = _run(build, capsys)
    assert status == 2 and printed == ""
    assert "holds 0 cells named XOR2xp5_ASAP7_75t_R" in error


# OPENSTA OUTPUT

def _timed(*names):
    found = []
    for name in names:
        net = nets.parse(name)
        case = sta.NetCase(spef.identifier(name), f"{net.driver}_ASAP7_75t_R", net.input, net.output, net.state,
                           ("A", "B"), ("Y",), net.edge, "fall")
        found.append(ceff_speed.Timed(net, case, None, 0.7))
    return found


NAND = "NAND2xp33.A.Y.B=1.rise.thin.50"
SECTION = ["NET NAND2xp33__A__Y__B_1__rise__thin__50", "A ^ -> Y v", "Delay = 12.5", "A v -> Y ^", "Delay = 14.0"]
TAIL = ["CPU find_delays 0.002", "CPU report_dcalc 0.004", "DONE"]


def _session(lines):
    return ceff_speed.read_session("\n".join(lines) + "\n", _timed(NAND), 0.5)


def test_opensta_output_gives_its_arcs_and_cpu():
    found = _session(["VERSION 3.1.0", *SECTION, *TAIL])
    assert (found.version, found.arcs, found.find_delays_s, found.report_dcalc_s) == ("3.1.0", 2, 0.002, 0.004)


@pytest.mark.parametrize("lines, message", [
    (["VERSION 3.1.0", *SECTION, "Delay is late", *TAIL], "cannot read 'Delay is late'"),
    (["VERSION 3.1.0", *SECTION, "Error: no pin", *TAIL], "OpenSTA reports 'Error: no pin'"),
    (["VERSION 3.1.0", *SECTION, *TAIL[:2]], "ends before DONE"),
    (["VERSION 3.1.0", *SECTION, TAIL[0], TAIL[2]], "no CPU time of report_dcalc"),
    ([*SECTION, *TAIL], "names no version"),
    (["VERSION 3.1.0", SECTION[0], *SECTION[3:], *TAIL], "reports no ^ -> v delay"),
    (["VERSION 3.1.0", *TAIL], "reports no ^ -> v delay"),
    (["VERSION 3.1.0", *SECTION, SECTION[0], *TAIL], "unexpected section"),
    (["VERSION 3.1.0", *SECTION, *TAIL, "Delay = 1"], "follows DONE"),
])
def test_garbled_opensta_output_fails(lines, message):
    with pytest.raises(sta.StaError, match=re.escape(message)):
        _session(lines)


@pytest.mark.parametrize("cpu_s", [0.0, -0.001])
def test_a_loop_too_short_to_time_fails(cpu_s):
    with pytest.raises(ceff_speed.netbench.NetBenchError, match="too little to time"):
        ceff_speed.rate(3, cpu_s, "our calculator")
    assert ceff_speed.rate(3, 1e-6, "our calculator") == pytest.approx(3e6)
