import dataclasses
import json
import re
import tomllib
from pathlib import Path

from . import deck, kit

SAMPLE_KEYS = ("library",)
LIBRARY_KEYS = ("flavour", "corners", "cells")
SUFFIX = "_ASAP7_75t_"


class SampleError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Library:
    """Cells of one flavour at its corners, with the key or option that gave each field."""
    flavour: str
    corners: tuple
    cells: tuple
    origin: dict

    def tasks(self):
        return [(self.flavour, corner_name, name) for corner_name in self.corners for name in self.cells]


# CELL NAMES

def suffix(name):
    """The flavour a full cell name ends with, or None for a base name."""
    position = name.upper().find(SUFFIX.upper())
    return name[position + len(SUFFIX):] if position >= 0 else None


def cell_name(name, flavour, where):
    """The full kit name for a base name, or a full name of the flavour as it stands."""
    if not isinstance(name, str) or not name.strip():
        raise SampleError(f"{where}: {name!r} is not a cell name")
    if suffix(name) is None:
        return kit.cell_name(name, flavour)
    base = name[:name.upper().find(SUFFIX.upper())]
    if not base:
        raise SampleError(f"{where}: cell {name} has no base name before {SUFFIX}")
    if name != kit.cell_name(base, flavour):
        raise SampleError(f"{where}: cell {name} is not a name of flavour {flavour}; give the base name {base} "
                          f"or the full name {kit.cell_name(base, flavour)}")
    return name


def _flavour(value, where):
    if not isinstance(value, str):
        raise SampleError(f"{where}: a flavour name is expected, got {value!r}")
    if value not in kit.FLAVOURS:
        raise SampleError(f"{where}: unknown flavour '{value}'; the flavours are {', '.join(kit.FLAVOURS)}")
    return value


def _names(values, where, what):
    """A non-empty list of distinct strings."""
    if isinstance(values, str):
        raise SampleError(f"{where}: a list of {what} names is expected, got the string {json.dumps(values)}; "
                          f"write {json.dumps(split(values))}")
    if not isinstance(values, list):
        raise SampleError(f"{where}: a list of {what} names is expected, got {values!r}")
    if not values:
        raise SampleError(f"{where}: the list of {what} names is empty")
    for position, value in enumerate(values):
        if not isinstance(value, str) or not value.strip():
            raise SampleError(f"{where}: entry {position + 1} is {value!r}, not a {what} name")
    repeated = sorted({value for value in values if values.count(value) > 1})
    if repeated:
        raise SampleError(f"{where}: {what} {repeated[0]} is given twice")
    return values


def _corners(values, where):
    for value in _names(values, where, "corner"):
        if value not in kit.CORNERS:
            raise SampleError(f"{where}: unknown corner '{value}'; the corners are {', '.join(kit.CORNERS)}")
    return tuple(values)


def _cells(values, flavour, where):
    names = tuple(cell_name(value, flavour, where) for value in _names(values, where, "cell"))
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SampleError(f"{where}: cell {repeated[0]} is given twice, once by its base name")
    return names


# SAMPLE FILE AND COMMAND LINE

def read_sample(path):
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise SampleError(f"sample {path} does not read: {error.strerror}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SampleError(f"sample {path} is not UTF-8 text: byte 0x{raw[error.start]:02x} at offset "
                          f"{error.start}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SampleError(f"sample {path} is not valid TOML: {error}") from None

    unknown = [key for key in data if key not in SAMPLE_KEYS]
    if unknown:
        raise SampleError(f"sample {path}: unknown key '{unknown[0]}'; a sample holds only [[library]] tables")
    tables = data.get("library")
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise SampleError(f"sample {path}: at least one [[library]] table with flavour, corners and cells is "
                          f"expected")

    libraries = []
    for number, table in enumerate(tables, 1):
        where = f"sample {path}, [[library]] {number}"
        unknown = [key for key in table if key not in LIBRARY_KEYS]
        if unknown:
            raise SampleError(f"{where}: unknown key '{unknown[0]}'; the keys are {', '.join(LIBRARY_KEYS)}")
        missing = [key for key in LIBRARY_KEYS if key not in table]
        if missing:
            raise SampleError(f"{where}: key '{missing[0]}' is missing")
        origin = {key: f"{where}, key '{key}'" for key in LIBRARY_KEYS}
        flavour = _flavour(table["flavour"], origin["flavour"])
        libraries.append(Library(flavour, _corners(table["corners"], origin["corners"]),
                                 _cells(table["cells"], flavour, origin["cells"]), origin))
    _distinct(libraries)
    return libraries


def split(text):
    return [part.strip() for part in text.split(",")]


def from_command_line(flavour, corners, cells):
    origin = {"flavour": "--flavour", "corners": "--corner", "cells": "--cells"}
    flavour = _flavour(flavour, origin["flavour"])
    corner_names = list(kit.CORNERS) if corners == "all" else split(corners)
    return [Library(flavour, _corners(corner_names, origin["corners"]), _cells(split(cells), flavour,
                                                                                 origin["cells"]), origin)]


def _distinct(libraries):
    seen = {}
    for library in libraries:
        for task in library.tasks():
            if task in seen:
                raise SampleError(f"{library.origin['cells']}: {task[2]} at {task[1]} is characterised again, "
                                  f"after {seen[task]}")
            seen[task] = library.origin["cells"]


# AGAINST THE KIT

def check_kit(kit_access, libraries):
    """Every cell in the flavour's kit netlist and in its kit Liberty at each corner, every corner's card
    present and defining the models that the cells use."""
    for library in libraries:
        netlist = kit_access.netlist(library.flavour)
        for name in library.cells:
            if not kit_access.has_cell(library.flavour, name):
                raise SampleError(f"{library.origin['cells']}: cell {name} is not in the kit netlist {netlist}")
        used = set()
        for name in library.cells:
            used |= models_used(kit_access.cell_netlist(library.flavour, name))
        for corner_name in library.corners:
            kit_access.thresholds(library.flavour, corner_name)
            listed = set(kit_access.liberty_cells(library.flavour, corner_name))
            for name in library.cells:
                if name not in listed:
                    files = ", ".join(path.name for path in kit_access.liberty_files(library.flavour, corner_name))
                    raise SampleError(f"{library.origin['cells']}: cell {name} is in no kit Liberty of "
                                      f"{library.flavour}/{corner_name} ({files})")
            card = kit_access.card(corner_name)
            defined = {name for kind, name in deck.definitions(deck.include_line(card) + "\n", str(card.parent))
                       if kind == "model"}
            absent = sorted(used - defined)
            if absent:
                raise SampleError(f"model card {card} of corner {corner_name} defines no model {absent[0]}, which "
                                  f"the {library.flavour} cells use; the card may be cut short")


def models_used(netlist_text):
    """Lower-case model names of the OSDI devices (N...) of a cell netlist."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    return {match.group(1).lower() for match in re.finditer(r"(?im)^N\S*(?:\s+\S+){4}\s+(\S+)", joined)}
