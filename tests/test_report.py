import pytest

from urban_pi import report


def _item(name, table, simulated):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": [simulated]}


def _signoff(items, figures=None):
    return {"checks": {"arcs": {"items": items}},
            "figures": figures if figures is not None else {"kit_median_error_tt_plain_pct": 2.5}}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_error_in_both_orders(order):
    small = _item("INVx2_ASAP7_75t_R/tt/delay/A-Y/rise", 10.2, 10.0)
    large = _item("INVx2_ASAP7_75t_R/tt/slew/A-Y/fall/between", 19.0, 20.0)
    items = [small, large] if order == 0 else [large, small]

    worst = report.arc_errors(_signoff(items))[("INVx2_ASAP7_75t_R", "tt")]

    # |19 - 20| / 20 = 5 %, against |10.2 - 10| / 10 = 2 %
    assert worst["error_pct"] == pytest.approx(5.0)
    assert worst["error_ps"] == pytest.approx(1.0)
    assert worst["item"].endswith("fall/between")


def test_capacitance_items_are_not_arcs():
    items = [_item("INVx2_ASAP7_75t_R/tt/delay/A-Y/rise", 10.0, 10.0),
             {"name": "INVx2_ASAP7_75t_R/tt/capacitance/A", "status": "pass", "text": "1.17 fF"}]
    assert list(report.arc_errors(_signoff(items))) == [("INVx2_ASAP7_75t_R", "tt")]


def test_missing_arcs_check_fails():
    with pytest.raises(report.ReportError, match="no arcs check"):
        report.arc_errors({"checks": {}})


def test_arc_item_without_ngspice_value_fails():
    with pytest.raises(report.ReportError, match="no table_ps"):
        report.arc_errors(_signoff([{"name": "INVx2_ASAP7_75t_R/tt/delay/A-Y/rise", "table_ps": 1.0}]))


def test_missing_median_fails():
    with pytest.raises(report.ReportError, match="kit median"):
        report.kit_medians(_signoff([], figures={}))


def test_cell_without_judged_arc_fails():
    summary = {"points": 1, "cpu_s": 1.0, "cpu_s_per_point": 1.0,
               "cells": [{"cell": "NAND2xp33_ASAP7_75t_R", "corner": "tt", "series": 4, "points": 1, "cpu_s": 1.0}]}
    with pytest.raises(report.ReportError, match="NAND2xp33"):
        report.characterization_markdown(summary, _signoff([_item("INVx2_ASAP7_75t_R/tt/delay/A-Y/rise", 1, 1)]),
                                         "Run: test.")


def test_garbled_summary_fails(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "characterization.json").write_text("{ cut")
    with pytest.raises(report.ReportError, match="does not parse"):
        report.write_characterization(tmp_path, tmp_path / "out.md", "Run: test.")


def test_markdown_names_the_run_and_cost(tmp_path):
    summary = {"points": 98, "cpu_s": 4.9, "cpu_s_per_point": 0.05, "failed": [],
               "cells": [{"cell": "INVx2_ASAP7_75t_R", "corner": "tt", "series": 2, "points": 98, "cpu_s": 4.9}]}
    text = report.characterization_markdown(summary, _signoff([_item("INVx2_ASAP7_75t_R/tt/delay/A-Y/rise", 10.5, 10.0)]),
                                            "Run: the test run.")
    assert "Run: the test run." in text
    assert "0.05 CPU-s a point" in text
    assert "| INVx2_ASAP7_75t_R | tt | 2 |  | 0 | 98 | 0.050 |  | 5.00 | 0.50 |" in text


def test_cell_median_by_hand():
    rows = [{"cell": "A", "own_ps": "11", "kit_ps": "10"},
            {"cell": "A", "own_ps": "9.7", "kit_ps": "10"},
            {"cell": "A", "own_ps": "10.5", "kit_ps": "10"},
            {"cell": "B", "own_ps": "20", "kit_ps": "25"},
            {"cell": "B", "own_ps": "26", "kit_ps": "25"}]
    medians = report.cell_medians(rows)
    # A: 10, 3 and 5 % give 5; B: 20 and 4 % give 12
    assert medians["A"] == pytest.approx(5.0)
    assert medians["B"] == pytest.approx(12.0)


def test_garbled_reference_row_fails():
    with pytest.raises(report.ReportError, match="own_ps"):
        report.cell_medians([{"cell": "A", "own_ps": "x", "kit_ps": "1"}])


def test_ci_times_read_and_garbled(tmp_path):
    path = tmp_path / "ci_times.txt"
    path.write_text("tests 60.5 50 5\ncharacterize 300 2000 100\n")
    steps = report.ci_times(path)
    assert steps[1] == {"step": "characterize", "wall_s": 300.0, "cpu_s": 2100.0}
    path.write_text("tests 60.5\n")
    with pytest.raises(report.ReportError, match="a step needs"):
        report.ci_times(path)


def test_two_core_estimate_is_half_the_cpu_or_the_wall():
    summary = {"points": 98, "cpu_s": 4.9, "cpu_s_per_point": 0.05, "failed": [],
               "cells": [{"cell": "INVx2_ASAP7_75t_R", "corner": "tt", "series": 2, "points": 98, "cpu_s": 4.9}]}
    steps = [{"step": "tests", "wall_s": 120.0, "cpu_s": 60.0}, {"step": "characterize", "wall_s": 60.0, "cpu_s": 480.0}]
    text = report.characterization_markdown(summary, _signoff([_item("INVx2_ASAP7_75t_R/tt/delay/A-Y/rise", 10, 10)]),
                                            "Run: test.", steps=steps)
    # tests: the wall time, 2 min; characterize: 480 / 2 s, 4 min; total 6 min
    assert "| tests | 120 | 60 | 2.0 |" in text
    assert "| characterize | 60 | 480 | 4.0 |" in text
    assert "| total | 180 | 540 | 6.0 |" in text


def test_error_is_the_distance_outside_the_span():
    assert report.arc_error(80.0, [79.37, 80.96]) == (0.0, 80.0)
    assert report.arc_error(82.0, [80.96, 79.37]) == (pytest.approx(1.04), pytest.approx(80.96))
    assert report.arc_error(78.0, [79.37, 80.96]) == (pytest.approx(1.37), pytest.approx(79.37))
