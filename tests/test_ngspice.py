import concurrent.futures
import json
import os
import re
import shutil
import string
import sys
from pathlib import Path

import pytest

from urban_pi import ngspice
from urban_pi.deck import DuplicateDefinition
from urban_pi.ngspice import CacheError, Job, Runner, job_key, measurement_hash, read_record, write_record
from urban_pi.rawfile import read_raw

CASES = Path(__file__).parent / "cases"
OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))
MEASURE = "tests.test_ngspice:measure_last"
REQUEST = {"vector": "v(out)", "thresholds": {"input": 50.0, "output": 50.0}}
CARD_FILES = ("runner_card.pm", "runner_my_card.sp")


def measure_last(raw_path, request):
    plot = read_raw(raw_path)[-1]
    return {"last": float(plot[request["vector"]][-1])}


def project_copy(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in CARD_FILES:
        shutil.copy(CASES / name, folder / name)
    return folder


def rc_job(folder, card="runner_card.pm", request=REQUEST, name="rc"):
    deck = string.Template((CASES / "runner_rc.sp").read_text()).substitute(card=folder / card)
    return Job(name=name, deck=deck, base=str(folder), measure=MEASURE, request=request)


def edit_card(folder, rload):
    path = folder / "runner_card.pm"
    path.write_text(path.read_text().replace("rload=1k", f"rload={rload}"))


def cache_files(runner, pattern):
    return sorted(runner.cache_root.rglob(pattern)) if runner.cache_root.exists() else []


@pytest.fixture
def runner(tmp_path):
    executor = concurrent.futures.ThreadPoolExecutor(1)
    yield Runner(tmp_path / "build", OSDI, executor=executor, progress=lambda text: None)
    executor.shutdown()


@pytest.fixture
def stand_in_osdi(tmp_path):
    # Only hashed and written into .spiceinit; nothing is simulated with it.
    path = tmp_path / "stand_in.osdi"
    path.write_bytes(b"not an OSDI library\n")
    return path


# CACHE HITS AND MISSES

@pytest.mark.ngspice
def test_same_deck_from_second_folder_hits_cache(tmp_path, runner):
    first = project_copy(tmp_path / "first")
    second = project_copy(tmp_path / "second")

    [simulated] = runner.run([rc_job(first)])
    assert simulated["ok"], simulated.get("message")
    assert (runner.simulated, runner.cached) == (1, 0)

    [cached] = runner.run([rc_job(second)])
    assert (runner.simulated, runner.cached) == (1, 1)
    assert cached == simulated


@pytest.mark.ngspice
@pytest.mark.parametrize("card", ["runner_card.pm", "runner_my_card.sp"])
def test_card_edited_in_place_misses(tmp_path, runner, card):
    folder = project_copy(tmp_path / "project")
    [before] = runner.run([rc_job(folder, card)])

    edit_card(folder, "2k")
    [after] = runner.run([rc_job(folder, card)])

    assert (runner.simulated, runner.cached) == (2, 0)
    assert before["ok"] and after["ok"]
    assert after["values"]["last"] < before["values"]["last"]


@pytest.mark.ngspice
def test_request_change_misses(tmp_path, runner):
    folder = project_copy(tmp_path / "project")
    runner.run([rc_job(folder)])

    request = dict(REQUEST, thresholds={"input": 50.0, "output": 40.0})
    runner.run([rc_job(folder, request=request)])

    assert (runner.simulated, runner.cached) == (2, 0)


@pytest.mark.ngspice
def test_measurement_code_change_misses(tmp_path, runner, monkeypatch):
    folder = project_copy(tmp_path / "project")
    runner.run([rc_job(folder)])

    changed = measurement_hash(MEASURE)[::-1]
    monkeypatch.setattr(ngspice, "measurement_hash", lambda function_name: changed)
    runner.run([rc_job(folder)])

    assert (runner.simulated, runner.cached) == (2, 0)


@pytest.mark.ngspice
def test_key_follows_measurement_module_source(tmp_path, stand_in_osdi, monkeypatch):
    module_name = "runner_probe_measure"
    module = tmp_path / f"{module_name}.py"
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.delitem(sys.modules, module_name, raising=False)
    folder = project_copy(tmp_path / "project")
    job = rc_job(folder)
    job.measure = f"{module_name}:measure"

    # The module changes size as well, since the source cache compares size and mtime.
    module.write_text("def measure(raw_path, request):\n    return {'last': 1.0}\n")
    measurement_hash.cache_clear()
    before = job_key(job, stand_in_osdi)

    module.write_text("def measure(raw_path, request):\n    return {'last': 10.0}\n")
    sys.modules.pop(module_name, None)
    measurement_hash.cache_clear()
    after = job_key(job, stand_in_osdi)

    assert after != before


# FAILED RUNS

@pytest.mark.ngspice
def test_failed_run_is_a_cached_record(tmp_path, runner):
    deck = (CASES / "runner_missing_model.sp").read_text()
    job = Job(name="missing_model", deck=deck, base=str(tmp_path), measure=MEASURE, request=REQUEST)

    [record] = runner.run([job])

    assert record["ok"] is False
    assert "values" not in record
    assert "Error on line 5" in record["message"]
    assert read_record(runner.record_path(record["key"])) == record

    [again] = runner.run([job])
    assert again == record
    assert (runner.simulated, runner.cached) == (1, 1)


@pytest.mark.ngspice
def test_title_with_word_error_is_no_failure(tmp_path, runner):
    folder = project_copy(tmp_path / "project")
    job = rc_job(folder)
    job.deck = "* urban-pi runner case, Ceff error against lumped load\n" + job.deck.split("\n", 1)[1]

    [record] = runner.run([job])

    assert record["ok"], record.get("message")


@pytest.mark.ngspice
def test_relative_include_resolves_from_base(tmp_path, runner):
    folder = project_copy(tmp_path / "project")
    job = rc_job(folder)
    job.deck = job.deck.replace(f".include {folder / 'runner_card.pm'}", ".include runner_card.pm")

    [record] = runner.run([job])

    assert record["ok"], record.get("message")


# CACHE RECORDS

@pytest.mark.ngspice
@pytest.mark.parametrize("content", [b'{"name": "rc", "ok": tr', b"{}", b"[1, 2]", b"\xff\xfe{}", b""])
def test_garbled_record_fails_naming_file(tmp_path, stand_in_osdi, content):
    runner = Runner(tmp_path / "build", stand_in_osdi, executor=concurrent.futures.ThreadPoolExecutor(1),
                    progress=lambda text: None)
    job = rc_job(project_copy(tmp_path / "project"))
    path = runner.record_path(job_key(job, stand_in_osdi))
    path.parent.mkdir(parents=True)
    path.write_bytes(content)

    with pytest.raises(CacheError, match=re.escape(str(path))):
        runner.run([job])
    assert runner.simulated == 0
    assert path.read_bytes() == content


@pytest.mark.ngspice
def test_run_leaves_no_temporary_record(tmp_path, runner):
    folder = project_copy(tmp_path / "project")

    [record] = runner.run([rc_job(folder)])

    assert cache_files(runner, "*.tmp") == []
    assert cache_files(runner, "*.json") == [runner.record_path(record["key"])]
    assert json.loads(runner.record_path(record["key"]).read_text()) == record


def test_failed_write_keeps_previous_record(tmp_path):
    path = tmp_path / "cache" / "ab" / "abcd.json"
    write_record(path, {"name": "rc", "ok": True, "values": {"last": 0.6}})

    with pytest.raises(TypeError):
        write_record(path, {"name": "rc", "ok": True, "values": {"last": object()}})

    assert read_record(path) == {"name": "rc", "ok": True, "values": {"last": 0.6}}
    assert sorted(path.parent.iterdir()) == [path]


# RUN FOLDER

@pytest.mark.ngspice
def test_run_folder_spiceinit_and_raw_file(tmp_path):
    runner = Runner(tmp_path / "build", OSDI, workers=1, progress=lambda text: None)
    folder = project_copy(tmp_path / "project")

    [record] = runner.run([rc_job(folder)])

    assert record["ok"], record.get("message")
    [run_folder] = (tmp_path / "build" / "run").iterdir()
    lines = (run_folder / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert f"osdi {OSDI}" in lines
    assert not (run_folder / ngspice.RAW).exists()


# DUPLICATE DEFINITIONS

def test_duplicate_model_stops_run_before_simulation(tmp_path, stand_in_osdi):
    executor = concurrent.futures.ThreadPoolExecutor(1)
    runner = Runner(tmp_path / "build", stand_in_osdi, executor=executor, progress=lambda text: None)
    folder = project_copy(tmp_path / "project")
    (folder / "diode.pm").write_text(".model dclamp d is=1e-14\n")
    (folder / "diode_edit.pm").write_text(".model dclamp d is=2e-14\n")
    good = rc_job(folder)
    duplicate = rc_job(folder, name="duplicate")
    second_line = f"\n.include {folder / 'diode.pm'}\n.include {folder / 'diode_edit.pm'}\n"
    duplicate.deck = duplicate.deck.replace("\n", second_line, 1)

    with pytest.raises(DuplicateDefinition, match=r"\.model dclamp is defined twice.*diode\.pm.*diode_edit\.pm"):
        runner.run([good, duplicate])
    executor.shutdown()

    assert runner.simulated == 0
    assert not (tmp_path / "build").exists()


# ERROR LINES

STALLED_OUTPUT = """Circuit: * urban-pi arc with an error budget in its title
doAnalyses: TRAN:  Timestep too small; time = 3.5e-11, timestep = 9e-24: trouble with node "xdut.n_m0_g"
tran simulation(s) aborted
Error on line 12 or its substitute:
  d1 out 0 nodiode
"""


def test_error_lines_name_the_offending_deck_line():
    found = ngspice.error_lines(STALLED_OUTPUT)
    assert len(found) == 4
    assert found[-1] == "d1 out 0 nodiode"


def test_tolerated_stall_leaves_other_errors():
    found = ngspice.error_lines(STALLED_OUTPUT, ["timestep too small", "simulation(s) aborted"])
    assert found == ["Error on line 12 or its substitute:", "d1 out 0 nodiode"]
