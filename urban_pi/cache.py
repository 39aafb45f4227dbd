import hashlib
import inspect
import json
import math
from pathlib import Path

from . import files

RECORD_TYPES = {"name": str, "key": str, "cpu_s": (int, float), "ok": bool, "payload_sha256": str}


class CacheError(Exception):
    pass


class RecordError(ValueError):
    pass


# RECORD CHECKS OF THE MEASUREMENTS

CHECKERS = {}


def measurement_name(function):
    """The name by which a job names its measuring function, 'module:function'."""
    return f"{function.__module__}:{function.__qualname__}"


def register(measurement, checker):
    """Name checker(values, request) as the record check of the measuring function."""
    CHECKERS[measurement_name(measurement)] = checker


def checker(measure_name):
    if measure_name not in CHECKERS:
        raise RecordError(f"measurement {measure_name} declares no record check")
    return CHECKERS[measure_name]


def check(measure_name, values, request):
    """Refuse measured values whose shape or numbers the measurement cannot have written."""
    checker(measure_name)(values, request)


# FIELDS

def fields(values, names, where="values", optional=()):
    if not isinstance(values, dict):
        raise RecordError(f"{where} is {values!r}, not an object")
    for name in names:
        if name not in values:
            raise RecordError(f"{where} lacks field {name}")
    for name in values:
        if name not in names and name not in optional:
            raise RecordError(f"{where} has unknown field {name}")


def number(value, field):
    # JSON true and false load as bool, which Python counts as an int.
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{field} is {value!r}, not a finite number")


def boolean(value, field):
    if not isinstance(value, bool):
        raise RecordError(f"{field} is {value!r}, not true or false")


def series(values, field, length):
    found = values[field]
    if not isinstance(found, list):
        raise RecordError(f"{field} is {found!r}, not a list")
    if len(found) != length:
        raise RecordError(f"{field} holds {len(found)} values for {length} points")
    return found


def numbers_by_name(found, field, names):
    fields(found, names, field)
    for name in names:
        number(found[name], f"{field}[{name}]")


HELPERS = (fields, number, boolean, series, numbers_by_name)


def helper_source():
    """The source of the helpers that every record check shares, which each cache key hashes."""
    return "\n".join(inspect.getsource(helper) for helper in HELPERS)


# RECORDS

def payload_hash(record):
    payload = {field: value for field, value in record.items() if field != "payload_sha256"}
    return hashlib.sha256(json.dumps(payload, sort_keys=True, allow_nan=False).encode()).hexdigest()


def _refuse_constant(name):
    raise ValueError(f"{name} is no JSON number")


def _field_problem(field, value):
    expected = {**RECORD_TYPES, "values": dict, "message": str}[field]
    if not isinstance(value, expected) or (field == "cpu_s" and (isinstance(value, bool) or not
                                                                  math.isfinite(value) or value < 0)):
        return f"holds {field} = {value!r}"
    return None


def read_record(path, key=None, job=None, cache_root=None):
    """A cache record, after checking its fields, its key, its payload hash and, given the job, its values."""
    path = Path(path)
    build = Path(cache_root).parent if cache_root is not None else path.parent.parent.parent

    def refused(problem):
        # Absolute paths, so that the command works from any folder
        return CacheError(f"cache record {path} {problem}, drop it with: urban-pi cache --build {build.absolute()} "
                          f"--drop {path.absolute()}")

    # Bytes and JSON
    try:
        data = path.read_bytes()
    except OSError as error:
        raise refused(f"does not read ({error})") from None
    try:
        record = json.loads(data.decode("utf-8"), parse_constant=_refuse_constant)
    except (UnicodeDecodeError, ValueError) as error:
        raise refused(f"does not parse ({error})") from None
    if not isinstance(record, dict):
        raise refused("is not a JSON object")

    # Fields and their types
    expected = [*RECORD_TYPES, "values" if record.get("ok") is True else "message"]
    for field in expected:
        if field not in record:
            raise refused(f"lacks field {field}")
        problem = _field_problem(field, record[field])
        if problem:
            raise refused(problem)
    for field in sorted(record):
        if field not in expected:
            raise refused(f"has unknown field {field}")

    # Key, folder and payload hash
    if record["key"] != path.stem:
        raise refused(f"holds key {record['key']}, not the key of its file name")
    if path.parent.name != record["key"][:2]:
        raise refused(f"lies in folder {path.parent.name}, not in {record['key'][:2]}, the first two digits of its "
                      f"key")
    if key is not None and key != path.stem:
        raise refused(f"is not the record of key {key}")
    if payload_hash(record) != record["payload_sha256"]:
        raise refused("does not hash to its payload_sha256")
    # Values against their check
    if job is not None and record["ok"]:
        try:
            check(job.measure, record["values"], job.request)
        except RecordError as error:
            raise refused(f"holds values that fail their check ({error})") from None
    return record


def write_record(path, record):
    """Write a record with its payload hash to a temporary name and rename it; returns the record written."""
    path = Path(path)
    record = {field: value for field, value in record.items() if field != "payload_sha256"}
    record["payload_sha256"] = payload_hash(record)
    files.replace(path, json.dumps(record, indent=1, sort_keys=True, allow_nan=False))
    return record


def survey(cache_root):
    """The records under cache_root that do not read, as (path, message), and the records of failed decks, as
    (path, record); values are not shape-checked."""
    unreadable, failures = [], []
    for path in sorted(Path(cache_root).rglob("*.json")):
        try:
            record = read_record(path, cache_root=cache_root)
        except CacheError as error:
            unreadable.append((path, str(error)))
            continue
        if not record["ok"]:
            failures.append((path, record))
    return unreadable, failures


def check_cache(cache_root):
    """(path, message) of every record under cache_root that does not read."""
    return survey(cache_root)[0]


def drop_records(cache_root, names):
    """Remove the records given by key or by path; every name must be a record under cache_root."""
    root = Path(cache_root).resolve()
    paths = []
    for name in names:
        name = str(name)
        path = Path(name) if "/" in name or name.endswith(".json") else root / name[:2] / f"{name}.json"
        path = path.resolve()
        if path.suffix != ".json" or root not in path.parents or not path.is_file():
            raise CacheError(f"{name} is no cache record under {cache_root}")
        paths.append(path)
    for path in paths:
        path.unlink(missing_ok=True)
    return paths


def drop_failures(cache_root):
    """Remove the records of failed decks under cache_root; returns (path, record) of each one removed."""
    _, failures = survey(cache_root)
    for path, _ in failures:
        path.unlink(missing_ok=True)
    return failures
