import re
import shutil
from pathlib import Path

import pytest

from urban_pi import cli, drift, liberty, wire

ROOT = Path(__file__).parent.parent
SAMPLE_LIBRARY = ROOT / "tests" / "cases" / "tables" / "urban_pi_R_tt.lib"
CASES = ROOT / "tests" / "cases" / "drift"
BUFFER = "BUFx4.A.Y.none.rise.thin.1000"
COLUMNS = ("net", "c1_ff", "r_ohm", "c2_ff", "ceff1_ff", "ceff2_ff", "iterations1", "iterations2", "driver_delay_ps",
           "driver_slew_ps", "far_delay_ps", "far_slew_ps", "elmore_ps")

# The first row of BUFx4's rising slew at its two lightest loads made equal, so that the row no longer grows
FLAT_SLEW = ("14.0307, 20.2323, 32.6921", "14.0307, 14.0307, 32.6921")


def _build(tmp_path, library=SAMPLE_LIBRARY, text=None):
    """A build folder whose tt Liberty is our committed sample, or the text given."""
    build = tmp_path / "build"
    (build / "tables" / "tt").mkdir(parents=True)
    target = build / "tables" / "tt" / "urban_pi_R_tt.lib"
    if text is None:
        shutil.copy(library, target)
    else:
        target.write_text(text)
    return build


def _records(build):
    return sorted((build / "cache").rglob("*.json"))


def _run(build, configuration, capsys):
    status = cli.main(["--build", str(build), "ceff", str(configuration)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def _table(output):
    """The rows of the printed table by net, each a dict of its columns, or of its error."""
    lines = output.splitlines()
    (start,) = [position for position, line in enumerate(lines) if line.split()[:1] == ["net"]]
    assert tuple(lines[start].split()) == COLUMNS
    rows = {}
    for line in lines[start + 1:]:
        if re.match(r"\d+ nets, ", line):
            break
        name, rest = line.split(maxsplit=1)
        if rest.startswith("error: "):
            rows[name] = {"error": rest[len("error: "):]}
        else:
            rows[name] = dict(zip(COLUMNS[1:], rest.split()))
    return rows


def _committed_reference():
    (path,) = sorted(CASES.glob("reference-*.json"))
    return {row["net"]: row["ceff"] for row in drift.load_set(path)["nets"]}


# GOOD RUN

@pytest.mark.ngspice
def test_every_net_of_the_sample_gets_the_figures_of_the_committed_reference(tmp_path, capsys):
    build = _build(tmp_path)
    status, output, errors = _run(build, CASES / "reference.toml", capsys)

    assert status == 0, errors
    rows = _table(output)

    # The committed reference holds our calculator's figures from a run of this configuration on this Liberty
    reference = _committed_reference()
    assert list(rows) == list(reference)
    pin_ff = liberty.pin_capacitance(liberty.read_library(SAMPLE_LIBRARY), "INVx2_ASAP7_75t_R", "A")["rise"]
    for net, figures in reference.items():
        row = rows[net]
        for key in ("iterations1", "iterations2"):
            assert int(row[key]) == figures[key], (net, key)
        for key in ("ceff1_ff", "ceff2_ff"):
            assert float(row[key]) == pytest.approx(figures[key], abs=6e-4), (net, key)
        for key in ("driver_delay_ps", "driver_slew_ps", "far_delay_ps", "far_slew_ps", "elmore_ps"):
            assert float(row[key]) == pytest.approx(figures[key], abs=6e-3), (net, key)

        # The pi holds the wire and the receiver's pin, which ngspice measures as characterisation did
        name, length = net.split(".")[-2:]
        total = float(row["c1_ff"]) + float(row["c2_ff"])
        wire_ff = wire.chain(name, float(length)).total_capacitance_ff
        assert total == pytest.approx(wire_ff + pin_ff, abs=2e-3), net
        assert float(row["r_ohm"]) > 0.0

    # BUFx4 into 1000 um of thin wire is shielded, and its Ceff2 lies past Ceff1
    assert float(rows[BUFFER]["ceff1_ff"]) < 0.8 * (float(rows[BUFFER]["c1_ff"]) + float(rows[BUFFER]["c2_ff"]))
    assert float(rows[BUFFER]["ceff2_ff"]) > float(rows[BUFFER]["ceff1_ff"])
    assert "4 nets, 0 without a figure" in output

    # Only the receiver's pin capacitance runs in ngspice; progress goes to stderr
    assert len(_records(build)) == 1
    assert "tt Ceff: 4 of 4 nets" in errors
    assert "Ceff:" not in output


# A NET WITHOUT A FIGURE

@pytest.mark.ngspice
def test_a_net_without_a_figure_is_printed_with_its_error_and_exits_1(tmp_path, capsys):
    text = SAMPLE_LIBRARY.read_text()
    assert text.count(FLAT_SLEW[0]) == 1
    build = _build(tmp_path, text=text.replace(*FLAT_SLEW))
    status, output, errors = _run(build, CASES / "reference.toml", capsys)

    assert status == 1, errors
    rows = _table(output)
    assert rows[BUFFER] == {"error": "the slew table does not grow with load in every row"}
    assert all("error" not in row for net, row in rows.items() if net != BUFFER)
    assert len(rows) == 4
    assert "4 nets, 1 without a figure" in output


# BAD INPUT

def test_a_missing_liberty_exits_2_before_any_run(tmp_path, capsys):
    build = tmp_path / "build"
    build.mkdir()
    status, output, errors = _run(build, CASES / "reference.toml", capsys)

    assert status == 2
    assert re.search(r"urban_pi_R_tt\.lib does not exist; characterise the R library at tt first", errors)
    assert output == "" and _records(build) == []


def test_a_liberty_that_does_not_read_exits_2_before_any_run(tmp_path, capsys):
    build = _build(tmp_path, text="library (urban_pi_R_tt) {\n  cell (INVx2_ASAP7_75t_R) {\n")
    status, output, errors = _run(build, CASES / "reference.toml", capsys)

    assert status == 2
    assert "urban_pi_R_tt.lib does not read" in errors and "Traceback" not in errors
    assert output == "" and _records(build) == []


def test_a_liberty_without_a_driver_exits_2_before_any_run(tmp_path, capsys):
    text = SAMPLE_LIBRARY.read_text().replace("cell (BUFx4_ASAP7_75t_R)", "cell (BUFx4_renamed)")
    build = _build(tmp_path, text=text)
    status, output, errors = _run(build, CASES / "reference.toml", capsys)

    assert status == 2
    assert "holds 0 cells named BUFx4_ASAP7_75t_R" in errors
    assert output == "" and _records(build) == []


@pytest.mark.parametrize("text, message", [
    ('name = "garbled"\nflavour = "R"\ncorner = \n', "does not read"),
    ('name = "garbled"\nflavour = "R"\ncorner = "tt"\ntemp = 25\nvdd = 0.7\ninclude = []\nnets = "nets.toml"\n'
     'colour = "red"\n', "colour"),
    ('name = "garbled"\nflavour = "R"\ncorner = "tt"\ntemp = 25\nvdd = 0.7\n'
     'include = ["$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"]\nnets = "missing.toml"\n', "which does not exist"),
    ('name = "garbled"\nflavour = "R"\ncorner = "tt"\ntemp = 25\nvdd = 0.7\n'
     'include = ["$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"]\nnets = "nets.toml"\n', "nets.toml lacks"),
])
def test_a_garbled_configuration_exits_2_before_any_run(tmp_path, capsys, text, message):
    build = _build(tmp_path)
    (tmp_path / "nets.toml").write_text('receiver = "INVx2"\nnets = []\n')
    configuration = tmp_path / "garbled.toml"
    configuration.write_text(text)
    status, output, errors = _run(build, configuration, capsys)

    assert status == 2
    assert message in errors and "Traceback" not in errors
    assert output == "" and _records(build) == []


def test_a_missing_configuration_exits_2(tmp_path, capsys):
    build = _build(tmp_path)
    status, output, errors = _run(build, tmp_path / "absent.toml", capsys)

    assert status == 2
    assert "absent.toml does not read" in errors
    assert output == ""
