import concurrent.futures
import ctypes
import dataclasses
import errno
import functools
import hashlib
import importlib
import inspect
import json
import multiprocessing
import multiprocessing.forkserver
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from pathlib import Path

from . import deck as deck_module
from . import cache, measure, rawfile

RAW = "out.raw"
ERROR_LINE = re.compile(r"(?im)^(?!circuit:).*(\berror\b\s*(:|on line)|fatal error|simulation\(s\) aborted"
                        r"|timestep too small|singular matrix|no convergence|stepping failed).*$")

# What ngspice 45 prints when the OSDI library, a model card or an included file does not load. A fatal error
# ends ngspice while it reads its input, so the deck never ran to its end.
LOAD_FAILURE = re.compile(r"(?i)error opening osdi lib|couldn't be loaded|unknown model type"
                          r"|could not find include file|fatal error in ngspice")
LOAD_DETAIL = re.compile(r"(?i)netlist line no\.|expression err|undefined parameter|cannot compute substitute"
                         r"|\.include statement failed|could not open file|while reading")

# What ngspice 45 prints when it does not take an option of a .options line or an option command. It goes on with
# the default or a clamped value, so the deck would run with other settings than the configuration's.
OPTION_REFUSED = re.compile(r"(?i)setanalysisparm\(options\)|option \S+ [<>] \d+ not allowed|bad type given for option"
                            r"|^error:\s+\S+ equals what\?|option too small|cannot convert 'option")
OPTION_DETAIL = re.compile(r"(?i)^type given was|^set to ")

# ngspice names a file that it could not open by its path and the C library's message, as in "out.raw: Read-only
# file system". A write that fails after the open goes unreported, so a full disk leaves a short raw file in silence.
FILE_ERRORS = (errno.ENOSPC, errno.EDQUOT, errno.EROFS, errno.EACCES, errno.EPERM, errno.EIO, errno.ENOENT)
FILE_FAILURE = re.compile(r"^(?P<path>\S.*?): (?P<cause>"
                          + "|".join(re.escape(os.strerror(number)) for number in FILE_ERRORS) + ")$")

# A full disk cuts raw files and logs short, and other workers delete their raw files as they finish, so a disk
# with less than this free is taken as full.
LOW_SPACE_BYTES = 64 * 2 ** 20

STOP_WAIT_S = 5.0
PR_SET_PDEATHSIG = 1


class RunError(Exception):
    pass


class Killed(RunError):
    """A deck whose ngspice or worker ended by a signal; the run failed, though neither the deck nor its inputs."""


class DeckFailed(Exception):
    """A deck that ran to its end and failed, or whose output never settled; the run finished and reports it."""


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
    sources = [inspect.getsource(measure), inspect.getsource(rawfile), cache.helper_source(),
               inspect.getsource(function), inspect.getsource(cache.checker(function_name))]
    return hashlib.sha256("\n".join(sources).encode()).hexdigest()


def _key(deck_digest, osdi_digest, job):
    parts = {
        "deck": deck_digest,
        "osdi": osdi_digest,
        "ngspice": ngspice_version(),
        "measure": job.measure,
        "measure_code": measurement_hash(job.measure),
        "request": job.request,
    }
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


def job_key(job, osdi):
    return _key(deck_module.content_hash(job.deck, job.base), file_hash(osdi), job)


# WORKER

def _internal(owner, name, *value):
    # Written for CPython 3.11. multiprocessing offers no public way to close a worker's end of the forkserver's
    # "alive" pipe, to stop the forkserver or to list a process pool's workers, so every private attribute we use
    # is read, or set when a value is given, here and nowhere else.
    if value:
        setattr(owner, name, value[0])
    return getattr(owner, name, None)


# ngspice processes started by threads of this process, with their run root
_RUNNING = {}


def _children(parents):
    """Process ids whose parent is one of parents, read from /proc."""
    found = []
    for entry in Path("/proc").glob("[0-9]*"):
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue

        # The command name in parentheses may hold spaces, so the fields are counted from its end.
        if int(stat[stat.rfind(")") + 2:].split()[1]) in parents:
            found.append(int(entry.name))
    return found


def _kill(pids):
    for pid in pids:
        try:
            os.kill(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def _stop_worker(signum, frame):
    # ngspice runs in a session of its own, so the terminal's signals do not reach it; the worker kills it.
    _kill(_children({os.getpid()}))
    os._exit(128 + signum)


def _start_worker():
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _stop_worker)

    # A worker takes SIGTERM when its parent dies, even by kill -9. The parent is the forkserver, a process
    # of one thread that ends with the main process, and not a thread of the main process that might end first.
    # The forkserver ends when every holder of its "alive" pipe has gone, and each worker is handed one.
    server = _internal(multiprocessing.forkserver, "_forkserver")
    alive = _internal(server, "_forkserver_alive_fd")
    if alive is not None:
        os.close(alive)
        _internal(server, "_forkserver_alive_fd", None)
    if sys.platform.startswith("linux"):
        ctypes.CDLL(None, use_errno=True).prctl(PR_SET_PDEATHSIG, signal.SIGTERM, 0, 0, 0)


def _spiceinit(osdi):
    # ngspice keeps a path in single quotes whole, blanks and all, and has no way to quote a quote.
    if "'" in str(osdi):
        raise ValueError(f"the OSDI copy {osdi} holds a single quote, which ngspice's osdi command cannot take")
    return f"osdi '{osdi}'\nset num_threads=1\n"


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


def load_failures(output):
    """The lines by which ngspice says that the OSDI library, a model or an included file did not load."""
    lines = [line.strip() for line in output.splitlines()]
    if not any(LOAD_FAILURE.search(line) for line in lines):
        return []
    return [line for line in lines if LOAD_FAILURE.search(line) or LOAD_DETAIL.search(line)]


def refused_options(output):
    """The lines by which ngspice says that it did not take an option, each with its detail."""
    lines = [line.strip() for line in output.splitlines()]
    found = []
    for number, line in enumerate(lines):
        if OPTION_REFUSED.search(line):
            found.append(line)
            if number + 1 < len(lines) and OPTION_DETAIL.search(lines[number + 1]):
                found.append(lines[number + 1])
    return found


def file_failures(output):
    """(path, cause) of each file that ngspice says it could not open, the cause as the C library gives it."""
    matches = (FILE_FAILURE.match(line.strip()) for line in output.splitlines())
    return [(match["path"], match["cause"]) for match in matches if match]


def _cause(message):
    return message[:1].lower() + message[1:]


def _free_space(folder):
    try:
        return shutil.disk_usage(folder).free
    except OSError:
        return None


def _space(free):
    return "free space unknown" if free is None else f"{free / 2 ** 20:.1f} MiB free"


def _io_failure(job, error, doing):
    """A RunError that names the cause of an OSError, what was being done and the file, if that is another."""
    cause = _cause(error.strerror) if error.strerror else str(error)
    where = f" ({error.filename})" if error.filename and str(error.filename) not in doing else ""
    return RunError(f"{job.name}: {cause} while {doing}{where}")


def _incomplete_raw(job, folder, problem):
    """The RunError of a run that ended normally without a complete raw file, naming the space left."""
    free = _free_space(folder)
    if free is not None and free < LOW_SPACE_BYTES:
        cause = f"no space left on device while writing {RAW} in {folder}"
    else:
        cause = f"ngspice ended normally without a complete {RAW} in {folder}"
    return RunError(f"{job.name}: {cause}: {problem}; {_space(free)}")


def _check_inputs(job, key, osdi):
    """Refuse a job whose stored files or OSDI copy do not hash to the key it carries."""
    try:
        digest = deck_module.check_stored(job.deck, job.base)
        osdi_digest = hashlib.sha256(Path(osdi).read_bytes()).hexdigest()
    except deck_module.DeckError as error:
        raise RunError(f"{job.name}: {error}") from None
    except OSError as error:
        raise RunError(f"{job.name}: the stored inputs do not read: {error}") from None
    if osdi_digest != Path(osdi).name:
        raise RunError(f"{job.name}: the OSDI copy {osdi} hashes to {osdi_digest}, remove it so that the next "
                       f"run stores it again")
    if _key(digest, osdi_digest, job) != key:
        raise RunError(f"{job.name}: the stored inputs hash to another key than {key}")


def _ngspice(job, folder):
    """Run ngspice on deck.sp in folder; returns its output, its exit code (negative for a signal) and CPU-s."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    logs = folder / "ngspice.out", folder / "ngspice.err"
    try:
        with open(logs[0], "wb") as stdout, open(logs[1], "wb") as stderr:
            try:
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                           stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr,
                                           start_new_session=True)
            except OSError as error:
                raise RunError(f"{job.name}: ngspice could not be started: {error}") from None
            _RUNNING[process.pid] = str(folder.parent)
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                _RUNNING.pop(process.pid, None)
        process.returncode = os.waitstatus_to_exitcode(status)
        output = "\n".join(path.read_bytes().decode(errors="replace") for path in logs)
    except OSError as error:
        raise _io_failure(job, error, f"keeping ngspice's output in {folder}") from None
    return output, process.returncode, usage.ru_utime + usage.ru_stime


def simulate(job, key, run_root, cache_root, osdi, keep_raw=False):
    """Run one stored job and write its record; RunError for every failure that is not the deck's own."""
    _check_inputs(job, key, osdi)
    try:
        spiceinit = _spiceinit(osdi)
    except ValueError as error:
        raise RunError(f"{job.name}: {error}") from None

    # A worker process runs its jobs on its main thread; a thread pool gets a folder for each thread.
    worker = f"worker{os.getpid()}"
    if threading.current_thread() is not threading.main_thread():
        worker += f"-{threading.get_native_id()}"
    folder = Path(run_root) / worker
    raw = folder / RAW
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit)
        raw.unlink(missing_ok=True)
        (folder / "deck.sp").write_bytes(job.deck.encode("utf-8", "surrogateescape"))
    except OSError as error:
        raise _io_failure(job, error, f"preparing the run folder {folder}") from None

    # Failures that are not the deck's
    output, code, cpu = _ngspice(job, folder)
    if code < 0:
        raise Killed(f"{job.name}: ngspice ended by signal {signal.Signals(-code).name}")
    failures = load_failures(output)
    if failures:
        raise RunError(f"{job.name}: ngspice did not load its inputs: {'; '.join(failures[:8])}")
    unopened = file_failures(output)
    if unopened:
        path, cause = unopened[0]
        action = "writing" if Path(path).name == RAW else "reading"
        raise RunError(f"{job.name}: {_cause(cause)} while {action} {path} in {folder}")
    refused = refused_options(output)
    if refused:
        raise RunError(f"{job.name}: ngspice did not accept an option: {'; '.join(refused[:8])}")

    # The deck's own failure or its measured values
    record = {"name": job.name, "key": key, "cpu_s": round(cpu, 4), "ok": False}
    reported = error_lines(output)
    errors = error_lines(output, job.request.get("tolerate", []))
    doing = f"reading {raw}"
    try:
        if code != 0 or errors or (reported and not raw.is_file()):
            record["message"] = "; ".join((errors or reported)[:8]) or f"ngspice exit {code}, no raw file"
        elif not raw.is_file():
            raise _incomplete_raw(job, folder, "no raw file")
        else:
            module_name, _, function_name = job.measure.partition(":")
            function = getattr(importlib.import_module(module_name), function_name)
            try:
                values = function(raw, job.request)
                cache.check(job.measure, values, job.request)
            except rawfile.RawFileError as error:
                raise _incomplete_raw(job, folder, str(error)) from None
            except cache.RecordError as error:
                record["message"] = f"measured values fail their check: {error}"
            except measure.MeasureError as error:
                record["message"] = f"measurement failed: {error}"
            else:
                record["values"] = values
                record["ok"] = True

        # ngspice says nothing when a write fails on a full disk, so no failure met there is taken as the deck's.
        free = None if record["ok"] else _free_space(folder)
        if free is not None and free < LOW_SPACE_BYTES:
            raise RunError(f"{job.name}: no space left on device in {folder} ({_space(free)}) when the deck failed: "
                           f"{record['message']}")

        doing = f"keeping {raw}" if keep_raw else f"removing {raw}"
        if keep_raw and raw.is_file():
            raw.rename(folder / f"{job.name.replace('/', '_')}.raw")
        raw.unlink(missing_ok=True)
        path = Path(cache_root) / key[:2] / f"{key}.json"
        doing = f"writing the cache record {path}"
        return cache.write_record(path, record)
    except OSError as error:
        raise _io_failure(job, error, doing) from None


# RUNNER

class Runner:
    def __init__(self, build, osdi, workers=None, keep_raw=False, executor=None, progress=None):
        # ngspice runs in a worker's run folder, so every path handed to it must be absolute.
        self.build = Path(build).absolute()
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
        self.submitted = 0
        self.failed = 0
        self._lock = threading.Lock()
        self._pool = None
        self._futures = set()
        self._stop = concurrent.futures.Future()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is not None:
            self.abort()
        self.close()

    def close(self):
        if self._pool is not None:
            self._pool.shutdown()
            self._pool = None

            # Stop the forkserver and wait for it. It reaps the workers, so only then does their CPU time, ngspice's
            # included, count among this process's children, where `time` in CI finds it.
            _internal(_internal(multiprocessing.forkserver, "_forkserver"), "_stop")()

    def _executor(self, modules):
        # One pool serves every run call, so that threads characterising cells side by side share the workers.
        with self._lock:
            if self._stop.done():
                raise RunError("run stopped")
            if self.executor is None and self._pool is None:
                # The forkserver imports the runner and the measuring modules once, before it forks a worker. A
                # worker runs the main module again before its initializer ignores SIGINT, and a Ctrl-C at the
                # terminal in that time prints a traceback, so the forkserver imports every module of the package
                # that is loaded here, which keeps that time short. The main module itself is left out, since a
                # worker that finds it imported warns.
                context = multiprocessing.get_context("forkserver")
                main = getattr(getattr(sys.modules.get("__main__"), "__spec__", None), "name", None)
                package = __name__.partition(".")[0]
                loaded = sorted(name for name in sys.modules if name.startswith(f"{package}.") and name != main)
                context.set_forkserver_preload([__name__, *modules, *loaded])
                self._pool = concurrent.futures.ProcessPoolExecutor(max_workers=self.workers, mp_context=context,
                                                                    initializer=_start_worker)
            return self.executor or self._pool

    @property
    def cache_root(self):
        return self.build / "cache"

    @property
    def store_root(self):
        return self.build / "inputs"

    def record_path(self, key):
        return self.cache_root / key[:2] / f"{key}.json"

    def _line(self, stage):
        return (f"{stage}: {self.simulated} of {self.submitted} decks simulated, {self.failed} failed, "
                f"{self.cached} from cache")

    def _store(self, jobs):
        """Copy every input into the store; returns the OSDI copy and each job as stored, with its key."""
        try:
            osdi, osdi_digest = deck_module.store_file(self.osdi, self.store_root)
            stored = []
            for job in jobs:
                text, digest = deck_module.store(job.deck, job.base, self.store_root)
                stored.append((dataclasses.replace(job, deck=text, base=str(self.store_root.resolve())),
                               _key(digest, osdi_digest, job)))
        except OSError as error:
            raise RunError(f"I/O error in the input store {self.store_root}: {error}") from None
        return osdi, stored

    def run(self, jobs, stage=None):
        """Records of the jobs, from the cache or simulated; stops at the first failure that is not a deck's."""
        if self._stop.done():
            raise RunError("run stopped")
        stage = stage or (jobs[0].name.split("/")[0] if jobs else "run")
        for job in jobs:
            deck_module.definitions(job.deck, job.base)
            try:
                cache.checker(job.measure)
            except cache.RecordError as error:
                raise RunError(f"{job.name}: {error}") from None
        osdi, stored = self._store(jobs)

        found = [None] * len(jobs)
        pending = []
        for position, (job, key) in enumerate(stored):
            path = self.record_path(key)
            if not path.is_file():
                pending.append(position)
                continue
            found[position] = cache.read_record(path, key, jobs[position], self.cache_root)
            with self._lock:
                self.cached += 1
                self.failed += not found[position]["ok"]
        if not pending:
            if jobs:
                with self._lock:
                    line = self._line(stage)
                self.progress(line)
            return found

        try:
            self._simulate(stored, pending, osdi, found, stage)
        except KeyboardInterrupt:
            self.abort()
            raise
        return found

    def _simulate(self, stored, pending, osdi, found, stage):
        executor = self._executor(sorted({stored[position][0].measure.partition(":")[0] for position in pending}))
        futures = {}
        with self._lock:
            self.submitted += len(pending)
        try:
            for position in pending:
                job, key = stored[position]
                future = executor.submit(simulate, job, key, self.build / "run", self.cache_root, osdi,
                                         self.keep_raw)
                futures[future] = position
                with self._lock:
                    self._futures.add(future)

            failure = None
            waiting = set(futures)
            while waiting:
                done, waiting = concurrent.futures.wait(waiting | {self._stop},
                                                        return_when=concurrent.futures.FIRST_COMPLETED)
                waiting.discard(self._stop)
                if self._stop.done():
                    raise RunError("run stopped")
                for future in done:
                    try:
                        record = future.result()
                    except concurrent.futures.CancelledError:
                        continue
                    except Exception as error:
                        # Decks not started yet are cancelled, and those running finish with good records.
                        if failure is None:
                            failure = error
                            if isinstance(error, concurrent.futures.BrokenExecutor):
                                name = stored[futures[future]][0].name
                                failure = Killed(f"{name}: the worker process running it died")
                            waiting = {other for other in waiting if not other.cancel()}
                        continue
                    found[futures[future]] = record
                    with self._lock:
                        self.simulated += 1
                        self.failed += not record["ok"]
                        self.cpu_s += record["cpu_s"]
                        line = self._line(stage)
                    self.progress(line)
            if failure is not None:
                raise failure
        finally:
            with self._lock:
                self._futures.difference_update(futures)

    def abort(self):
        """Stop every worker and ngspice, cancel what is queued, and make waiting run calls raise RunError."""
        with self._lock:
            if not self._stop.done():
                self._stop.set_result(None)
            futures = list(self._futures)
            pool = self._pool if self._pool is not None else self.executor
        if isinstance(pool, concurrent.futures.ProcessPoolExecutor):
            _terminate(pool)
        else:
            for future in futures:
                future.cancel()

        # ngspice started by the threads of a thread pool are children of this process.
        run_root = str(self.build / "run")
        _kill([pid for pid, root in list(_RUNNING.items()) if root == run_root])


def _terminate(pool):
    processes = list((_internal(pool, "_processes") or {}).values())
    ngspice = _children({process.pid for process in processes})

    # The pool cancels its queued decks itself before its workers die. CPython 3.11 keeps a future cancelled from
    # another thread among the pool's work items and, once a worker dies, sets an exception on it, which fails in
    # the pool's management thread with a traceback on stderr.
    pool.shutdown(wait=False, cancel_futures=True)
    for process in processes:
        process.terminate()
    for process in processes:
        process.join(STOP_WAIT_S)
        if process.is_alive():
            process.kill()

    # A worker started without this module's initializer leaves its ngspice behind.
    _kill(ngspice)
