import json
from pathlib import Path

from . import files
from .table import TableError, check_index

GRIDS = Path("benches/grids")
GENERATOR = "urban-pi refine; generated file, do not edit"
KEYS = ("generator", "cell", "arcs", "misses")
KIT_INDEX = "kit index"

# Refinement stops a table at this many values an axis, so no grid holds more.
LIMIT = 12


class GridError(Exception):
    pass


# PROJECT

def find_project(start):
    """The nearest folder at or above start that holds benches/grids, or None."""
    start = Path(start).resolve()
    for folder in (start, *start.parents):
        if (folder / GRIDS).is_dir():
            return folder
    return None


def grid_path(flavour, cell, root=GRIDS):
    return Path(root) / flavour / f"{cell}.json"


# CHECKS

def check_axis(values, where, kind):
    """One index of a grid: numbers only, at least two and at most LIMIT, strictly increasing, in range."""
    if not isinstance(values, list):
        raise GridError(f"{where} is a {type(values).__name__}, not a list of numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise GridError(f"{where} holds {json.dumps(value)}, which is not a number")
    if len(values) > LIMIT:
        raise GridError(f"{where} has {len(values)} values; refinement stops a table at {LIMIT}")
    try:
        check_index(values, where)
    except TableError as error:
        raise GridError(str(error)) from None
    if kind == "slew" and values[0] <= 0.0:
        raise GridError(f"{where} starts at slew {values[0]:g} ps; a slew must be above 0")
    if kind == "load" and values[0] < 0.0:
        raise GridError(f"{where} starts at load {values[0]:g} fF; a load cannot be negative")
    return [float(value) for value in values]


def check_arcs(grid, arcs, where, cell):
    missing = sorted(set(arcs) - set(grid))
    if missing:
        raise GridError(f"{where} has no index for arc {'/'.join(missing[0])} of {cell}")
    extra = sorted(set(grid) - set(arcs))
    if extra:
        raise GridError(f"{where} has an index for arc {'/'.join(extra[0])}, which {cell} does not have")


def read_grid(path, cell, misses_allowed=False):
    """Every arc's (slew index, load index) of a grid file, each checked."""
    path = Path(path)
    try:
        data = json.loads(path.read_bytes().decode("utf-8"))
    except UnicodeDecodeError as error:
        raise GridError(f"grid file {path} is not UTF-8 text: {error}") from None
    except json.JSONDecodeError as error:
        raise GridError(f"grid file {path} does not parse: {error}") from None
    except OSError as error:
        raise GridError(f"grid file {path} does not read: {error}") from None
    if not isinstance(data, dict):
        raise GridError(f"grid file {path} holds a JSON {type(data).__name__}, not an object with 'arcs'")
    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise GridError(f"grid file {path} has unknown key '{unknown[0]}'; the keys are {', '.join(KEYS)}")
    if "misses" in data and not misses_allowed:
        arcs = ", ".join(data["misses"]) if isinstance(data["misses"], dict) else str(data["misses"])
        raise GridError(f"grid file {path} is still marked with misses ({arcs}); its interpolation missed at "
                        f"{LIMIT} x {LIMIT}, so the cell stays out until refine clears the mark")
    if data.get("cell", cell) != cell:
        raise GridError(f"grid file {path} is for cell {data['cell']}, not {cell}")
    if not isinstance(data.get("arcs"), dict) or not data["arcs"]:
        raise GridError(f"grid file {path} has no 'arcs' object with an index for each arc")

    grid = {}
    for key, value in data["arcs"].items():
        arc = tuple(key.split("/"))
        if len(arc) != 2 or not all(arc):
            raise GridError(f"grid file {path} names arc '{key}'; an arc is written OUTPUT/INPUT")
        if not isinstance(value, dict) or sorted(value) != ["index_1", "index_2"]:
            raise GridError(f"grid file {path} arc {key} needs exactly the keys index_1 and index_2")
        grid[arc] = (check_axis(value["index_1"], f"grid file {path} arc {key} index_1 (slew, ps)", "slew"),
                     check_axis(value["index_2"], f"grid file {path} arc {key} index_2 (load, fF)", "load"))
    return grid


def kit_index(setup):
    """Every arc's index as the kit's own Liberty has it; no table value is taken."""
    return {arc: (list(tables["cell_rise"].index_1), list(tables["cell_rise"].index_2))
            for arc, tables in setup.kit_arcs.items() if "cell_rise" in tables}


def load_grid(setup, arcs, root=GRIDS, kit_fallback=False, misses_allowed=False):
    """The checked grid of a cell and where it came from: its grid file, or the kit's index where allowed."""
    path = grid_path(setup.flavour, setup.name, root) if root is not None else None
    if path is not None and path.exists():
        grid = read_grid(path, setup.name, misses_allowed)
        check_arcs(grid, arcs, f"grid file {path}", setup.name)
        return grid, str(path)
    if not kit_fallback:
        raise GridError(f"{setup.name} has no grid file {path}; refine the cell first, or give --kit-index to "
                        f"take the kit's index on purpose")
    where = f"the kit's index of {setup.name}"
    grid = {arc: (check_axis(list(index_1), f"{where} arc {'/'.join(arc)} index_1 (slew, ps)", "slew"),
                  check_axis(list(index_2), f"{where} arc {'/'.join(arc)} index_2 (load, fF)", "load"))
            for arc, (index_1, index_2) in kit_index(setup).items()}
    check_arcs(grid, arcs, where, setup.name)
    return grid, KIT_INDEX


# WRITING

def save_grid(setup, grid, root=GRIDS, misses=None):
    """Write the grid file under a temporary name and rename it, so a stopped run leaves no half file."""
    path = grid_path(setup.flavour, setup.name, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"generator": GENERATOR, "cell": setup.name,
            "arcs": {f"{output}/{related}": {"index_1": [float(x) for x in index_1],
                                             "index_2": [float(x) for x in index_2]}
                     for (output, related), (index_1, index_2) in sorted(grid.items())}}
    if misses:
        data["misses"] = misses
    return files.replace(path, json.dumps(data, indent=1) + "\n")
