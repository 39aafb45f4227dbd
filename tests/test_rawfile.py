import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from urban_pi.rawfile import Plot, RawFileError, read_raw

CASES = Path(__file__).parent / "cases"


def run_deck(deck_name: str, folder: Path) -> Path:
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / deck_name, folder / deck_name)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(
        [ngspice, "-b", deck_name], cwd=folder, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    raw_path = folder / (Path(deck_name).stem + ".raw")
    assert raw_path.is_file(), f"ngspice wrote no {raw_path.name}:\n{result.stdout}{result.stderr}"
    return raw_path


def assert_equal_to_spicelib(plots: list[Plot], raw_path: Path):
    reference = RawRead(str(raw_path), dialect="ngspice")
    assert [plot.name for plot in plots] == reference.get_plot_names()
    for plot, reference_plot in zip(plots, reference.plots):
        assert plot.variables == reference_plot.get_trace_names()
        assert plot.points == reference_plot.get_len()
        for name in plot.variables:
            ours = plot[name]
            theirs = reference_plot.get_wave(name)
            if plot.flags == "complex":
                assert ours.dtype == np.complex128
                assert np.array_equal(ours.real, theirs.real), name
                assert np.array_equal(ours.imag, theirs.imag), name
            else:
                assert ours.dtype == np.float64
                assert np.array_equal(ours, theirs), name


def assert_rc_transient(plot: Plot):
    time = plot["time"]
    assert plot.name == "Transient Analysis"
    assert plot.flags == "real"
    assert plot.variables == ["time", "v(in)", "v(out)"]
    assert time[0] == 0.0 and time[-1] == pytest.approx(100e-12, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    assert np.allclose(plot["v(in)"], np.interp(time, [0, 10e-12, 20e-12], [0, 0, 1]), rtol=0, atol=1e-12)

    # ramp response at 100 ps for tau = ramp time = 10 ps; 1e-5 allows for the 1 ps time step's truncation error
    assert plot["v(out)"][-1] == pytest.approx(1 + np.exp(-9) - np.exp(-8), abs=1e-5)


def assert_rc_ac(plot: Plot):
    frequency = plot["frequency"]
    assert plot.name == "AC Analysis"
    assert plot.flags == "complex"
    assert plot.variables == ["frequency", "v(in)", "v(out)", "i(vin)"]
    assert plot.points == 61
    assert np.all(frequency.imag == 0)
    assert frequency[0].real == 1e6 and frequency[-1].real == pytest.approx(1e12, rel=1e-12)

    # the source's branch current flows into its positive node
    expected_out = 1 / (1 + 2j * np.pi * frequency.real * 1e3 * 10e-15)
    assert np.allclose(plot["v(out)"], expected_out, rtol=1e-12, atol=0)
    assert np.allclose(plot["i(vin)"], -(plot["v(in)"] - plot["v(out)"]) / 1e3, rtol=1e-9, atol=0)


# GOOD FILES


@pytest.mark.ngspice
def test_transient_matches_spicelib(tmp_path):
    raw_path = run_deck("rc_tran.sp", tmp_path)
    plots = read_raw(raw_path)
    assert len(plots) == 1
    assert plots[0].title == "rc low-pass driven by a pwl ramp, transient"
    assert_rc_transient(plots[0])
    assert_equal_to_spicelib(plots, raw_path)


@pytest.mark.ngspice
def test_ac_matches_spicelib(tmp_path):
    raw_path = run_deck("rc_ac.sp", tmp_path)
    plots = read_raw(str(raw_path))
    assert len(plots) == 1
    assert_rc_ac(plots[0])
    assert_equal_to_spicelib(plots, raw_path)


@pytest.mark.ngspice
def test_appended_plots_match_spicelib(tmp_path):
    raw_path = run_deck("rc_append.sp", tmp_path)
    plots = read_raw(raw_path)
    assert [plot.flags for plot in plots] == ["real", "complex"]
    assert_rc_transient(plots[0])
    assert_rc_ac(plots[1])
    assert_equal_to_spicelib(plots, raw_path)


def test_lookup_ignores_case_and_names_missing_variable():
    plot = Plot("rc", "Transient Analysis", "real", ["time", "v(out)"], {
        "time": np.array([0.0, 1e-12]),
        "v(out)": np.array([0.0, 0.5]),
    })
    assert plot["V(OUT)"] is plot.data["v(out)"]
    assert plot.points == 2
    with pytest.raises(KeyError, match=re.escape("'v(in)'") + ".*Transient Analysis"):
        plot["v(in)"]


# GARBLED FILES


@pytest.fixture(scope="module")
def transient_raw(tmp_path_factory) -> bytes:
    return run_deck("rc_tran.sp", tmp_path_factory.mktemp("transient")).read_bytes()


@pytest.fixture(scope="module")
def appended_raw(tmp_path_factory) -> bytes:
    return run_deck("rc_append.sp", tmp_path_factory.mktemp("appended")).read_bytes()


def header_count(content: bytes, key: bytes) -> int:
    return int(re.search(key + rb": (\d+)\n", content).group(1))


def edit_first(content: bytes, old: bytes, new: bytes) -> bytes:
    assert old in content
    return content.replace(old, new, 1)


def assert_rejected(tmp_path: Path, content: bytes, message: str):
    raw_path = tmp_path / "garbled.raw"
    raw_path.write_bytes(content)
    with pytest.raises(RawFileError, match=message) as caught:
        read_raw(raw_path)
    assert str(raw_path) in str(caught.value)


@pytest.mark.ngspice
@pytest.mark.parametrize("cut", [1, 8, 24, "all data"])
def test_truncated_file_fails(tmp_path, transient_raw, cut):
    points = header_count(transient_raw, b"No. Points")
    if cut == "all data":
        end = transient_raw.index(b"Binary:\n") + len(b"Binary:\n")
    else:
        end = len(transient_raw) - cut
    assert_rejected(tmp_path, transient_raw[:end], f"promises {points} points")


@pytest.mark.ngspice
@pytest.mark.parametrize("change, message", [
    (1, "promises {points} points"),
    (-1, "24 bytes after plot 'Transient Analysis' do not begin a new plot"),
    (-2, "48 bytes after plot 'Transient Analysis' do not begin a new plot"),
])
def test_wrong_point_count_fails(tmp_path, transient_raw, change, message):
    points = header_count(transient_raw, b"No. Points") + change
    content = edit_first(transient_raw, b"No. Points: %d\n" % (points - change), b"No. Points: %d\n" % points)
    assert_rejected(tmp_path, content, message.format(points=points))


@pytest.mark.ngspice
@pytest.mark.parametrize("change", [1, -1])
def test_wrong_point_count_in_first_of_two_plots_fails(tmp_path, appended_raw, change):
    points = header_count(appended_raw, b"No. Points")
    content = edit_first(appended_raw, b"No. Points: %d\n" % points, b"No. Points: %d\n" % (points + change))
    assert_rejected(tmp_path, content, "after plot 'Transient Analysis' do not begin a new plot")


@pytest.mark.ngspice
def test_leftover_bytes_after_last_plot_fail(tmp_path, transient_raw):
    assert_rejected(tmp_path, transient_raw + b"\n", "do not begin a new plot")


@pytest.mark.ngspice
@pytest.mark.parametrize("line", [b"Colour: blue\n", b"No. Vectors: 3\n", b"flags: real\n"])
def test_unknown_header_line_fails(tmp_path, transient_raw, line):
    content = edit_first(transient_raw, b"Flags: real\n", b"Flags: real\n" + line)
    assert_rejected(tmp_path, content, "unknown header line")


@pytest.mark.ngspice
@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: ", b"No. Points: -", "are not whole numbers"),
    (b"No. Variables: ", b"No. Variables: three ", "are not whole numbers"),
    (b"Plotname: Transient Analysis\n", b"", "lacks Plotname"),
    (b"Flags: real\n", b"Flags: real\nTitle: second\n", "second 'Title:' line"),
    (b"\t1\tv(in)\t", b"\t1\tV(OUT)\t", "lists a variable name twice"),
])
def test_garbled_header_fails(tmp_path, transient_raw, old, new, message):
    assert_rejected(tmp_path, edit_first(transient_raw, old, new), message)


@pytest.mark.ngspice
def test_unpadded_flag_fails(tmp_path, transient_raw):
    content = edit_first(transient_raw, b"Flags: real\n", b"Flags: real unpadded\n")
    assert_rejected(tmp_path, content, "flags 'real unpadded'")


@pytest.mark.ngspice
@pytest.mark.parametrize("change", [1, -1])
def test_variable_count_disagreeing_with_list_fails(tmp_path, transient_raw, change):
    count = header_count(transient_raw, b"No. Variables")
    content = edit_first(transient_raw, b"No. Variables: %d\n" % count, b"No. Variables: %d\n" % (count + change))
    assert_rejected(tmp_path, content, f"declares {count + change} variables but lists {count}")


@pytest.mark.ngspice
def test_missing_binary_line_fails(tmp_path, transient_raw):
    content = edit_first(transient_raw, b"Binary:\n", b"")
    assert_rejected(tmp_path, content, "expected variable 3 or 'Binary:'")


@pytest.mark.ngspice
def test_ascii_raw_file_fails(tmp_path):
    content = run_deck("rc_tran_ascii.sp", tmp_path).read_bytes()
    assert_rejected(tmp_path, content, "only binary raw files are read")


def test_header_without_binary_line_fails(tmp_path):
    content = b"Title: rc\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
    assert_rejected(tmp_path, content, "header ends without a 'Binary:' line")


def test_empty_file_fails(tmp_path):
    assert_rejected(tmp_path, b"", "empty file")


def test_missing_file_raises_file_not_found(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_raw(tmp_path / "absent.raw")
