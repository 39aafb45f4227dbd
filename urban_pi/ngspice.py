import concurrent.futures
import dataclasses
import functools
import hashlib
import importlib
import inspect
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from pathlib import Path

from . import deck as deck_module
from . import measure, rawfile

RAW = "out.raw"
ERROR_LINE = re.compile(r"(?im)^(?!circuit:).*(\berror\b\s*(:|on line)|fatal error|simulation\(s\) aborted"
                        r"|timestep too small|singular matrix|no convergence|stepping failed).*$")


class RunError(Exception):
    pass


class CacheError(RunError):
    pass


@dataclasses.dataclass
class Job:
    name: str
    deck: str
    base: str
    measure: str
    request: dict


# KEYS

@functools.lru_cache(maxsize=None)
def ngspice_version():
    if not shutil.which("ngspice"):
        raise RunError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    match = re.search(r"ngspice-\S+", result.stdout)
    if not match:
        raise RunError(f"ngspice --version printed no version line: {result.stdout[:200]!r}")
    return match.group(0)


@functools.lru_cache(maxsize=None)
def _file_hash(path, stamp):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_hash(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} does not exist")
    stat = path.stat()
    return _file_hash(str(path.resolve()), (stat.st_mtime_ns, stat.st_size))


@functools.lru_cache(maxsize=None)
def measurement_hash(function_name):
    module_name, _, name = function_name.partition(":")
    function = getattr(importlib.import_module(module_name), name)
    sources = [inspect.getsource(measure), inspect.getsource(rawfile), inspect.getsource(function)]
    return hashlib.sha256("\n".join(sources).encode()).hexdigest()


def job_key(job, osdi):
    parts = {
        "deck": deck_module.content_hash(job.deck, job.base),
        "osdi": file_hash(osdi),
        "ngspice": ngspice_version(),
        "measure": job.measure,
        "measure_code": measurement_hash(job.measure),
        "request": job.request,
    }
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


# CACHE

def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CacheError(f"cache record {path} does not parse: {error}") from None
    if not isinstance(record, dict) or "ok" not in record or "name" not in record:
        raise CacheError(f"cache record {path} lacks its fields")
    return record


def write_record(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps(record, indent=1, sort_keys=True))
    os.replace(temporary, path)


# WORKER

def _spiceinit(osdi):
    return f"osdi {osdi}\nset num_threads=1\n"


def error_lines(output, tolerated=()):
    """ngspice's error lines, less those naming a tolerated failure that the measurement detects itself."""
    lines = output.splitlines()
    tolerated = [pattern.lower() for pattern in tolerated]
    found = []
    for number, line in enumerate(lines):
        if ERROR_LINE.match(line) and not any(pattern in line.lower() for pattern in tolerated):
            found.append(line.strip())

            # ngspice names the offending deck line on the line after "Error on line".
            if "on line" in line.lower() and number + 1 < len(lines):
                found.append(lines[number + 1].strip())
    return found


def simulate(job, key, run_root, cache_root, osdi, keep_raw=False):
    folder = Path(run_root) / f"worker{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(_spiceinit(osdi))
    raw = folder / RAW
    raw.unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck_module.absolute_includes(job.deck, job.base))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, errors="replace", check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    record = {"name": job.name, "key": key, "cpu_s": round(cpu, 4), "ok": False}
    errors = error_lines(result.stdout + "\n" + result.stderr, job.request.get("tolerate", []))
    if result.returncode != 0 or errors or not raw.is_file():
        record["message"] = "; ".join(errors[:8]) or f"ngspice exit {result.returncode}, no raw file"
    else:
        module_name, _, function_name = job.measure.partition(":")
        function = getattr(importlib.import_module(module_name), function_name)
        try:
            record["values"] = function(raw, job.request)
            record["ok"] = True
        except (measure.MeasureError, rawfile.RawFileError) as error:
            record["message"] = f"measurement failed: {error}"
    if keep_raw and raw.is_file():
        raw.rename(folder / f"{job.name}.raw")
    raw.unlink(missing_ok=True)
    write_record(Path(cache_root) / key[:2] / f"{key}.json", record)
    return record


# RUNNER

class Runner:
    def __init__(self, build, osdi, workers=None, keep_raw=False, executor=None, progress=None):
        self.build = Path(build)
        self.osdi = Path(osdi)
        if not self.osdi.is_file():
            raise RunError(f"OSDI model {self.osdi} does not exist")
        self.workers = workers or os.cpu_count() or 1
        self.keep_raw = keep_raw
        self.executor = executor
        self.progress = progress or (lambda text: print(text, file=sys.stderr, flush=True))
        self.simulated = 0
        self.cached = 0
        self.cpu_s = 0.0
        self._lock = threading.Lock()
        self._pool = None

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self._pool is not None:
            self._pool.shutdown()
            self._pool = None

    def _executor(self):
        # One pool serves every run call, so that threads characterising cells side by side share the workers.
        with self._lock:
            if self.executor is None and self._pool is None:
                self._pool = concurrent.futures.ProcessPoolExecutor(max_workers=self.workers)
            return self.executor or self._pool

    @property
    def cache_root(self):
        return self.build / "cache"

    def record_path(self, key):
        return self.cache_root / key[:2] / f"{key}.json"

    def run(self, jobs):
        for job in jobs:
            deck_module.definitions(job.deck, job.base)
        keys = [job_key(job, self.osdi) for job in jobs]
        records = [None] * len(jobs)
        pending = []
        for position, key in enumerate(keys):
            path = self.record_path(key)
            if path.is_file():
                records[position] = read_record(path)
                with self._lock:
                    self.cached += 1
            else:
                pending.append(position)

        if pending:
            executor = self._executor()
            futures = {executor.submit(simulate, jobs[position], keys[position], self.build / "run",
                                       self.cache_root, self.osdi, self.keep_raw): position
                       for position in pending}
            failures = 0
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                record = future.result()
                records[futures[future]] = record
                failures += not record["ok"]
                with self._lock:
                    self.cpu_s += record["cpu_s"]
                    self.simulated += 1
                self.progress(f"{jobs[futures[future]].name.split('/')[0]}: decks {done}/{len(pending)} done, "
                              f"{failures} failed")
        return records
