import re
import shutil
from pathlib import Path

import pytest

from urban_pi import config, drift, edits, kit, netbench, nets, ngspice, results
from urban_pi.edits import Edit, EditError

ROOT = Path(__file__).parent.parent
SAMPLE_LIBRARY = ROOT / "tests" / "cases" / "tables" / "urban_pi_R_tt.lib"
NAND = "NAND2xp33_ASAP7_75t_R"
AOI = "AOI22xp5_ASAP7_75t_R"

# M2 is NAND2xp33's pull-up on A, of one fin; M3, on B, is off while B is high
PULL_UP = Edit(NAND, "M2", 0.5)


def _cell(name):
    kit_access = kit.Kit()
    return kit.extract_cell(kit.subckt_blocks(kit_access.netlist("R")), name)


def _included(text):
    """The path of each include line of a deck, which names it in double quotes."""
    lines = [line for line in text.splitlines() if line.startswith(".include")]
    quoted = [re.fullmatch(r'\.include "([^"]+)"', line) for line in lines]
    assert all(quoted), lines
    return [Path(match.group(1)) for match in quoted]


def _subckt(text, name):
    (found,) = re.findall(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
    return found.splitlines()


# RENAMED COPY

def test_copy_carries_exactly_one_changed_device():
    text = _cell(NAND)
    copy = edits.edited_copy(text, NAND, (PULL_UP,))
    original, edited = _subckt(text, NAND), _subckt(copy, f"{NAND}__edit1")

    assert len(original) == len(edited)
    changed = [(before, after) for before, after in zip(original, edited) if before != after]
    assert len(changed) == 2
    assert changed[0] == (original[0], original[0].replace(NAND, f"{NAND}__edit1", 1))
    assert changed[1][0].split()[0] == "NM2" and "nfin=1 " in changed[1][0]
    assert changed[1][1] == changed[1][0].replace("nfin=1 ", "nfin=0.5 ")

    # The parasitic subcircuits stay with the kit's cell, called by the copy under their own names
    assert "PM_" not in "".join(line for line in edited if line.lower().startswith(".subckt"))


def test_device_whose_nfin_stands_on_a_continuation_line_is_edited():
    text = _cell(AOI)
    lines = _subckt(text, AOI)
    start = next(position for position, line in enumerate(lines) if line.split()[:1] == ["NM1"])
    assert lines[start + 1].startswith("+")
    moved = text.replace(lines[start], lines[start].replace(" nfin=3", ""), 1).replace(
        lines[start + 1], lines[start + 1] + " nfin=3", 1)
    edited = _subckt(edits.edited_copy(moved, AOI, (Edit(AOI, "M1", 1.5),)), f"{AOI}__edit1")
    assert edited[start + 1].endswith("nfin=1.5") and "nfin" not in edited[start]


@pytest.mark.parametrize("edit, message", [
    (Edit(NAND, "M9", 0.5), f"cell {NAND} has 0 devices named M9"),
    (Edit("nokit_INVx2", "M0", 1), "0 subcircuits named nokit_INVx2"),
])
def test_edit_of_a_device_or_cell_that_does_not_exist_is_refused(edit, message):
    with pytest.raises(EditError, match=re.escape(message)):
        edits.edited_copy(_cell(NAND), edit.cell, (edit,))


def test_device_without_nfin_is_refused():
    text = _cell(NAND).replace("nfin=1 $X=0.071", "$X=0.071", 1)
    with pytest.raises(EditError, match="device M2 of cell .* gives nfin 0 times"):
        edits.edited_copy(text, NAND, (PULL_UP,))


@pytest.mark.parametrize("nfin", [0, -1, float("nan"), float("inf"), True, "1"])
def test_nfin_that_is_not_a_positive_number_is_refused(nfin):
    with pytest.raises(EditError, match="is not a positive number"):
        Edit(NAND, "M2", nfin)


def test_copies_are_numbered_by_cell_and_checked_against_the_decks():
    changes = (Edit(NAND, "M2", 0.5), Edit(AOI, "M0", 1), Edit(NAND, "M0", 1))
    assert edits.copy_names(changes) == {NAND: f"{NAND}__edit1", AOI: f"{AOI}__edit2"}
    assert edits.instance(changes, "INVx2_ASAP7_75t_R") == "INVx2_ASAP7_75t_R"
    edits.check(changes, {NAND, AOI})
    with pytest.raises(EditError, match=f"no deck of the run instantiates {AOI}"):
        edits.check(changes, {NAND})
    with pytest.raises(EditError, match="device M2 of .* is edited twice"):
        edits.check((PULL_UP, Edit(NAND, "M2", 2)), {NAND})


# DECKS

def test_cell_file_holds_the_kit_cell_untouched_and_the_copy(tmp_path):
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", tmp_path)
    plain = netbench.cell_file(setting, NAND, tmp_path).read_text()
    edited = netbench.cell_file(netbench.Setting(setting.corner, "R", setting.header, setting.netlist,
                                                 edits=(PULL_UP,)), NAND, tmp_path).read_text()

    body = plain.split("\n", 1)[1]
    assert edited.split("\n", 1)[1].startswith(body)
    names = [match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", edited)]
    assert len(names) == len(set(names)) and f"{NAND}__edit1".lower() in names
    assert "with its copy NAND2xp33_ASAP7_75t_R__edit1 that has M2 at nfin=0.5" in edited.splitlines()[0]


class _Capture:
    """Keeps every job and answers as a run whose nets settle at made-up figures."""

    def __init__(self):
        self.jobs = []

    def run(self, jobs, stage=None):
        self.jobs += jobs
        records = []
        for job in jobs:
            if job.name.endswith("/pincap/tt"):
                values = {"rise_capacitance_ff": 0.6, "fall_capacitance_ff": 0.6}
            elif job.name.endswith("/op"):
                values = {"voltages": {"out": 0.7}}
            else:
                probes = job.request["probes"]
                values = {"settled": True, "peak_supply_ma": 0.03, "delay_ps": dict.fromkeys(probes, 100.0),
                          "slew_ps": dict.fromkeys(probes, 50.0)}
            records.append({"ok": True, "key": "0" * 64, "values": values, "cpu_s": 0.1, "name": job.name})
        return records


def test_only_the_edited_cell_is_instantiated_as_its_copy(tmp_path):
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", tmp_path)
    edited = netbench.Setting(setting.corner, "R", setting.header, setting.netlist, edits=(PULL_UP,))
    net = nets.parse("NAND2xp33.A.Y.B=1.fall.thin.100")
    runner = _Capture()
    netbench.simulate_nets(runner, kit_access, edited, nets.NetList("INVx2", 1.0, 20.0, (net,), (net,)), tmp_path,
                           playback=False)

    (deck,) = [job.deck for job in runner.jobs if job.name.endswith("/net")]
    instances = {line.split()[-1] for line in deck.splitlines() if line.lower().startswith("x")}
    assert instances == {f"{NAND}__edit1", "INVx2_ASAP7_75t_R"}
    included = [path.read_text() for path in _included(deck)][1:]
    assert any(f".subckt {NAND}__edit1 " in text and f".subckt {NAND} " in text for text in included)


# ONE NET WORKED BY HAND

@pytest.mark.ngspice
def test_halving_the_pull_up_of_a_rising_output_moves_its_delay_past_the_threshold(tmp_path):
    """With B high only M2 pulls Y up, so half its fins give half the current into the same load. The delay of
    NAND2xp33 into 100 um of thin wire is mostly the load's charge over that current, so it about doubles: between
    1.8 and 2.1 times, where the threshold is 1 %. The falling output does not use M2 and moves far less."""
    build = tmp_path / "build"
    (build / "tables" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "tables" / "tt" / "urban_pi_R_tt.lib")
    rising, falling = "NAND2xp33.A.Y.B=1.fall.thin.100", "NAND2xp33.A.Y.B=1.rise.thin.100"
    (tmp_path / "nets.toml").write_text(
        'receiver = "INVx2"\nreceiver_load_ff = 1\ninput_slew_ps = 20\nother_output = "copy"\n'
        f'nets = ["{rising}", "{falling}"]\nsample = ["{rising}", "{falling}"]\n')
    base = ('flavour = "R"\ncorner = "tt"\ntemp = 25\nvdd = 0.7\n'
            'include = ["$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"]\nnets = "nets.toml"\n')
    (tmp_path / "base.toml").write_text('name = "base"\n' + base)
    (tmp_path / "halved.toml").write_text(f'name = "halved"\n{base}\n[[edit]]\ncell = "{NAND}"\ndevice = "M2"\n'
                                          f'nfin = 0.5\n')
    kit_access = kit.Kit()
    with ngspice.Runner(build, kit_access.osdi, workers=2) as runner:
        sets = [results.run_configuration(runner, kit_access, config.read(tmp_path / f"{name}.toml"), build)
                for name in ("base", "halved")]
    thresholds = drift.read_thresholds(ROOT / drift.THRESHOLDS)
    comparison = drift.compare(*sets, thresholds)
    by_row = {(row.net, row.quantity): row for row in comparison.rows}

    ratio = by_row[(rising, "driver_delay_ps")].candidate / by_row[(rising, "driver_delay_ps")].reference
    assert 1.8 < ratio < 2.1
    assert by_row[(rising, "driver_delay_ps")].drift_pct > thresholds["driver_delay_ps"]
    assert comparison.flagged_nets == (rising,)
    assert abs(by_row[(falling, "driver_delay_ps")].drift_pct) < thresholds["driver_delay_ps"]
