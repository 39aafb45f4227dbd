import fnmatch
import re
import tomllib
from pathlib import Path

ACCURACY = re.compile(r"^[^:\s]+:(spec|arcs|reference|goals)(:|$)")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")
SIGNOFF_KEY = re.compile(r"^([A-Za-z0-9_.*-]+):([a-z_]+)(?::(\S+))?$")
PROJECT_KEY = re.compile(r"^(unbuilt|miss|left_out|case|cost):\S+$")


class PendingError(Exception):
    pass


def configuration_names(folder):
    """The names that signoff gives the configurations beside the pending list."""
    names = []
    for path in sorted(Path(folder).glob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        try:
            data = tomllib.loads(path.read_bytes().decode("utf-8"))
        except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise PendingError(f"configuration {path} does not read: {error}") from None
        names.append(str(data.get("name", path.stem)))
    if not names:
        raise PendingError(f"no signoff configuration beside the pending list in {folder}, so no key can be checked")
    return names


def _names_configuration(name, configurations):
    # A row may narrow a configuration to one variant (NAME-VARIANT) and may use * in its name.
    for configuration in configurations:
        if fnmatch.fnmatchcase(configuration, name) or name.startswith(f"{configuration}-"):
            return True
    return False


def check_key(key, configurations):
    if PROJECT_KEY.match(key):
        return None
    match = SIGNOFF_KEY.match(key)
    if not match:
        return (f"key {key!r} is neither NAME:CHECK[:ITEM] nor a project key "
                f"(unbuilt:, miss:, left_out:, case:, cost:)")
    if not _names_configuration(match.group(1), configurations):
        return f"key {key!r} names no configuration; the configurations are {', '.join(configurations)}"
    return None


def read_pending(path):
    path = Path(path)
    if path.is_dir():
        inside = path / "pending"
        hint = f"; give {inside}" if inside.is_file() else ""
        raise PendingError(f"pending list {path} is a folder, not a file{hint}")
    if not path.is_file():
        raise PendingError(f"pending list {path} does not exist")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise PendingError(f"pending list {path} is not UTF-8 text (byte {error.start})") from None
    configurations = configuration_names(path.parent)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        problem = check_key(match.group(1), configurations)
        if problem:
            raise PendingError(f"{path}:{number}: {problem}")
        rows.append((match.group(1), match.group(2).strip()))
    return rows


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if ACCURACY.match(key)]
