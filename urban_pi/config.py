import dataclasses
import hashlib
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from . import deck, edits, kit

KEYS = ("name", "flavour", "corner", "temp", "vdd", "include", "options", "nets", "edit")
OPTIONAL = ("options", "edit")
EDIT_KEYS = ("cell", "device", "nfin")
DEVICE = re.compile(r"M[0-9]+")

# Patterns are applied with fullmatch, since a $ anchor lets a value end in a newline
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
SHA256 = re.compile(r"[0-9a-f]{64}")
VARIABLE = re.compile(r"\$(?:\{([A-Za-z_][A-Za-z0-9_]*)\}|([A-Za-z_][A-Za-z0-9_]*))?")


class ConfigError(ValueError):
    pass


# NGSPICE OPTIONS

@dataclasses.dataclass(frozen=True)
class Real:
    least: float
    below: float = math.inf

    def fault(self, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            return "not a number"
        if not _finite(value):
            return "not a finite number"
        if not self.least <= value < self.below:
            limit = f" and below {self.below:g}" if self.below < math.inf else ""
            return f"not a number of at least {self.least!r}{limit}"
        return None


@dataclasses.dataclass(frozen=True)
class Integer:
    least: int
    most: int

    def fault(self, value):
        if isinstance(value, bool) or not isinstance(value, int):
            return "not an integer"
        if not self.least <= value <= self.most:
            return f"not an integer from {self.least} to {self.most}"
        return None


@dataclasses.dataclass(frozen=True)
class Word:
    words: tuple

    def fault(self, value):
        return None if value in self.words else f"not one of {', '.join(self.words)}"


# ngspice 45 reads 5e-324, the least positive float, as 0, so a real option takes no value below the least normal
# float. An integer option is a C int in ngspice, where 2147483648 wraps to a negative count, and ngspice moves a
# maxord outside 1 to 6 to the nearer end with a warning.
LEAST_REAL = sys.float_info.min
GREATEST_INT = 2**31 - 1

OPTIONS = {
    "reltol": Real(LEAST_REAL, below=1.0),  # relative tolerance
    "abstol": Real(LEAST_REAL),  # current tolerance, A
    "vntol": Real(LEAST_REAL),  # voltage tolerance, V
    "chgtol": Real(LEAST_REAL),  # charge tolerance, C
    "trtol": Real(LEAST_REAL),  # truncation error factor
    "gmin": Real(LEAST_REAL),  # least conductance, S
    "itl1": Integer(1, GREATEST_INT),  # DC iterations
    "itl4": Integer(1, GREATEST_INT),  # transient iterations a time point
    "maxord": Integer(1, 6),  # integration order
    "method": Word(("trap", "gear")),  # integration rule
}


@dataclasses.dataclass(frozen=True)
class Include:
    """A model file as the configuration writes it, where it resolves to and the hash it is pinned to, if any."""
    written: str
    path: Path
    sha256: str | None


@dataclasses.dataclass(frozen=True)
class Configuration:
    source: Path
    name: str
    flavour: str
    corner: str
    temp: float
    vdd: float
    includes: tuple
    options: tuple
    nets: Path
    nets_written: str
    sha256: str
    edits: tuple = ()


# READER

def _string(data, key):
    value = data[key]
    if not isinstance(value, str):
        raise ConfigError(f"key {key} is {value!r}, not a string")
    return value


def _choice(data, key, choices):
    value = _string(data, key)
    if value not in choices:
        raise ConfigError(f"key {key} is {value!r}, not one of {', '.join(choices)}")
    return value


def _finite(value):
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def _number(data, key):
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"key {key} is {value!r}, not a number")
    if not _finite(value):
        raise ConfigError(f"key {key} is {value!r}, not a finite number")
    return float(value)


def _expand(written, where):
    def value(match):
        name = match.group(1) or match.group(2)
        if name is None:
            raise ConfigError(f"{where}: {written} has a $ that starts no variable name")
        if name not in os.environ:
            raise ConfigError(f"{where}: {written} uses ${name}, which is not set")

        # An empty variable would turn $KIT/models into a path from the root, so it is refused like an unset one
        if not os.environ[name]:
            raise ConfigError(f"{where}: {written} uses ${name}, which is empty")
        return os.environ[name]

    return VARIABLE.sub(value, written)


def _file(folder, written, where):
    if not isinstance(written, str):
        raise ConfigError(f"{where}: the path {written!r} is not a string")
    path = Path(_expand(written, where))
    try:
        path = (path if path.is_absolute() else folder / path).resolve()
        regular, present = path.is_file(), path.exists()
    except (OSError, RuntimeError) as error:
        raise ConfigError(f"{where}: {written} does not resolve: {error}") from None
    if not present:
        raise ConfigError(f"{where}: {written} names {path}, which does not exist")
    if not regular:
        raise ConfigError(f"{where}: {written} names {path}, which is not a regular file")
    return path


def _model(path, written, where):
    """Refuse a model file that does not read, holds nothing but blanks or has a path that no include line
    carries."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ConfigError(f"{where}: {written} names {path}, which does not read: {error}") from None
    if not data.strip():
        raise ConfigError(f"{where}: {written} names {path}, which is empty")
    try:
        deck.include_line(path)
    except deck.DeckError as error:
        raise ConfigError(f"{where}: {written} names {path}; {error}") from None


def _includes(folder, entries):
    if not isinstance(entries, list):
        raise ConfigError(f"key include is {entries!r}, not a list of model files")
    if not entries:
        raise ConfigError("key include is empty; it must list the model files")
    found = []
    for position, entry in enumerate(entries, 1):
        where = f"key include entry {position}"
        sha256 = None
        if isinstance(entry, dict):
            if unknown := set(entry) - {"path", "sha256"}:
                raise ConfigError(f"{where} has unknown keys {', '.join(sorted(unknown))}; a pinned file takes "
                                  f"path and sha256")
            if "path" not in entry:
                raise ConfigError(f"{where} lacks path")
            written = entry["path"]
            if "sha256" in entry:
                sha256 = entry["sha256"]
                if not isinstance(sha256, str) or not SHA256.fullmatch(sha256):
                    raise ConfigError(f"{where}: sha256 {sha256!r} is not 64 lower-case hex digits")
        elif isinstance(entry, str):
            written = entry
        else:
            raise ConfigError(f"{where} is {entry!r}, not a path or a table of path and sha256")
        path = _file(folder, written, where)
        _model(path, written, where)
        for earlier, include in enumerate(found, 1):
            if include.path == path:
                raise ConfigError(f"{where}: {written} names the file of entry {earlier} again")
        found.append(Include(written, path, sha256))
    return tuple(found)


def _options(options):
    if not isinstance(options, dict):
        raise ConfigError(f"key options is {options!r}, not a table of option names and values")
    for name, value in options.items():
        if name not in OPTIONS:
            raise ConfigError(f"key options.{name} is not an ngspice option that the bench supports; it takes "
                              f"{', '.join(OPTIONS)}")
        fault = OPTIONS[name].fault(value)
        if fault:
            raise ConfigError(f"key options.{name} is {value!r}, {fault}")
    return tuple(options.items())


def _edits(entries, flavour):
    """Device edits of kit cells of the configuration's flavour, each a cell, a device of the kit's netlist and
    its nfin; whether the device exists is checked against the netlist when the edited copy is written."""
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise ConfigError(f"key edit is {entries!r}, not a list of [[edit]] tables")
    found = []
    for position, entry in enumerate(entries, 1):
        where = f"key edit entry {position}"
        if unknown := set(entry) - set(EDIT_KEYS):
            raise ConfigError(f"{where} has unknown keys {', '.join(sorted(unknown))}; an edit takes "
                              f"{', '.join(EDIT_KEYS)}")
        if missing := set(EDIT_KEYS) - set(entry):
            raise ConfigError(f"{where} lacks {', '.join(sorted(missing))}")
        cell, device = entry["cell"], entry["device"]
        if not isinstance(cell, str) or not cell.endswith(f"_ASAP7_75t_{flavour}"):
            raise ConfigError(f"{where}: cell {cell!r} is not a kit cell of the {flavour} flavour")
        if not isinstance(device, str) or not DEVICE.fullmatch(device):
            raise ConfigError(f"{where}: device {device!r} is not a device name of the kit's netlist, such as M2")
        try:
            found.append(edits.Edit(cell, device, entry["nfin"]))
        except edits.EditError as error:
            raise ConfigError(f"{where}: {error}") from None
    return tuple(found)


def _configuration(path, data, sha256):
    if unknown := set(data) - set(KEYS):
        raise ConfigError(f"unknown keys {', '.join(sorted(unknown))}; a configuration takes {', '.join(KEYS)}")
    if missing := set(KEYS) - set(OPTIONAL) - set(data):
        raise ConfigError(f"lacks keys {', '.join(sorted(missing))}")

    name = _string(data, "name")
    if not NAME.fullmatch(name):
        raise ConfigError(f"key name is {name!r}, not letters, digits and underscores starting with a letter")
    flavour = _choice(data, "flavour", tuple(kit.FLAVOURS))
    corner = _choice(data, "corner", tuple(kit.CORNERS))
    temp, vdd = _number(data, "temp"), _number(data, "vdd")
    if not vdd > 0.0:
        raise ConfigError(f"key vdd is {data['vdd']!r}, not above 0 V")

    folder = path.parent
    includes = _includes(folder, data["include"])
    options = _options(data.get("options", {}))
    nets = _file(folder, data["nets"], "key nets")
    changes = _edits(data["edit"], flavour) if "edit" in data else ()
    return Configuration(path, name, flavour, corner, temp, vdd, includes, options, nets, data["nets"], sha256,
                         changes)


def read(path):
    path = Path(path)
    try:
        raw = path.read_bytes()
        data = tomllib.loads(raw.decode())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"configuration {path} does not read: {error}") from None
    try:
        return _configuration(path, data, hashlib.sha256(raw).hexdigest())
    except ConfigError as error:
        raise ConfigError(f"configuration {path}: {error}") from None


# PINS

def check_pins(configuration):
    """Hash every pinned include now; all that differ from their pins or do not read are named in one error."""
    faults = []
    for position, include in enumerate(configuration.includes, 1):
        if include.sha256 is None:
            continue
        where = f"key include entry {position}: {include.written}"
        try:
            with include.path.open("rb") as handle:
                found = hashlib.file_digest(handle, "sha256").hexdigest()
        except OSError as error:
            faults.append(f"{where} does not read: {error}")
            continue
        if found != include.sha256:
            faults.append(f"{where} is pinned to {include.sha256} but hashes to {found}")
    if faults:
        raise ConfigError(f"configuration {configuration.source}: {'; '.join(faults)}")


# TEXT

def _number_text(value):
    # Six significant digits would round a value such as 0.7012345, so one that :g does not carry whole is written
    # in full
    text = f"{value:g}"
    return text if float(text) == value else repr(value)


def header_text(configuration):
    """The header of the configuration's decks. Its first line names the configuration and not its file, so that
    identical configurations in two files run the same decks."""
    lines = [f"* configuration {configuration.name}"]
    lines += [deck.include_line(include.path) for include in configuration.includes]
    lines += [f".temp {_number_text(configuration.temp)}", f".param vdd={_number_text(configuration.vdd)}"]
    return "\n".join(lines) + "\n"


def option_text(configuration):
    return " ".join(f"{name}={value if isinstance(value, str) else _number_text(value)}"
                    for name, value in configuration.options)


def to_dict(configuration):
    return {
        "name": configuration.name,
        "flavour": configuration.flavour,
        "corner": configuration.corner,
        "temp": configuration.temp,
        "vdd": configuration.vdd,
        "include": [include.written for include in configuration.includes],
        "pinned": {include.written: include.sha256 for include in configuration.includes if include.sha256},
        "options": dict(configuration.options),
        "nets": configuration.nets_written,
        "edit": [dataclasses.asdict(edit) for edit in configuration.edits],
    }
