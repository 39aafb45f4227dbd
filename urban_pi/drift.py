import csv
import dataclasses
import hashlib
import io
import json
import math
import re
import tomllib
from pathlib import Path

from . import kit

QUANTITIES = ("driver_delay_ps", "driver_slew_ps", "far_delay_ps", "far_slew_ps", "peak_supply_ma")
TEMPERATURE_RANGE_C = (-40.0, 125.0)
THRESHOLDS = Path("benches/thresholds.toml")

KEYS = ("set", "name", "configuration", "temp", "corner", "cards", "inputs", "keys", "nets", "digest")
INPUTS = ("configuration", "files", "osdi", "ngspice", "measuring_code", "liberty", "set_code")
INPUT_TABLES = ("files", "measuring_code")
ROW_KEYS = ("net", "output_edge", *QUANTITIES, "ceff")
CEFF_KEYS = ("ceff1_ff", "ceff2_ff", "iterations1", "iterations2", "driver_delay_ps", "driver_slew_ps",
             "far_delay_ps", "far_slew_ps", "elmore_ps")
CEFF_COUNTS = ("iterations1", "iterations2")
OUTPUT_EDGES = ("rise", "fall")
DIGEST = re.compile(r"[0-9a-f]{64}")
NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")

# The cell file of a deck is named by its kit cell and a hash, as NAND2xp33_ASAP7_75t_R-0123456789ab.sp
CELL_FILE = re.compile(rf"\S+_ASAP7_75t_({'|'.join(kit.FLAVOURS)})-[0-9a-f]{{12}}\.sp")

# Net names are the first field of a table row and of a CSV line, so they hold no blank, no '|' and no leading '#'.
NET = re.compile(r"[^\s|#][^\s|]*")
COLUMNS = ("net", "quantity", "reference", "candidate", "drift_pct", "threshold_pct", "flag")
FLAG = "FLAG"
RERUN = "rerun its configuration with urban-pi nets CONFIG"


class DriftError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    net: str
    quantity: str
    reference: float
    candidate: float
    drift_pct: float
    threshold_pct: float
    flagged: bool


@dataclasses.dataclass(frozen=True)
class Comparison:
    """same is "file" when both sides were read from one file, "set" when they are sets of one set name, "name"
    when their names are equal and their sets not, and empty otherwise."""
    reference: str
    candidate: str
    rows: tuple
    flagged_nets: tuple
    differing_inputs: tuple
    extrapolated: tuple
    corner_mismatches: tuple
    differing_configuration: tuple = ()
    same: str = ""


def _number(value):
    """A finite number as a float, or None; a bool is no number here."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    try:
        value = float(value)
    except OverflowError:
        return None
    return value if math.isfinite(value) else None


def _positive(value):
    number = _number(value)
    return number is not None and number > 0.0


def outside_model_range(temp):
    low, high = TEMPERATURE_RANGE_C
    return not low <= float(temp) <= high


def model_range():
    low, high = TEMPERATURE_RANGE_C
    return f"{low:g} C to {high:g} C"


# DIGEST

def set_digest(document):
    """The SHA-256 of a set without its digest, figures, conditions, inputs and names alike, written as compact
    JSON with sorted keys, so that the layout of a stored file does not count."""
    figures = {key: value for key, value in document.items() if key != "digest"}
    text = json.dumps(figures, sort_keys=True, separators=(",", ":"), allow_nan=False)
    return hashlib.sha256(text.encode()).hexdigest()


def seal(document):
    return dict(document, digest=set_digest(document))


# THRESHOLDS

def read_thresholds(path=THRESHOLDS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DriftError(f"threshold file {path} does not read: {error}") from None
    if unknown := sorted(set(data) - set(QUANTITIES)):
        raise DriftError(f"threshold file {path} has unknown keys {', '.join(unknown)}")
    if missing := [quantity for quantity in QUANTITIES if quantity not in data]:
        raise DriftError(f"threshold file {path} lacks {', '.join(missing)}")
    for quantity in QUANTITIES:
        if not _positive(data[quantity]):
            raise DriftError(f"threshold file {path}: {quantity} = {data[quantity]!r} must be a positive number of %")
    return {quantity: float(data[quantity]) for quantity in QUANTITIES}


# CHECKS

def _keys(table, expected, where):
    if unknown := sorted(set(table) - set(expected)):
        raise DriftError(f"{where} has unknown keys {', '.join(unknown)}")
    if missing := [key for key in expected if key not in table]:
        raise DriftError(f"{where} lacks {', '.join(missing)}")


def _digest(value, what, where):
    if not isinstance(value, str) or not DIGEST.fullmatch(value):
        raise DriftError(f"{where} has {what} {value!r}, not 64 lowercase hex digits")


def _digests(table, what, where):
    if not isinstance(table, dict) or not table:
        raise DriftError(f"{where} has {what} {table!r}, not a non-empty table of digests by name")
    for name, value in table.items():
        if not isinstance(name, str) or not name or not name.isprintable():
            raise DriftError(f"{where} has {what} with the name {name!r}")
        _digest(value, f"{what} {name}", where)


def _inputs(inputs, where):
    if not isinstance(inputs, dict):
        raise DriftError(f"{where} has inputs {inputs!r}, not a table")
    _keys(inputs, INPUTS, f"{where}, inputs")
    for key in ("configuration", "osdi", "liberty", "set_code"):
        _digest(inputs[key], f"input {key}", where)
    for key in INPUT_TABLES:
        _digests(inputs[key], f"input {key}", where)
    version = inputs["ngspice"]
    if not isinstance(version, str) or not version or not version.isprintable():
        raise DriftError(f"{where} has input ngspice {version!r}, not a version string")


def _cards(cards, files, where):
    if not isinstance(cards, dict):
        raise DriftError(f"{where} has cards {cards!r}, not a table of kit corners by file name")
    for name, corner in cards.items():
        if not isinstance(name, str) or not name or not name.isprintable():
            raise DriftError(f"{where} has cards with the file name {name!r}")
        if corner not in kit.CORNERS:
            raise DriftError(f"{where} has cards {name} of the corner {corner!r}, not one of "
                             f"{', '.join(kit.CORNERS)}")
        if name not in files:
            raise DriftError(f"{where} lists under cards {name}, which is not among its input files")


def _ceff(ceff, where):
    if isinstance(ceff, dict) and list(ceff) == ["error"]:
        if not isinstance(ceff["error"], str) or not ceff["error"]:
            raise DriftError(f"{where} has the Ceff error {ceff['error']!r}, not a message")
        return
    if not isinstance(ceff, dict) or sorted(ceff) != sorted(CEFF_KEYS):
        raise DriftError(f"{where} has ceff {ceff!r}, neither a table of {', '.join(CEFF_KEYS)} nor an error")
    for key in CEFF_KEYS:
        if key in CEFF_COUNTS:
            if isinstance(ceff[key], bool) or not isinstance(ceff[key], int) or ceff[key] < 1:
                raise DriftError(f"{where} has the Ceff iteration count {key} {ceff[key]!r}, not a whole number "
                                 f"of at least 1")
        elif not _positive(ceff[key]):
            raise DriftError(f"{where} has the Ceff figure {key} {ceff[key]!r}, not a positive number")


def _row(row, position, where):
    if not isinstance(row, dict) or not isinstance(row.get("net"), str) or not NET.fullmatch(row["net"]):
        net = row.get("net") if isinstance(row, dict) else None
        raise DriftError(f"{where}, row {position} has the net name {net!r}, not a name without blanks or '|'")
    named = f"{where}, net {row['net']}"
    _keys(row, ROW_KEYS, named)
    if row["output_edge"] not in OUTPUT_EDGES:
        raise DriftError(f"{named} has the output edge {row['output_edge']!r}, neither rise nor fall")
    for quantity in QUANTITIES:
        if not _positive(row[quantity]):
            raise DriftError(f"{named} has {quantity} {row[quantity]!r}, not a positive number")
    _ceff(row["ceff"], named)


def check_set(document, where):
    """The rows of a result set by net name, after a check of the whole set."""
    if not isinstance(document, dict):
        raise DriftError(f"{where} is {type(document).__name__}, not a result set")
    if "digest" not in document:
        raise DriftError(f"{where} lacks the digest of its figures; {RERUN}")
    _keys(document, KEYS, where)

    # Names
    name = document["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise DriftError(f"{where} has the name {name!r}, not letters, digits, '_', '.' and '-'")
    label = document["set"]
    if not isinstance(label, str) or not re.fullmatch(rf"{re.escape(name)}-[0-9a-f]{{12}}", label):
        raise DriftError(f"{where} has the set name {label!r}, not {name}- and 12 lowercase hex digits")

    # Conditions
    if not isinstance(document["configuration"], dict):
        raise DriftError(f"{where} has the configuration {document['configuration']!r}, not a table")
    if _number(document["temp"]) is None:
        raise DriftError(f"{where} has the temperature {document['temp']!r}, not a finite number")
    if document["corner"] not in kit.CORNERS:
        raise DriftError(f"{where} has the corner {document['corner']!r}, not one of {', '.join(kit.CORNERS)}")
    _inputs(document["inputs"], where)
    _cards(document["cards"], document["inputs"]["files"], where)

    # Cache keys
    keys = document["keys"]
    if not isinstance(keys, list) or not keys:
        raise DriftError(f"{where} has keys {keys!r}, not a non-empty list")
    for key in keys:
        _digest(key, "the cache key", where)
    if keys != sorted(set(keys)):
        raise DriftError(f"{where} has cache keys that are not sorted and unique")

    # Nets
    found = document["nets"]
    if not isinstance(found, list) or not found:
        raise DriftError(f"{where} has nets {found!r}, not a non-empty list")
    rows = {}
    for position, row in enumerate(found, 1):
        _row(row, position, where)
        if row["net"] in rows:
            raise DriftError(f"{where}, net {row['net']} is given twice")
        rows[row["net"]] = row

    # Digest, which load_set compares with the figures
    digest = document["digest"]
    if not isinstance(digest, str) or not DIGEST.fullmatch(digest):
        raise DriftError(f"{where} has the digest {digest!r}, not 64 lowercase hex digits; {RERUN}")
    return rows


def load_set(path):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise DriftError(f"result set {path} does not read: {error}") from None
    check_set(document, f"result set {path}")
    found = set_digest(document)
    if found != document["digest"]:
        raise DriftError(f"result set {path} no longer matches its digest {document['digest']}: its figures hash "
                         f"to {found}, so it was changed after it was written; {RERUN}")
    if path.name != f"{document['set']}.json":
        raise DriftError(f"result set {path} holds set {document['set']}, so its file name must be "
                         f"{document['set']}.json")
    return document


# COMPARISON

def _flat_inputs(inputs):
    flat = {}
    for key in INPUTS:
        if key in INPUT_TABLES:
            flat.update({f"{key} {name}": value for name, value in sorted(inputs[key].items())})
        else:
            flat[key] = inputs[key]
    return flat


def _differing_inputs(reference, candidate):
    ours, theirs = _flat_inputs(reference), _flat_inputs(candidate)
    names = list(ours) + [name for name in theirs if name not in ours]

    # Keep the order of INPUTS, with the names of a nested table sorted
    names.sort(key=lambda name: (INPUTS.index(name.split(" ")[0]), name))
    return tuple((name, ours.get(name), theirs.get(name)) for name in names if ours.get(name) != theirs.get(name))


def _flat_configuration(table, prefix=""):
    """The fields of a configuration by dotted name; a nested table gives its own fields and an empty one none."""
    flat = {}
    for key, value in table.items():
        if isinstance(value, dict):
            flat.update(_flat_configuration(value, f"{prefix}{key}."))
        else:
            flat[f"{prefix}{key}"] = value
    return flat


def _differing_configuration(reference, candidate):
    ours, theirs = _flat_configuration(reference), _flat_configuration(candidate)
    names = list(ours) + [name for name in theirs if name not in ours]
    return tuple((name, ours.get(name), theirs.get(name)) for name in names
                 if (name in ours, ours.get(name)) != (name in theirs, theirs.get(name)))


def _same(reference, candidate, one_file):
    if one_file:
        return "file"
    if reference["set"] == candidate["set"]:
        return "set"
    return "name" if reference["name"] == candidate["name"] else ""


def _mismatch(document):
    return tuple(sorted(set(document["cards"].values()) - {document["corner"]}))


def corner_mismatch(document):
    """The kit corners of the cards a set reached that are not the corner it claims, sorted."""
    check_set(document, "the result set")
    return _mismatch(document)


def set_flavour(document, where):
    """The flavour of a checked set: the one its configuration gives and the one of the kit cells among its input
    files, which agree. A set of the drift bench, or one derived from another, records it by its cell files alone."""
    table = document["configuration"]
    flavours = {match.group(1) for name in document["inputs"]["files"] if (match := CELL_FILE.fullmatch(name))}
    if "flavour" in table:
        if not isinstance(table["flavour"], str) or table["flavour"] not in kit.FLAVOURS:
            raise DriftError(f"{where} has the flavour {table['flavour']!r}, not one of {', '.join(kit.FLAVOURS)}")
        flavours.add(table["flavour"])
    if not flavours:
        raise DriftError(f"{where} records no flavour, neither in its configuration nor by a kit cell among its "
                         f"input files; {RERUN}")
    if len(flavours) > 1:
        cells = sorted(name for name in document["inputs"]["files"] if CELL_FILE.fullmatch(name))
        raise DriftError(f"{where} is of the flavours {', '.join(name for name in kit.FLAVOURS if name in flavours)} "
                         f"at once: configuration {table.get('flavour', 'without a flavour')}, cell files "
                         f"{', '.join(cells) or 'none'}")
    return flavours.pop()


def check_flavours(reference, candidate):
    """Refuse two sides of different flavours; each side is its description and its flavour."""
    (ours, flavour), (theirs, other) = reference, candidate
    if flavour != other:
        raise DriftError(f"the {ours} is of flavour {flavour} and the {theirs} of flavour {other}; drift compares "
                         f"two sets of one flavour")


def compare(reference, candidate, thresholds, one_file=False):
    """The drift table of candidate against reference; one_file says that both were read from one file."""
    ours = check_set(reference, "the reference set")
    theirs = check_set(candidate, "the candidate set")
    if missing := [quantity for quantity in QUANTITIES if not _positive(thresholds.get(quantity))]:
        raise DriftError(f"the thresholds lack a positive figure of {', '.join(missing)}")
    names = {"reference": reference["set"], "candidate": candidate["set"]}
    check_flavours(*[(f"{side} set {names[side]}", set_flavour(document, f"the {side} set {names[side]}"))
                     for side, document in (("reference", reference), ("candidate", candidate))])
    for net in ours:
        if net not in theirs:
            raise DriftError(f"net {net} is in reference set {names['reference']} but not in candidate set "
                             f"{names['candidate']}")
    for net in theirs:
        if net not in ours:
            raise DriftError(f"net {net} is in candidate set {names['candidate']} but not in reference set "
                             f"{names['reference']}")

    rows = []
    for net, row in ours.items():
        if row["output_edge"] != theirs[net]["output_edge"]:
            raise DriftError(f"net {net} has the output edge {row['output_edge']} in reference set "
                             f"{names['reference']} and {theirs[net]['output_edge']} in candidate set "
                             f"{names['candidate']}")
        for quantity in QUANTITIES:
            before, after = float(row[quantity]), float(theirs[net][quantity])
            drift = 100.0 * (after - before) / before
            threshold = float(thresholds[quantity])
            rows.append(Row(net, quantity, before, after, drift, threshold, abs(drift) > threshold))
    rows.sort(key=lambda row: (-abs(row.drift_pct), row.net, QUANTITIES.index(row.quantity)))

    return Comparison(
        reference=names["reference"], candidate=names["candidate"], rows=tuple(rows),
        flagged_nets=tuple(sorted({row.net for row in rows if row.flagged})),
        differing_inputs=_differing_inputs(reference["inputs"], candidate["inputs"]),
        extrapolated=tuple(dict.fromkeys(document["set"] for document in (reference, candidate)
                                         if outside_model_range(document["temp"]))),
        corner_mismatches=tuple(dict.fromkeys((document["set"], document["corner"], _mismatch(document))
                                              for document in (reference, candidate) if _mismatch(document))),
        differing_configuration=_differing_configuration(reference["configuration"], candidate["configuration"]),
        same=_same(reference, candidate, one_file))


def flag_count(comparison):
    return len(comparison.flagged_nets)


def failed(comparison):
    return bool(comparison.flagged_nets or comparison.corner_mismatches)


# RENDERINGS

def _flagged_rows(comparison):
    return sum(row.flagged for row in comparison.rows)


def _side(comparison, name):
    return f"{name} (model extrapolation)" if name in comparison.extrapolated else name


def _value(value):
    return "absent" if value is None else value


def _setting(value, absent="absent"):
    """A configuration value as written: a number in full where :g would round it, a list or table as JSON."""
    if value is None:
        return absent
    if isinstance(value, str):
        return value
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        text = f"{value:g}"
        return text if float(text) == value else repr(value)
    return json.dumps(value)


def _same_text(comparison):
    return {"file": "one stored set, read from one file", "set": f"the same set {comparison.reference}",
            "name": f"two sets of the same name {comparison.reference.rpartition('-')[0]}"}[comparison.same]


def _cells(row):
    return (row.net, row.quantity, f"{row.reference:.6g}", f"{row.candidate:.6g}", f"{row.drift_pct:+.3f}",
            f"{row.threshold_pct:g}", FLAG if row.flagged else "")


def _mismatch_text(name, claimed, found):
    cards = f"the kit card of {found[0]}" if len(found) == 1 else \
        f"the kit cards of {', '.join(found[:-1])} and {found[-1]}"
    return f"{name} claims {claimed} and includes {cards}"


def terminal(comparison):
    lines = [f"Reference set  {_side(comparison, comparison.reference)}",
             f"Candidate set  {_side(comparison, comparison.candidate)}"]
    if comparison.same:
        lines.append(f"Both sides  {_same_text(comparison)}")
    if comparison.differing_inputs:
        lines.append("Inputs that differ (input, reference, candidate)")
        lines += [f"  {name}  {_value(ours)}  {_value(theirs)}" for name, ours, theirs in comparison.differing_inputs]
    else:
        lines.append("Inputs that differ  none")
    if comparison.differing_configuration:
        lines.append("Configuration that differs (field, reference -> candidate)")
        lines += [f"  {name}  {_setting(ours)} -> {_setting(theirs)}"
                  for name, ours, theirs in comparison.differing_configuration]
    else:
        lines.append("Configuration that differs  none")
    if comparison.corner_mismatches:
        lines.append("Corner mismatches")
        lines += [f"  {_mismatch_text(*mismatch)}" for mismatch in comparison.corner_mismatches]
    else:
        lines.append("Corner mismatches  none")
    if comparison.extrapolated:
        lines.append(f"Model extrapolation is a temperature outside the model card's range of {model_range()}.")
    lines += [f"Flagged rows  {_flagged_rows(comparison)}", f"Flagged nets  {flag_count(comparison)}", ""]

    # Table, columns as wide as their widest cell
    header = ("net", "quantity", "reference", "candidate", "drift (%)", "threshold (%)", "flag")
    table = [header] + [_cells(row) for row in comparison.rows]
    widths = [max(len(cells[column]) for cells in table) for column in range(len(header))]
    for cells in table:
        text = "  ".join(cell.ljust(width) if column < 2 else cell.rjust(width)
                         for column, (cell, width) in enumerate(zip(cells, widths)))
        lines.append(text.rstrip())
    return "\n".join(lines + [""])


def csv_text(comparison):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["# reference set", comparison.reference,
                     "model extrapolation" if comparison.reference in comparison.extrapolated else ""])
    writer.writerow(["# candidate set", comparison.candidate,
                     "model extrapolation" if comparison.candidate in comparison.extrapolated else ""])
    if comparison.same:
        writer.writerow(["# both sides", _same_text(comparison)])
    if not comparison.differing_inputs:
        writer.writerow(["# differing inputs", "none"])

    # A value absent on one side is an empty field
    for name, ours, theirs in comparison.differing_inputs:
        writer.writerow(["# differing input", name, ours or "", theirs or ""])
    if not comparison.differing_configuration:
        writer.writerow(["# differing configuration", "none"])
    for name, ours, theirs in comparison.differing_configuration:
        writer.writerow(["# differing configuration", name, _setting(ours, ""), _setting(theirs, "")])
    if not comparison.corner_mismatches:
        writer.writerow(["# corner mismatches", "none"])
    for mismatch in comparison.corner_mismatches:
        writer.writerow(["# corner mismatch", _mismatch_text(*mismatch)])
    writer.writerow(["# flagged rows", _flagged_rows(comparison)])
    writer.writerow(["# flagged nets", flag_count(comparison)])

    writer.writerow(COLUMNS)
    for row in comparison.rows:
        writer.writerow([row.net, row.quantity, repr(row.reference), repr(row.candidate), repr(row.drift_pct),
                         repr(row.threshold_pct), FLAG if row.flagged else ""])
    return buffer.getvalue()


def _escaped(text):
    return text.replace("|", "\\|")


def markdown(comparison):
    lines = [f"# Drift of {comparison.candidate} against {comparison.reference}", "",
             f"- Reference set: `{comparison.reference}`"
             f"{' (model extrapolation)' if comparison.reference in comparison.extrapolated else ''}",
             f"- Candidate set: `{comparison.candidate}`"
             f"{' (model extrapolation)' if comparison.candidate in comparison.extrapolated else ''}"]
    if comparison.same:
        lines.append(f"- Both sides: {_same_text(comparison)}")
    lines += [f"- Inputs that differ: {len(comparison.differing_inputs) or 'none'}",
              f"- Configuration that differs: {len(comparison.differing_configuration) or 'none'}"]
    if not comparison.corner_mismatches:
        lines.append("- Corner mismatches: none")
    lines += [f"- Corner mismatch: {_mismatch_text(f'`{name}`', claimed, found)}"
              for name, claimed, found in comparison.corner_mismatches]
    lines += [f"- Flagged rows: {_flagged_rows(comparison)}", f"- Flagged nets: {flag_count(comparison)}"]
    if comparison.extrapolated:
        lines += ["", f"A set marked model extrapolation ran at a temperature outside the model card's range of "
                      f"{model_range()}."]
    if comparison.differing_inputs:
        lines += ["", "| Input | Reference | Candidate |", "|---|---|---|"]
        lines += [f"| {_escaped(name)} | {_escaped(_value(ours))} | {_escaped(_value(theirs))} |"
                  for name, ours, theirs in comparison.differing_inputs]
    if comparison.differing_configuration:
        lines += ["", "| Field | Reference | Candidate |", "|---|---|---|"]
        lines += [f"| {_escaped(name)} | {_escaped(_setting(ours))} | {_escaped(_setting(theirs))} |"
                  for name, ours, theirs in comparison.differing_configuration]

    lines += ["", "| Net | Quantity | Reference | Candidate | Drift (%) | Threshold (%) | Flag |",
              "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(_cells(row)) + " |" for row in comparison.rows]
    return "\n".join(lines + [""])
