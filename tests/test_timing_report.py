import pytest

from urban_pi import sta, timing_report

CALCULATORS = timing_report.CALCULATORS


def _row(name, net_delay, far_slew, delays, slews, failed=()):
    figures = {}
    for calculator, delay, slew in zip(CALCULATORS, delays, slews):
        if calculator in failed:
            figures[calculator] = {"error": "Ceff did not settle"}
        elif calculator == "urban_pi":
            figures[calculator] = {"driver_delay_ps": delay, "far_slew_ps": slew}
        else:
            figures[calculator] = {"driver_delay_ps": delay, "receiver_slew_ps": slew, "pi": None}
    return {"net": name, "net_delay_ps": net_delay, "far_slew_ps": far_slew,
            "sta": {"own": figures, "kit": figures}}


def _document(rows):
    return {"nets": rows, "sta_warnings": {"own": [], "kit": []}, "kit_liberty_warnings": ["timing group"],
            "cpu_s": {"own": {"urban_pi": 2.0, "opensta": 0.5, "opensta_sessions": 4},
                      "kit": {"urban_pi": 1.0, "opensta": 8.0, "opensta_sessions": 4}}}


ROWS = [_row("a", 100.0, 50.0, (103.0, 96.0, 96.0, 110.0, 96.0), (51.0, 60.0, 60.0, 55.0, 60.0)),
        _row("b", 200.0, 80.0, (190.0, 204.0, 204.0, 202.0, 204.0), (80.0, 72.0, 72.0, 84.0, 72.0),
             failed=("urban_pi",))]


def test_signed_errors_are_hand_sums_and_a_failed_net_is_counted():
    errors, failed = timing_report.signed_errors(ROWS, "own", "arnoldi", "net_delay_ps", "driver_delay_ps")
    assert errors == pytest.approx([100.0 * (110.0 - 100.0) / 100.0, 100.0 * (202.0 - 200.0) / 200.0])
    assert failed == []
    errors, failed = timing_report.signed_errors(ROWS, "own", "urban_pi", "far_slew_ps", "far_slew_ps")
    assert errors == pytest.approx([100.0 * (51.0 - 50.0) / 50.0])
    assert failed == ["b"]


def test_missing_figure_fails():
    rows = [dict(ROWS[0], sta={"own": {}})]
    with pytest.raises(timing_report.TimingReportError, match="net a has no arnoldi figures on our Liberty"):
        timing_report.signed_errors(rows, "own", "arnoldi", "net_delay_ps", "driver_delay_ps")


def test_non_positive_reference_fails():
    rows = [dict(ROWS[0], net_delay_ps=0.0)]
    with pytest.raises(timing_report.TimingReportError, match="net a has driver_delay_ps"):
        timing_report.signed_errors(rows, "own", "arnoldi", "net_delay_ps", "driver_delay_ps")


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_disagreement_puts_the_widest_spread_first_in_either_order(rows):
    spreads = timing_report.disagreement(rows, "own")
    assert [net for _, net in spreads] == ["a", "b"]
    assert spreads[0][0] == pytest.approx(110.0 - 96.0)
    assert spreads[1][0] == pytest.approx(204.0 - 202.0)


def test_speed_is_nets_a_cpu_second():
    found = timing_report.speed(_document(ROWS))
    assert found["own"] == pytest.approx((2 / 2.0, 2 * 4 / 0.5))
    assert found["kit"] == pytest.approx((2 / 1.0, 2 * 4 / 8.0))


def test_speed_without_cpu_time_fails():
    document = _document(ROWS)
    document["cpu_s"]["own"]["opensta"] = 0.0
    with pytest.raises(timing_report.TimingReportError, match="the CPU time of the own run"):
        timing_report.speed(document)


def test_markdown_names_its_run_and_every_calculator():
    text = timing_report.markdown({"tt": _document(ROWS)}, "Run: a run of the tests.", "dcalc.png")
    assert "Run: a run of the tests." in text
    for calculator in (*sta.CALCULATORS, "urban_pi"):
        assert f"| our Liberty | {calculator} |" in text
    assert "| our Liberty | arnoldi | 10.00 | 5.50 |" in text
    assert "OpenSTA printed 0 warnings on our Liberty and the SPEF files, and 1 on the kit's own Liberty files." in text


def test_missing_bench_result_fails(tmp_path):
    with pytest.raises(timing_report.TimingReportError, match="does not read"):
        timing_report.write(tmp_path, tmp_path / "dcalc.md", tmp_path / "dcalc.png", "Run: none.")
