import json
import re
import shlex
import shutil

import pytest

from urban_pi import cache, cli
from urban_pi.cache import CacheError, check_cache, drop_failures, drop_records, read_record, survey, write_record
from urban_pi.ngspice import Job
from urban_pi.testbench import arc, net, operating_point, pincap

ARC = cache.measurement_name(arc.measure_raw)
OPERATING_POINT = cache.measurement_name(operating_point.measure_raw)
PINCAP = cache.measurement_name(pincap.measure_raw)
NET = cache.measurement_name(net.measure_raw)

FIRST_KEY = "ab" + "1" * 62
SECOND_KEY = "cd" + "2" * 62

ARC_REQUEST = {"points": 2}
NET_REQUEST = {"probes": ["out", "far", "receiver_out"]}
GOOD = {
    ARC: ({"delay_ps": [12.5, None], "slew_ps": [20.25, None], "settled": [True, False],
           "stalled": [False, True]}, ARC_REQUEST),
    OPERATING_POINT: ({"voltages": {"out": 0.7, "xdut.n1": 0.0}}, {}),
    PINCAP: ({"rise_capacitance_ff": 1.17, "fall_capacitance_ff": 1.09}, {}),
    NET: ({"settled": True, "peak_supply_ma": 0.41,
           "delay_ps": {"out": 15.0, "far": 16.5, "receiver_out": 25.0},
           "slew_ps": {"out": 20.0, "far": 22.0, "receiver_out": 12.0}}, NET_REQUEST),
}


def job(measure_name, request, name="INVx2_ASAP7_75t_R/A/pincap/tt"):
    return Job(name, "* deck\n", "", measure_name, request)


def record_file(root, key, values=None, message=None, name="INVx2_ASAP7_75t_R/A/pincap/tt"):
    record = {"name": name, "key": key, "cpu_s": 0.25, "ok": values is not None}
    record.update({"values": values} if values is not None else {"message": message})
    path = root / key[:2] / f"{key}.json"
    return path, write_record(path, record)


def refused(path, problem):
    """A CacheError that names the file, the problem and, last, the command that drops the record."""
    return pytest.raises(CacheError, match=rf"^cache record {re.escape(str(path))} {problem}.*, drop it with: "
                                           rf"urban-pi cache --build {re.escape(str(path.parents[2]))} "
                                           rf"--drop {re.escape(str(path))}$")


def edited(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record, indent=1, sort_keys=True))


def rehashed(path, change):
    """Edit a record and write it again with a payload hash that matches the edit."""
    record = json.loads(path.read_text())
    change(record)
    write_record(path, record)


# RECORDS THAT READ

def test_record_reads_back_with_its_payload_hash(tmp_path):
    path, written = record_file(tmp_path, FIRST_KEY, GOOD[PINCAP][0])

    assert set(written) == {"name", "key", "cpu_s", "ok", "values", "payload_sha256"}
    assert read_record(path, FIRST_KEY, job(PINCAP, {})) == written


def test_failed_record_reads_back(tmp_path):
    path, written = record_file(tmp_path, FIRST_KEY, message="Error on line 5 or its substitute:")

    assert read_record(path, FIRST_KEY, job(PINCAP, {})) == written


# EDITED AND COPIED RECORDS

def test_value_edited_by_a_plausible_amount_is_refused(tmp_path):
    path, _ = record_file(tmp_path, FIRST_KEY, GOOD[PINCAP][0])
    path.write_text(path.read_text().replace('"rise_capacitance_ff": 1.17', '"rise_capacitance_ff": 9.99'))

    with refused(path, "does not hash to its payload_sha256"):
        read_record(path)


def test_outcome_edited_to_ok_is_refused(tmp_path):
    path, _ = record_file(tmp_path, FIRST_KEY, message="timestep too small")
    edited(path, lambda record: record.update(ok=True, values=GOOD[PINCAP][0]) or record.pop("message"))

    with refused(path, "does not hash to its payload_sha256"):
        read_record(path)


def test_record_copied_over_another_is_refused(tmp_path):
    first, _ = record_file(tmp_path, FIRST_KEY, GOOD[PINCAP][0])
    second, _ = record_file(tmp_path, SECOND_KEY, {"rise_capacitance_ff": 2.5, "fall_capacitance_ff": 2.4})
    shutil.copy(second, first)

    with refused(first, f"holds key {SECOND_KEY}, not the key of its file name"):
        read_record(first, FIRST_KEY, job(PINCAP, {}))


def test_record_read_for_another_key_is_refused(tmp_path):
    path, _ = record_file(tmp_path, FIRST_KEY, GOOD[PINCAP][0])

    with refused(path, f"is not the record of key {SECOND_KEY}"):
        read_record(path, SECOND_KEY)


# GARBLED RECORDS

@pytest.mark.parametrize("content, problem", [
    (b"", "does not parse"),
    (b'{"name": "INVx2_ASAP7_75t_R/A/pincap/tt", "key": "ab', "does not parse"),
    (b'{"name": "INVx2 \xb5", "ok": false}', "does not parse"),
    (b'{"values": {"rise_capacitance_ff": NaN}}', "does not parse"),
    (b"[1, 2]", "is not a JSON object"),
    (b"null", "is not a JSON object"),
])
def test_garbled_record_is_refused(tmp_path, content, problem):
    path = tmp_path / FIRST_KEY[:2] / f"{FIRST_KEY}.json"
    path.parent.mkdir()
    path.write_bytes(content)

    with refused(path, problem):
        read_record(path)


@pytest.mark.parametrize("change, problem", [
    (lambda record: record.pop("cpu_s"), "lacks field cpu_s"),
    (lambda record: record.pop("values"), "lacks field values"),
    (lambda record: record.update(ok="true"), "holds ok = 'true'"),
    (lambda record: record.update(cpu_s=True), "holds cpu_s = True"),
    (lambda record: record.update(cpu_s=-0.5), "holds cpu_s = -0.5"),
    (lambda record: record.update(name=None), "holds name = None"),
    (lambda record: record.update(values=[1.17, 1.09]), r"holds values = \[1.17, 1.09\]"),
    (lambda record: record.update(message="left over"), "has unknown field message"),
    (lambda record: record.update(host="nokit"), "has unknown field host"),
])
def test_record_with_a_wrong_field_is_refused(tmp_path, change, problem):
    path, _ = record_file(tmp_path, FIRST_KEY, GOOD[PINCAP][0])
    rehashed(path, change)

    with refused(path, problem):
        read_record(path)


def test_record_without_payload_hash_is_refused(tmp_path):
    path, _ = record_file(tmp_path, FIRST_KEY, GOOD[PINCAP][0])
    edited(path, lambda record: record.pop("payload_sha256"))

    with refused(path, "lacks field payload_sha256"):
        read_record(path)


# VALUES AGAINST THEIR MEASUREMENT

def values_with(measure_name, change):
    values = json.loads(json.dumps(GOOD[measure_name][0]))
    change(values)
    return values


BAD_VALUES = [
    (ARC, lambda values: values["delay_ps"].pop(), "delay_ps holds 1 values for 2 points"),
    (ARC, lambda values: values["stalled"].append(False), "stalled holds 3 values for 2 points"),
    (ARC, lambda values: values.update(slew_ps="20.25"), "slew_ps is '20.25', not a list"),
    (ARC, lambda values: values["delay_ps"].__setitem__(0, "12.5"), r"delay_ps\[0\] is '12.5', not a finite"),
    (ARC, lambda values: values["delay_ps"].__setitem__(0, None), r"delay_ps\[0\] is None, not a finite"),
    (ARC, lambda values: values["slew_ps"].__setitem__(0, float("nan")), r"slew_ps\[0\] is nan, not a finite"),
    (ARC, lambda values: values["slew_ps"].__setitem__(0, float("inf")), r"slew_ps\[0\] is inf, not a finite"),
    (ARC, lambda values: values["delay_ps"].__setitem__(0, True), r"delay_ps\[0\] is True, not a finite"),
    (ARC, lambda values: values["settled"].__setitem__(0, 1), r"settled\[0\] is 1, not true or false"),
    (ARC, lambda values: values["stalled"].__setitem__(1, None), r"stalled\[1\] is None, not true or false"),
    (ARC, lambda values: values.pop("settled"), "values lacks field settled"),
    (ARC, lambda values: values.update(energy_fj=[1.0, 2.0]), "values has unknown field energy_fj"),
    (OPERATING_POINT, lambda values: values.update(voltages={}), r"voltages is \{\}, not an object"),
    (OPERATING_POINT, lambda values: values.update(voltages=[0.7]), r"voltages is \[0.7\], not an object"),
    (OPERATING_POINT, lambda values: values["voltages"].update(out=None), r"voltages\[out\] is None"),
    (OPERATING_POINT, lambda values: values["voltages"].update(out="0.7"), r"voltages\[out\] is '0.7'"),
    (OPERATING_POINT, lambda values: values["voltages"].update(out=False), r"voltages\[out\] is False"),
    (OPERATING_POINT, lambda values: values["voltages"].update(out=float("nan")), r"voltages\[out\] is nan"),
    (OPERATING_POINT, lambda values: values.update(currents={}), "values has unknown field currents"),
    (PINCAP, lambda values: values.pop("fall_capacitance_ff"), "values lacks field fall_capacitance_ff"),
    (PINCAP, lambda values: values.update(rise_capacitance_ff=None), "rise_capacitance_ff is None"),
    (PINCAP, lambda values: values.update(rise_capacitance_ff="1.17"), "rise_capacitance_ff is '1.17'"),
    (PINCAP, lambda values: values.update(rise_capacitance_ff=True), "rise_capacitance_ff is True"),
    (PINCAP, lambda values: values.update(fall_capacitance_ff=float("nan")), "fall_capacitance_ff is nan"),
    (PINCAP, lambda values: values.update(capacitance_ff=1.13), "values has unknown field capacitance_ff"),
    (PINCAP, lambda values: values.clear() or values.update(rise=1.17), "values lacks field rise_capacitance"),
    (NET, lambda values: values.update(settled="true"), "settled is 'true', not true or false"),
    (NET, lambda values: values.update(settled=1), "settled is 1, not true or false"),
    (NET, lambda values: values.update(peak_supply_ma=True), "peak_supply_ma is True"),
    (NET, lambda values: values.update(peak_supply_ma=float("nan")), "peak_supply_ma is nan"),
    (NET, lambda values: values.pop("peak_supply_ma"), "values lacks field peak_supply_ma"),
    (NET, lambda values: values.pop("slew_ps"), "values lacks field slew_ps"),
    (NET, lambda values: values["delay_ps"].pop("receiver_out"), "delay_ps lacks field receiver_out"),
    (NET, lambda values: values["slew_ps"].update(near=3.0), "slew_ps has unknown field near"),
    (NET, lambda values: values["delay_ps"].update(far=None), r"delay_ps\[far\] is None"),
    (NET, lambda values: values["delay_ps"].update(far=[16.5]), r"delay_ps\[far\] is \[16.5\]"),
    (NET, lambda values: values.update(delay_ps=[15.0, 16.5, 25.0]), r"delay_ps is \[15.0, 16.5, 25.0\], not an"),
    (NET, lambda values: values.update(settled=False), "values has unknown field delay_ps"),
    (NET, lambda values: values.update(voltage=0.7), "values has unknown field voltage"),
]


@pytest.mark.parametrize("measure_name, values", GOOD.items())
def test_measured_values_pass_their_check(measure_name, values):
    cache.check(measure_name, *values)


def test_unsettled_net_passes_without_delays():
    cache.check(NET, {"settled": False, "peak_supply_ma": 0.38}, NET_REQUEST)


def test_net_without_receiver_keys_only_its_probes():
    values = {"settled": True, "peak_supply_ma": 0.38, "delay_ps": {"out": 15.0, "far": 16.5},
              "slew_ps": {"out": 20.0, "far": 22.0}}

    cache.check(NET, values, {"probes": ["out", "far"]})
    with pytest.raises(cache.RecordError, match="delay_ps lacks field receiver_out"):
        cache.check(NET, values, NET_REQUEST)


@pytest.mark.parametrize("measure_name, change, problem", BAD_VALUES)
def test_bad_values_fail_their_check(measure_name, change, problem):
    values = values_with(measure_name, change)

    with pytest.raises(cache.RecordError, match=problem):
        cache.check(measure_name, values, GOOD[measure_name][1])


@pytest.mark.parametrize("measure_name, change, problem", [case for case in BAD_VALUES if "nan" not in case[2]
                                                           and "inf" not in case[2]])
def test_record_with_bad_values_is_refused_for_its_job(tmp_path, measure_name, change, problem):
    path, _ = record_file(tmp_path, FIRST_KEY, values_with(measure_name, change))

    assert read_record(path)["key"] == FIRST_KEY
    with refused(path, rf"holds values that fail their check \(.*{problem}"):
        read_record(path, FIRST_KEY, job(measure_name, GOOD[measure_name][1]))


def test_measurement_without_a_check_is_refused(tmp_path):
    with pytest.raises(cache.RecordError, match="^measurement nokit:measure declares no record check$"):
        cache.check("nokit:measure", {"last": 0.6}, {})

    path, _ = record_file(tmp_path, FIRST_KEY, {"last": 0.6})
    with refused(path, r"holds values that fail their check \(measurement nokit:measure declares no record check"):
        read_record(path, FIRST_KEY, job("nokit:measure", {}))


def test_registered_check_is_used(monkeypatch):
    seen = []
    monkeypatch.setitem(cache.CHECKERS, "nokit:measure", lambda values, request: seen.append((values, request)))

    cache.check("nokit:measure", {"last": 0.6}, {"vector": "v(out)"})

    assert seen == [({"last": 0.6}, {"vector": "v(out)"})]


def test_failed_record_carries_no_values_to_check(tmp_path):
    path, written = record_file(tmp_path, FIRST_KEY, message="measurement failed: no crossing")

    assert read_record(path, FIRST_KEY, job(ARC, ARC_REQUEST)) == written


# CACHE CHECK AND DROP

def test_check_cache_lists_every_record_that_does_not_read(tmp_path):
    good, _ = record_file(tmp_path, FIRST_KEY, GOOD[PINCAP][0])
    odd_values, _ = record_file(tmp_path, "ef" + "3" * 62, {"last": "0.6"})
    copied = tmp_path / "01" / f"01{'4' * 62}.json"
    copied.parent.mkdir()
    shutil.copy(good, copied)
    truncated = tmp_path / "9f" / f"9f{'5' * 62}.json"
    truncated.parent.mkdir()
    truncated.write_bytes(good.read_bytes()[:40])
    (tmp_path / "ab" / f".{good.name}.123.tmp").write_text("{")

    problems = check_cache(tmp_path)

    assert [path for path, _ in problems] == [copied, truncated]
    assert "holds key" in problems[0][1] and problems[0][1].endswith(
        f"urban-pi cache --build {tmp_path.parent} --drop {copied}")
    assert "does not parse" in problems[1][1]
    assert odd_values.is_file()


def test_record_in_another_folder_is_reported(tmp_path, capsys):
    path, _ = record_file(tmp_path / "cache", FIRST_KEY, GOOD[PINCAP][0])
    moved = tmp_path / "cache" / SECOND_KEY[:2] / path.name
    moved.parent.mkdir()
    path.rename(moved)

    with refused(moved, f"lies in folder {SECOND_KEY[:2]}, not in {FIRST_KEY[:2]}"):
        read_record(moved)
    problems = check_cache(tmp_path / "cache")
    assert [found for found, _ in problems] == [moved]
    assert "lies in folder" in problems[0][1]

    assert cli.main(["cache", "--build", str(tmp_path), "--check"]) == 1
    assert f"{moved}: cache record {moved} lies in folder" in capsys.readouterr().out


def test_stray_file_is_listed_and_dropped_by_the_command_its_message_gives(tmp_path, monkeypatch, capsys):
    (tmp_path / "benches" / "grids").mkdir(parents=True)
    good, _ = record_file(tmp_path / "build" / "cache", FIRST_KEY, GOOD[PINCAP][0])
    stray = tmp_path / "build" / "cache" / "notarecord.json"
    stray.write_text('{"comment": "left here by hand"}\n')
    monkeypatch.chdir(tmp_path)

    assert cli.main(["cache", "--check"]) == 1
    [line] = [line for line in capsys.readouterr().out.splitlines() if "drop it with: " in line]
    assert "notarecord.json" in line
    command = shlex.split(line.rpartition("drop it with: ")[2])
    assert command[:3] == ["urban-pi", "cache", "--build"]

    # The command names its build folder, so it works from any folder.
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    monkeypatch.chdir(elsewhere)
    assert cli.main(command[1:]) == 0
    monkeypatch.chdir(tmp_path)
    assert not stray.exists() and good.is_file()
    assert cli.main(["cache", "--check"]) == 0


def test_check_cache_of_a_clean_cache_is_empty(tmp_path):
    record_file(tmp_path, FIRST_KEY, GOOD[PINCAP][0])

    assert check_cache(tmp_path) == []


def test_drop_records_by_key_and_by_path(tmp_path):
    first, _ = record_file(tmp_path, FIRST_KEY, GOOD[PINCAP][0])
    second, _ = record_file(tmp_path, SECOND_KEY, GOOD[PINCAP][0])
    kept, _ = record_file(tmp_path, "ef" + "3" * 62, GOOD[PINCAP][0])

    removed = drop_records(tmp_path, [FIRST_KEY, str(second)])

    assert removed == [first.resolve(), second.resolve()]
    assert not first.exists() and not second.exists() and kept.is_file()


@pytest.mark.parametrize("name", ["ab" + "9" * 62, "nokit", "", "outside.json"])
def test_drop_of_no_record_removes_nothing(tmp_path, name):
    cache = tmp_path / "cache"
    first, _ = record_file(cache, FIRST_KEY, GOOD[PINCAP][0])
    (tmp_path / "outside.json").write_text("{}")
    if name == "outside.json":
        name = str(tmp_path / name)

    with pytest.raises(CacheError, match=f"^{re.escape(name)} is no cache record under {re.escape(str(cache))}$"):
        drop_records(cache, [FIRST_KEY, name])

    assert first.is_file()
    assert (tmp_path / "outside.json").is_file()


# FAILURE RECORDS

def mixed_cache(root):
    """A cache of one good record, two records of failed decks and one garbled record."""
    good, _ = record_file(root, FIRST_KEY, GOOD[PINCAP][0])
    stalled, _ = record_file(root, SECOND_KEY, message="doAnalyses: TRAN:  Timestep too small",
                             name="NAND2xp33_ASAP7_75t_R/A/arc/ss")
    uncrossed, _ = record_file(root, "ef" + "3" * 62, message="measurement failed: no rising crossing of v(out)",
                               name="INVx2_ASAP7_75t_R/A/arc/tt")
    garbled = root / "9f" / f"9f{'5' * 62}.json"
    garbled.parent.mkdir()
    garbled.write_bytes(good.read_bytes()[:40])
    return good, stalled, uncrossed, garbled


def test_survey_parts_unreadable_records_from_failed_decks(tmp_path):
    good, stalled, uncrossed, garbled = mixed_cache(tmp_path)

    unreadable, failures = survey(tmp_path)

    assert [path for path, _ in unreadable] == [garbled]
    assert [(path, record["name"], record["message"]) for path, record in failures] == [
        (stalled, "NAND2xp33_ASAP7_75t_R/A/arc/ss", "doAnalyses: TRAN:  Timestep too small"),
        (uncrossed, "INVx2_ASAP7_75t_R/A/arc/tt", "measurement failed: no rising crossing of v(out)")]
    assert check_cache(tmp_path) == unreadable


def test_check_lists_failed_decks_and_garbled_records_and_exits_1(tmp_path, capsys):
    good, stalled, uncrossed, garbled = mixed_cache(tmp_path / "cache")

    assert cli.main(["cache", "--build", str(tmp_path), "--check"]) == 1

    output = capsys.readouterr().out
    assert f"{garbled}: cache record {garbled} does not parse" in output
    assert f"{stalled}: failed deck NAND2xp33_ASAP7_75t_R/A/arc/ss: doAnalyses: TRAN:  Timestep too small" in output
    assert f"{uncrossed}: failed deck INVx2_ASAP7_75t_R/A/arc/tt: measurement failed: no rising crossing" in output
    assert str(good) not in output
    assert "1 records do not read" in output and "2 records of failed decks" in output
    assert f"urban-pi cache --build {tmp_path} --drop-failures" in output


def test_check_lists_failed_decks_alone_and_exits_0(tmp_path, capsys):
    _, stalled, _, garbled = mixed_cache(tmp_path / "cache")
    garbled.unlink()

    assert cli.main(["cache", "--build", str(tmp_path), "--check"]) == 0

    output = capsys.readouterr().out
    assert f"{stalled}: failed deck NAND2xp33_ASAP7_75t_R/A/arc/ss" in output
    assert "0 records do not read" in output and "2 records of failed decks" in output


def test_check_of_a_cache_without_failures_names_none(tmp_path, capsys):
    record_file(tmp_path / "cache", FIRST_KEY, GOOD[PINCAP][0])

    assert cli.main(["cache", "--build", str(tmp_path), "--check"]) == 0
    assert "0 records do not read, 0 records of failed decks" in capsys.readouterr().out


def test_drop_failures_removes_only_failure_records(tmp_path, capsys):
    good, stalled, uncrossed, garbled = mixed_cache(tmp_path / "cache")
    garbled_bytes = garbled.read_bytes()

    assert cli.main(["cache", "--build", str(tmp_path), "--drop-failures"]) == 0

    output = capsys.readouterr().out
    assert f"removed {stalled} (NAND2xp33_ASAP7_75t_R/A/arc/ss)" in output
    assert "2 records of failed decks removed" in output
    assert not stalled.exists() and not uncrossed.exists()
    assert read_record(good)["ok"] and garbled.read_bytes() == garbled_bytes

    assert cli.main(["cache", "--build", str(tmp_path), "--drop-failures"]) == 0
    assert "0 records of failed decks removed" in capsys.readouterr().out


def test_drop_failures_returns_the_records_removed(tmp_path):
    _, stalled, uncrossed, _ = mixed_cache(tmp_path)

    assert [(path, record["name"]) for path, record in drop_failures(tmp_path)] == [
        (stalled, "NAND2xp33_ASAP7_75t_R/A/arc/ss"), (uncrossed, "INVx2_ASAP7_75t_R/A/arc/tt")]


@pytest.mark.parametrize("action", ["--check", "--drop-failures"])
def test_missing_cache_folder_exits_2(tmp_path, capsys, action):
    (tmp_path / "build").mkdir()

    assert cli.main(["cache", "--build", str(tmp_path / "build"), action]) == 2
    assert f"there is no cache folder {tmp_path / 'build' / 'cache'}" in capsys.readouterr().err
    assert not (tmp_path / "build" / "cache").exists()


def test_check_help_states_its_exit_codes(capsys):
    with pytest.raises(SystemExit):
        cli.main(["cache", "--help"])

    help_text = " ".join(capsys.readouterr().out.split())
    assert "exit 1 if a record does not read" in help_text
    assert "--drop-failures" in help_text
