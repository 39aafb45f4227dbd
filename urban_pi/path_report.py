import json
import math
from pathlib import Path

from . import files, kit, pathbench, paths, report

DELAYS = ("ngspice_delay_ps", "sta_delay_ps", "sta_own_arcs_delay_ps", "sdf_delay_ps")
STAGE_KEYS = ("cell", "input", "output", "state", "wire", "length_um")


class PathReportError(report.ReportError):
    pass


def paths_path(build, corner):
    return Path(build) / "signoff" / "urban_pi" / "spec" / "paths" / corner / "paths.json"


# FIGURES

def _delay(row, field, where):
    value = row.get(field)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
        raise PathReportError(f"{where} has {field} {value!r}, not a positive number")
    return float(value)


def figures(row, where):
    """The four delays of a row, the errors of the three OpenSTA runs against ngspice in %, and the share of
    OpenSTA's error that the carried slews account for in %, None where OpenSTA meets ngspice exactly."""
    ngspice, sta, own_arcs, timed_sdf = (_delay(row, field, where) for field in DELAYS)
    return {"ngspice_ps": ngspice, "sta_ps": sta, "own_arcs_ps": own_arcs, "sdf_ps": timed_sdf,
            "sta_error_pct": pathbench.error_pct(row), "own_arcs_error_pct": pathbench.error_pct(row, DELAYS[2]),
            "sdf_error_pct": pathbench.error_pct(row, DELAYS[3]),
            "share_pct": None if sta == ngspice else 100.0 * (sta - own_arcs) / (sta - ngspice)}


def worst(found, key):
    """The largest magnitude of a signed figure over the rows."""
    if not found:
        raise PathReportError("no path to compare")
    return max(abs(figure[key]) for figure in found)


# CHECKS

def _stages(row, where):
    stages = row.get("stages")
    if not isinstance(stages, list) or not stages:
        raise PathReportError(f"{where} has no list of stages")
    for position, stage in enumerate(stages, 1):
        if not isinstance(stage, dict) or sorted(stage) != sorted(STAGE_KEYS):
            raise PathReportError(f"{where}, stage {position} is {stage!r}, not a table of {', '.join(STAGE_KEYS)}")
        if not all(isinstance(stage[key], str) and stage[key] for key in ("cell", "input", "output", "wire")):
            raise PathReportError(f"{where}, stage {position} does not name its cell, pins and wire")
        state, length = stage["state"], stage["length_um"]
        if not isinstance(state, dict) or any(level not in (0, 1) or isinstance(level, bool)
                                              for level in state.values()):
            raise PathReportError(f"{where}, stage {position} has the side state {state!r}, not pins at 0 or 1")
        if isinstance(length, bool) or not isinstance(length, (int, float)) or not 0.0 < length < math.inf:
            raise PathReportError(f"{where}, stage {position} has the wire length {length!r}, not a positive number")
    return stages


def _warnings(row, where):
    found = row.get("sta_own_arcs_warnings")
    if not isinstance(found, list) or not all(isinstance(warning, str) for warning in found):
        raise PathReportError(f"{where} has no list sta_own_arcs_warnings")
    return found


def check(documents):
    """The rows of every corner by path and launch edge, and the stages of each path. Every corner of the kit must
    hold the same paths with the same stages, each from both launch edges once."""
    if missing := [corner for corner in kit.CORNERS if corner not in documents]:
        raise PathReportError(f"no paths bench result of corner {', '.join(missing)}")
    rows_by_corner, stages_by_path = {}, {}
    for corner in kit.CORNERS:
        document = documents[corner]
        where = f"the paths bench result of corner {corner}"
        if not isinstance(document, dict) or not isinstance(document.get("paths"), list) or not document["paths"]:
            raise PathReportError(f"{where} has no list of paths")
        if document.get("corner") != corner:
            raise PathReportError(f"{where} is marked {document.get('corner')!r}")
        if not isinstance(document.get("sta_warnings"), list):
            raise PathReportError(f"{where} has no list sta_warnings")
        rows = rows_by_corner[corner] = {}
        for row in document["paths"]:
            if not isinstance(row, dict) or not isinstance(row.get("path"), str) \
                    or row.get("launch") not in paths.LAUNCH_EDGES:
                raise PathReportError(f"{where} has a row without a path name and a launch edge")
            key = (row["path"], row["launch"])
            named = f"{where}, path {key[0]} from a {key[1]} input"
            if key in rows:
                raise PathReportError(f"{where} holds path {key[0]} from a {key[1]} input twice")
            stages = _stages(row, named)
            if stages_by_path.setdefault(key[0], stages) != stages:
                raise PathReportError(f"{named} has other stages than the same path elsewhere")
            _warnings(row, named)
            rows[key] = row
    for corner, rows in rows_by_corner.items():
        for name in stages_by_path:
            for launch in paths.LAUNCH_EDGES:
                if (name, launch) not in rows:
                    raise PathReportError(f"the paths bench result of corner {corner} has no row of path {name} "
                                          f"from a {launch} input")
    return rows_by_corner, stages_by_path


# MARKDOWN

def _state(state):
    return ", ".join(f"{pin}={level}" for pin, level in state.items()) or "none"


def _share(value):
    return "-" if value is None else f"{value:.2f}"


def markdown(documents, run):
    rows_by_corner, stages_by_path = check(documents)
    lines = [
        "# Timed paths against ngspice", "",
        f"Generated by `urban-pi report --paths` from the run below; do not edit. {run}", "",
        "## Method", "",
        "The paths bench simulates each timed path of `benches/paths.toml` whole in ngspice, from a rising and a "
        "falling input, and times the same path in OpenSTA on our Liberty of the corner with one SPEF a wire "
        "(Timed paths, section OpenSTA). It times each path again with our SDF read after the SPEF, in which "
        "each stage's IOPATH is the driver delay of our Ceff calculator on our Liberty and its INTERCONNECT the "
        "far-end delay less the driver delay (Timed paths, section SDF from our calculator). The path delay runs "
        "from the 50 % point of the path input to the 50 % point at the end of the last wire, the receiver's "
        "input pin.", "",
        "OpenSTA carries into each stage the worst slew over every arc of the stage before, the arcs of side "
        "states that the tied pins disable included (OpenSTA beside ngspice, section OpenSTA's behaviour that "
        "matters here). To measure what that costs, the bench times each path once more on a copy of our Liberty "
        "that holds only the path's own arcs.", "",
        "- The bench reads our Liberty with liberty-parser and writes one copy a path. For every stage, the cell "
        "keeps only the timing group from the stage's input to its output whose `when` condition holds in the "
        "stage's side state. The other conditional groups from that input and its default groups are dropped. A "
        "cell without a conditional group from that input, such as BUFx4 and INVx2, keeps its single default group. "
        "Every other group of the library stays as it is.",
        "- On XOR2xp5 the two senses of an input are two conditional groups, and the copy keeps the one of the "
        "stage's side state.",
        "- One copy keeps one arc from each input to each output, so the bench refuses a path that passes the same "
        "arc of a cell twice in two side states.",
        "- OpenSTA times each copy with the same script, netlist and SPEF files as the run on our Liberty.", "",
        "Each error is 100 (OpenSTA - ngspice) / ngspice. The share of OpenSTA's error that the carried slews "
        "account for is 100 (OpenSTA - own arcs) / (OpenSTA - ngspice). At 100 % OpenSTA on the path's own arcs "
        "meets ngspice, and above 100 % it reads faster than ngspice. Where OpenSTA meets ngspice exactly the share "
        "is not defined and the table gives a dash. The worst row of each corner gives the largest magnitude of "
        "each error.", "",
        "## Paths"]
    for name, stages in stages_by_path.items():
        lines += ["", f"`{name}`:", "", "| Stage | Cell | Input | Output | Side state | Wire | Length (um) |",
                  "|---|---|---|---|---|---|---|"]
        lines += [f"| {position} | {stage['cell']} | {stage['input']} | {stage['output']} | {_state(stage['state'])} "
                  f"| {stage['wire']} | {stage['length_um']:g} |" for position, stage in enumerate(stages, 1)]

    lines += ["", "## Results"]
    for corner, rows in rows_by_corner.items():
        lines += ["", f"### Corner {corner}", "",
                  "| Path | Launch | ngspice (ps) | OpenSTA (ps) | OpenSTA, own arcs (ps) | OpenSTA, our SDF (ps) "
                  "| OpenSTA error (%) | Own-arcs error (%) | SDF error (%) | Share from carried slews (%) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        found = []
        for name in stages_by_path:
            for launch in paths.LAUNCH_EDGES:
                figure = figures(rows[(name, launch)], f"the paths bench result of corner {corner}, path {name} "
                                                       f"from a {launch} input")
                found.append(figure)
                lines.append(f"| `{name}` | {launch} | {figure['ngspice_ps']:.2f} | {figure['sta_ps']:.2f} | "
                             f"{figure['own_arcs_ps']:.2f} | {figure['sdf_ps']:.2f} | {figure['sta_error_pct']:+.2f} "
                             f"| {figure['own_arcs_error_pct']:+.2f} | {figure['sdf_error_pct']:+.2f} | "
                             f"{_share(figure['share_pct'])} |")
        lines.append(f"| worst | | | | | | {worst(found, 'sta_error_pct'):.2f} | "
                     f"{worst(found, 'own_arcs_error_pct'):.2f} | {worst(found, 'sdf_error_pct'):.2f} | |")
        own_warnings = sum(len(rows[(name, paths.LAUNCH_EDGES[0])]["sta_own_arcs_warnings"])
                           for name in stages_by_path)
        lines += ["", f"OpenSTA printed {len(documents[corner]['sta_warnings'])} warnings on our Liberty and "
                      f"{own_warnings} on the own-arcs copies at {corner}. A warning on our SDF stops the bench."]
    return "\n".join(lines + [""])


def write(build, output, run):
    documents = {}
    for corner in kit.CORNERS:
        path = paths_path(build, corner)
        try:
            documents[corner] = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise PathReportError(f"the paths bench result {path} does not read: {error}") from None
    text = markdown(documents, run)
    files.replace(output, text)
    return text
