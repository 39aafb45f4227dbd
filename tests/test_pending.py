import pytest

from urban_pi import cli, pending


def _write(tmp_path, text):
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
