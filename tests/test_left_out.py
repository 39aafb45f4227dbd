from pathlib import Path

import pytest

from urban_pi import cell, characterize, cli, kit, liberty, pending

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "libs" / "urban_pi_R_tt.lib"
PENDING = ROOT / "signoff" / "pending"
GRIDS = ROOT / "benches" / "grids"


def timed_outputs(path, name):
    """Each output pin of a cell in a Liberty file, with the related pins of its timing groups."""
    groups = liberty.read_library(path).get_groups("cell", name)
    assert len(groups) == 1, f"{path} holds {len(groups)} cells named {name}"
    found = {}
    for pin in groups[0].get_groups("pin"):
        if str(pin["direction"]) == "output":
            found[str(pin.args[0]).strip('"')] = [str(timing["related_pin"]).strip('"')
                                                   for timing in pin.get_groups("timing")]
    return found


# THE COMMITTED SAMPLE

def test_committed_sample_times_con_and_not_sn():
    outputs = timed_outputs(SAMPLE, "FAx1_ASAP7_75t_R")
    assert set(outputs) == {"CON", "SN"}
    assert outputs["SN"] == []
    assert set(outputs["CON"]) == {"A", "B", "CI"}


# EVERY FLAVOUR AND CORNER OF A RUN

def _stand_in_cell(runner, kit_access, flavour, corner_name, name, build, grid):
    """A cell with one made-up default arc on each table of its grid, and nothing simulated."""
    outputs = {}
    for (output, related), (index_1, index_2) in sorted(grid.items()):
        values = [[float(10 * row + column) for column in range(len(index_2))] for row in range(len(index_1))]
        arc = liberty.ArcModel(related, "non_unate", None, index_1, index_2, dict.fromkeys(liberty.TABLES, values))
        outputs.setdefault(output, liberty.OutputModel("(A)", 20.0, [])).arcs.append(arc)
    inputs = {related: (0.5, 0.5, 0.5) for _, related in grid}
    return liberty.CellModel(name, 1.0, inputs, outputs), {"cell": name, "corner": corner_name, "points": 1,
                                                           "cpu_s": 0.0}


@pytest.fixture(scope="module")
def run_of_every_flavour(tmp_path_factory):
    folder = tmp_path_factory.mktemp("every_flavour")
    sample = folder / "sample.toml"
    sample.write_text("".join(f'[[library]]\nflavour = "{flavour}"\ncorners = ["tt", "ff", "ss"]\n'
                              f'cells = ["FAx1"]\n\n' for flavour in kit.FLAVOURS))
    build = folder / "build"
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterize, "characterize_cell", _stand_in_cell)
        status = cli.main(["characterize", "--sample", str(sample), "--build", str(build), "--grids", str(GRIDS),
                           "--workers", "1"])
    assert status == 0
    return build


def test_written_liberty_of_every_flavour_and_corner_times_no_sn(run_of_every_flavour):
    for flavour in kit.FLAVOURS:
        for corner_name in kit.CORNERS:
            path = run_of_every_flavour / "lib" / corner_name / f"urban_pi_{flavour}_{corner_name}.lib"
            outputs = timed_outputs(path, kit.cell_name("FAx1", flavour))
            assert outputs["SN"] == [], path
            assert set(outputs["CON"]) == {"A", "B", "CI"}, path


def test_tables_of_every_flavour_and_corner_keep_sn(run_of_every_flavour):
    for flavour in kit.FLAVOURS:
        for corner_name in kit.CORNERS:
            path = liberty.tables_path(run_of_every_flavour, flavour, corner_name)
            outputs = timed_outputs(path, kit.cell_name("FAx1", flavour))
            assert set(outputs["SN"]) == set(outputs["CON"]) == {"A", "B", "CI"}, path


# THE PENDING LIST

def test_pending_list_names_each_sn_arc_with_its_error():
    rows = dict(pending.read_pending(PENDING))
    for related in ("A", "B", "CI"):
        key = f"left_out:FAx1.{related}.SN"
        assert key in rows, f"signoff/pending has no row {key}"
        assert "%" in rows[key], f"the row {key} gives no measured error"


def test_left_out_rows_and_left_out_outputs_agree():
    listed = {key for key, _ in pending.read_pending(PENDING) if key.startswith("left_out:")}
    expected = set()
    for base, outputs in characterize.LEFT_OUT.items():
        setup = cell.cell_setup(kit.Kit(), "R", "tt", kit.cell_name(base, "R"))
        expected |= {f"left_out:{base}.{related}.{output}" for output in outputs for related in setup.inputs}
    assert listed == expected
