import csv
import io
import json

import pytest

from urban_pi import cli, report, netbench
from urban_pi.nets import NetList, parse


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
    summary = {"points": 98, "cpu_s": 4.9, "cpu_s_per_point": 0.05,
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
    summary = {"points": 98, "cpu_s": 4.9, "cpu_s_per_point": 0.05,
               "cells": [{"cell": "INVx2_ASAP7_75t_R", "corner": "tt", "series": 2, "points": 98, "cpu_s": 4.9}]}
    steps = [{"step": "tests", "wall_s": 120.0, "cpu_s": 60.0}, {"step": "characterize", "wall_s": 60.0, "cpu_s": 480.0}]
    text = report.characterization_markdown(summary, _signoff([_item("INVx2_ASAP7_75t_R/tt/delay/A-Y/rise", 10, 10)]),
                                            "Run: test.", steps=steps)
    # tests: the wall time, 2 min; characterize: 480 / 2 s, 4 min; total 6 min
    assert "| tests | 120 | 60 | 2.0 |" in text
    assert "| characterize | 60 | 480 | 4.0 |" in text
    assert "| total | 180 | 540 | 6.0 |" in text


# CELLS WITH TWO OUTPUTS

ADDER = {"CON": "(!((A * B) + (CI * (A + B))))", "SN": "(!(A ^ B ^ CI))"}


@pytest.mark.parametrize("state, group", [
    ({"B": 1, "CI": 0}, "SN arcs, CON switches"),
    ({"B": 0, "CI": 1}, "SN arcs, CON switches"),
    ({"B": 1, "CI": 1}, "SN arcs, CON holds"),
    ({"B": 0, "CI": 0}, "SN arcs, CON holds"),
])
def test_sn_arc_groups_by_carry(state, group):
    assert report.arc_group(ADDER, "A", "SN", state) == group


def test_carry_arcs_switch_the_sum():
    assert report.arc_group(ADDER, "B", "CON", {"A": 0, "CI": 1}) == "CON arcs, SN switches"


def test_arc_group_refuses_unknown_output_and_short_state():
    with pytest.raises(report.ReportError, match="Y is not an output"):
        report.arc_group(ADDER, "A", "Y", {"B": 1, "CI": 0})
    with pytest.raises(report.ReportError, match="does not set 'CI'"):
        report.arc_group(ADDER, "A", "SN", {"B": 1})


def _row(arc, own, reference, cell="FAx1"):
    return {"cell": cell, "arc": arc, "own_ps": str(own), "kit_ps": str(reference)}


def test_group_median_by_hand():
    rows = [_row("A-SN@B&!CI", 80, 100), _row("A-SN@!B&CI", 95, 100), _row("CI-SN@A&!B", 60, 100),
            _row("A-SN@B&CI", 101, 100), _row("A-SN@!B&!CI", 97, 100),
            _row("A-SN", 10, 100), _row("A-SN@B&!CI", 1, 100, cell="INVx2")]
    medians = report.group_medians(rows, "FAx1", ADDER)

    # CON switches: 20, 5 and 40 % give 20; CON holds: 1 and 3 % give 2; the default arc and INVx2 stay out
    assert medians == {"SN arcs, CON holds": {"median_pct": pytest.approx(2.0), "rows": 2},
                       "SN arcs, CON switches": {"median_pct": pytest.approx(20.0), "rows": 3}}


@pytest.mark.parametrize("rows, message", [
    ([_row("A-SN", 10, 100)], "no when arc of FAx1"),
    ([_row("A-SN@B&!CI", "x", 100)], "no own_ps"),
    ([_row("ASN@B&!CI", 90, 100)], "does not read as INPUT-OUTPUT"),
    ([_row("A-SN@B&&CI", 90, 100)], "empty term"),
])
def test_group_median_refuses(rows, message):
    with pytest.raises(report.ReportError, match=message):
        report.group_medians(rows, "FAx1", ADDER)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_grid_slew_per_output_in_both_orders(order):
    small = _item("FAx1/ff/slew/A-CON@B&!CI/fall", 35.7, 35.0)
    large = _item("FAx1/ff/slew/B-CON~neg/rise", 33.0, 30.0)
    between = _item("FAx1/ff/slew/A-CON@B&!CI/fall/between", 50.0, 25.0)
    delay = _item("FAx1/ff/delay/A-CON@B&!CI/fall", 50.0, 25.0)
    other_corner = _item("FAx1/tt/slew/A-CON@B&!CI/fall", 50.0, 25.0)
    sum_item = _item("FAx1/ff/slew/A-SN@B&CI/rise", 20.2, 20.0)
    items = [small, large] if order == 0 else [large, small]

    worst = report.worst_grid_slews(_signoff(items + [between, delay, other_corner, sum_item]), "FAx1", "ff")

    # |33 - 30| / 30 = 10 % against 2 %; off-grid, delay and other-corner items stay out
    assert worst["CON"] == {"error_pct": pytest.approx(10.0), "error_ps": pytest.approx(3.0),
                            "item": "FAx1/ff/slew/B-CON~neg/rise"}
    assert worst["SN"]["error_pct"] == pytest.approx(1.0)


def test_worst_grid_slew_needs_an_item():
    with pytest.raises(report.ReportError, match="no slew item of FAx1 at ss"):
        report.worst_grid_slews(_signoff([_item("FAx1/ff/slew/A-CON/fall", 1.0, 1.0)]), "FAx1", "ss")


def _figures(run, median, slew):
    return {"run": run, "cells": {"FAx1": {"tt": {
        "groups": {"SN arcs, CON switches": {"median_pct": median, "rows": 64}},
        "slews": {"CON": {"error_pct": slew, "error_ps": 1.0, "item": "FAx1/tt/slew/A-CON/rise"}}}}}}


def test_two_output_table_before_and_after():
    lines = report.two_output_markdown(_figures("Run: open.", 15.91, 5.32), _figures("Run: loaded.", 2.5, 1.1))

    assert "- Other output open: Run: open." in lines
    assert "- Other output loaded: Run: loaded." in lines
    assert "| FAx1 | tt | kit median, SN arcs, CON switches (%) | 15.91 | 2.50 |" in lines
    assert "| FAx1 | tt | worst grid slew error, CON arcs (%) | 5.32 | 1.10 |" in lines


def test_two_output_table_needs_the_earlier_corner():
    with pytest.raises(report.ReportError, match="no figures of FAx1 at tt"):
        report.two_output_markdown({"run": "Run: open.", "cells": {}}, _figures("Run: loaded.", 2.5, 1.1))


def test_cells_with_two_outputs_from_the_grid():
    summary = {"cells": [{"cell": "FAx1", "grid": {"CON/A": "7x7", "SN/A": "8x8"}},
                         {"cell": "INVx2", "grid": {"Y/A": "9x12"}}]}
    assert report.two_output_cells(summary) == ["FAx1"]


def test_error_is_the_distance_outside_the_span():
    assert report.arc_error(80.0, [79.37, 80.96]) == (0.0, 80.0)
    assert report.arc_error(82.0, [80.96, 79.37]) == (pytest.approx(1.04), pytest.approx(80.96))
    assert report.arc_error(78.0, [79.37, 80.96]) == (pytest.approx(1.37), pytest.approx(79.37))


# PI PLAYBACK

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def _net(name, net_ps, pi_ps, corner="tt"):
    return {"net": name, "corner": corner, "output_edge": "rise", "total_capacitance_ff": 20.0, "receiver_ff": 0.6,
            "c_near_ff": 3.25, "resistance_ohm": 410.0, "c_far_ff": 16.15, "elmore_ps": 7.5,
            "net_delay_ps": net_ps, "net_slew_ps": 30.0, "far_delay_ps": net_ps + 8.0, "far_slew_ps": 40.0,
            "peak_supply_ma": 0.2, "pi_delay_ps": pi_ps, "pi_slew_ps": 29.0}


def _corner(corner, nets, simulated=4, cached=0):
    return {"corner": corner, "decks_simulated": simulated, "decks_cached": cached, "nets": nets}


def _corners():
    return {"tt": _corner("tt", [_net("INVxp33.A.Y.none.rise.thin.100", 50.0, 48.0),
                                 _net("BUFx4.A.Y.none.fall.thick.1000", 100.0, 103.0)]),
            "ff": _corner("ff", [_net("INVxp33.A.Y.none.rise.thin.100", 40.0, 41.0, "ff")], 0, 2),
            "ss": _corner("ss", [_net("INVxp33.A.Y.none.rise.thin.100", 80.0, 76.0, "ss")])}


def _write_corners(build, corners, fault=None):
    for corner, document in corners.items():
        folder = build / "signoff" / "urban_pi" / "spec" / "nets" / corner
        if fault:
            folder = build / "signoff" / "urban_pi" / "faults" / fault / "run" / "spec" / "nets" / corner
        folder.mkdir(parents=True)
        (folder / "nets.json").write_text(json.dumps(document))


def test_pi_errors_by_hand_with_sign():
    errors = report.pi_errors([_net("slow", 50.0, 48.0), _net("fast", 80.0, 82.0)])

    # pi faster than the net: (48 - 50) / 50 = -4 %, -2 ps
    assert errors[0]["net"] == "slow"
    assert errors[0]["error_pct"] == pytest.approx(100.0 * -2.0 / 50.0)
    assert errors[0]["error_ps"] == pytest.approx(-2.0)
    # pi slower than the net: (82 - 80) / 80 = 2.5 %, 2 ps
    assert errors[1]["error_pct"] == pytest.approx(100.0 * 2.0 / 80.0)
    assert errors[1]["error_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("field, value, message", [
    ("pi_delay_ps", None, "pi_delay_ps None"),
    ("net_delay_ps", "50", "net_delay_ps '50'"),
    ("c_far_ff", float("nan"), "c_far_ff nan"),
    ("net_delay_ps", 0.0, "not positive"),
    ("net_delay_ps", -1.0, "not positive"),
])
def test_pi_errors_refuse_a_bad_net(field, value, message):
    row = _net("INVxp33.A.Y.none.rise.thin.100", 50.0, 48.0)
    row[field] = value
    with pytest.raises(report.ReportError, match=f"INVxp33.A.Y.none.rise.thin.100 .*{message}"):
        report.pi_errors([row])


def test_pi_errors_refuse_a_missing_field():
    row = _net("INVxp33.A.Y.none.rise.thin.100", 50.0, 48.0)
    del row["pi_delay_ps"]
    with pytest.raises(report.ReportError, match="INVxp33.A.Y.none.rise.thin.100 has pi_delay_ps"):
        report.pi_errors([row])


def _bar(text, label):
    found = [line for line in text.splitlines() if line.startswith(label)]
    assert len(found) == 1, label
    return found[0]


def test_text_histogram_counts_both_sides_and_open_ends():
    text = report.text_histogram([-6.0, -0.2, 0.7, 0.9, 5.2, 12.0])

    # 20 bins of 0.5 % from -5 to 5, and one open bin at each end
    assert len(text.splitlines()) == 20 + 2
    assert _bar(text, "(-inf, -5.0)") == "(-inf, -5.0) %    1  #"
    assert _bar(text, "[-0.5, +0.0)") == "[-0.5, +0.0) %    1  #"
    assert _bar(text, "[+0.5, +1.0)") == "[+0.5, +1.0) %    2  ##"
    assert _bar(text, "[+5.0, +inf)") == "[+5.0, +inf) %    2  ##"
    assert _bar(text, "[+0.0, +0.5)") == "[+0.0, +0.5) %    0"


def test_value_on_an_edge_counts_in_the_bin_above():
    text = report.text_histogram([0.5, -5.0, 5.0, 0.0])

    assert _bar(text, "[+0.0, +0.5)") == "[+0.0, +0.5) %    1  #"
    assert _bar(text, "[+0.5, +1.0)") == "[+0.5, +1.0) %    1  #"
    assert _bar(text, "[-0.5, +0.0)") == "[-0.5, +0.0) %    0"
    assert _bar(text, "(-inf, -5.0)") == "(-inf, -5.0) %    0"
    assert _bar(text, "[-5.0, -4.5)") == "[-5.0, -4.5) %    1  #"
    assert _bar(text, "[+4.5, +5.0)") == "[+4.5, +5.0) %    0"
    assert _bar(text, "[+5.0, +inf)") == "[+5.0, +inf) %    1  #"


def test_histogram_counts_on_own_edges():
    # below -1: none; [-1, 0): -1 and -0.5; [0, 1): 0; from 1 up: 1 and 3
    assert report.histogram_counts([0.0, -1.0, 1.0, -0.5, 3.0], (-1.0, 0.0, 1.0)) == [0, 2, 1, 2]


def test_histogram_refuses_falling_edges_and_nan():
    with pytest.raises(report.ReportError, match="do not rise"):
        report.histogram_counts([0.0], (0.0, 0.0, 1.0))
    with pytest.raises(report.ReportError, match="cannot be binned"):
        report.histogram_counts([float("nan")])


def test_nets_markdown_states_the_wire_and_the_figures():
    corners = _corners()
    text = report.nets_markdown(corners, "Run: the test run.", "nets.png")

    assert "Generated by `urban-pi report --nets` from the run below; do not edit. Run: the test run." in text
    assert "0.8552525 x 0.1 / 0.14 = 0.610895 fF" in text
    assert "self and mutual inductances" in text
    assert "![Pi playback error by corner](nets.png)" in text

    # tt: the 48 against 50 ps net is off by exactly the 2 ps floor and does not count, 103 against 100 ps gives 3 %
    worst = netbench.worst_error_pct([(48.0, 50.0), (103.0, 100.0)])
    assert worst == pytest.approx(100.0 * 3.0 / 100.0)
    # median of |-4| and 3 % is 3.5 %
    assert f"| tt | 2 | {worst:.2f} | 3.50 | 4 | 0 |" in text
    # ff: 1 ps is under the floor; ss: (76 - 80) / 80 = -5 %, 4 ps
    assert "| ff | 1 | 0.00 | 2.50 | 0 | 2 |" in text
    assert "| ss | 1 | 5.00 | 5.00 | 4 | 0 |" in text

    assert "| INVxp33.A.Y.none.rise.thin.100 | tt | 3.25 | 410.0 | 16.15 | 7.50 | 50.00 | 48.00 | -4.00 | -2.00 |" in text
    assert "| BUFx4.A.Y.none.fall.thick.1000 | tt | 3.25 | 410.0 | 16.15 | 7.50 | 100.00 | 103.00 | 3.00 | 3.00 |" in text
    assert "| INVxp33.A.Y.none.rise.thin.100 | ff | 3.25 | 410.0 | 16.15 | 7.50 | 40.00 | 41.00 | 2.50 | 1.00 |" in text
    assert "| INVxp33.A.Y.none.rise.thin.100 | ss | 3.25 | 410.0 | 16.15 | 7.50 | 80.00 | 76.00 | -5.00 | -4.00 |" in text


@pytest.mark.parametrize("order", [0, 1])
def test_nets_markdown_worst_in_both_orders(order):
    small = _net("INVxp33.A.Y.none.rise.thin.100", 100.0, 103.0)
    large = _net("BUFx4.A.Y.none.fall.thick.1000", 100.0, 94.0)
    corners = _corners()
    corners["tt"]["nets"] = [small, large] if order == 0 else [large, small]

    text = report.nets_markdown(corners, "Run: test.", "nets.png")

    # 6 ps of 100 against 3 ps of 100; the median of 3 and 6 % is 4.5 %
    assert "| tt | 2 | 6.00 | 4.50 | 4 | 0 |" in text


def test_nets_markdown_refuses_a_corner_without_nets_or_marked_wrong():
    corners = _corners()
    corners["ff"]["nets"] = []
    with pytest.raises(report.ReportError, match="corner ff has no net"):
        report.nets_markdown(corners, "Run: test.", "nets.png")
    corners = _corners()
    corners["ss"]["corner"] = "tt"
    with pytest.raises(report.ReportError, match="corner ss is marked 'tt'"):
        report.nets_markdown(corners, "Run: test.", "nets.png")


def _swapped_corners():
    corners = _corners()
    for document in corners.values():
        document["decks_simulated"], document["decks_cached"] = 2, 5
    # tt: (130 - 100) / 100 = 30 %
    corners["tt"]["nets"] = [_net("BUFx4.A.Y.none.fall.thick.1000", 100.0, 130.0)]
    return corners


def test_write_nets_writes_report_and_figure(tmp_path):
    _write_corners(tmp_path / "build", _corners())
    _write_corners(tmp_path / "build", _swapped_corners(), "pi_swap_c1_c2")
    output, png = tmp_path / "reports" / "nets.md", tmp_path / "reports" / "figures" / "nets.png"

    text = report.write_nets(tmp_path / "build", output, png, "Run: test.")

    assert output.read_text() == text
    assert "(figures/nets.png)" in text
    assert png.read_bytes().startswith(PNG_SIGNATURE)
    assert "## Fault pi_swap_c1_c2" in text
    assert "| tt | 30.00 | 2 | 5 |" in text


def test_write_nets_fails_on_a_missing_fault_run(tmp_path):
    _write_corners(tmp_path, _corners())
    with pytest.raises(report.ReportError, match=r"faults/pi_swap_c1_c2/run/spec/nets/tt/nets\.json does not exist"):
        report.write_nets(tmp_path, tmp_path / "nets.md", tmp_path / "nets.png", "Run: test.")
    assert not (tmp_path / "nets.md").exists()


def test_write_nets_fails_on_a_missing_corner(tmp_path):
    corners = _corners()
    del corners["ss"]
    _write_corners(tmp_path, corners)
    with pytest.raises(report.ReportError, match=r"spec/nets/ss/nets\.json does not exist"):
        report.write_nets(tmp_path, tmp_path / "nets.md", tmp_path / "nets.png", "Run: test.")
    assert not (tmp_path / "nets.md").exists()


def test_write_nets_fails_on_garbled_json(tmp_path):
    _write_corners(tmp_path, _corners())
    (tmp_path / "signoff" / "urban_pi" / "spec" / "nets" / "ff" / "nets.json").write_text('{"corner": "ff", "nets": [')
    with pytest.raises(report.ReportError, match=r"spec/nets/ff/nets\.json does not parse"):
        report.write_nets(tmp_path, tmp_path / "nets.md", tmp_path / "nets.png", "Run: test.")


def test_write_nets_fails_on_a_result_without_nets(tmp_path):
    corners = _corners()
    corners["tt"] = {"corner": "tt", "decks_simulated": 4, "decks_cached": 0}
    _write_corners(tmp_path, corners)
    with pytest.raises(report.ReportError, match=r"spec/nets/tt/nets\.json has no list of nets"):
        report.write_nets(tmp_path, tmp_path / "nets.md", tmp_path / "nets.png", "Run: test.")


def test_histogram_png_is_written_at_800_by_500(tmp_path):
    path = tmp_path / "nets.png"
    report.write_pi_histogram_png({"tt": [-4.0, 0.3, 0.7], "ff": [1.2, -0.4], "ss": [7.5, -6.2]}, path, "Run: test.")

    data = path.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    # width and height are the first two words of the IHDR chunk
    assert int.from_bytes(data[16:20], "big") == 800
    assert int.from_bytes(data[20:24], "big") == 500


def test_histogram_png_refuses_an_empty_corner(tmp_path):
    with pytest.raises(report.ReportError, match="corner ss has no pi playback error"):
        report.write_pi_histogram_png({"tt": [1.0], "ff": [0.5], "ss": []}, tmp_path / "nets.png", "Run: test.")
    with pytest.raises(report.ReportError, match="no corner"):
        report.write_pi_histogram_png({}, tmp_path / "nets.png", "Run: test.")
    assert not (tmp_path / "nets.png").exists()


def test_report_of_a_two_output_cell_needs_the_earlier_figures(tmp_path):
    summary = {"points": 1, "cpu_s": 1.0, "cpu_s_per_point": 1.0,
               "cells": [{"cell": "FAx1", "corner": "tt", "series": 36, "points": 1, "cpu_s": 1.0,
                          "grid": {"CON/A": "7x7", "SN/A": "8x8"}}]}
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "characterization.json").write_text(json.dumps(summary))
    models = tmp_path / "signoff" / "urban_pi" / "models"
    models.mkdir(parents=True)
    (models.parent / "report.json").write_text(json.dumps(_signoff([_item("FAx1/tt/slew/A-CON/rise", 1.0, 1.0)])))
    (models / "reference.tt.csv").write_text("cell,arc,own_ps,kit_ps\nFAx1,A-SN@B&!CI,90,100\n")

    with pytest.raises(report.ReportError, match="other output open .*absent.json does not exist"):
        report.write_characterization(tmp_path, tmp_path / "out.md", "Run: test.", tmp_path / "absent.json")


# BENCH BUDGET

def _cost_row(net, operating, with_stage, without_stage, corner="tt"):
    return {"net": net, "corner": corner, "operating_point_cpu_s": operating, "net_with_nodesets_cpu_s": with_stage,
            "net_without_nodesets_cpu_s": without_stage, "delay_with_nodesets_ps": 1.0,
            "delay_without_nodesets_ps": 1.0}


@pytest.mark.parametrize("order", [0, 1])
def test_dearest_net_deck_in_both_orders(order):
    cheap = _cost_row("FAx1.A.CON.B=0_CI=1.rise.thin.250", 0.1, 1.3, 1.6)
    dear = _cost_row("FAx1.A.SN.B=1_CI=0.rise.thin.250", 0.2, 2.0, 1.4, corner="ss")
    rows = [cheap, dear] if order == 0 else [dear, cheap]

    # 0.2 + 2.0 against 0.1 + 1.3, the operating point counted with the deck that it serves
    assert report.dearest_net_deck({"nets": rows}) == (pytest.approx(2.2), 1.4, f"{dear['net']} at ss")


@pytest.mark.parametrize("cost, message", [
    ({}, "no nets"),
    ({"nets": []}, "no nets"),
    ({"nets": [_cost_row("n", 0.1, None, 1.0)]}, "no positive net_with_nodesets_cpu_s"),
    ({"nets": [_cost_row("n", 0.1, 1.0, "1.0")]}, "no positive net_without_nodesets_cpu_s"),
    ({"nets": [_cost_row("n", 0.0, 1.0, 1.0)]}, "no positive operating_point_cpu_s"),
])
def test_dearest_net_deck_refuses(cost, message):
    with pytest.raises(report.ReportError, match=message):
        report.dearest_net_deck(cost)


def _bench(corner, *rows):
    return {"corner": corner, "nets": [{"net": net, "net_cpu_s": net_cpu, "pi_cpu_s": pi_cpu}
                                       for net, net_cpu, pi_cpu in rows]}


@pytest.mark.parametrize("order", [0, 1])
def test_dearest_bench_deck_in_both_orders(order):
    documents = [_bench("tt", ("FAx1.a", 1.5, 0.4)), _bench("ss", ("FAx1.a", 1.2, 3.0), ("NAND2xp33.b", 0.3, 0.2))]
    documents = documents if order == 0 else documents[::-1]

    assert report.dearest_bench_deck(documents) == (3.0, "FAx1.a/ss/pi")


def test_dearest_bench_deck_refuses_a_missing_time():
    with pytest.raises(report.ReportError, match="no positive net_cpu_s"):
        report.dearest_bench_deck([{"corner": "tt", "nets": [{"net": "FAx1.a", "pi_cpu_s": 1.0}]}])
    with pytest.raises(report.ReportError, match="hold no net"):
        report.dearest_bench_deck([{"corner": "tt", "nets": []}])


SAMPLE_NETS = ("FAx1.A.CON.B=0_CI=1.rise.thin.250", "FAx1.A.SN.B=1_CI=0.rise.thin.250", "NAND2xp33.A.Y.B=1.rise.thin.100")


def _budget(quiet, busy, run="Run: cost."):
    sample = tuple(parse(name) for name in SAMPLE_NETS)
    cost = {"run": run, "nets": [_cost_row(SAMPLE_NETS[0], 0.5, quiet - 0.5, 3.0)]}
    return report.budget_markdown(cost, NetList("INVx2", 1.0, 20.0, sample, sample), ["ff", "ss", "tt"],
                                  [_bench("tt", (SAMPLE_NETS[0], busy, 0.1))])


def test_budget_by_hand_at_the_quiet_price():
    lines = _budget(2.0, 1.0)

    # FAx1: 2 nets x 3 decks x 3 corners = 18 decks at 2 CPU-s, 36 CPU-s, 0.3 min on 2 cores; all: 27, 54, 0.45
    assert "| FAx1 | 2 | 18 | 36 | 0.3 |" in lines
    assert "| every driver | 3 | 27 | 54 | 0.5 |" in lines
    assert any("2.000 CPU-s with its operating point, against 3.000 CPU-s without it" in line for line in lines)
    assert any("(Run: cost.)" in line for line in lines)


def test_budget_takes_the_busy_price_when_dearer():
    lines = _budget(2.0, 4.0)

    # 18 FAx1 decks at 4 CPU-s
    assert "| FAx1 | 2 | 18 | 72 | 0.6 |" in lines
    assert any("The budget takes the larger, 4.000 CPU-s a deck." in line for line in lines)


def test_budget_needs_a_named_run():
    with pytest.raises(report.ReportError, match="does not name its run"):
        _budget(2.0, 1.0, run="")


# EFFECTIVE CAPACITANCE

def _ceff_net(name, net_ps, ours_ps, iterations=(3, 4), share=1.0, kit_ps=None, inside=True, corner="tt"):
    """A net of the nets bench at its driver delay, far-end delay and far-end slew in ngspice and in our calculator
    on our Liberty, with the table at Ceff1 2 ps under the calculator and the lumped run 1 ps under the table."""
    row = _net(name, net_ps[0], net_ps[0], corner)
    row["far_delay_ps"], row["far_slew_ps"] = net_ps[1], net_ps[2]
    own = {"total_ff": 100.0, "ceff1_ff": 100.0 * share, "ceff2_ff": 110.0, "iterations1": iterations[0],
           "iterations2": iterations[1], "driver_delay_ps": ours_ps[0], "driver_slew_ps": 30.0,
           "far_delay_ps": ours_ps[1], "far_slew_ps": ours_ps[2], "elmore_ps": 20.0, "shielded": share < 0.8,
           "ceff1_inside": True, "outside": 0, "steps": 0, "table_delay_ps": ours_ps[0] - 2.0}
    kit = dict(own, driver_delay_ps=kit_ps or net_ps[0], ceff1_inside=inside)
    row["sta"] = {"own": {"urban_pi": own}, "kit": {"urban_pi": kit}}
    row["lumped"] = {"ceff1_ff": own["ceff1_ff"], "delay_ps": ours_ps[0] - 3.0, "slew_ps": 30.0, "cpu_s": 0.5}
    row["ceff_split"] = netbench.delay_split(ours_ps[0], ours_ps[0] - 2.0, ours_ps[0] - 3.0, net_ps[0])
    return row


def _missing_net(name, corner="tt"):
    row = _ceff_net(name, (100.0, 150.0, 80.0), (100.0, 150.0, 80.0), corner=corner)
    row["sta"]["own"]["urban_pi"] = {"error": "Ceff2 changed by more than 0.01 % at each of 50 iterations"}
    row["lumped"], row["ceff_split"] = None, None
    return row


def _ceff_corners():
    return {"tt": _corner("tt", [_ceff_net("BUFx4.A.Y.none.rise.thin.1000", (120.0, 240.0, 100.0),
                                           (123.0, 250.0, 92.0), (4, 7), 0.5, kit_ps=150.0, inside=False),
                                 _ceff_net("NAND2xp33.A.Y.B=1.rise.thin.100", (50.0, 58.0, 40.0),
                                           (52.0, 60.0, 41.0), (1, 2), kit_ps=55.0)]),
            "ff": _corner("ff", [_ceff_net("NAND2xp33.A.Y.B=1.rise.thin.100", (40.0, 46.0, 30.0), (41.0, 47.0, 30.5),
                                           (2, 2), kit_ps=44.0, corner="ff"),
                                 _missing_net("BUFx4.A.Y.none.rise.thin.1000", "ff")]),
            "ss": _corner("ss", [_ceff_net("NAND2xp33.A.Y.B=1.rise.thin.100", (80.0, 90.0, 60.0), (76.0, 90.0, 63.0),
                                           (5, 3), kit_ps=60.0, corner="ss")])}


def test_ceff_errors_by_hand_with_sign_and_the_nets_without_a_figure():
    errors, missing = report.ceff_errors(_ceff_corners()["ff"]["nets"])

    # (41 - 40) / 40, (47 - 46) / 46 and (30.5 - 30) / 30
    assert errors["driver_delay_ps"] == pytest.approx([2.5])
    assert errors["far_delay_ps"] == pytest.approx([100.0 / 46.0])
    assert errors["far_slew_ps"] == pytest.approx([100.0 * 0.5 / 30.0])
    assert missing == [("BUFx4.A.Y.none.rise.thin.1000",
                        "Ceff2 changed by more than 0.01 % at each of 50 iterations")]


@pytest.mark.parametrize("order", [1, -1])
def test_iteration_counts_least_median_most_in_both_orders(order):
    rows = [_ceff_net(f"n{count}", (100.0, 150.0, 80.0), (100.0, 150.0, 80.0), (count, 10 - count))
            for count in (2, 7, 3)][::order]
    rows.append(_missing_net("m"))
    assert report.iteration_counts(rows) == {"iterations1": (2, 3.0, 7), "iterations2": (3, 7.0, 8)}


@pytest.mark.parametrize("field, value, message, function", [
    ("iterations1", 2.5, "iterations1 2.5", report.iteration_counts),
    ("iterations2", True, "iterations2 True", report.iteration_counts),
    ("iterations1", 0, "iterations1 0", report.iteration_counts),
    ("driver_delay_ps", "52", "driver_delay_ps '52'", report.ceff_errors),
    ("far_slew_ps", None, "far_slew_ps None", report.ceff_errors),
])
def test_ceff_figures_refuse_a_garbled_figure(field, value, message, function):
    row = _ceff_net("a", (100.0, 150.0, 80.0), (100.0, 150.0, 80.0))
    row["sta"]["own"]["urban_pi"][field] = value
    with pytest.raises(report.ReportError, match=f"net a has {message}"):
        function([row])


def test_ceff_figures_refuse_a_net_without_figures_or_split():
    row = _ceff_net("a", (100.0, 150.0, 80.0), (100.0, 150.0, 80.0))
    del row["sta"]
    with pytest.raises(report.ReportError, match="net a has no figures of our calculator on our Liberty"):
        report.ceff_errors([row])
    row = _ceff_net("a", (100.0, 150.0, 80.0), (100.0, 150.0, 80.0))
    del row["ceff_split"]
    with pytest.raises(report.ReportError, match="net a has no ceff_split"):
        report.split_summary([row])
    row = _ceff_net("a", (100.0, 150.0, 80.0), (100.0, 150.0, 80.0))
    row["ceff_split"] = None
    with pytest.raises(report.ReportError, match="net a has a figure of our calculator but no split"):
        report.split_summary([row])


@pytest.mark.parametrize("order", [1, -1])
def test_split_summary_median_and_worst_of_each_term_in_both_orders(order):
    rows = [_ceff_net("a", (100.0, 150.0, 80.0), (104.0, 150.0, 80.0)),
            _ceff_net("b", (50.0, 60.0, 40.0), (49.0, 60.0, 40.0)),
            _ceff_net("c", (200.0, 260.0, 90.0), (196.0, 260.0, 90.0)), _missing_net("m")][::order]

    found = report.split_summary(rows)

    # The table is 1 ps over the lumped run, the calculator 2 ps over the table: 1, 2 and 0.5 % against 100, 50 and
    # 200 ps, and 2, 4 and 1 %
    assert found["nets"] == 3
    assert found["table_pct"] == pytest.approx((1.0, 2.0))
    assert found["source_pct"] == pytest.approx((2.0, 4.0))
    # The lumped run against the net: +1, -8 and -3.5 %, median -3.5 and worst -8, the largest magnitude
    assert found["ceff1_pct"] == pytest.approx((-3.5, -8.0))
    # In all: +4, -2 and -2 %
    assert found["total_pct"] == pytest.approx((-2.0, 4.0))


def test_ceff_markdown_names_the_run_and_every_section():
    text = report.ceff_markdown(_ceff_corners(), "Run: the test run.", "ceff.png")

    assert "Generated by `urban-pi report --ceff` from the run below; do not edit. Run: the test run." in text
    # tt: BUFx4 2.5 %, 4.17 % and -8 % (shielded); NAND2xp33 is off by 2 ps at most, within the floor
    assert "| tt | 2 | 0 | 2.50 | 4.17 | 0.00 | 8.00 | 1 |" in text
    # ff: one net without a figure and one within the floor; ss: 4 ps of 80 and 3 ps of 60
    assert "| ff | 2 | 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0 |" in text
    assert "| ss | 1 | 0 | 5.00 | 0.00 | 5.00 | 0.00 | 0 |" in text
    # kit: tt has NAND2xp33 inside (10 %) and BUFx4 outside; ff has 10 and 0 % inside
    assert "| tt | 10.00 | 1 | 1 | 0 |" in text
    assert "| ff | 5.00 | 2 | 0 | 0 |" in text
    assert "| ss | 25.00 | 1 | 0 | 0 |" in text
    assert "| tt | 1 | 2.5 | 4 | 2 | 4.5 | 7 |" in text
    assert "- ff: BUFx4.A.Y.none.rise.thin.1000, Ceff2 changed by more than 0.01 % at each of 50 iterations" in text
    assert "![Error of our calculator by corner](ceff.png)" in text
    for heading in ("## Error histograms", "## Iterations", "## Driver-delay error in three terms",
                    "## The kit's tables", "## Nets without a figure"):
        assert heading in text


def test_ceff_markdown_without_an_inside_kit_net_says_so():
    corners = _ceff_corners()
    corners["ss"]["nets"][0]["sta"]["kit"]["urban_pi"]["ceff1_inside"] = False
    text = report.ceff_markdown(corners, "Run: test.", "ceff.png")
    assert "| ss | none inside | 0 | 1 | 0 |" in text


def test_write_ceff_writes_report_and_figure(tmp_path):
    _write_corners(tmp_path / "build", _ceff_corners())
    output, png = tmp_path / "reports" / "ceff.md", tmp_path / "reports" / "figures" / "ceff.png"

    text = report.write_ceff(tmp_path / "build", output, png, "Run: test.")

    assert output.read_text() == text
    assert "(figures/ceff.png)" in text
    assert png.read_bytes().startswith(PNG_SIGNATURE)


def test_write_ceff_fails_on_a_missing_corner(tmp_path):
    corners = _ceff_corners()
    del corners["ff"]
    _write_corners(tmp_path, corners)
    with pytest.raises(report.ReportError, match=r"spec/nets/ff/nets\.json does not exist"):
        report.write_ceff(tmp_path, tmp_path / "ceff.md", tmp_path / "ceff.png", "Run: test.")
    assert not (tmp_path / "ceff.md").exists()


def test_write_ceff_fails_on_a_corner_without_a_figure(tmp_path):
    corners = _ceff_corners()
    corners["ss"]["nets"] = [_missing_net("NAND2xp33.A.Y.B=1.rise.thin.100", "ss")]
    _write_corners(tmp_path, corners)
    with pytest.raises(report.ReportError, match="corner ss has no net with a figure of our calculator"):
        report.write_ceff(tmp_path, tmp_path / "ceff.md", tmp_path / "ceff.png", "Run: test.")
    assert not (tmp_path / "ceff.png").exists()


def test_histogram_table_counts_each_label_in_its_column():
    lines = report.histogram_table({"delay": [-6.0, 0.2, 0.3], "slew": [0.5, 7.0]})

    assert lines[0] == "| Error (%) | delay | slew |"
    assert len(lines) == 2 + 20 + 2
    assert "| below -5.0 | 1 | 0 |" in lines
    assert "| +0.0 to +0.5 | 2 | 0 |" in lines
    assert "| +0.5 to +1.0 | 0 | 1 |" in lines
    assert "| +5.0 and above | 0 | 1 |" in lines


def test_report_command_writes_the_ceff_report_and_names_its_run(tmp_path, capsys):
    _write_corners(tmp_path / "build", _ceff_corners())
    output = tmp_path / "reports" / "ceff.md"

    assert cli.main(["--build", str(tmp_path / "build"), "report", "--ceff", "--output", str(output)]) == 0

    png = tmp_path / "reports" / "ceff_error.png"
    assert f"wrote {output} and {png}" in capsys.readouterr().out
    assert "do not edit. Run: `make characterize` and `signoff run signoff/urban_pi.toml` from " \
        in output.read_text()
    assert png.read_bytes().startswith(PNG_SIGNATURE)


def test_report_command_with_a_garbled_ceff_row_fails(tmp_path, capsys):
    corners = _ceff_corners()
    corners["ss"]["nets"][0]["sta"]["own"]["urban_pi"]["far_delay_ps"] = "90"
    _write_corners(tmp_path / "build", corners)

    assert cli.main(["--build", str(tmp_path / "build"), "report", "--ceff", "--output",
                     str(tmp_path / "ceff.md")]) == 2
    assert "far_delay_ps '90'" in capsys.readouterr().err
    assert not (tmp_path / "ceff.md").exists()


def test_two_output_figures_of_a_build(tmp_path, monkeypatch):
    # A build with FAx1 characterised at tt, whose reference rows and sign-off items are read by the helpers below
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "characterization.json").write_text(json.dumps({"cells": [
        {"cell": "FAx1_ASAP7_75t_R", "corner": "tt", "arcs": {"CON/A/rise": {}, "SN/A/rise": {}}},
        {"cell": "INVx2_ASAP7_75t_R", "corner": "tt", "arcs": {"Y/A/rise": {}}}]}))
    (tmp_path / "signoff" / "urban_pi").mkdir(parents=True)
    (tmp_path / "signoff" / "urban_pi" / "report.json").write_text(json.dumps(_signoff([])))
    monkeypatch.setattr(report, "two_output_cells", lambda summary: ["FAx1_ASAP7_75t_R"])
    monkeypatch.setattr(report, "_reference_rows", lambda build, corner: [])
    monkeypatch.setattr(report, "group_medians", lambda rows, name, functions: {"cell": name, "outputs": functions})
    monkeypatch.setattr(report, "worst_grid_slews", lambda found, name, corner: {"corner": corner})

    figures = report.two_output_figures(tmp_path, "a run")

    assert figures["run"] == "a run"
    tt = figures["cells"]["FAx1_ASAP7_75t_R"]["tt"]
    assert tt["groups"]["cell"] == "FAx1_ASAP7_75t_R"
    assert set(tt["groups"]["outputs"]) == {"CON", "SN"}
    assert tt["slews"] == {"corner": "tt"}


# WHOLE LIBRARY

REFERENCE_HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"

# Our value and the kit's of each reference row, printed to six digits as signoff prints them
REFERENCE = {
    # R: 10, 3 and 5 % give 5; L: 20 and 4 % give 12; both: 3, 4, 5, 10 and 20 % give 5
    "tt": [("INVx2_ASAP7_75t_R", "11.0000", "10.0000"), ("INVx2_ASAP7_75t_R", "9.70000", "10.0000"),
           ("INVx2_ASAP7_75t_R", "10.5000", "10.0000"), ("INVx2_ASAP7_75t_L", "20.0000", "25.0000"),
           ("INVx2_ASAP7_75t_L", "26.0000", "25.0000")],
    # R: 2 and 10 % give 6; L: 4 and 8 % give 6; both: 2, 4, 8 and 10 % give 6
    "ff": [("INVx2_ASAP7_75t_R", "10.2000", "10.0000"), ("INVx2_ASAP7_75t_R", "9.00000", "10.0000"),
           ("INVx2_ASAP7_75t_L", "52.0000", "50.0000"), ("INVx2_ASAP7_75t_L", "46.0000", "50.0000")],
}


def _reference_csv(rows):
    return REFERENCE_HEADER + "".join(f"{cell},A-Y,combinational,cell_rise,0 {position},{own},{kit}\n"
                                      for position, (cell, own, kit) in enumerate(rows))


def _library_report():
    arcs = []
    for cell in ("INVx2_ASAP7_75t_R", "INVx2_ASAP7_75t_L"):
        for corner in ("tt", "ff"):
            arcs += [_item(f"{cell}/{corner}/delay/A-Y/rise", 10.1, 10.0),
                     _item(f"{cell}/{corner}/slew/A-Y/fall/between", 20.0, 20.1)]
    liberty = [{"name": "tt/opensta", "status": "pass", "text": "0 complaints from OpenSTA"},
               {"name": "NAND2xp33_ASAP7_75t_L/tt/present", "status": "fail",
                "text": "NAND2xp33_ASAP7_75t_L is not in the lib of corner tt", "may_stand": True,
                "pending": "its A-Y fall delay missed by 6.10 % between grid points"}]
    return {"name": "urban_pi", "verdict": "OPEN",
            "figures": {"kit_median_error_tt_plain_pct": 5.0, "kit_median_error_ff_plain_pct": 6.0},
            "checks": {"liberty": {"status": "open", "items": liberty}, "arcs": {"status": "pass", "items": arcs},
                       "reference": {"status": "pass", "items": [
                           {"name": "tt/plain", "status": "pass", "text": "5 %"},
                           {"name": "ff/plain", "status": "pass", "text": "6 %"}]}}}


def _library_summary():
    cells = [{"cell": "INVx2_ASAP7_75t_R", "corner": "tt", "points": 100, "cpu_s": 4.0},
             {"cell": "INVx2_ASAP7_75t_R", "corner": "ff", "points": 100, "cpu_s": 6.0},
             {"cell": "INVx2_ASAP7_75t_L", "corner": "tt", "points": 150, "cpu_s": 15.0},
             {"cell": "INVx2_ASAP7_75t_L", "corner": "ff", "points": 150, "cpu_s": 30.0}]
    return {"points": 500, "cpu_s": 55.0, "cpu_s_per_point": 0.11, "decks_simulated": 40, "decks_cached": 0,
            "cells": cells, "kit_index": []}


def _library_build(build, signoff_report=None, reference=None, log=None):
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "characterization.json").write_text(json.dumps(_library_summary()))
    models = build / "signoff" / "urban_pi" / "models"
    models.mkdir(parents=True)
    (build / "signoff" / "urban_pi" / "report.json").write_text(json.dumps(signoff_report or _library_report()))
    for corner, rows in (REFERENCE if reference is None else reference).items():
        (models / f"reference.{corner}.csv").write_text(_reference_csv(rows))
    if log is not None:
        (build / "signoff.log").write_text(log)
    return build


def _reference_rows_of(corner):
    return list(csv.DictReader(io.StringIO(_reference_csv(REFERENCE[corner]))))


def test_flavour_medians_by_hand():
    medians = report.library_kit_medians({corner: _reference_rows_of(corner) for corner in REFERENCE},
                                         _library_report())

    assert medians["tt"]["flavours"] == {"R": (pytest.approx(5.0), 3), "L": (pytest.approx(12.0), 2)}
    assert medians["tt"]["pooled"] == pytest.approx(5.0)
    assert medians["ff"]["flavours"] == {"R": (pytest.approx(6.0), 2), "L": (pytest.approx(6.0), 2)}
    assert medians["ff"]["pooled"] == pytest.approx(6.0)
    assert medians["ff"]["signoff"] == 6.0


@pytest.mark.parametrize("figure, agrees", [(5.0010, True), (5.0011, False), (4.9990, True), (4.9989, False)])
def test_pooled_median_against_signoff_within_the_printed_digits(figure, agrees):
    signoff_report = _library_report()
    signoff_report["figures"]["kit_median_error_tt_plain_pct"] = figure
    rows = {corner: _reference_rows_of(corner) for corner in REFERENCE}

    # 10.5000 against 10.0000, each within 0.00005: from 100 x 0.4999 / 10.00005 = 4.99898 to
    # 100 x 0.5001 / 9.99995 = 5.00103 %
    if agrees:
        assert report.library_kit_medians(rows, signoff_report)["tt"]["signoff"] == figure
    else:
        with pytest.raises(report.ReportError, match="corner tt.*disagrees"):
            report.library_kit_medians(rows, signoff_report)


def test_flavour_medians_need_every_corner_and_its_figure():
    rows = {corner: _reference_rows_of(corner) for corner in REFERENCE}
    rows["ff"] = []
    with pytest.raises(report.ReportError, match="no row at corner ff"):
        report.library_kit_medians(rows, _library_report())
    signoff_report = _library_report()
    del signoff_report["figures"]["kit_median_error_ff_plain_pct"]
    with pytest.raises(report.ReportError, match="None as figure kit_median_error_ff_plain_pct"):
        report.library_kit_medians({corner: _reference_rows_of(corner) for corner in REFERENCE}, signoff_report)


@pytest.mark.parametrize("field, value, message", [
    ("own_ps", "x", "own_ps 'x'"),
    ("kit_ps", "", "kit_ps ''"),
    ("kit_ps", "nan", "kit_ps 'nan'"),
    ("cell", "INVx2_ASAP7_75t_Q", "INVx2_ASAP7_75t_Q"),
    ("cell", "INVx2", "'INVx2'"),
])
def test_garbled_reference_row_of_the_library_fails(field, value, message):
    rows = {corner: _reference_rows_of(corner) for corner in REFERENCE}
    rows["ff"][1][field] = value
    with pytest.raises(report.ReportError, match=message):
        report.library_kit_medians(rows, _library_report())


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_error_by_flavour_on_and_between_points_in_both_orders(order):
    small = _item("INVx2_ASAP7_75t_L/tt/delay/A-Y/rise", 10.2, 10.0)
    large = _item("NAND2xp33_ASAP7_75t_L/tt/slew/A-Y/fall", 33.0, 30.0)
    between_small = _item("INVx2_ASAP7_75t_L/tt/delay/A-Y/rise/between", 10.1, 10.0)
    between_large = _item("NAND2xp33_ASAP7_75t_L/tt/delay/A-Y/rise/between", 10.4, 10.0)
    other_flavour = _item("INVx2_ASAP7_75t_R/tt/delay/A-Y/rise", 50.0, 25.0)
    other_corner = _item("INVx2_ASAP7_75t_L/ff/delay/A-Y/rise", 50.0, 25.0)
    items = [small, large, between_small, between_large] if order == 0 else \
        [between_large, between_small, large, small]

    worst = report.worst_arcs_by_flavour(_signoff(items + [other_flavour, other_corner]))

    # on the grid: |33 - 30| / 30 = 10 % against 2 %; between: 4 % against 1 %
    assert worst[("L", "tt", "on")] == {"error_pct": pytest.approx(10.0), "error_ps": pytest.approx(3.0),
                                        "item": "NAND2xp33_ASAP7_75t_L/tt/slew/A-Y/fall", "status": "pass"}
    assert worst[("L", "tt", "between")]["error_pct"] == pytest.approx(4.0)
    assert worst[("L", "tt", "between")]["item"] == "NAND2xp33_ASAP7_75t_L/tt/delay/A-Y/rise/between"
    assert worst[("R", "tt", "on")]["error_pct"] == pytest.approx(100.0)
    assert set(worst) == {("L", "tt", "on"), ("L", "tt", "between"), ("R", "tt", "on"), ("L", "ff", "on")}


@pytest.mark.parametrize("name, message", [
    ("INVx2_ASAP7_75t_L/tt/delay/A-Y/rise/bend", "neither on a grid point nor between"),
    ("INVx2_ASAP7_75t_L/tt/delay/A-Y", "neither on a grid point nor between"),
    ("INVx2_ASAP7_75t_Q/tt/delay/A-Y/rise", "INVx2_ASAP7_75t_Q"),
])
def test_worst_arc_error_refuses_an_unread_item(name, message):
    with pytest.raises(report.ReportError, match=message):
        report.worst_arcs_by_flavour(_signoff([_item(name, 1.0, 1.0)]))


def test_failed_cells_listed_with_their_measured_error():
    signoff_report = _library_report()
    failed = _item("INVx2_ASAP7_75t_L/ff/delay/A-Y/rise", 11.0, 10.0)
    failed["status"] = "fail"
    smaller = _item("INVx2_ASAP7_75t_L/ff/slew/A-Y/rise/between", 10.6, 10.0)
    smaller["status"] = "fail"
    signoff_report["checks"]["arcs"]["items"] += [smaller, failed]

    misses = report.library_misses(signoff_report)

    assert [(miss["cell"], miss["corner"]) for miss in misses] == [("INVx2_ASAP7_75t_L", "ff"),
                                                                   ("NAND2xp33_ASAP7_75t_L", "tt")]
    assert misses[0]["measured"] == "10.00 % (1.00 ps) at INVx2_ASAP7_75t_L/ff/delay/A-Y/rise"
    assert misses[0]["in_library"] and misses[0]["pending"] is None
    assert misses[1]["measured"] == "its A-Y fall delay missed by 6.10 % between grid points"
    assert not misses[1]["in_library"]
    assert report.pending_rows(signoff_report["name"], misses) == [
        "urban_pi:liberty:INVx2_ASAP7_75t_L/ff/present  10.00 % (1.00 ps) at INVx2_ASAP7_75t_L/ff/delay/A-Y/rise",
        "urban_pi:liberty:NAND2xp33_ASAP7_75t_L/tt/present  its A-Y fall delay missed by 6.10 % between grid points"]


def test_failed_corner_item_is_a_corner_miss():
    signoff_report = _library_report()
    signoff_report["checks"]["liberty"]["items"][0].update(status="fail", text="3 complaints from OpenSTA")

    misses = report.library_misses(signoff_report)

    assert misses[0]["cell"] is None and misses[0]["corner"] == "tt"
    assert report.pending_rows("urban_pi", misses)[0] == "urban_pi:liberty:tt/present  3 complaints from OpenSTA"


def test_misses_need_the_liberty_check_and_known_statuses():
    signoff_report = _library_report()
    del signoff_report["checks"]["liberty"]
    with pytest.raises(report.ReportError, match="no liberty check"):
        report.library_misses(signoff_report)
    signoff_report = _library_report()
    signoff_report["checks"]["liberty"]["items"][0]["status"] = "maybe"
    with pytest.raises(report.ReportError, match="tt/opensta has status 'maybe'"):
        report.library_misses(signoff_report)


def test_cpu_a_point_by_flavour_and_in_all():
    cost = report.cpu_by_flavour(_library_summary())

    # R: 10 CPU-s over 200 points; L: 45 over 300; all: 55 over 500
    assert cost["R"] == {"cells": 2, "points": 200, "cpu_s": pytest.approx(10.0)}
    assert cost["L"] == {"cells": 2, "points": 300, "cpu_s": pytest.approx(45.0)}
    summary = _library_summary()
    summary["points"] = 499
    with pytest.raises(report.ReportError, match="499 points.*500"):
        report.cpu_by_flavour(summary)


def test_write_library_names_the_run_and_every_figure(tmp_path):
    build = _library_build(tmp_path / "build", log="PASS  faults\nSIGNOFF OPEN urban_pi (not signed off): 6 passed\n")
    output = tmp_path / "reports" / "library.md"

    rows = report.write_library(build, output, "Run: the test run.")

    text = output.read_text()
    assert text.startswith("# Whole library\n\nGenerated by `urban-pi report --library` from the run below; do not "
                           "edit. Run: the test run.\n")
    assert "| tt | 5.00 | 12.00 | 5.00 | 5.00 |" in text
    assert "| ff | 6.00 | 6.00 | 6.00 | 6.00 |" in text
    assert "| L | tt | on the grid | 1.00 | 0.10 | INVx2_ASAP7_75t_L/tt/delay/A-Y/rise | pass |" in text
    assert "| R | ff | between points | 0.50 | 0.10 | INVx2_ASAP7_75t_R/ff/slew/A-Y/fall/between | pass |" in text
    assert "| NAND2xp33_ASAP7_75t_L | tt | liberty | its A-Y fall delay missed by 6.10 % between grid points | " \
           "left out | yes |" in text
    assert "| R | 2 | 200 | 10.0 | 0.050 |" in text
    assert "| L | 2 | 300 | 45.0 | 0.150 |" in text
    assert "| all | 4 | 500 | 55.0 | 0.110 |" in text
    assert "SIGNOFF OPEN urban_pi (not signed off): 6 passed" in text
    assert rows == ["urban_pi:liberty:NAND2xp33_ASAP7_75t_L/tt/present  its A-Y fall delay missed by 6.10 % "
                    "between grid points"]


def test_write_library_without_a_log_takes_the_verdict(tmp_path):
    build = _library_build(tmp_path / "build")
    report.write_library(build, tmp_path / "library.md", "Run: test.")
    assert "no signoff log" in (tmp_path / "library.md").read_text()
    assert "verdict OPEN" in (tmp_path / "library.md").read_text()


@pytest.mark.parametrize("log, message", [
    ("PASS  faults\n", "does not end in a verdict"),
    ("", "does not end in a verdict"),
    ("SIGNOFF PASS urban_pi\n", "PASS.*OPEN"),
])
def test_write_library_refuses_a_log_of_another_run(tmp_path, log, message):
    build = _library_build(tmp_path / "build", log=log)
    with pytest.raises(report.ReportError, match=message):
        report.write_library(build, tmp_path / "library.md", "Run: test.")
    assert not (tmp_path / "library.md").exists()


def test_write_library_fails_on_a_missing_corner_table(tmp_path):
    build = _library_build(tmp_path / "build")
    (build / "signoff" / "urban_pi" / "models" / "reference.ff.csv").unlink()
    with pytest.raises(report.ReportError, match="reference.ff.csv does not exist"):
        report.write_library(build, tmp_path / "library.md", "Run: test.")
    assert not (tmp_path / "library.md").exists()


def test_write_library_fails_on_a_garbled_row(tmp_path):
    reference = {corner: list(rows) for corner, rows in REFERENCE.items()}
    reference["tt"][2] = ("INVx2_ASAP7_75t_R", "10.5.0", "10.0000")
    build = _library_build(tmp_path / "build", reference=reference)
    with pytest.raises(report.ReportError, match="own_ps '10.5.0'"):
        report.write_library(build, tmp_path / "library.md", "Run: test.")


def test_write_library_needs_rows_of_each_cell_in_the_library(tmp_path):
    reference = {"tt": REFERENCE["tt"][:3], "ff": REFERENCE["ff"]}
    build = _library_build(tmp_path / "build", reference=reference)
    with pytest.raises(report.ReportError, match="no row of INVx2_ASAP7_75t_L at tt"):
        report.write_library(build, tmp_path / "library.md", "Run: test.")


def test_write_library_needs_both_places_of_each_cell(tmp_path):
    signoff_report = _library_report()
    signoff_report["checks"]["arcs"]["items"] = [item for item in signoff_report["checks"]["arcs"]["items"]
                                                 if item["name"] != "INVx2_ASAP7_75t_R/ff/slew/A-Y/fall/between"]
    build = _library_build(tmp_path / "build", signoff_report=signoff_report)
    with pytest.raises(report.ReportError, match="no arc item of INVx2_ASAP7_75t_R at ff between points"):
        report.write_library(build, tmp_path / "library.md", "Run: test.")


def test_report_command_writes_the_library_report_and_prints_the_rows(tmp_path, capsys):
    build = _library_build(tmp_path / "build")
    output = tmp_path / "reports" / "library.md"

    assert cli.main(["--build", str(build), "report", "--library", "--output", str(output)]) == 0

    printed = capsys.readouterr().out
    assert f"wrote {output}" in printed
    assert "urban_pi:liberty:NAND2xp33_ASAP7_75t_L/tt/present  its A-Y fall delay" in printed
    assert "do not edit. Run: `make full`" in output.read_text()


def test_report_command_with_a_missing_corner_table_exits_2(tmp_path, capsys):
    build = _library_build(tmp_path / "build")
    (build / "signoff" / "urban_pi" / "models" / "reference.tt.csv").unlink()

    assert cli.main(["--build", str(build), "report", "--library", "--output", str(tmp_path / "library.md")]) == 2
    assert "reference.tt.csv does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("log, accepted", [
    ("SIGNOFF OPEN urban_pi: 6 passed; open: liberty\n", True),
    ("SIGNOFF OPEN urban_pi_full: 6 passed\n", False),
])
def test_verdict_line_with_a_colon_after_the_name(tmp_path, log, accepted):
    build = _library_build(tmp_path / "build", log=log)
    if accepted:
        report.write_library(build, tmp_path / "library.md", "Run: test.")
        assert log.strip() in (tmp_path / "library.md").read_text()
    else:
        with pytest.raises(report.ReportError, match="not one run"):
            report.write_library(build, tmp_path / "library.md", "Run: test.")


def test_report_names_the_run_given(tmp_path, monkeypatch, capsys):
    build = _library_build(tmp_path / "build")
    monkeypatch.chdir(tmp_path)
    output = tmp_path / "library.md"
    status = cli.main(["report", "--library", "--build", str(build), "--output", str(output),
                       "--run", "`make full` at commit abc1234"])
    assert status == 0
    assert "Run: `make full` at commit abc1234" in output.read_text()
