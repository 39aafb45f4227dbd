from pathlib import Path

import pytest

from urban_pi import cli, pending

from . import conftest


def _write(tmp_path, text):
    (tmp_path / "urban_pi.toml").write_text('include = "urban_pi.limits.toml"\nname = "urban_pi"\n')
    (tmp_path / "urban_pi.limits.toml").write_text('name = "not a configuration"\n')
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_rows_pass(tmp_path, capsys):
    path = _write(tmp_path, "# cells\nurban_pi:liberty:FAx1_ASAP7_75t_R/*/present  not characterised yet\n"
                            "unbuilt:ceff  not built\n")
    assert cli.main(["pending", str(path)]) == 0
    assert "2 open rows" in capsys.readouterr().out


@pytest.mark.parametrize("key", ["urban_pi:arcs:INVx2_ASAP7_75t_R/tt/delay/A-Y/rise", "urban_pi:reference",
                                 "urban_pi:spec:pi_delay", "urban_pi:goals:kit_median"])
def test_accuracy_row_fails(tmp_path, key):
    path = _write(tmp_path, f"unbuilt:ceff  not built\n{key}  misses\n")
    assert cli.main(["pending", str(path)]) == 1


def test_liberty_row_named_like_an_accuracy_check_passes(tmp_path):
    path = _write(tmp_path, "urban_pi:liberty:arcs_cell/tt/present  left out with its error\n")
    assert cli.main(["pending", str(path)]) == 0


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match=":2:"):
        pending.read_pending(_write(tmp_path, "unbuilt:ceff  not built\nunbuilt:spef\n"))


def test_missing_list_fails(tmp_path):
    assert cli.main(["pending", str(tmp_path / "absent")]) == 2


def test_folder_is_named_as_a_folder(tmp_path, capsys):
    _write(tmp_path, "unbuilt:ceff  not built\n")
    assert cli.main(["pending", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert f"pending list {tmp_path} is a folder" in error and "does not exist" not in error
    assert f"give {tmp_path / 'pending'}" in error


def test_folder_without_a_list_is_named_as_a_folder(tmp_path, capsys):
    assert cli.main(["pending", str(tmp_path)]) == 2
    assert capsys.readouterr().err == f"urban-pi: pending list {tmp_path} is a folder, not a file\n"


# KEYS

def test_sentence_is_refused_with_its_line(tmp_path):
    path = _write(tmp_path, "unbuilt:ceff  not built\nthis is a sentence about the list\n")
    with pytest.raises(pending.PendingError, match=r":2: key 'this'"):
        pending.read_pending(path)
    assert cli.main(["pending", str(path)]) == 2


@pytest.mark.parametrize("key", ["urban_pi:liberty:INVx2_ASAP7_75t_L/*/present", "urban_pi-dense:liberty",
                                 "urban_*:liberty", "unbuilt:fault:pi_swap_c1_c2",
                                 "miss:tests/test_inputs.py::test_cells_empty", "left_out:FAx1.A.SN",
                                 "case:fax1_sn_con_switching_kit_median",
                                 "cost:cpu_per_point"])
def test_signoff_and_project_keys_pass(tmp_path, key):
    assert pending.read_pending(_write(tmp_path, f"{key}  open\n")) == [(key, "open")]


@pytest.mark.parametrize("key", ["nokit:liberty:INVx2", "urban_pi", "urban_pi:Liberty", "todo:later",
                                 "not a configuration:liberty"])
def test_key_naming_no_configuration_or_no_check_fails(tmp_path, key):
    with pytest.raises(pending.PendingError, match=":1: key"):
        pending.read_pending(_write(tmp_path, f"{key}  open\n"))


def test_tool_reason_stands_on_a_signoff_key(tmp_path):
    rows = pending.read_pending(_write(tmp_path, "urban_pi:liberty:X/*/present  tool: the check reads no X\n"))
    assert rows[0][1].startswith("tool:")


def test_non_utf8_list_is_a_clear_error(tmp_path, capsys):
    path = _write(tmp_path, "")
    path.write_bytes(b"unbuilt:ceff  caf\xe9 not built\n")
    assert cli.main(["pending", str(path)]) == 2
    assert "not UTF-8" in capsys.readouterr().err


def test_list_without_configuration_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("unbuilt:ceff  not built\n")
    with pytest.raises(pending.PendingError, match="no signoff configuration"):
        pending.read_pending(path)


def test_garbled_configuration_fails(tmp_path):
    path = _write(tmp_path, "unbuilt:ceff  not built\n")
    (tmp_path / "urban_pi.toml").write_text("name = \n")
    with pytest.raises(pending.PendingError, match="does not read"):
        pending.read_pending(path)


def test_committed_list_reads():
    assert pending.read_pending(Path(__file__).parents[1] / "signoff" / "pending")


# LISTED MISSES

def test_listed_misses_are_the_miss_rows_alone(tmp_path):
    path = _write(tmp_path, "unbuilt:ceff  not built\nmiss:tests/test_ceff.py::test_a[40.0]  fails at 40 fF\n"
                            "case:b  seen once\n")
    assert conftest.listed_misses(path) == {"tests/test_ceff.py::test_a[40.0]": "fails at 40 fF"}


def test_listed_misses_of_a_garbled_list_fail(tmp_path):
    path = _write(tmp_path, "miss:tests/test_ceff.py::test_a\n")
    with pytest.raises(pending.PendingError, match="a row needs a key and a reason"):
        conftest.listed_misses(path)


def test_every_listed_miss_names_a_test_of_the_suite():
    root = Path(__file__).parent.parent
    for test_id in conftest.listed_misses():
        file_name, _, name = test_id.partition("::")
        function = name.partition("[")[0]
        assert (root / file_name).is_file(), test_id
        assert f"def {function}(" in (root / file_name).read_text(), test_id
