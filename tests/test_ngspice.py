import concurrent.futures
import errno
import json
import os
import re
import shutil
import signal
import string
import subprocess
import sys
import threading
import time
import types
from pathlib import Path

import numpy as np
import pytest

from urban_pi import cache, deck, ngspice
from urban_pi.deck import DuplicateDefinition
from urban_pi.cache import CacheError, read_record, write_record
from urban_pi.ngspice import Job, Runner, RunError, job_key, measurement_hash
from urban_pi.rawfile import read_raw

from .processes import processes_under

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))
MEASURE = "tests.test_ngspice:measure_last"
REQUEST = {"vector": "v(out)", "thresholds": {"input": 50.0, "output": 50.0}}
CARD_FILES = ("runner_card.pm", "runner_my_card.sp")


def measure_last(raw_path, request):
    plot = read_raw(raw_path)[-1]
    return {"last": float(plot[request["vector"]][-1])}


def check_last(values, request):
    cache.fields(values, ("last",))
    cache.number(values["last"], "last")


def measure_last_as_text(raw_path, request):
    return {"last": str(measure_last(raw_path, request)["last"])}


def measure_unchecked(raw_path, request):
    return measure_last(raw_path, request)


cache.register(measure_last, check_last)
cache.register(measure_last_as_text, check_last)


def project_copy(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in CARD_FILES:
        shutil.copy(CASES / name, folder / name)
    return folder


def rc_job(folder, card="runner_card.pm", request=REQUEST, name="rc"):
    deck = string.Template((CASES / "runner_rc.sp").read_text()).substitute(card=folder / card)
    return Job(name=name, deck=deck, base=str(folder), measure=MEASURE, request=request)


def case_job(folder, template, card, name):
    shutil.copy(CASES / card, folder / card)
    deck_text = string.Template((CASES / template).read_text()).substitute(card=folder / card)
    return Job(name=name, deck=deck_text, base=str(folder), measure=MEASURE, request=REQUEST)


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
def test_relative_build_folder_runs_from_the_run_folder(tmp_path, monkeypatch):
    folder = project_copy(tmp_path / "project")
    monkeypatch.chdir(tmp_path)
    executor = concurrent.futures.ThreadPoolExecutor(1)
    relative = Runner(Path("build"), OSDI, executor=executor, progress=lambda text: None)

    [record] = relative.run([rc_job(folder)])
    executor.shutdown()
    assert record["ok"], record.get("message")
    assert (tmp_path / "build" / "run").is_dir()


@pytest.mark.ngspice
def test_new_deck_runs_in_a_copy_of_the_build_folder(tmp_path):
    folder = project_copy(tmp_path / "project")
    executor = concurrent.futures.ThreadPoolExecutor(1)
    first = Runner(tmp_path / "main" / "build", OSDI, executor=executor, progress=lambda text: None)
    [record] = first.run([rc_job(folder, card="runner_my_card.sp")])
    assert record["ok"], record.get("message")
    shutil.copytree(tmp_path / "main", tmp_path / "copy")

    # The nested card's stored copy came over from the first folder; a new deck that reaches it runs.
    copy = Runner(tmp_path / "copy" / "build", OSDI, executor=executor, progress=lambda text: None)
    request = dict(REQUEST, thresholds={"input": 40.0, "output": 50.0})
    [record] = copy.run([rc_job(folder, card="runner_my_card.sp", request=request)])
    executor.shutdown()
    assert record["ok"], record.get("message")
    assert (copy.simulated, copy.cached) == (1, 0)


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
    registration = "\nfrom urban_pi import cache\ncache.register(measure, lambda values, request: None)\n"
    module.write_text("def measure(raw_path, request):\n    return {'last': 1.0}\n" + registration)
    measurement_hash.cache_clear()
    before = job_key(job, stand_in_osdi)

    module.write_text("def measure(raw_path, request):\n    return {'last': 10.0}\n" + registration)
    sys.modules.pop(module_name, None)
    measurement_hash.cache_clear()
    after = job_key(job, stand_in_osdi)

    assert after != before



# Keys of one deck of each template, computed in a fresh interpreter on the package found in the folder given
KEYS_OF_EACH_TEMPLATE = """
import json, sys
import urban_pi
from urban_pi import cache, ngspice
from urban_pi.testbench import arc, net, operating_point, pincap

base, osdi = sys.argv[1], sys.argv[2]
templates = {"arc": arc, "op": operating_point, "pincap": pincap, "net": net, "pi": net}
keys = {kind: ngspice.job_key(ngspice.Job(kind, f"* {kind}\\n.end\\n", base,
                                          cache.measurement_name(module.measure_raw), {}), osdi)
        for kind, module in templates.items()}
print(json.dumps({"package": urban_pi.__path__[0], "keys": keys}))
"""


def _template_keys(package_root, base, osdi):
    # The interpreter runs in the package's folder, which -c puts first on the path, ahead of the editable install.
    result = subprocess.run([sys.executable, "-c", KEYS_OF_EACH_TEMPLATE, str(base), str(osdi)], cwd=package_root,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    assert Path(found["package"]) == package_root / "urban_pi"
    return found["keys"]


@pytest.mark.ngspice
def test_net_measurement_change_rekeys_net_decks_only(tmp_path, stand_in_osdi):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "urban_pi", copy / "urban_pi", ignore=shutil.ignore_patterns("__pycache__"))
    measurement = copy / "urban_pi" / "testbench" / "net.py"
    text = measurement.read_text()
    peak = 'values = {"settled": settled, "peak_supply_ma": float(1e3 * np.max(np.abs(plot["i(vdd)"])))}'
    assert text.count(peak) == 1
    measurement.write_text(text.replace(peak, peak.replace("np.max(np.abs(", "np.max(-(")))

    before = _template_keys(ROOT, tmp_path, stand_in_osdi)
    after = _template_keys(copy, tmp_path, stand_in_osdi)

    assert len(set(before.values())) == len(before)
    assert {kind for kind in before if before[kind] != after[kind]} == {"net", "pi"}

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
    record = {"name": "rc", "key": "abcd", "cpu_s": 0.01, "ok": True}
    written = write_record(path, dict(record, values={"last": 0.6}))

    with pytest.raises(TypeError):
        write_record(path, dict(record, values={"last": object()}))

    assert read_record(path) == written
    assert written["values"] == {"last": 0.6}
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
    assert f"osdi '{(tmp_path / 'build' / 'inputs' / ngspice.file_hash(OSDI)).resolve()}'" in lines
    assert not (run_folder / ngspice.RAW).exists()

    card = deck.content_hash((folder / "runner_card.pm").read_text(), folder)
    assert f'.include "{(tmp_path / "build" / "inputs" / card).resolve()}"' in (run_folder / "deck.sp").read_text()
    assert str(folder) not in (run_folder / "deck.sp").read_text()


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


# CONTENT-ADDRESSED INPUTS

class EditingExecutor(concurrent.futures.ThreadPoolExecutor):
    """One thread, and an edit of the files between keying a deck and running it."""

    def __init__(self, edit):
        super().__init__(1)
        self.edit = edit

    def submit(self, function, /, *args, **kwargs):
        self.edit()
        return super().submit(function, *args, **kwargs)


def stored_card(runner, folder):
    return runner.store_root / deck.content_hash((folder / "runner_card.pm").read_text(), folder)


@pytest.mark.ngspice
def test_card_edited_after_keying_runs_the_hashed_bytes(tmp_path, runner):
    [reference] = runner.run([rc_job(project_copy(tmp_path / "reference"))])
    folder = project_copy(tmp_path / "project")
    job = rc_job(folder)
    key = job_key(job, OSDI)
    executor = EditingExecutor(lambda: edit_card(folder, "2k"))
    edited = Runner(tmp_path / "edited", OSDI, executor=executor, progress=lambda text: None)

    [record] = edited.run([job])
    assert "rload=2k" in (folder / "runner_card.pm").read_text()
    assert record["key"] == key != job_key(job, OSDI)
    assert record["values"] == reference["values"]

    [after] = edited.run([job])
    executor.shutdown()
    assert after["values"]["last"] < record["values"]["last"]


@pytest.mark.ngspice
@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), r"stored input .* is missing"),
    (lambda path: path.write_text(".param rload=2k\n"), r"stored input .* hashes to [0-9a-f]{64}, remove it"),
])
def test_damaged_stored_card_is_not_cached(tmp_path, runner, damage, message):
    folder = project_copy(tmp_path / "project")
    executor = EditingExecutor(lambda: damage(stored_card(runner, folder)))
    runner.executor = executor

    with pytest.raises(RunError, match=f"^rc: {message}"):
        runner.run([rc_job(folder)])
    executor.shutdown()
    assert cache_files(runner, "*.json") == []

    stored_card(runner, folder).unlink(missing_ok=True)
    runner.executor = concurrent.futures.ThreadPoolExecutor(1)
    [record] = runner.run([rc_job(folder)])
    runner.executor.shutdown()
    assert record["ok"], record.get("message")
    assert (runner.simulated, runner.cached) == (1, 0)


@pytest.mark.ngspice
def test_damaged_osdi_copy_is_not_cached(tmp_path, runner):
    folder = project_copy(tmp_path / "project")
    copy = runner.store_root / ngspice.file_hash(OSDI)
    executor = EditingExecutor(lambda: copy.write_bytes(b"not an OSDI library\n"))
    runner.executor = executor

    with pytest.raises(RunError, match=r"^rc: the OSDI copy .* hashes to [0-9a-f]{64}, remove it"):
        runner.run([rc_job(folder)])
    executor.shutdown()
    assert cache_files(runner, "*.json") == []


@pytest.mark.ngspice
def test_job_under_another_key_is_refused(tmp_path, runner):
    folder = project_copy(tmp_path / "project")
    job = rc_job(folder)
    text, _ = deck.store(job.deck, job.base, runner.store_root)
    osdi, _ = deck.store_file(OSDI, runner.store_root)
    stored = Job(job.name, text, str(runner.store_root.resolve()), job.measure, job.request)
    other = job_key(rc_job(folder, request=dict(REQUEST, vector="v(in)")), OSDI)

    with pytest.raises(RunError, match=f"rc: the stored inputs hash to another key than {other}"):
        ngspice.simulate(stored, other, runner.build / "run", runner.cache_root, osdi)
    assert cache_files(runner, "*.json") == []


# FAILURES THAT ARE NOT THE DECK'S

def stand_in_ngspice(folder, action):
    """An ngspice first on PATH that answers --version from the real one and otherwise runs action."""
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nif [ "$1" = "--version" ]; then exec {shutil.which("ngspice")} --version; fi\n'
                      f"{action}\n")
    script.chmod(0o755)
    return folder


def assert_second_run_simulates(runner, job, monkeypatch, path):
    monkeypatch.setenv("PATH", path)
    [record] = runner.run([job])
    assert record["ok"], record.get("message")
    assert (runner.simulated, runner.cached) == (1, 0)


@pytest.mark.ngspice
@pytest.mark.parametrize("number, name", [(9, "SIGKILL"), (15, "SIGTERM")])
def test_ngspice_ended_by_signal_is_not_cached(tmp_path, runner, monkeypatch, number, name):
    job = rc_job(project_copy(tmp_path / "project"))
    path = os.environ["PATH"]
    monkeypatch.setenv("PATH", f"{stand_in_ngspice(tmp_path / 'bin', f'kill -{number} $$')}:{path}")

    with pytest.raises(ngspice.Killed, match=f"^rc: ngspice ended by signal {name}$"):
        runner.run([job])
    assert cache_files(runner, "*.json") == []
    assert_second_run_simulates(runner, job, monkeypatch, path)


@pytest.mark.ngspice
def test_ngspice_that_cannot_start_is_not_cached(tmp_path, runner, monkeypatch):
    job = rc_job(project_copy(tmp_path / "project"))
    path = os.environ["PATH"]

    # The version line is read once a process, so it is read before ngspice leaves PATH.
    ngspice.ngspice_version()
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))

    with pytest.raises(RunError, match="^rc: ngspice could not be started: .*No such file"):
        runner.run([job])
    assert cache_files(runner, "*.json") == []
    assert_second_run_simulates(runner, job, monkeypatch, path)


@pytest.mark.ngspice
@pytest.mark.parametrize("blocked", ["run", "cache"])
def test_io_error_is_not_cached(tmp_path, runner, monkeypatch, blocked):
    job = rc_job(project_copy(tmp_path / "project"))
    runner.build.mkdir(parents=True)
    (runner.build / blocked).write_text("a file where a folder belongs\n")

    with pytest.raises(RunError, match="^rc: not a directory while (preparing the run folder|writing the "
                                       "cache record) "):
        runner.run([job])
    assert list(runner.build.rglob("*.json")) == []

    (runner.build / blocked).unlink()
    assert_second_run_simulates(runner, job, monkeypatch, os.environ["PATH"])


@pytest.mark.ngspice
def test_osdi_that_does_not_load_is_not_cached(tmp_path):
    garbage = tmp_path / "garbage.osdi"
    garbage.write_bytes(b"not an OSDI library\n")
    executor = concurrent.futures.ThreadPoolExecutor(1)
    runner = Runner(tmp_path / "build", garbage, executor=executor, progress=lambda text: None)
    job = rc_job(project_copy(tmp_path / "project"))

    for attempt in range(2):
        with pytest.raises(RunError, match=r'^rc: ngspice did not load its inputs: Error opening osdi lib ".*": '
                                           r".*file too short"):
            runner.run([job])
    executor.shutdown()
    assert cache_files(runner, "*.json") == []
    assert runner.simulated == 0


@pytest.mark.ngspice
@pytest.mark.parametrize("card, message", [
    ("runner_unknown_model.pm", "Unknown model type nokit - ignored"),
    ("runner_cut_card.pm", "Cannot compute substitute; ERROR: fatal error in ngspice, exit(1)"),
])
def test_model_that_does_not_load_is_not_cached(tmp_path, runner, card, message):
    job = case_job(tmp_path, "runner_diode.sp", card, "diode")

    for attempt in range(2):
        with pytest.raises(RunError, match=f"^diode: ngspice did not load its inputs: .*{re.escape(message)}"):
            runner.run([job])
    assert cache_files(runner, "*.json") == []


@pytest.mark.ngspice
def test_good_diode_card_runs(tmp_path, runner):
    [record] = runner.run([case_job(tmp_path, "runner_diode.sp", "runner_diode_card.pm", "diode")])

    assert record["ok"], record.get("message")


def spiceinit(folder, osdi=None):
    (folder / ".spiceinit").write_text(f"osdi {osdi}\n" if osdi else "* no OSDI\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def ngspice_output(folder, deck_text, environment):
    (folder / "deck.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, check=False)
    return result.stdout + "\n" + result.stderr


@pytest.mark.ngspice
def test_load_failures_read_ngspice_messages(tmp_path):
    garbage = tmp_path / "garbage.osdi"
    garbage.write_bytes(b"not an OSDI library\n")
    rc = rc_job(project_copy(tmp_path)).deck
    found = {
        "osdi": ngspice_output(tmp_path, rc, spiceinit(tmp_path, garbage)),
        "model": ngspice_output(tmp_path, case_job(tmp_path, "runner_diode.sp", "runner_unknown_model.pm", "d").deck,
                                spiceinit(tmp_path)),
        "cut": ngspice_output(tmp_path, case_job(tmp_path, "runner_diode.sp", "runner_cut_card.pm", "d").deck,
                              spiceinit(tmp_path)),
        "include": ngspice_output(tmp_path, rc.replace(str(tmp_path / "runner_card.pm"), str(tmp_path / "absent.pm")),
                                  spiceinit(tmp_path)),
        "deck": ngspice_output(tmp_path, (CASES / "runner_missing_model.sp").read_text(), spiceinit(tmp_path)),
    }
    failures = {case: ngspice.load_failures(output) for case, output in found.items()}

    assert failures["osdi"] == [f'Error opening osdi lib "{garbage}": {garbage}: file too short',
                                f"Error: Library {garbage} couldn't be loaded!"]
    assert failures["model"] == ["Unknown model type nokit - ignored"]
    assert failures["cut"] == ["Netlist line no. 2:", "Expression err: }", "Netlist line no. 2:",
                               "Cannot compute substitute", "ERROR: fatal error in ngspice, exit(1)"]
    assert failures["include"] == [f"Error: Could not find include file {tmp_path / 'absent.pm'}",
                                   "While reading deck.sp", "ERROR: fatal error in ngspice, exit(1)"]
    assert failures["deck"] == []
    assert ngspice.error_lines(found["deck"])



def test_unreadable_include_is_named():
    output = ("Error: .include statement failed.\nCould not open file\n/project/build/inputs/ab12\n"
              "    While reading /project/build/inputs/ab12\n\nERROR: fatal error in ngspice, exit(1)\n")

    assert ngspice.load_failures(output) == ["Error: .include statement failed.", "Could not open file",
                                             "While reading /project/build/inputs/ab12",
                                             "ERROR: fatal error in ngspice, exit(1)"]


# FAILURES OF THE MACHINE

def raw_bytes(values=(0.0, 0.3, 0.6)):
    """A binary raw file of one transient plot of time and v(out)."""
    header = ("Title: * urban-pi runner case\nDate: Thu Jan  1 00:00:00  1970\nPlotname: Transient Analysis\n"
              f"Flags: real\nNo. Variables: 2\nNo. Points: {len(values)}\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n")
    table = np.array([[1e-12 * number, value] for number, value in enumerate(values)], dtype="<f8")
    return header.encode() + table.tobytes()


GIB = 2 ** 30


@pytest.fixture
def faked(tmp_path, stand_in_osdi, monkeypatch):
    """A runner whose ngspice prints the output given and leaves the raw file given, on a disk with free bytes."""
    executor = concurrent.futures.ThreadPoolExecutor(1)
    runner = Runner(tmp_path / "build", stand_in_osdi, executor=executor, progress=lambda text: None)

    def fake(output, raw=None, code=0, free=50 * GIB):
        def run(job, folder):
            if raw is not None:
                (folder / ngspice.RAW).write_bytes(raw)
            return output, code, 0.01

        monkeypatch.setattr(ngspice, "_ngspice", run)
        monkeypatch.setattr(ngspice.shutil, "disk_usage",
                            lambda path: types.SimpleNamespace(total=100 * GIB, used=100 * GIB - free, free=free))
        return rc_job(project_copy(tmp_path / "project"))

    yield runner, fake
    executor.shutdown()


CLEAN = "Circuit: * urban-pi runner case\n\nNo. of Data Rows : 3\nbinary raw file \"out.raw\"\n"
TRUNCATED = raw_bytes()[:-20]


@pytest.mark.ngspice
@pytest.mark.parametrize("raw, free, message", [
    (TRUNCATED, 0, r"no space left on device while writing out\.raw in .*/run/worker[-\d]+: .*out\.raw: plot "
                   r"'Transient Analysis' promises 3 points .*; 0\.0 MiB free$"),
    (None, 0, r"no space left on device while writing out\.raw in .*: no raw file; 0\.0 MiB free$"),
    (TRUNCATED, 50 * GIB, r"ngspice ended normally without a complete out\.raw in .*: .*promises 3 points .*; "
                          r"51200\.0 MiB free$"),
    (None, 50 * GIB, r"ngspice ended normally without a complete out\.raw in .*: no raw file; 51200\.0 MiB free$"),
])
def test_run_without_a_complete_raw_file_names_the_space_and_is_not_cached(faked, raw, free, message):
    runner, fake = faked
    job = fake(CLEAN, raw, free=free)

    with pytest.raises(RunError, match=f"^rc: {message}") as raised:
        runner.run([job])
    assert not isinstance(raised.value, ngspice.Killed)
    assert cache_files(runner, "*.json") == []
    assert runner.simulated == 0


@pytest.mark.ngspice
@pytest.mark.parametrize("line, code, message", [
    ("out.raw: No space left on device", 0, "no space left on device while writing out.raw in "),
    ("out.raw: Read-only file system", 0, "read-only file system while writing out.raw in "),
    ("out.raw: Permission denied", 0, "permission denied while writing out.raw in "),
    ("out.raw: Input/output error", 0, "input/output error while writing out.raw in "),
    ("out.raw: Disk quota exceeded", 0, "disk quota exceeded while writing out.raw in "),
    ("deck.sp: No such file or directory", 1, "no such file or directory while reading deck.sp in "),
])
def test_file_that_ngspice_could_not_open_is_named_and_not_cached(faked, line, code, message):
    runner, fake = faked
    job = fake(f"{CLEAN}{line}\n", TRUNCATED, code)

    with pytest.raises(RunError, match=f"^rc: {re.escape(message)}"):
        runner.run([job])
    assert cache_files(runner, "*.json") == []


@pytest.mark.ngspice
def test_deck_failure_on_a_full_disk_is_not_cached(faked):
    runner, fake = faked
    job = fake("doAnalyses: TRAN:  Timestep too small; time = 3.5e-11, timestep = 9e-24\n", free=0)

    with pytest.raises(RunError, match=r"^rc: no space left on device in .*/run/worker[-\d]+ \(0\.0 MiB free\) when "
                                       r"the deck failed: doAnalyses: TRAN:  Timestep too small"):
        runner.run([job])
    assert cache_files(runner, "*.json") == []


@pytest.mark.ngspice
def test_low_space_is_judged_with_a_margin(faked):
    runner, fake = faked

    job = fake(CLEAN, None, free=ngspice.LOW_SPACE_BYTES - 1)
    with pytest.raises(RunError, match="^rc: no space left on device while writing out.raw"):
        runner.run([job])

    job = fake(CLEAN, None, free=ngspice.LOW_SPACE_BYTES)
    with pytest.raises(RunError, match="^rc: ngspice ended normally without a complete out.raw"):
        runner.run([job])
    assert cache_files(runner, "*.json") == []


@pytest.mark.ngspice
def test_cache_record_on_a_full_disk_is_named(faked, monkeypatch):
    runner, fake = faked
    job = fake(CLEAN, raw_bytes())

    def full(path, record):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(path))

    monkeypatch.setattr(cache, "write_record", full)
    with pytest.raises(RunError, match=r"^rc: no space left on device while writing the cache record "
                                       rf"{re.escape(str(runner.cache_root))}/[0-9a-f]{{2}}/[0-9a-f]{{64}}\.json$"):
        runner.run([job])


@pytest.mark.ngspice
@pytest.mark.parametrize("output, raw", [
    ("doAnalyses: TRAN:  Timestep too small; time = 3.5e-11, timestep = 9e-24\ntran simulation(s) aborted\n", None),
    ("Warning: singular matrix:  check node out\n", raw_bytes()),
    (CLEAN, raw_bytes((0.0, 0.3, float("nan")))),
])
def test_deck_failure_with_disk_space_is_cached(faked, output, raw):
    runner, fake = faked
    job = fake(output, raw)

    [record] = runner.run([job])

    assert record["ok"] is False
    assert read_record(runner.record_path(record["key"])) == record
    [again] = runner.run([job])
    assert again == record
    assert (runner.simulated, runner.cached) == (1, 1)


@pytest.mark.ngspice
def test_good_raw_file_is_measured(faked):
    runner, fake = faked

    [record] = runner.run([fake(CLEAN, raw_bytes())])

    assert record["ok"] and record["values"] == {"last": 0.6}


def written_to(folder, target):
    """The runner's RC deck with its raw file written to target instead of the run folder."""
    job = rc_job(project_copy(folder))
    job.deck = job.deck.replace("write out.raw v(out)", f"write {target} v(out)")
    return job


@pytest.mark.ngspice
@pytest.mark.parametrize("target, message", [
    ("/dev/full", r"ngspice ended normally without a complete out\.raw in .*: no raw file; [\d.]+ MiB free$"),
    ("missing/out.raw", r"no such file or directory while writing missing/out\.raw in "),
])
def test_raw_file_that_ngspice_cannot_write_is_not_cached(tmp_path, runner, target, message):
    job = written_to(tmp_path / "project", target)

    for attempt in range(2):
        with pytest.raises(RunError, match=f"^rc: {message}"):
            runner.run([job])
    assert cache_files(runner, "*.json") == []


# OPTIONS THAT NGSPICE REFUSES

@pytest.mark.ngspice
@pytest.mark.parametrize("line", [
    "setAnalysisParm(options) ci_curOpt: unsupported integration method",
    "Warning -- Option maxord > 6 not allowed in ngspice",
    "Warning -- Option maxord < 1 not allowed in ngspice",
    "Error: bad type given for option reltol --",
    "Error:  reltol equals what?.",
    "WARNING - Rshunt option too small.  Ignored.",
    "Warning: Cannot convert 'option seed=abc' to seed value, skipped!",
])
def test_option_that_ngspice_refuses_fails_the_deck_uncached(faked, line):
    runner, fake = faked
    job = fake(f"{CLEAN}\n{line}\n", raw_bytes())

    with pytest.raises(RunError, match=rf"^rc: ngspice did not accept an option: {re.escape(line)}"):
        runner.run([job])
    assert cache_files(runner, "*.json") == []


@pytest.mark.ngspice
@pytest.mark.parametrize("options, refused", [
    (".options method=foo", "unsupported integration method"),
    (".options maxord=7", "Option maxord > 6 not allowed in ngspice"),
    (".options maxord=0", "Option maxord < 1 not allowed in ngspice"),
    (".options reltol=abc", "bad type given for option reltol"),
    (".options reltol=", "reltol equals what?"),
])
def test_option_refused_by_ngspice_stops_the_run(tmp_path, runner, options, refused):
    job = rc_job(project_copy(tmp_path / "project"))
    job.deck = job.deck.replace("\n.control", f"\n{options}\n.control", 1)

    with pytest.raises(RunError, match=f"^rc: ngspice did not accept an option: .*{re.escape(refused)}"):
        runner.run([job])
    assert cache_files(runner, "*.json") == []


@pytest.mark.ngspice
@pytest.mark.parametrize("options", [".options method=gear maxord=2 reltol=1e-4", ".options maxord=6",
                                     ".options maxord=1"])
def test_options_ngspice_takes_run(tmp_path, runner, options):
    job = rc_job(project_copy(tmp_path / "project"))
    job.deck = job.deck.replace("\n.control", f"\n{options}\n.control\noption method=trapezoidal maxord=2", 1)

    [record] = runner.run([job])

    assert record["ok"], record.get("message")


# PATHS WITH A BLANK

@pytest.mark.ngspice
def test_build_folder_with_a_blank_runs(tmp_path):
    executor = concurrent.futures.ThreadPoolExecutor(1)
    runner = Runner(tmp_path / "build with blank", OSDI, executor=executor, progress=lambda text: None)

    [record] = runner.run([rc_job(project_copy(tmp_path / "project"))])
    executor.shutdown()

    assert record["ok"], record.get("message")
    [run_folder] = (tmp_path / "build with blank" / "run").iterdir()
    osdi = (tmp_path / "build with blank" / "inputs" / ngspice.file_hash(OSDI)).resolve()
    assert (run_folder / ".spiceinit").read_text().splitlines()[0] == f"osdi '{osdi}'"


@pytest.mark.ngspice
def test_build_folder_with_a_quote_is_refused(tmp_path):
    executor = concurrent.futures.ThreadPoolExecutor(1)
    runner = Runner(tmp_path / "build's copy", OSDI, executor=executor, progress=lambda text: None)

    with pytest.raises(RunError, match=r"^rc: the OSDI copy .*build's copy.* holds a single quote, which ngspice's "
                                       r"osdi command cannot take"):
        runner.run([rc_job(project_copy(tmp_path / "project"))])
    executor.shutdown()
    assert list((tmp_path / "build's copy").rglob("*.json")) == []


# FIRST FAILURE STOPS THE RUN

def complete(future, function, args, kwargs):
    try:
        future.set_result(function(*args, **kwargs))
    except Exception as error:
        future.set_exception(error)


class HoldingExecutor(concurrent.futures.Executor):
    """Runs the first call before submit returns, the second on a thread of its own, and holds the rest."""

    def __init__(self):
        self.futures = []
        self.threads = []

    def submit(self, function, /, *args, **kwargs):
        future = concurrent.futures.Future()
        self.futures.append(future)
        if len(self.futures) <= 2:
            future.set_running_or_notify_cancel()
        if len(self.futures) == 1:
            complete(future, function, args, kwargs)
        elif len(self.futures) == 2:
            self.threads.append(threading.Thread(target=complete, args=(future, function, args, kwargs)))
            self.threads[-1].start()
        return future


@pytest.mark.ngspice
def test_first_failure_cancels_queued_decks_and_lets_running_ones_finish(tmp_path):
    executor = HoldingExecutor()
    runner = Runner(tmp_path / "build", OSDI, executor=executor, progress=lambda text: None)
    folder = project_copy(tmp_path / "project")
    broken = case_job(folder, "runner_diode.sp", "runner_unknown_model.pm", "broken")
    running = rc_job(folder, name="running")
    held = rc_job(folder, request=dict(REQUEST, vector="v(in)"), name="held")

    with pytest.raises(RunError, match="^broken: ngspice did not load its inputs"):
        runner.run([broken, running, held])

    assert executor.futures[2].cancelled()
    assert read_record(runner.record_path(job_key(running, OSDI)))["ok"]
    assert not runner.record_path(job_key(held, OSDI)).exists()
    assert len(cache_files(runner, "*.json")) == 1


# CPU TIME OF THE WORKERS

@pytest.mark.ngspice
def test_worker_cpu_counts_among_the_children_once_closed(tmp_path):
    import resource

    job = rc_job(project_copy(tmp_path / "project"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with Runner(tmp_path / "build", OSDI, workers=1, progress=lambda text: None) as runner:
        [record] = runner.run([job])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ngspice runs under a worker that the forkserver forks, so its time reaches this process only through them
    spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    assert record["cpu_s"] > 0.0
    assert spent >= record["cpu_s"]


# RECORD CHECKS OF FRESH MEASUREMENTS

@pytest.mark.ngspice
def test_measurement_failing_its_check_is_a_deck_failure(tmp_path, runner):
    job = rc_job(project_copy(tmp_path / "project"))
    job.measure = "tests.test_ngspice:measure_last_as_text"

    [record] = runner.run([job])

    assert record["ok"] is False
    assert re.match(r"measured values fail their check: last is '0\.\d+', not a finite number$", record["message"])
    assert read_record(runner.record_path(record["key"]), record["key"], job) == record
    [again] = runner.run([job])
    assert again == record
    assert (runner.simulated, runner.cached) == (1, 1)


def test_measurement_without_record_check_stops_run(tmp_path, runner):
    job = rc_job(project_copy(tmp_path / "project"))
    job.measure = "tests.test_ngspice:measure_unchecked"

    with pytest.raises(RunError, match="^rc: measurement tests.test_ngspice:measure_unchecked declares no record "
                                       "check$"):
        runner.run([job])
    assert runner.simulated == 0
    assert cache_files(runner, "*.json") == []


# PROGRESS

@pytest.mark.ngspice
def test_progress_names_stage_and_counts_over_run_calls(tmp_path):
    lines = []
    executor = concurrent.futures.ThreadPoolExecutor(1)
    runner = Runner(tmp_path / "build", OSDI, executor=executor, progress=lines.append)
    folder = project_copy(tmp_path / "project")
    missing = Job("missing_model", (CASES / "runner_missing_model.sp").read_text(), str(folder), MEASURE, REQUEST)

    runner.run([rc_job(folder)], stage="tt arcs")
    runner.run([rc_job(folder), missing], stage="tt operating point")
    runner.run([missing], stage="ss arcs")
    executor.shutdown()

    assert lines == ["tt arcs: 1 of 1 decks simulated, 0 failed, 0 from cache",
                     "tt operating point: 2 of 2 decks simulated, 1 failed, 1 from cache",
                     "ss arcs: 2 of 2 decks simulated, 2 failed, 2 from cache"]


# STOPPING

def alive(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat[stat.rindex(")") + 2] not in "ZX"


def poll(condition, tries=250):
    """condition() after at most tries polls 20 ms apart; ngspice runs the long deck for about 3 s."""
    for _ in range(tries):
        if condition():
            return True
        time.sleep(0.02)
    return condition()


def long_job(folder):
    deck_text = string.Template((CASES / "runner_rc_long.sp").read_text()).substitute(card=folder / "runner_card.pm")
    return Job("long", deck_text, str(folder), MEASURE, REQUEST)


def start_long_run(tmp_path):
    """A runner of one worker, a thread waiting in its run of the long deck, and the errors that run raised."""
    job = long_job(project_copy(tmp_path / "project"))
    runner = Runner(tmp_path / "build", OSDI, workers=1, progress=lambda text: None)
    run_root = (tmp_path / "build" / "run").resolve()
    outcome = []

    def wait_in_run():
        try:
            runner.run([job])
        except RunError as error:
            outcome.append(str(error))

    thread = threading.Thread(target=wait_in_run)
    thread.start()
    assert poll(lambda: processes_under(run_root)), "ngspice did not start"
    return job, runner, run_root, thread, outcome


@pytest.mark.ngspice
def test_abort_stops_workers_and_ngspice(tmp_path):
    job, runner, run_root, thread, outcome = start_long_run(tmp_path)
    workers = [process.pid for process in runner._pool._processes.values()]

    runner.abort()
    thread.join(10)

    assert not thread.is_alive()
    assert outcome == ["run stopped"]
    assert poll(lambda: not processes_under(run_root), tries=50)
    assert not any(alive(pid) for pid in workers)
    assert cache_files(runner, "*.json") == []
    with pytest.raises(RunError, match="^run stopped$"):
        runner.run([job])
    runner.close()


@pytest.mark.ngspice
def test_worker_killed_from_outside_stops_the_run(tmp_path):
    _, runner, run_root, thread, outcome = start_long_run(tmp_path)
    [worker] = runner._pool._processes.values()
    os.kill(worker.pid, signal.SIGKILL)
    thread.join(10)

    # A worker killed with -9 cannot stop its ngspice, which this test then stops.
    for pid in processes_under(run_root):
        os.kill(pid, signal.SIGKILL)
    assert outcome == ["long: the worker process running it died"]
    assert cache_files(runner, "*.json") == []
    runner.close()


MAIN = """
import signal
import sys
from pathlib import Path

from tests.test_ngspice import long_job
from urban_pi.ngspice import Runner

# A shell starts a background job with SIGINT ignored, and Python keeps it ignored. A command at a terminal has
# Python's own handler, so the main process takes it whatever started the tests.
signal.signal(signal.SIGINT, signal.default_int_handler)
Runner(sys.argv[1], sys.argv[2], workers=1, progress=lambda text: None).run([long_job(Path(sys.argv[3]))])
"""


def start_main(tmp_path, **options):
    """A main process running the long deck on one worker, its run folder, and its descendants once ngspice runs."""
    folder = project_copy(tmp_path / "project")
    run_root = (tmp_path / "build" / "run").resolve()
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    main = subprocess.Popen([sys.executable, "-c", MAIN, str(tmp_path / "build"), str(OSDI), str(folder)],
                            cwd=tmp_path, env=environment, **options)
    if not poll(lambda: processes_under(run_root)):
        main.kill()
        main.wait()
        pytest.fail("ngspice did not start")
    descendants = ngspice._children({main.pid})
    descendants += ngspice._children(set(descendants))
    return main, run_root, descendants


@pytest.mark.ngspice
def test_workers_end_with_a_main_process_killed(tmp_path):
    main, run_root, descendants = start_main(tmp_path)
    main.kill()
    main.wait()

    assert poll(lambda: not processes_under(run_root), tries=50)
    assert poll(lambda: not any(alive(pid) for pid in descendants), tries=50)
    assert list((tmp_path / "build").rglob("*.json")) == []


@pytest.mark.ngspice
def test_interrupt_at_the_terminal_stops_the_run(tmp_path):
    # The main process leads a process group of its own, as a command at a terminal does.
    main, run_root, descendants = start_main(tmp_path, stderr=subprocess.PIPE, text=True, start_new_session=True)
    try:
        os.killpg(main.pid, signal.SIGINT)
        _, error = main.communicate(timeout=10)
    finally:
        main.kill()
        main.wait()

    assert main.returncode != 0
    assert "KeyboardInterrupt" in error
    assert poll(lambda: not processes_under(run_root), tries=50)
    assert poll(lambda: not any(alive(pid) for pid in descendants), tries=50)
    assert list((tmp_path / "build").rglob("*.json")) == []
