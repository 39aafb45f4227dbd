import dataclasses
from pathlib import Path

from . import drift, files, results

CASES = Path("tests/cases/drift")
REFERENCE = "reference"
MOVED = ("up", "down", "short")


class DriftBenchError(ValueError):
    pass


# CANDIDATES

def reordered_header(header, folder):
    """A copy of a header file with its lines in reverse order, its leading comments kept first."""
    lines = Path(header).read_text().splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise DriftBenchError(f"{header} continues a line with '+', so its lines cannot be reordered one by one")
    leading = 0
    while leading < len(lines) and lines[leading].lstrip().startswith("*"):
        leading += 1
    elements = [line for line in lines[leading:] if line.strip()]
    if len(elements) < 2:
        raise DriftBenchError(f"{header} has {len(elements)} element lines, too few to reorder")
    text = "\n".join(lines[:leading] + elements[::-1]) + "\n"
    return files.replace(Path(folder) / f"reordered_{Path(header).name}", text).resolve()


def header_identity(setting):
    """The configuration of a setting that signoff hands a bench, and the hash that stands for it."""
    configuration = {"header": setting.header.name, "netlist": setting.netlist.name, "corner": setting.corner.name,
                     "temp": setting.corner.temp, "vdd": setting.corner.vdd, "options": setting.options,
                     "edit": [dataclasses.asdict(edit) for edit in setting.edits]}
    return configuration, results.file_sha256(setting.header)


# COMMITTED SETS

@dataclasses.dataclass(frozen=True)
class Moved:
    """A committed candidate whose one value was moved from the committed reference."""
    kind: str
    document: dict
    net: str


def committed_cases(folder=CASES):
    """The committed reference set and the candidates derived from it, each loaded and checked."""
    found = {}
    for kind in (REFERENCE, *MOVED):
        paths = sorted(Path(folder).glob(f"{kind}-*.json"))
        if len(paths) != 1:
            raise DriftBenchError(f"{folder} holds {len(paths)} result sets named {kind}-*.json; it needs one")
        found[kind] = drift.load_set(paths[0])
    moved = []
    for kind in MOVED:
        document = found[kind]
        where = f"the committed set {document['set']}"
        entry = document["configuration"].get("moved")
        if not isinstance(entry, dict) or not isinstance(entry.get("net"), str):
            raise DriftBenchError(f"{where} does not name the net it moves")
        if document["configuration"].get("derived_from") != found[REFERENCE]["set"]:
            raise DriftBenchError(f"{where} is not derived from {found[REFERENCE]['set']}")
        moved.append(Moved(kind, document, entry["net"]))
    return found[REFERENCE], moved


def moved_figures(reference, moved, thresholds):
    """up_flags and down_flags, the nets flagged in each; wrong_net_flags, the flagged nets other than the moved
    one in both; short_flags, the nets flagged where the move falls short of its threshold."""
    figures = {"up_flags": 0, "down_flags": 0, "wrong_net_flags": 0, "short_flags": 0}
    comparisons = {}
    for case in moved:
        comparison = drift.compare(reference, case.document, thresholds)
        comparisons[case.kind] = comparison
        flagged = set(comparison.flagged_nets)
        figures[f"{case.kind}_flags"] = len(flagged)
        if case.kind in ("up", "down"):
            figures["wrong_net_flags"] += len(flagged - {case.net})
    return figures, comparisons
