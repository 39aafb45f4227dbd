import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from urban_pi import cache, kit, nets, netbench, ngspice, pending, report

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "urban_pi.toml"
SAMPLE_LIBRARY = ROOT / "tests" / "cases" / "tables" / "urban_pi_R_tt.lib"
OVER_LIMIT = "XOR2xp5.A.Y.B=0.rise.dual_rail.250"


def _bench_module(name):
    """A script of benches/ as a module, under its own name so that the report's import of the runner finds it."""
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module
        spec.loader.exec_module(module)
    return sys.modules[name]


nets_full = _bench_module("nets_full")
nets_full_report = _bench_module("nets_full_report")


# HAND-MADE RESULTS

def _row(name, net_ps=100.0, pi_ps=100.0, driver_ps=100.0, far_delay_ps=100.0, far_slew_ps=100.0, shielded=False,
         kit_ps=110.0, inside=True, own_error=None):
    """A bench row whose ngspice delays, far-end delay and far-end slew are net_ps, with our figures as given."""
    own = {"error": own_error} if own_error else {
        "driver_delay_ps": driver_ps, "far_delay_ps": far_delay_ps, "far_slew_ps": far_slew_ps,
        "shielded": shielded, "ceff1_inside": True}
    return {"net": name, "corner": "tt", "output_edge": "rise", "receiver_ff": 0.7, "c_near_ff": 1.0,
            "resistance_ohm": 50.0, "c_far_ff": 2.0, "elmore_ps": 0.5, "net_delay_ps": net_ps,
            "pi_delay_ps": pi_ps, "far_delay_ps": net_ps, "far_slew_ps": net_ps, "net_cpu_s": 0.5, "pi_cpu_s": 0.25,
            "sta": {"own": {"urban_pi": own},
                    "kit": {"urban_pi": {"driver_delay_ps": kit_ps, "ceff1_inside": inside}}}}


def _document(rows, flavour="R", corner="tt", without=()):
    run = len(rows) + len(without)
    return {"generator": "benches/nets_full.py", "flavour": flavour, "corner": corner,
            "net_list": "benches/nets.toml", "nets_listed": run, "nets_run": run, "decks_simulated": 2 * len(rows),
            "decks_cached": 0, "wall_s": 10.0,
            "cpu_s": {"ngspice_simulated": 1.5, "ngspice_nets": 0.75 * len(rows), "urban_pi": {"own": 0.5, "kit": 0.5}},
            "nets": rows,
            "without_figure": [{"net": net, "stage": "limit", "reason": reason} for net, reason in without]}


def _limits():
    return nets_full_report.read_limits(LIMITS)


def _figures(rows, without=()):
    return nets_full_report.corner_figures(_document(rows, without=without), _limits())


def _rows_of(figures):
    return nets_full_report.pending_rows({("R", "tt"): figures}, "a test run")


def test_limits_come_from_the_signoff_configuration():
    limits = _limits()
    assert set(limits) == set(nets_full_report.BOUND_FIGURES.values())
    assert all(isinstance(value, float) for value in limits.values())


def test_limits_without_a_figure_fail(tmp_path):
    (tmp_path / "benches" / "grids").mkdir(parents=True)
    folder = tmp_path / "signoff"
    folder.mkdir()
    text = (ROOT / "signoff" / "urban_pi.toml").read_text()
    start = text.index('[[spec]]\nname = "far_delay"')
    end = text.index("[[spec]]", start + 1)
    (folder / "urban_pi.toml").write_text(text[:start] + text[end:])
    shutil.copy(ROOT / "signoff" / "urban_pi.limits.toml", folder)
    with pytest.raises(report.ReportError, match="far_delay_worst_pct"):
        nets_full_report.read_limits(folder / "urban_pi.toml")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_net_of_each_figure_in_both_orders(order):
    rows = [_row("A", pi_ps=103.0, driver_ps=104.0, far_delay_ps=98.0, far_slew_ps=101.0),
            _row("B", pi_ps=96.0, driver_ps=97.0, far_delay_ps=102.5, far_slew_ps=99.5)][::order]
    worst = _figures(rows)["worst"]
    assert worst["pi_delay"] == (pytest.approx(-4.0), "B")
    assert worst["ceff_delay"] == (pytest.approx(4.0), "A")
    assert worst["far_delay"] == (pytest.approx(2.5), "B")
    assert worst["far_slew"] == (pytest.approx(1.0), "A")


def _just(bound, past):
    """A figure 0.01 points past or short of a bound, on a reference of 100 ps."""
    return 100.0 + bound + (0.01 if past else -0.01)


@pytest.mark.parametrize("past", [True, False])
@pytest.mark.parametrize("figure, field, shielded", [
    ("pi_delay", "pi_ps", False), ("ceff_delay", "driver_ps", False), ("far_delay", "far_delay_ps", False),
    ("far_slew", "far_slew_ps", False), ("far_slew_shielded", "far_slew_ps", True)])
def test_net_just_past_and_just_short_of_a_bound(figure, field, shielded, past):
    bound = _limits()[nets_full_report.BOUND_FIGURES[figure]]
    rows = [_row("EDGE", shielded=shielded, **{field: _just(bound, past)}), _row("QUIET")]
    figures = _figures(rows)
    missed = {net: names for net, names in figures["past"].items()}
    assert missed == ({"EDGE": [figure]} if past else {})
    keys = [line.split()[0] for line in _rows_of(figures)]
    assert keys == (["case:nets_full_R_tt_EDGE"] if past else [])


def test_shielded_net_is_held_to_its_own_class_bound():
    unshielded = _limits()[nets_full_report.BOUND_FIGURES["far_slew"]]
    shielded = _limits()[nets_full_report.BOUND_FIGURES["far_slew_shielded"]]
    assert shielded > unshielded
    between = 100.0 - (unshielded + shielded) / 2.0
    figures = _figures([_row("SHIELDED", far_slew_ps=between, shielded=True),
                        _row("OPEN", far_slew_ps=between, shielded=False)])
    assert figures["past"] == {"OPEN": ["far_slew"]}


def test_net_off_by_less_than_the_floor_misses_no_bound():
    # 9.5 % of a 20 ps delay is 1.9 ps, inside the bench's floor
    small = 20.0 + 0.95 * netbench.FLOOR_PS
    figures = _figures([_row("SMALL", net_ps=20.0, pi_ps=small, driver_ps=small, far_delay_ps=small,
                             far_slew_ps=small)])
    assert figures["past"] == {}
    assert figures["worst"]["pi_delay"] == (pytest.approx(9.5), "SMALL")


def test_case_row_gives_every_figure_past_its_bound_and_reads_as_a_pending_key():
    bound = _limits()[nets_full_report.BOUND_FIGURES["ceff_delay"]]
    figures = _figures([_row("BUFx4.A.Y.none.rise.thin.1000", driver_ps=_just(bound, True), far_slew_ps=80.0,
                             shielded=True)])
    [line] = _rows_of(figures)
    key, reason = line.split(maxsplit=1)
    assert key == "case:nets_full_R_tt_BUFx4.A.Y.none.rise.thin.1000"
    assert pending.check_key(key, []) is None
    assert f"driver delay {bound + 0.01:+.2f} %" in reason and "far-end slew of a shielded net -20.00 %" in reason
    assert "a test run" in reason


def test_nets_without_a_figure_keep_their_reasons():
    figures = _figures([_row("FIGURED"), _row("UNSOLVED", own_error="Ceff2 changed at each of 50 iterations")],
                       without=[("REFUSED", "over the max_capacitance of XOR2xp5 Y")])
    assert figures["ceff_missing"] == [("UNSOLVED", "Ceff2 changed at each of 50 iterations")]
    assert figures["without_figure"] == [("REFUSED", "limit", "over the max_capacitance of XOR2xp5 Y")]
    keys = [line.split()[0] for line in _rows_of(figures)]
    assert keys == ["case:nets_full_R_tt_ceff_missing", "case:nets_full_R_tt_without_figure"]
    text = nets_full_report.markdown({("R", "tt"): figures}, _limits(), "a test run", {"R": "nets_full_R.png"})
    for found in ("UNSOLVED", "Ceff2 changed at each of 50 iterations", "REFUSED",
                  "over the max_capacitance of XOR2xp5 Y"):
        assert found in text


def test_kit_median_over_its_bound_is_a_case():
    bound = _limits()[nets_full_report.BOUND_FIGURES["kit_median"]]
    figures = _figures([_row("A", kit_ps=100.0 + bound + 1.0), _row("B", kit_ps=100.0 + bound + 3.0),
                        _row("C", kit_ps=200.0, inside=False)])
    assert (figures["kit"].median_pct, figures["kit"].inside, figures["kit"].outside) == (
        pytest.approx(bound + 2.0), 2, 1)
    assert [line.split()[0] for line in _rows_of(figures)] == ["case:nets_full_R_tt_kit_ceff_median"]


def test_result_that_drops_a_net_fails():
    document = _document([_row("A"), _row("B")])
    document["nets_run"] = 3
    with pytest.raises(report.ReportError, match="3 nets run"):
        nets_full_report.corner_figures(document, _limits())


def _write(build, document):
    path = nets_full.result_path(build, document["flavour"], document["corner"])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document))
    return path


def _report_argv(tmp_path, *extra):
    return ["--build", str(tmp_path / "build"), "--run", "a test run", "--output", str(tmp_path / "nets_full.md"),
            *extra]


def test_report_names_its_generator_first_and_writes_one_png_a_flavour(tmp_path, capsys):
    _write(tmp_path / "build", _document([_row("A", pi_ps=103.0), _row("B", pi_ps=96.0)]))
    _write(tmp_path / "build", _document([_row("A")], corner="ff"))

    status = nets_full_report.main(_report_argv(tmp_path, "--flavour", "R", "--corner", "tt,ff"))

    assert status == 0
    lines = (tmp_path / "nets_full.md").read_text().splitlines()
    assert lines[0].startswith("# ")
    assert lines[2].startswith("Generated by `benches/nets_full_report.py`") and "do not edit" in lines[2]
    assert "a test run" in lines[2]
    assert (tmp_path / "nets_full_R.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "nets_full_R.png" in "\n".join(lines)


def test_report_prints_case_rows_and_exits_1(tmp_path, capsys):
    _write(tmp_path / "build", _document([_row("A", pi_ps=120.0)]))
    status = nets_full_report.main(_report_argv(tmp_path, "--flavour", "R", "--corner", "tt"))
    assert status == 1
    assert "case:nets_full_R_tt_A  pi delay +20.00 %" in capsys.readouterr().out


@pytest.mark.parametrize("written, message", [
    (None, "does not exist"),
    ("{not json", "does not parse"),
    ('{"flavour": "R", "corner": "tt", "nets": []}', "marked"),
])
def test_missing_or_garbled_result_fails(tmp_path, capsys, written, message):
    _write(tmp_path / "build", _document([_row("A")]))
    if written is not None:
        path = nets_full.result_path(tmp_path / "build", "R", "ff")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(written)

    status = nets_full_report.main(_report_argv(tmp_path, "--flavour", "R", "--corner", "tt,ff"))

    assert status == 2
    error = capsys.readouterr().err
    assert message in error and "ff" in error
    assert not (tmp_path / "nets_full.md").exists()


# THE RUNNER

def test_net_over_its_drivers_limit_is_kept_with_its_reason(tmp_path):
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", tmp_path)
    net_list = nets.read()
    chosen = (net_list.sample[0], nets.parse(OVER_LIMIT), net_list.sample[1])
    taken, refused = nets_full.split_by_limit(kit_access, setting, chosen, {"rise": 0.7, "fall": 0.7})
    assert taken == [net_list.sample[0], net_list.sample[1]]
    assert [name for name, _ in refused] == [OVER_LIMIT]
    assert "max_capacitance" in refused[0][1]


def test_failed_deck_costs_only_its_own_net(monkeypatch):
    names = [f"N{number}" for number in range(7)]
    failing = {"N2", "N5"}
    calls = []

    def prepare(runner, kit_access, setting, net_list, build):
        return net_list

    def simulate_bench(runner, bench):
        chosen = [net.name for net in bench.sample]
        calls.append(chosen)
        bad = failing & set(chosen)
        if bad:
            raise ngspice.DeckFailed(f"{min(bad)}/net failed: timestep too small")
        return [{"net": name} for name in chosen]

    monkeypatch.setattr(netbench, "prepare", prepare)
    monkeypatch.setattr(netbench, "simulate_bench", simulate_bench)
    net_list = nets.NetList("INVx2", 1.0, 20.0, (), ())
    chosen = [type("Named", (), {"name": name})() for name in names]
    failed = []

    rows = nets_full.simulate_group(None, None, None, net_list, chosen, None, failed)

    assert [row["net"] for row in rows] == [name for name in names if name not in failing]
    assert failed == [("N2", "N2/net failed: timestep too small"), ("N5", "N5/net failed: timestep too small")]
    assert calls[0] == names


@pytest.mark.parametrize("argv, message", [
    (["--flavour", "R,nokit"], "the flavours are R, L, SL"),
    (["--corner", "tt,nokit"], "the corners are tt, ff, ss"),
    (["--limit", "0"], "at least 1 net"),
])
def test_unknown_flavour_or_corner_fails(tmp_path, capsys, argv, message):
    assert nets_full.main(["--build", str(tmp_path / "build"), *argv]) == 2
    assert message in capsys.readouterr().err


def test_run_without_our_liberty_fails_before_any_deck(tmp_path, capsys):
    build = tmp_path / "build"
    assert nets_full.main(["--build", str(build), "--flavour", "R", "--corner", "tt"]) == 2
    assert "urban_pi_R_tt.lib" in capsys.readouterr().err
    assert not (build / "cache").exists()


@pytest.mark.parametrize("stage, status", [("ngspice", 1), ("limit", 0)])
def test_failed_deck_and_not_a_refused_net_exits_1(tmp_path, monkeypatch, stage, status):
    build = tmp_path / "build"
    (build / "tables" / "tt").mkdir(parents=True)
    (build / "tables" / "tt" / "urban_pi_R_tt.lib").write_text("library (urban_pi_R_tt) {}\n")
    monkeypatch.setattr(nets_full, "run_corner", lambda *arguments: {
        "without_figure": [{"net": "N", "stage": stage, "reason": "a reason"}]})
    assert nets_full.main(["--build", str(build), "--flavour", "R", "--corner", "tt"]) == status


def _script(*argv):
    """The runner as a script of its own, so that it sets its BLAS threads before numpy is imported."""
    return subprocess.run([sys.executable, str(ROOT / "benches" / "nets_full.py"), *argv], cwd=ROOT,
                          capture_output=True, text=True, check=False)


@pytest.mark.ngspice
def test_two_sample_nets_run_and_a_rerun_reads_the_cache(tmp_path, capsys):
    build = tmp_path / "build"
    (build / "tables" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "tables" / "tt" / "urban_pi_R_tt.lib")
    sample = nets.read().sample
    chosen = (sample[0], sample[1], nets.parse(OVER_LIMIT))
    path = tmp_path / "nets.toml"
    path.write_text(nets.text(nets.NetList("INVx2", 1.0, 20.0, chosen, chosen[:2]), "for a test"))
    argv = ["--build", str(build), "--flavour", "R", "--corner", "tt", "--nets", str(path), "--workers", "2"]

    result = _script(*argv)
    assert result.returncode == 0, result.stderr
    first = json.loads(nets_full.result_path(build, "R", "tt").read_text())
    assert (first["nets_listed"], first["nets_run"]) == (3, 3)
    assert [row["net"] for row in first["nets"]] == [sample[0].name, sample[1].name]
    assert [(entry["net"], entry["stage"]) for entry in first["without_figure"]] == [(OVER_LIMIT, "limit")]
    assert "max_capacitance" in first["without_figure"][0]["reason"]
    for row in first["nets"]:
        assert row["pi_delay_ps"] > 0.0 and row["net_delay_ps"] > 0.0
        for library in netbench.LIBRARIES:
            assert row["sta"][library]["urban_pi"]["driver_delay_ps"] > 0.0
    assert first["decks_simulated"] > 0

    # The report of the run lists the net that was not run
    capsys.readouterr()
    status = nets_full_report.main(["--build", str(build), "--run", "a test run", "--flavour", "R", "--corner", "tt",
                                    "--output", str(tmp_path / "nets_full.md")])
    assert status == 1
    assert [line.split()[0] for line in capsys.readouterr().out.splitlines() if line.startswith("case:")] == [
        "case:nets_full_R_tt_without_figure"]
    assert sample[0].name in (tmp_path / "nets_full.md").read_text()

    result = _script(*argv, "--limit", "2")
    assert result.returncode == 0, result.stderr
    second = json.loads(nets_full.result_path(build, "R", "tt").read_text())
    assert (second["nets_run"], second["decks_simulated"]) == (2, 0)
    assert second["nets"] == first["nets"]
    assert all(cache.read_record(record)["ok"] for record in (build / "cache").rglob("*.json"))



SPEED = {"flavour": "R", "corner": "tt", "nets": 556, "ratio": 0.025, "load_average": {"before": [3.5, 3.0, 2.5]},
         "ours": {"nets_per_s": 25.0}, "opensta": {"nets_per_s": 1000.0}, "run": "a speed run"}


def test_speed_section_gives_both_rates_and_the_ratio():
    figures = _figures([_row("FIGURED")])
    text = nets_full_report.markdown({("R", "tt"): figures}, _limits(), "a test run", {"R": "nets_full_R.png"}, SPEED)
    assert "| R | tt | 556 | 25.0 | 1000.0 | 0.025 | 3.5 |" in text
    assert "Run: a speed run" in text


@pytest.mark.parametrize("broken", ["ours", "ratio", "run"])
def test_speed_figures_that_do_not_read_fail(broken):
    speed = {key: value for key, value in SPEED.items() if key != broken}
    with pytest.raises(report.ReportError, match="speed figures"):
        nets_full_report.speed_lines(speed)
