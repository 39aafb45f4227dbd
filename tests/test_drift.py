import copy
import csv
import hashlib
import io
import json
import math
import re
from pathlib import Path

import pytest

from urban_pi import drift
from urban_pi.drift import QUANTITIES, DriftError

ROOT = Path(__file__).parent.parent
THRESHOLDS = {"driver_delay_ps": 1.0, "driver_slew_ps": 1.0, "far_delay_ps": 1.0, "far_slew_ps": 1.0,
              "peak_supply_ma": 2.0}
RERUN = "rerun its configuration with urban-pi nets CONFIG"
NAND = "NAND2xp33.A.Y.B=1.rise.thin.50"
INV = "INVx2.A.Y.none.fall.dual_rail.25"
BUF = "BUFx4.A.Y.none.rise.thin.100"

# Output edge, then driver delay and slew, far-end delay and slew in ps and peak supply current in mA
NETS = {NAND: ("fall", (12.5, 20.0, 14.0, 25.0, 0.08)),
        INV: ("rise", (8.0, 11.0, 9.5, 13.0, 0.05)),
        BUF: ("rise", (16.0, 18.0, 21.0, 30.0, 0.2))}


def _digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def _ceff(values=(12.5, 20.0, 14.0, 25.0), **changes):
    """Our calculator's figures of a net, with some of them changed."""
    figures = {"ceff1_ff": 3.1, "ceff2_ff": 3.3, "iterations1": 2, "iterations2": 3,
               "driver_delay_ps": values[0] - 0.25, "driver_slew_ps": values[1] - 1.0,
               "far_delay_ps": values[2] - 0.25, "far_slew_ps": values[3] - 1.0, "elmore_ps": 0.75}
    figures.update(changes)
    return {key: value for key, value in figures.items() if value is not None}


def _row(net, edge, values):
    ceff = {"error": "no Ceff figure"} if net == BUF else _ceff(values)
    return {"net": net, "output_edge": edge, **dict(zip(QUANTITIES, values)), "ceff": ceff}


def _set(name="tt", changes=(), temp=25.0, order=1, flavour="R"):
    """A result set of the three nets, with figures changed as (net, quantity, value)."""
    figures = {net: dict(zip(QUANTITIES, values)) for net, (_, values) in NETS.items()}
    for net, quantity, value in changes:
        figures[net][quantity] = value
    return drift.seal({
        "set": f"{name}-{_digest(name)[:12]}", "name": name,
        "configuration": {"flavour": flavour, "vdd": 0.7, "steps": 400},
        "temp": temp, "corner": "tt", "cards": {"7nm_TT.pm": "tt"},
        "inputs": {"configuration": _digest("configuration"), "files": {"7nm_TT.pm": _digest("7nm_TT.pm")},
                   "osdi": _digest("osdi"), "ngspice": "ngspice-45",
                   "measuring_code": {"urban_pi.testbench.net:measure_raw": _digest("measure_raw")},
                   "liberty": _digest("liberty"), "set_code": _digest("set_code")},
        "keys": sorted(_digest(f"deck {position}") for position in range(4)),
        "nets": [_row(net, NETS[net][0], [figures[net][quantity] for quantity in QUANTITIES])
                 for net in list(NETS)[::order]]})


def _row_of(comparison, net, quantity):
    (found,) = [row for row in comparison.rows if row.net == net and row.quantity == quantity]
    return found


def _compare(changes=(), reference=None):
    return drift.compare(reference or _set(), _set("candidate", changes), THRESHOLDS)


# THRESHOLD RULE

@pytest.mark.parametrize("quantity", QUANTITIES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, flagged", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_a_drift_just_past_its_threshold_is_flagged_and_just_short_is_not(quantity, sign, factor, flagged):
    reference = dict(zip(QUANTITIES, NETS[INV][1]))[quantity]
    drift_pct = sign * THRESHOLDS[quantity] * factor
    comparison = _compare([(INV, quantity, reference * (1 + drift_pct / 100))])

    row = _row_of(comparison, INV, quantity)
    assert row.drift_pct == pytest.approx(drift_pct, rel=1e-9)
    assert row.threshold_pct == THRESHOLDS[quantity]
    assert row.flagged is flagged
    assert comparison.flagged_nets == ((INV,) if flagged else ())
    assert drift.flag_count(comparison) == int(flagged)


@pytest.mark.parametrize("candidate", [12.625, 12.375])
def test_a_drift_exactly_at_its_threshold_is_not_flagged(candidate):
    row = _row_of(_compare([(NAND, "driver_delay_ps", candidate)]), NAND, "driver_delay_ps")
    assert abs(row.drift_pct) == THRESHOLDS["driver_delay_ps"]
    assert not row.flagged


def test_a_drift_by_hand_from_two_stored_values():
    # 100 (12.75 - 12.5) / 12.5 = +2 %, past the driver delay's threshold
    comparison = _compare([(NAND, "driver_delay_ps", 12.75)])

    row = _row_of(comparison, NAND, "driver_delay_ps")
    assert (row.reference, row.candidate) == (12.5, 12.75)
    assert row.drift_pct == pytest.approx(2.0)
    assert row.flagged
    assert "+2.000" in drift.terminal(comparison)


def test_equal_sets_drift_nowhere():
    comparison = drift.compare(_set(), _set(), THRESHOLDS)
    assert all(row.drift_pct == 0.0 and not row.flagged for row in comparison.rows)
    assert len(comparison.rows) == len(NETS) * len(QUANTITIES)
    assert drift.flag_count(comparison) == 0


# ORDER

@pytest.mark.parametrize("order", [1, -1])
def test_rows_sort_by_magnitude_of_drift_in_either_order(order):
    # +3 % on the NAND2 far slew and -5 % on the INVx2 driver slew
    changes = [(NAND, "far_slew_ps", 25.75), (INV, "driver_slew_ps", 10.45)][::order]
    comparison = drift.compare(_set(order=order), _set("candidate", changes, order=order), THRESHOLDS)

    first, second, *rest = comparison.rows
    assert (first.net, first.quantity, first.drift_pct) == (INV, "driver_slew_ps", pytest.approx(-5.0))
    assert (second.net, second.quantity, second.drift_pct) == (NAND, "far_slew_ps", pytest.approx(3.0))
    assert all(row.drift_pct == 0.0 for row in rest)


def test_equal_magnitudes_sort_by_net_then_quantity_order():
    # Each a drift of exactly 1.5625 % in magnitude, so the three tie
    changes = [(INV, "driver_delay_ps", 8.125), (BUF, "far_slew_ps", 30.46875), (BUF, "driver_delay_ps", 15.75)]
    comparison = _compare(changes)

    assert [(row.net, row.quantity, row.drift_pct) for row in comparison.rows[:3]] == [
        (BUF, "driver_delay_ps", -1.5625), (BUF, "far_slew_ps", 1.5625), (INV, "driver_delay_ps", 1.5625)]

    # The rows without drift keep the same rule
    rest = [(row.net, QUANTITIES.index(row.quantity)) for row in comparison.rows[3:]]
    assert rest == sorted(rest)


def test_flagged_nets_are_counted_once_a_net():
    changes = [(NAND, "driver_delay_ps", 13.0), (NAND, "peak_supply_ma", 0.09), (INV, "far_delay_ps", 9.0),
               (BUF, "peak_supply_ma", 0.203)]
    comparison = _compare(changes)

    assert sum(row.flagged for row in comparison.rows) == 3
    assert comparison.flagged_nets == (INV, NAND)
    assert drift.flag_count(comparison) == 2


# INPUTS

def test_equal_inputs_differ_nowhere():
    assert _compare().differing_inputs == ()


def test_a_changed_osdi_names_osdi():
    candidate = _set("candidate")
    candidate["inputs"]["osdi"] = _digest("other osdi")
    comparison = drift.compare(_set(), candidate, THRESHOLDS)
    assert comparison.differing_inputs == (("osdi", _digest("osdi"), _digest("other osdi")),)


@pytest.mark.parametrize("side", ["reference", "candidate"])
def test_a_file_on_one_side_only_is_listed_with_none(side):
    documents = {"reference": _set(), "candidate": _set("candidate")}
    documents[side]["inputs"]["files"]["wire_models.sp"] = _digest("wire_models.sp")
    comparison = drift.compare(documents["reference"], documents["candidate"], THRESHOLDS)

    ours, theirs = (_digest("wire_models.sp"), None) if side == "reference" else (None, _digest("wire_models.sp"))
    assert comparison.differing_inputs == (("files wire_models.sp", ours, theirs),)


def test_differing_inputs_keep_the_order_of_the_inputs():
    candidate = _set("candidate")
    candidate["inputs"]["set_code"] = _digest("other set_code")
    candidate["inputs"]["measuring_code"]["urban_pi.testbench.net:measure_raw"] = _digest("other measure_raw")
    candidate["inputs"]["ngspice"] = "ngspice-44"
    comparison = drift.compare(_set(), candidate, THRESHOLDS)

    assert [name for name, _, _ in comparison.differing_inputs] == [
        "ngspice", "measuring_code urban_pi.testbench.net:measure_raw", "set_code"]


# MISSING NETS

@pytest.mark.parametrize("side", ["reference", "candidate"])
def test_a_net_missing_from_either_side_fails(side):
    documents = {"reference": _set(), "candidate": _set("candidate")}
    documents[side]["nets"] = [row for row in documents[side]["nets"] if row["net"] != INV]
    lacking = documents[side]["set"]
    with pytest.raises(DriftError, match=rf"net {re.escape(INV)} .* not in {side} set {lacking}"):
        drift.compare(documents["reference"], documents["candidate"], THRESHOLDS)


def test_a_net_with_another_output_edge_fails():
    candidate = _set("candidate")
    candidate["nets"][0]["output_edge"] = "rise"
    with pytest.raises(DriftError, match=rf"net {re.escape(NAND)} has the output edge fall in reference set"):
        drift.compare(_set(), candidate, THRESHOLDS)


def test_thresholds_without_a_quantity_fail():
    thresholds = {key: value for key, value in THRESHOLDS.items() if key != "far_slew_ps"}
    with pytest.raises(DriftError, match="far_slew_ps"):
        drift.compare(_set(), _set("candidate"), thresholds)


# GARBLED SETS

def _set_field(path, value):
    def garble(document):
        *keys, last = path
        table = document
        for key in keys:
            table = table[key]
        table[last] = value
    return garble


def _delete(path):
    def garble(document):
        *keys, last = path
        table = document
        for key in keys:
            table = table[key]
        del table[last]
    return garble


def _unsorted_keys(document):
    document["keys"][0], document["keys"][1] = document["keys"][1], document["keys"][0]


def _duplicate_key(document):
    document["keys"].insert(1, document["keys"][0])


def _duplicate_net(document):
    document["nets"].append(copy.deepcopy(document["nets"][1]))


SET_FAULTS = {
    "missing temp": (_delete(["temp"]), "lacks temp"),
    "missing inputs osdi": (_delete(["inputs", "osdi"]), "inputs lacks osdi"),
    "unknown key": (_set_field(["voltage"], 0.7), "unknown keys voltage"),
    "bad osdi hash": (_set_field(["inputs", "osdi"], "0123"), "input osdi '0123'"),
    "uppercase file hash": (_set_field(["inputs", "files", "7nm_TT.pm"], _digest("7nm_TT.pm").upper()),
                            "input files 7nm_TT.pm"),
    "empty files": (_set_field(["inputs", "files"], {}), "input files"),
    "bad measuring code hash": (_set_field(["inputs", "measuring_code", "urban_pi.testbench.net:measure_raw"], 7),
                                "input measuring_code urban_pi.testbench.net:measure_raw"),
    "empty ngspice": (_set_field(["inputs", "ngspice"], ""), "input ngspice"),
    "bad cache key": (_set_field(["keys", 2], "deck"), "cache key 'deck'"),
    "unsorted keys": (_unsorted_keys, "not sorted and unique"),
    "duplicate key": (_duplicate_key, "not sorted and unique"),
    "no keys": (_set_field(["keys"], []), "non-empty list"),
    "no nets": (_set_field(["nets"], []), "non-empty list"),
    "set of another name": (_set_field(["set"], f"ff-{_digest('tt')[:12]}"), "set name 'ff-"),
    "set with a short hash": (_set_field(["set"], "tt-0123"), "set name 'tt-0123'"),
    "set with uppercase hex": (_set_field(["set"], f"tt-{_digest('tt')[:12].upper()}"), "set name"),
    "name with a slash": (_set_field(["name"], "a/b"), "name 'a/b'"),
    "configuration not a table": (_set_field(["configuration"], []), "configuration"),
    "temperature NaN": (_set_field(["temp"], math.nan), "temperature nan"),
    "temperature bool": (_set_field(["temp"], True), "temperature True"),
    "temperature string": (_set_field(["temp"], "25"), "temperature '25'"),
    "empty corner": (_set_field(["corner"], ""), "corner ''"),
    "missing cards": (_delete(["cards"]), "lacks cards"),
    "cards not a table": (_set_field(["cards"], ["7nm_TT.pm"]), "cards ['7nm_TT.pm']"),
    "card of no corner": (_set_field(["cards", "7nm_TT.pm"], "nokit"), "cards 7nm_TT.pm of the corner 'nokit'"),
    "card of an uppercase corner": (_set_field(["cards", "7nm_TT.pm"], "TT"), "cards 7nm_TT.pm of the corner 'TT'"),
    "card of no string": (_set_field(["cards", "7nm_TT.pm"], None), "cards 7nm_TT.pm of the corner None"),
    "card with an empty file name": (_set_field(["cards", ""], "tt"), "cards with the file name ''"),
    "card that is no input file": (_set_field(["cards", "7nm_SS.pm"], "ss"),
                                   "cards 7nm_SS.pm, which is not among its input files"),
    "corner of no kit": (_set_field(["corner"], "nokit"), "corner 'nokit', not one of tt, ff, ss"),
    "corner in upper case": (_set_field(["corner"], "TT"), "corner 'TT', not one of tt, ff, ss"),
    "missing digest": (_delete(["digest"]), f"lacks the digest of its figures; {RERUN}"),
    "digest too short": (_set_field(["digest"], "0123"), f"digest '0123', not 64 lowercase hex digits; {RERUN}"),
    "digest in upper case": (_set_field(["digest"], _digest("tt").upper()), f"not 64 lowercase hex digits; {RERUN}"),
    "digest of no string": (_set_field(["digest"], 7), f"digest 7, not 64 lowercase hex digits; {RERUN}"),
}


@pytest.mark.parametrize("fault", SET_FAULTS)
def test_a_garbled_set_fails_naming_where(fault):
    garble, message = SET_FAULTS[fault]
    document = _set()
    garble(document)
    with pytest.raises(DriftError, match=rf"^result set garbled\.json\b.*{re.escape(message)}"):
        drift.check_set(document, "result set garbled.json")


def test_a_duplicate_net_fails_naming_the_net():
    document = _set()
    _duplicate_net(document)
    with pytest.raises(DriftError, match=rf"^result set garbled\.json, net {re.escape(INV)} is given twice"):
        drift.check_set(document, "result set garbled.json")


ROW_FAULTS = {
    **{f"{quantity} {label}": (quantity, value, f"{quantity} {value!r}") for quantity in QUANTITIES
       for label, value in [("negative", -1.0), ("zero", 0.0), ("NaN", math.nan), ("infinite", math.inf),
                            ("string", "12.5"), ("bool", True)]},
    "missing quantity": ("far_slew_ps", None, "lacks far_slew_ps"),
    "unknown key": ("net_delay_ps", 3.0, "unknown keys net_delay_ps"),
    "output edge": ("output_edge", "high", "output edge 'high'"),
    "ceff without ceff2_ff": ("ceff", _ceff(ceff2_ff=None), "neither a table"),
    "ceff without elmore_ps": ("ceff", _ceff(elmore_ps=None), "neither a table"),
    "ceff of the one-Ceff fit": ("ceff", {"ceff_ff": 3.1, "driver_delay_ps": 1.0, "driver_slew_ps": 1.0,
                                          "far_delay_ps": 1.0, "far_slew_ps": 1.0}, "neither a table"),
    "ceff with an error and figures": ("ceff", {"error": "no root", "ceff1_ff": 3.0}, "neither a table"),
    "ceff error not a message": ("ceff", {"error": 3}, "Ceff error 3"),
    "ceff figure negative": ("ceff", _ceff(ceff1_ff=-3.1), "Ceff figure ceff1_ff -3.1"),
    "ceff figure zero": ("ceff", _ceff(elmore_ps=0.0), "Ceff figure elmore_ps 0.0"),
    "ceff figure string": ("ceff", _ceff(driver_delay_ps="1"), "Ceff figure driver_delay_ps '1'"),
    "ceff figure NaN": ("ceff", _ceff(ceff2_ff=math.nan), "Ceff figure ceff2_ff nan"),
    **{f"{key} {label}": ("ceff", _ceff(**{key: value}), f"Ceff iteration count {key} {value!r}")
       for key in ("iterations1", "iterations2")
       for label, value in [("zero", 0), ("negative", -2), ("fractional", 2.5), ("float", 2.0), ("string", "2"),
                            ("bool", True)]},
    "ceff not a table": ("ceff", "none", "ceff 'none'"),
}


@pytest.mark.parametrize("fault", ROW_FAULTS)
def test_a_garbled_row_fails_naming_where_and_the_net(fault):
    key, value, message = ROW_FAULTS[fault]
    document = _set()
    row = document["nets"][1]
    if value is None:
        del row[key]
    else:
        row[key] = value
    with pytest.raises(DriftError, match=rf"^result set garbled\.json, net {re.escape(INV)} .*{re.escape(message)}"):
        drift.check_set(document, "result set garbled.json")


@pytest.mark.parametrize("key", ["iterations1", "iterations2"])
def test_one_iteration_is_a_count_a_set_may_hold(key):
    document = _set()
    document["nets"][1]["ceff"][key] = 1
    drift.check_set(document, "result set one_iteration.json")


@pytest.mark.parametrize("net", [None, "", "INVx2 A", "a|b", 7])
def test_a_row_without_a_net_name_fails_naming_its_position(net):
    document = _set()
    if net is None:
        del document["nets"][1]["net"]
    else:
        document["nets"][1]["net"] = net
    with pytest.raises(DriftError, match=r"^result set garbled\.json, row 2 has the net name"):
        drift.check_set(document, "result set garbled.json")


def test_a_set_that_is_no_table_fails():
    with pytest.raises(DriftError, match="result set garbled.json is list"):
        drift.check_set([], "result set garbled.json")


def test_compare_checks_both_sets():
    candidate = _set("candidate")
    candidate["nets"][2]["peak_supply_ma"] = -0.2
    with pytest.raises(DriftError, match=rf"the candidate set, net {re.escape(BUF)} has peak_supply_ma -0.2"):
        drift.compare(_set(), candidate, THRESHOLDS)


def test_a_good_set_checks_to_its_rows_by_net():
    rows = drift.check_set(_set(), "result set good.json")
    assert list(rows) == list(NETS)
    assert rows[INV]["far_delay_ps"] == 9.5


# CORNER MISMATCH

CARDS = {"tt": "7nm_TT.pm", "ff": "7nm_FF.pm", "ss": "7nm_SS.pm"}


def _claiming(corner, cards, name="tt"):
    """A set that claims corner and reached the kit cards of the corners in cards, in that order."""
    document = _set(name)
    document["corner"] = corner
    document["cards"] = {CARDS[card]: card for card in cards}
    document["inputs"]["files"] = {CARDS[card]: _digest(CARDS[card]) for card in cards} or {
        "7nm_TT_edited.pm": _digest("7nm_TT_edited.pm")}
    return document


@pytest.mark.parametrize("corner, cards, found", [
    ("ss", ["tt"], ("tt",)),
    ("tt", ["tt"], ()),
    ("ss", [], ()),
    ("ss", ["ss", "tt"], ("tt",)),
    ("ss", ["tt", "ss"], ("tt",)),
    ("ss", ["tt", "ff"], ("ff", "tt")),
    ("ss", ["ff", "tt"], ("ff", "tt")),
], ids=["other card", "own card", "no kit card", "own card then other", "other card then own",
        "two others tt first", "two others ff first"])
def test_corner_mismatch_gives_the_sorted_corners_of_other_kit_cards(corner, cards, found):
    assert drift.corner_mismatch(_claiming(corner, cards)) == found


def test_corner_mismatch_of_a_set_without_cards_fails():
    document = _set()
    del document["cards"]
    with pytest.raises(DriftError, match="^the result set lacks cards"):
        drift.corner_mismatch(document)


@pytest.mark.parametrize("sides", [["reference"], ["candidate"], ["reference", "candidate"]],
                         ids=["reference", "candidate", "both"])
def test_compare_lists_the_corner_mismatch_of_each_side_reference_first(sides):
    documents = {side: _claiming("ss" if side in sides else "tt", ["tt"], side) for side in ("reference", "candidate")}
    comparison = drift.compare(documents["reference"], documents["candidate"], THRESHOLDS)

    assert comparison.corner_mismatches == tuple((documents[side]["set"], "ss", ("tt",)) for side in sides)
    assert drift.flag_count(comparison) == 0
    assert drift.failed(comparison)


def test_compare_of_matching_corners_lists_no_mismatch():
    comparison = drift.compare(_claiming("ss", ["ss"]), _claiming("ss", [], "candidate"), THRESHOLDS)
    assert comparison.corner_mismatches == ()


def test_one_set_on_both_sides_is_listed_once():
    document = _claiming("ss", ["tt"])
    comparison = drift.compare(document, copy.deepcopy(document), THRESHOLDS)
    assert comparison.corner_mismatches == ((document["set"], "ss", ("tt",)),)


@pytest.mark.parametrize("mismatch, flag, failed", [(True, False, True), (False, True, True), (False, False, False),
                                                    (True, True, True)])
def test_failed_on_a_corner_mismatch_or_a_flag(mismatch, flag, failed):
    reference = _claiming("ss" if mismatch else "tt", ["tt"])
    candidate = _set("candidate", [(NAND, "driver_delay_ps", 13.0)] if flag else [])
    comparison = drift.compare(reference, candidate, THRESHOLDS)

    assert bool(comparison.corner_mismatches) is mismatch
    assert bool(comparison.flagged_nets) is flag
    assert drift.failed(comparison) is failed


# LOADING

def _write(folder, document, name=None):
    path = folder / (name or f"{document['set']}.json")
    path.write_text(json.dumps(document))
    return path


def test_load_set_reads_a_good_file(tmp_path):
    document = _set()
    assert drift.load_set(_write(tmp_path, document)) == document


def test_load_set_of_a_missing_file_fails(tmp_path):
    path = tmp_path / "tt-0123456789ab.json"
    with pytest.raises(DriftError, match=rf"result set {re.escape(str(path))} does not read"):
        drift.load_set(path)


def test_load_set_of_bad_json_fails(tmp_path):
    path = tmp_path / "tt-0123456789ab.json"
    path.write_text('{"set": "tt-0123456789ab", ')
    with pytest.raises(DriftError, match=rf"result set {re.escape(str(path))} does not read"):
        drift.load_set(path)


def test_load_set_under_another_file_name_fails(tmp_path):
    document = _set()
    path = _write(tmp_path, document, "tt-ffffffffffff.json")
    with pytest.raises(DriftError, match=rf"result set {re.escape(str(path))} holds set {document['set']}"):
        drift.load_set(path)


def test_load_set_of_a_garbled_file_names_the_file(tmp_path):
    document = _set()
    document["nets"][0]["driver_slew_ps"] = 0.0
    path = _write(tmp_path, document)
    with pytest.raises(DriftError, match=rf"^result set {re.escape(str(path))}, net {re.escape(NAND)}"):
        drift.load_set(path)


# DIGEST

def _scaled(path, factor):
    def change(document):
        *keys, last = path
        table = document
        for key in keys:
            table = table[key]
        table[last] *= factor
    return change


def _other_keys(document):
    document["keys"] = sorted(_digest(f"other deck {position}") for position in range(4))


# Each change leaves a set that checks, so only its digest tells it from the set as written
CHANGES = {
    "one figure 5 % up": _scaled(["nets", 1, "far_delay_ps"], 1.05),
    "one figure 5 % down": _scaled(["nets", 0, "driver_slew_ps"], 0.95),
    "a Ceff figure": _scaled(["nets", 0, "ceff", "ceff1_ff"], 1.05),
    "an iteration count": _scaled(["nets", 0, "ceff", "iterations2"], 2),
    "temperature": _set_field(["temp"], 85.0),
    "corner": _set_field(["corner"], "ss"),
    "corner of a card": _set_field(["cards", "7nm_TT.pm"], "ss"),
    "hash of an input file": _set_field(["inputs", "files", "7nm_TT.pm"], _digest("other card")),
    "osdi": _set_field(["inputs", "osdi"], _digest("other osdi")),
    "cache keys": _other_keys,
    "configuration": _set_field(["configuration", "vdd"], 0.63),
}


@pytest.mark.parametrize("change", CHANGES)
def test_a_stored_set_changed_after_it_was_written_fails_to_load(tmp_path, change):
    document = _set()
    CHANGES[change](document)
    drift.check_set(document, "the changed set")
    path = _write(tmp_path, document)
    with pytest.raises(DriftError, match=rf"^result set {re.escape(str(path))} no longer matches its digest "
                                         rf"{document['digest']}: .*; {RERUN}$"):
        drift.load_set(path)


def test_the_digest_of_a_set_changes_with_one_figure_and_not_with_the_layout():
    document = _set()
    assert document["digest"] == drift.set_digest(document)
    assert drift.set_digest(json.loads(json.dumps(document, indent=3, sort_keys=True))) == document["digest"]
    changed = copy.deepcopy(document)
    changed["nets"][1]["far_delay_ps"] *= 1.05
    assert drift.set_digest(changed) != document["digest"]
    assert drift.seal(changed)["digest"] == drift.set_digest(changed)


def test_a_set_written_with_other_spacing_and_key_order_loads(tmp_path):
    document = _set()
    path = tmp_path / f"{document['set']}.json"
    path.write_text(json.dumps(dict(reversed(document.items())), indent=4))
    assert drift.load_set(path) == document


@pytest.mark.parametrize("fault", ["missing", "garbled"])
def test_a_stored_set_without_a_good_digest_fails_to_load_naming_the_file(tmp_path, fault):
    document = _set()
    if fault == "missing":
        del document["digest"]
    else:
        document["digest"] = document["digest"][:-1]
    path = _write(tmp_path, document)
    with pytest.raises(DriftError, match=rf"^result set {re.escape(str(path))} .*digest.*; {RERUN}$"):
        drift.load_set(path)


# THRESHOLD FILE

def test_committed_thresholds_read_and_hold_every_quantity():
    thresholds = drift.read_thresholds(ROOT / drift.THRESHOLDS)
    assert list(thresholds) == list(QUANTITIES)
    assert all(value > 0.0 for value in thresholds.values())


def _threshold_text(**changes):
    values = {**THRESHOLDS, **changes}
    return "".join(f"{key} = {value}\n" for key, value in values.items() if value is not None)


@pytest.mark.parametrize("text, message", [
    (_threshold_text(far_delay_ps=None), "lacks far_delay_ps"),
    (_threshold_text(net_delay_ps=1.0), "unknown keys net_delay_ps"),
    (_threshold_text(driver_slew_ps=0.0), "driver_slew_ps = 0.0"),
    (_threshold_text(peak_supply_ma=-2.0), "peak_supply_ma = -2.0"),
    (_threshold_text(far_slew_ps="true"), "far_slew_ps = True"),
    (_threshold_text(driver_delay_ps="inf"), "driver_delay_ps = inf"),
    (_threshold_text(driver_delay_ps='"1.0"'), "driver_delay_ps = '1.0'"),
    ("driver_delay_ps = = 1.0\n", "does not read"),
])
def test_garbled_thresholds_fail_naming_the_file_and_key(tmp_path, text, message):
    path = tmp_path / "thresholds.toml"
    path.write_text(text)
    with pytest.raises(DriftError, match=rf"threshold file {re.escape(str(path))}.*{re.escape(message)}"):
        drift.read_thresholds(path)


def test_a_missing_threshold_file_fails(tmp_path):
    path = tmp_path / "thresholds.toml"
    with pytest.raises(DriftError, match=rf"threshold file {re.escape(str(path))} does not read"):
        drift.read_thresholds(path)


# EXTRAPOLATION

@pytest.mark.parametrize("temp, outside", [(-40.0, False), (125.0, False), (-40.5, True), (125.5, True)])
@pytest.mark.parametrize("side", ["reference", "candidate"])
def test_a_temperature_outside_the_model_range_is_extrapolation(temp, outside, side):
    documents = {"reference": _set(), "candidate": _set("candidate")}
    documents[side]["temp"] = temp
    comparison = drift.compare(documents["reference"], documents["candidate"], THRESHOLDS)
    assert comparison.extrapolated == ((documents[side]["set"],) if outside else ())


@pytest.mark.parametrize("temp, outside", [(-40.0, False), (125.0, False), (-40.001, True), (125.001, True),
                                           (25.0, False)])
def test_model_range_is_minus_40_to_125_c(temp, outside):
    assert drift.outside_model_range(temp) is outside


# SIDES

def _same_name_other_set():
    document = _set()
    document["set"] = "tt-000000000000"
    return drift.seal(document)


@pytest.mark.parametrize("candidate, one_file, same", [
    (_set, True, "file"),
    (_set, False, "set"),
    (_same_name_other_set, False, "name"),
    (lambda: _set("candidate"), False, ""),
], ids=["one file", "one set name", "one name", "different sets"])
def test_compare_tells_whether_both_sides_are_one_set(candidate, one_file, same):
    assert drift.compare(_set(), candidate(), THRESHOLDS, one_file=one_file).same == same


@pytest.mark.parametrize("one_file, candidate, text", [
    (True, _set, "one stored set, read from one file"),
    (False, _set, "the same set tt-" + _digest("tt")[:12]),
    (False, _same_name_other_set, "two sets of the same name tt"),
])
def test_each_rendering_says_when_both_sides_are_one_set(one_file, candidate, text):
    comparison = drift.compare(_set(), candidate(), THRESHOLDS, one_file=one_file)
    assert f"Both sides  {text}" in drift.terminal(comparison).splitlines()
    assert f"- Both sides: {text}" in drift.markdown(comparison).splitlines()
    rows = list(csv.reader(io.StringIO(drift.csv_text(comparison))))
    assert ["# both sides", text] in rows


def test_renderings_of_different_sets_say_nothing_of_both_sides():
    comparison = _compare()
    for text in (drift.terminal(comparison), drift.markdown(comparison), drift.csv_text(comparison)):
        assert "both sides" not in text.lower()


# CONFIGURATION

def _configured(name, configuration):
    document = _set(name)
    document["configuration"] = {"flavour": "R", **configuration}
    return drift.seal(document)


def test_configuration_fields_that_differ_are_named_with_both_values():
    reference = _configured("tt", {"name": "tt", "temp": 25.0, "vdd": 0.7, "options": {"reltol": 1e-4},
                                   "edit": []})
    candidate = _configured("candidate", {"name": "tt", "temp": 85.0, "vdd": 0.7,
                                          "options": {"reltol": 1e-3, "method": "gear"}, "edit": []})
    comparison = drift.compare(reference, candidate, THRESHOLDS)
    assert comparison.differing_configuration == (("temp", 25.0, 85.0), ("options.reltol", 1e-4, 1e-3),
                                                  ("options.method", None, "gear"))


@pytest.mark.parametrize("side", ["reference", "candidate"])
def test_a_configuration_field_on_one_side_only_is_absent_on_the_other(side):
    tables = {"reference": {"temp": 25.0}, "candidate": {"temp": 25.0}}
    tables[side]["moved"] = {"net": NAND, "share": {"of_threshold": 1.001}}
    comparison = drift.compare(_configured("tt", tables["reference"]), _configured("hot", tables["candidate"]),
                               THRESHOLDS)
    found = [("moved.net", NAND), ("moved.share.of_threshold", 1.001)]
    assert comparison.differing_configuration == tuple(
        (name, value, None) if side == "reference" else (name, None, value) for name, value in found)


def test_equal_configurations_differ_nowhere_and_an_empty_table_is_no_field():
    reference = _configured("tt", {"temp": 25.0, "options": {}, "pinned": {}})
    candidate = _configured("candidate", {"temp": 25, "options": {}})
    assert drift.compare(reference, candidate, THRESHOLDS).differing_configuration == ()


def test_configuration_lists_compare_whole():
    edit = {"cell": "NAND2xp33_ASAP7_75t_R", "device": "M2", "nfin": 0.5}
    comparison = drift.compare(_configured("tt", {"edit": []}), _configured("halved", {"edit": [edit]}),
                               THRESHOLDS)
    assert comparison.differing_configuration == (("edit", [], [edit]),)
    assert (f'  edit  [] -> [{{"cell": "NAND2xp33_ASAP7_75t_R", "device": "M2", "nfin": 0.5}}]'
            in drift.terminal(comparison).splitlines())


def _reconfigured():
    reference = _configured("tt", {"temp": 25.0, "vdd": 0.7012345, "options": {"reltol": 1e-4}})
    candidate = _configured("candidate", {"temp": 85.0, "vdd": 0.7, "options": {"reltol": 1e-3, "method": "gear"}})
    return drift.compare(reference, candidate, THRESHOLDS)


def test_terminal_names_each_configuration_field_that_differs():
    lines = drift.terminal(_reconfigured()).splitlines()
    start = lines.index("Configuration that differs (field, reference -> candidate)")
    assert lines[start + 1:start + 5] == ["  temp  25 -> 85", "  vdd  0.7012345 -> 0.7",
                                          "  options.reltol  0.0001 -> 0.001", "  options.method  absent -> gear"]
    assert "Configuration that differs  none" in drift.terminal(_compare()).splitlines()


def test_csv_names_each_configuration_field_that_differs():
    rows = [row for row in csv.reader(io.StringIO(drift.csv_text(_reconfigured())))
            if row[0].startswith("# differing configuration")]
    assert rows == [["# differing configuration", "temp", "25", "85"],
                    ["# differing configuration", "vdd", "0.7012345", "0.7"],
                    ["# differing configuration", "options.reltol", "0.0001", "0.001"],
                    ["# differing configuration", "options.method", "", "gear"]]
    assert "# differing configuration,none\n" in drift.csv_text(_compare())


def test_markdown_names_each_configuration_field_that_differs():
    lines = drift.markdown(_reconfigured()).splitlines()
    assert "- Configuration that differs: 4" in lines
    assert "| Field | Reference | Candidate |" in lines
    assert "| temp | 25 | 85 |" in lines
    assert "| options.method | absent | gear |" in lines
    assert "- Configuration that differs: none" in drift.markdown(_compare()).splitlines()


# FLAVOURS

def _flavoured(name, configuration, cells=()):
    """A set with the configuration given and a deck's cell file of each name in cells among its input files."""
    document = _set(name)
    document["configuration"] = configuration
    document["inputs"]["files"].update({f"{cell}-{_digest(cell)[:12]}.sp": _digest(cell) for cell in cells})
    return drift.seal(document)


@pytest.mark.parametrize("ours, theirs", [("R", "L"), ("L", "R"), ("L", "SL"), ("SL", "R")])
def test_sets_of_two_flavours_are_refused_naming_both(ours, theirs):
    reference, candidate = _set(flavour=ours), _set("candidate", flavour=theirs)
    with pytest.raises(DriftError, match=rf"^the reference set {reference['set']} is of flavour {ours} and the "
                                         rf"candidate set {candidate['set']} of flavour {theirs}; "):
        drift.compare(reference, candidate, THRESHOLDS)


@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_sets_of_one_flavour_other_than_r_compare(flavour):
    comparison = drift.compare(_set(flavour=flavour), _set("candidate", [(NAND, "far_slew_ps", 25.75)],
                                                           flavour=flavour), THRESHOLDS)
    assert comparison.flagged_nets == (NAND,)
    assert comparison.differing_configuration == ()


NO_FLAVOUR = f"records no flavour, neither in its configuration nor by a kit cell among its input files; {RERUN}"


@pytest.mark.parametrize("side", ["reference", "candidate"])
@pytest.mark.parametrize("configuration, cells, message", [
    ({"vdd": 0.7}, (), NO_FLAVOUR),
    ({"netlist": "asap7sc7p5t_28_R.sp"}, ("INVx2_ASAP7_75t_Q", "INVx2_ASAP7_75t_"), NO_FLAVOUR),
    ({"flavour": "nokit"}, (), "has the flavour 'nokit', not one of R, L, SL"),
    ({"flavour": "r"}, (), "has the flavour 'r', not one of R, L, SL"),
    ({"flavour": ["R"]}, (), "has the flavour ['R'], not one of R, L, SL"),
    ({"flavour": "R"}, ("INVx2_ASAP7_75t_L",), "is of the flavours R, L at once: configuration R, cell files "
                                                "INVx2_ASAP7_75t_L-"),
    ({}, ("NAND2xp33_ASAP7_75t_SL", "INVx2_ASAP7_75t_R"), "is of the flavours R, SL at once: configuration without "
                                                          "a flavour, cell files INVx2_ASAP7_75t_R-"),
])
def test_a_set_without_one_good_flavour_is_refused_on_either_side(side, configuration, cells, message):
    documents = {"reference": _set(), "candidate": _set("candidate")}
    documents[side] = _flavoured(side, configuration, cells)
    with pytest.raises(DriftError, match=rf"^the {side} set {documents[side]['set']} {re.escape(message)}"):
        drift.compare(documents["reference"], documents["candidate"], THRESHOLDS)


@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_a_set_without_a_flavour_in_its_configuration_has_that_of_its_cell_files(flavour):
    # As the drift bench's sets and the sets derived from a committed reference record it
    bench = _flavoured("reference_tt", {"header": "tt-0123.sp", "netlist": f"asap7sc7p5t_28_{flavour}.sp"},
                       [f"INVx2_ASAP7_75t_{flavour}", f"NAND2xp33_ASAP7_75t_{flavour}"])
    assert drift.compare(bench, _set(flavour=flavour), THRESHOLDS).flagged_nets == ()
    other = "R" if flavour != "R" else "SL"
    with pytest.raises(DriftError, match=rf"set {bench['set']} is of flavour {flavour} and the candidate set .* of "
                                         rf"flavour {other};"):
        drift.compare(bench, _set(flavour=other), THRESHOLDS)


def test_a_configuration_and_cell_files_of_one_flavour_agree():
    reference = _flavoured("tt_SL", {"flavour": "SL"}, ["INVx2_ASAP7_75t_SL"])
    candidate = _flavoured("ff_SL", {"flavour": "SL"}, ["BUFx4_ASAP7_75t_SL"])
    assert drift.compare(reference, candidate, THRESHOLDS).differing_configuration == ()


# RENDERINGS

def _rendered():
    reference = _set()
    candidate = _set("hot", [(NAND, "driver_delay_ps", 12.75), (NAND, "far_slew_ps", 25.5),
                             (INV, "peak_supply_ma", 0.0505), (BUF, "driver_delay_ps", 15.5)], temp=150.0)
    candidate["inputs"]["osdi"] = _digest("other osdi")
    return drift.compare(reference, candidate, THRESHOLDS)


def _order(comparison):
    return [(row.net, row.quantity) for row in comparison.rows]


def test_terminal_gives_the_header_facts_and_the_rows_in_order():
    comparison = _rendered()
    lines = drift.terminal(comparison).splitlines()

    assert lines[0] == f"Reference set  {comparison.reference}"
    assert lines[1] == f"Candidate set  {comparison.candidate} (model extrapolation)"
    assert lines[2] == "Inputs that differ (input, reference, candidate)"
    assert lines[3] == f"  osdi  {_digest('osdi')}  {_digest('other osdi')}"
    assert "Flagged rows  3" in lines
    assert "Flagged nets  2" in lines

    start = lines.index(next(line for line in lines if line.startswith("net ")))
    table = [line.split() for line in lines[start + 1:]]
    assert [(cells[0], cells[1]) for cells in table] == _order(comparison)
    assert table[0] == [BUF, "driver_delay_ps", "16", "15.5", "-3.125", "1", "FLAG"]
    assert table[1] == [NAND, "driver_delay_ps", "12.5", "12.75", "+2.000", "1", "FLAG"]
    assert table[3] == [INV, "peak_supply_ma", "0.05", "0.0505", "+1.000", "2"]


def test_terminal_of_equal_inputs_says_none():
    assert "Inputs that differ  none" in drift.terminal(_compare()).splitlines()


def test_csv_reads_back_at_full_precision_in_order():
    comparison = _rendered()
    text = drift.csv_text(comparison)
    header = [line for line in text.splitlines() if line.startswith("#")]
    assert text.startswith("#")

    assert header == [f"# reference set,{comparison.reference},", f"# candidate set,{comparison.candidate},model "
                      f"extrapolation", f"# differing input,osdi,{_digest('osdi')},{_digest('other osdi')}",
                      "# differing configuration,none", "# corner mismatches,none", "# flagged rows,3",
                      "# flagged nets,2"]
    found = list(csv.DictReader(io.StringIO("".join(line + "\n" for line in text.splitlines()
                                                   if not line.startswith("#")))))
    assert [(row["net"], row["quantity"]) for row in found] == _order(comparison)
    for read, row in zip(found, comparison.rows):
        assert float(read["reference"]) == row.reference
        assert float(read["candidate"]) == row.candidate
        assert float(read["drift_pct"]) == row.drift_pct
        assert float(read["threshold_pct"]) == row.threshold_pct
        assert read["flag"] == ("FLAG" if row.flagged else "")


def test_csv_of_equal_inputs_says_none_and_an_absent_input_is_empty():
    assert "# differing inputs,none\n" in drift.csv_text(_compare())

    candidate = _set("candidate")
    candidate["inputs"]["files"]["wire_models.sp"] = _digest("wire_models.sp")
    text = drift.csv_text(drift.compare(_set(), candidate, THRESHOLDS))
    assert f"# differing input,files wire_models.sp,,{_digest('wire_models.sp')}\n" in text


def test_markdown_gives_the_header_facts_and_the_rows_in_order():
    comparison = _rendered()
    text = drift.markdown(comparison)
    lines = text.splitlines()

    assert lines[0] == f"# Drift of {comparison.candidate} against {comparison.reference}"
    assert f"- Reference set: `{comparison.reference}`" in lines
    assert f"- Candidate set: `{comparison.candidate}` (model extrapolation)" in lines
    assert "- Inputs that differ: 1" in lines
    assert f"| osdi | {_digest('osdi')} | {_digest('other osdi')} |" in lines
    assert "- Flagged rows: 3" in lines
    assert "- Flagged nets: 2" in lines
    assert "outside the model card's range of -40 C to 125 C" in text

    table = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines
             if line.startswith("| ") and line.split("|")[1].strip() in NETS]
    assert [(cells[0], cells[1]) for cells in table] == _order(comparison)
    assert table[1] == [NAND, "driver_delay_ps", "12.5", "12.75", "+2.000", "1", "FLAG"]
    assert table[3] == [INV, "peak_supply_ma", "0.05", "0.0505", "+1.000", "2", ""]


def test_markdown_of_equal_inputs_says_none():
    lines = drift.markdown(_compare()).splitlines()
    assert "- Inputs that differ: none" in lines
    assert not any("model extrapolation" in line for line in lines)


def _mismatched():
    return drift.compare(_claiming("ss", ["tt"]), _claiming("tt", ["ss", "ff"], "candidate"), THRESHOLDS)


def test_terminal_names_each_corner_mismatch():
    comparison = _mismatched()
    lines = drift.terminal(comparison).splitlines()

    start = lines.index("Corner mismatches")
    assert lines[start + 1:start + 3] == [f"  {comparison.reference} claims ss and includes the kit card of tt",
                                          f"  {comparison.candidate} claims tt and includes the kit cards of ff and ss"]
    assert "Corner mismatches  none" in drift.terminal(_compare()).splitlines()


def test_csv_names_each_corner_mismatch():
    comparison = _mismatched()
    found = [line for line in drift.csv_text(comparison).splitlines() if line.startswith("# corner mismatch")]

    assert found == [f"# corner mismatch,{comparison.reference} claims ss and includes the kit card of tt",
                     f"# corner mismatch,{comparison.candidate} claims tt and includes the kit cards of ff and ss"]
    assert "# corner mismatches,none\n" in drift.csv_text(_compare())


def test_markdown_names_each_corner_mismatch():
    comparison = _mismatched()
    lines = drift.markdown(comparison).splitlines()

    assert f"- Corner mismatch: `{comparison.reference}` claims ss and includes the kit card of tt" in lines
    assert f"- Corner mismatch: `{comparison.candidate}` claims tt and includes the kit cards of ff and ss" in lines
    assert "- Corner mismatches: none" in drift.markdown(_compare()).splitlines()
