import argparse
import os
import subprocess
import sys
from pathlib import Path

import pytest

from urban_pi import cli


def arguments(workers=None):
    return argparse.Namespace(workers=workers)


def test_option_wins_over_the_environment(monkeypatch):
    monkeypatch.setenv(cli.WORKERS_VARIABLE, "3")
    assert cli.worker_count(arguments(2)) == 2


def test_environment_gives_the_count_without_the_option(monkeypatch):
    monkeypatch.setenv(cli.WORKERS_VARIABLE, "3")
    assert cli.worker_count(arguments()) == 3


@pytest.mark.parametrize("value", [None, ""])
def test_no_count_leaves_the_runner_at_all_cores(monkeypatch, value):
    if value is None:
        monkeypatch.delenv(cli.WORKERS_VARIABLE, raising=False)
    else:
        monkeypatch.setenv(cli.WORKERS_VARIABLE, value)
    assert cli.worker_count(arguments()) is None


@pytest.mark.parametrize("value", ["0", "-1", "x", "2.5"])
def test_bad_count_in_the_environment_is_refused(monkeypatch, value):
    monkeypatch.setenv(cli.WORKERS_VARIABLE, value)
    with pytest.raises(cli.CommandError, match=cli.WORKERS_VARIABLE):
        cli.worker_count(arguments())


def test_make_exports_the_count(tmp_path):
    makefile = Path(__file__).resolve().parents[1] / "Makefile"
    probe = tmp_path / "probe.mk"
    probe.write_text(f"include {makefile}\nprobe:\n\t@echo $${cli.WORKERS_VARIABLE}\n")
    found = subprocess.run(["make", "-s", "-f", str(probe), "probe", "WORKERS=5"], capture_output=True, text=True,
                           cwd=makefile.parent)
    assert found.returncode == 0, found.stderr
    assert found.stdout.strip() == "5"


@pytest.mark.parametrize("given, found", [(None, "1"), ("4", "4")])
def test_blas_gets_one_thread_unless_the_caller_set_it(given, found):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")}
    if given:
        environment["OPENBLAS_NUM_THREADS"] = given
    probe = subprocess.run([sys.executable, "-c", "import os, urban_pi; print(os.environ['OPENBLAS_NUM_THREADS'], "
                            "os.environ['OMP_NUM_THREADS'])"], capture_output=True, text=True, env=environment)
    assert probe.returncode == 0, probe.stderr
    assert probe.stdout.split() == [found, "1"]
