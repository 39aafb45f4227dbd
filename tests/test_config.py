import hashlib
import json
import re

import pytest

from urban_pi import config, edits
from urban_pi.config import ConfigError, Include

VARIABLE = "URBAN_PI_TEST_MODELS"
UNSET = "URBAN_PI_TEST_UNSET"
PIN = "0" * 64
CELL = "NAND2xp33_ASAP7_75t_R"
EDIT = f"{{ cell = '{CELL}', device = 'M2', nfin = 0.5 }}"

GOOD = {
    "name": '"tt_check"',
    "flavour": '"R"',
    "corner": '"tt"',
    "temp": "25",
    "vdd": "0.7",
    "include": "['../models/first.pm', '../models/second.pm']",
    "options": "{ reltol = 1e-4, method = \"gear\" }",
    "nets": "'../nets.toml'",
}


def _files(tmp_path):
    """Four model files and a net list, beside a folder for configurations."""
    models = tmp_path / "models"
    models.mkdir()
    for name in ("first", "second", "third", "fourth"):
        (models / f"{name}.pm").write_text(f"* card {name}\n")
    (tmp_path / "nets.toml").write_text("# nets\n")
    (tmp_path / "configs").mkdir()
    return models


def _write(tmp_path, file_name="small", **changes):
    """A configuration of the good keys with some replaced, or dropped when given None."""
    keys = {**GOOD, **changes}
    path = tmp_path / "configs" / f"{file_name}.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in keys.items() if value is not None))
    return path


def _sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


# READER

def test_read_good_configuration(tmp_path, monkeypatch):
    models = _files(tmp_path)
    monkeypatch.setenv(VARIABLE, str(models))
    pinned = _sha256(models / "fourth.pm")
    include = (f"['../models/first.pm', '{models / 'second.pm'}', '${VARIABLE}/third.pm', "
               f"{{ path = '${{{VARIABLE}}}/fourth.pm', sha256 = '{pinned}' }}]")
    path = _write(tmp_path, include=include, temp="-40", vdd="0.75")

    found = config.read(path)

    assert (found.source, found.name, found.flavour, found.corner) == (path, "tt_check", "R", "tt")
    assert (found.temp, found.vdd) == (-40.0, 0.75)
    assert isinstance(found.temp, float)
    assert found.includes == (Include("../models/first.pm", models.resolve() / "first.pm", None),
                              Include(str(models / "second.pm"), models.resolve() / "second.pm", None),
                              Include(f"${VARIABLE}/third.pm", models.resolve() / "third.pm", None),
                              Include(f"${{{VARIABLE}}}/fourth.pm", models.resolve() / "fourth.pm", pinned))
    assert found.options == (("reltol", 1e-4), ("method", "gear"))
    assert (found.nets, found.nets_written) == ((tmp_path / "nets.toml").resolve(), "../nets.toml")
    assert found.sha256 == _sha256(path)


def test_edits_are_read_in_order(tmp_path):
    _files(tmp_path)
    found = config.read(_write(tmp_path, edit=f"[{EDIT}, {{ cell = 'INVx2_ASAP7_75t_R', device = 'M0', nfin = 2 }}]"))
    assert found.edits == (edits.Edit(CELL, "M2", 0.5), edits.Edit("INVx2_ASAP7_75t_R", "M0", 2))
    assert config.to_dict(found)["edit"] == [{"cell": CELL, "device": "M2", "nfin": 0.5},
                                             {"cell": "INVx2_ASAP7_75t_R", "device": "M0", "nfin": 2}]
    assert config.read(_write(tmp_path, "plain")).edits == ()


def test_options_are_optional(tmp_path):
    _files(tmp_path)
    found = config.read(_write(tmp_path, options=None))
    assert found.options == ()
    assert config.option_text(found) == ""


@pytest.mark.parametrize("changes, message", [
    ({"colour": '"red"'}, "unknown keys colour"),
    ({"vdd": None, "nets": None}, "lacks keys nets, vdd"),
    ({"edit": "'M2'"}, "key edit is 'M2', not a list of [[edit]] tables"),
    ({"edit": "[]"}, "key edit is [], not a list of [[edit]] tables"),
    ({"edit": "[{ device = 'M2', nfin = 1 }]"}, "key edit entry 1 lacks cell"),
    ({"edit": f"[{EDIT}, {{ cell = '{CELL}', device = 'M2', nfin = 1, fins = 2 }}]"},
     "key edit entry 2 has unknown keys fins"),
    ({"edit": "[{ cell = 'NAND2xp33_ASAP7_75t_L', device = 'M2', nfin = 1 }]"},
     "key edit entry 1: cell 'NAND2xp33_ASAP7_75t_L' is not a kit cell of the R flavour"),
    ({"edit": f"[{{ cell = '{CELL}', device = 'nfet', nfin = 1 }}]"},
     "key edit entry 1: device 'nfet' is not a device name of the kit's netlist"),
    ({"edit": f"[{{ cell = '{CELL}', device = 'M2', nfin = 0 }}]"}, "key edit entry 1: edit of " + CELL + " M2: nfin 0"),
    ({"edit": f"[{{ cell = '{CELL}', device = 'M2', nfin = true }}]"}, "nfin True is not a positive number"),
    ({"edit": f"[{{ cell = '{CELL}', device = 'M2', nfin = '1' }}]"}, "nfin '1' is not a positive number"),
    ({"edit": f"[{{ cell = '{CELL}', device = 'M2', nfin = inf }}]"}, "nfin inf is not a positive number"),
    ({"name": '"1st"'}, "key name is '1st', not letters, digits and underscores starting with a letter"),
    ({"name": '"tt-check"'}, "key name is 'tt-check', not letters"),
    ({"name": '"tt_check\\n"'}, "key name is 'tt_check\\n', not letters"),
    ({"name": "3"}, "key name is 3, not a string"),
    ({"flavour": '"noflavour"'}, "key flavour is 'noflavour', not one of R, L, SL"),
    ({"corner": '"nocorner"'}, "key corner is 'nocorner', not one of tt, ff, ss"),
    ({"corner": '["tt"]'}, "key corner is ['tt'], not a string"),
    ({"temp": '"hot"'}, "key temp is 'hot', not a number"),
    ({"temp": "true"}, "key temp is True, not a number"),
    ({"temp": "nan"}, "key temp is nan, not a finite number"),
    ({"vdd": "inf"}, "key vdd is inf, not a finite number"),
    ({"vdd": "0"}, "key vdd is 0, not above 0 V"),
    ({"vdd": "-0.7"}, "key vdd is -0.7, not above 0 V"),
    ({"include": "[]"}, "key include is empty"),
    ({"include": "'../models/first.pm'"}, "key include is '../models/first.pm', not a list"),
    ({"include": "['../models/first.pm', 3]"}, "key include entry 2 is 3, not a path or a table of path and sha256"),
    ({"include": f"[{{ path = '../models/first.pm', sha256 = '{PIN}', size = 3 }}]"},
     "key include entry 1 has unknown keys size"),
    ({"include": f"['../models/first.pm', {{ sha256 = '{PIN}' }}]"}, "key include entry 2 lacks path"),
    ({"include": f"[{{ path = 3, sha256 = '{PIN}' }}]"}, "key include entry 1: the path 3 is not a string"),
    ({"include": f"[{{ path = '../models/first.pm', sha256 = '{PIN.upper().replace('0', 'A')}' }}]"},
     "key include entry 1: sha256 'AAAA"),
    ({"include": f"[{{ path = '../models/first.pm', sha256 = '{PIN[1:]}' }}]"}, "key include entry 1: sha256 '000"),
    ({"include": f"[{{ path = '../models/first.pm', sha256 = '{PIN}0' }}]"}, "key include entry 1: sha256 '000"),
    ({"include": "[{ path = '../models/first.pm', sha256 = 0 }]"}, "key include entry 1: sha256 0 is not"),
    ({"include": "['../models/first.pm', '../models/absent.pm']"},
     "key include entry 2: ../models/absent.pm names"),
    ({"include": "['../models']"}, "key include entry 1: ../models names"),
    ({"include": f"['${UNSET}/first.pm']"}, f"key include entry 1: ${UNSET}/first.pm uses ${UNSET}, which is not set"),
    ({"include": f"['${{{UNSET}}}/first.pm']"}, f"key include entry 1: ${{{UNSET}}}/first.pm uses ${UNSET}, which"),
    ({"include": "['../models/$/first.pm']"}, "key include entry 1: ../models/$/first.pm has a $ that starts no"),
    ({"options": "3"}, "key options is 3, not a table"),
    ({"options": "{ RelTol = 1e-4 }"}, "key options: the option name 'RelTol' is not"),
    ({"options": "{ reltol = true }"}, "key options: reltol is True, not a number or a plain word"),
    ({"options": "{ reltol = nan }"}, "key options: reltol is nan, not a finite number"),
    ({"options": "{ method = 'gear trap' }"}, "key options: method is 'gear trap', not a number or a plain word"),
    ({"options": '{ method = "gear\\n" }'}, "key options: method is 'gear\\n', not a number or a plain word"),
    ({"options": "{ method = ['gear'] }"}, "key options: method is ['gear'], not a number or a plain word"),
    ({"nets": "3"}, "key nets: the path 3 is not a string"),
    ({"nets": "'../absent.toml'"}, "key nets: ../absent.toml names"),
    ({"nets": f"'${UNSET}/nets.toml'"}, f"key nets: ${UNSET}/nets.toml uses ${UNSET}, which is not set"),
])
def test_read_refuses(tmp_path, monkeypatch, changes, message):
    _files(tmp_path)
    monkeypatch.delenv(UNSET, raising=False)
    path = _write(tmp_path, **changes)
    with pytest.raises(ConfigError, match=re.escape(f"configuration {path}: ") + ".*" + re.escape(message)):
        config.read(path)


def test_least_positive_supply_is_taken(tmp_path):
    _files(tmp_path)
    assert config.read(_write(tmp_path, vdd="5e-324")).vdd == 5e-324


def test_empty_variable_is_refused(tmp_path, monkeypatch):
    _files(tmp_path)
    monkeypatch.setenv(VARIABLE, "")
    path = _write(tmp_path, include=f"['${VARIABLE}/first.pm']")
    with pytest.raises(ConfigError, match=re.escape(f"key include entry 1: ${VARIABLE}/first.pm uses ${VARIABLE}, "
                                                    f"which is empty")):
        config.read(path)


def test_one_file_included_twice_is_refused(tmp_path, monkeypatch):
    models = _files(tmp_path)
    monkeypatch.setenv(VARIABLE, str(models))
    path = _write(tmp_path, include=f"['../models/first.pm', '../models/second.pm', '${VARIABLE}/first.pm']")
    with pytest.raises(ConfigError, match=re.escape("key include entry 3: $URBAN_PI_TEST_MODELS/first.pm names the "
                                                    "file of entry 1")):
        config.read(path)


def test_read_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(ConfigError, match=re.escape(f"configuration {tmp_path / 'absent.toml'} does not read")):
        config.read(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('name = "tt_check\nflavour = "R"\n')
    with pytest.raises(ConfigError, match=re.escape(f"configuration {garbled} does not read")):
        config.read(garbled)
    binary = tmp_path / "binary.toml"
    binary.write_bytes(b'name = "\xff"\n')
    with pytest.raises(ConfigError, match=re.escape(f"configuration {binary} does not read")):
        config.read(binary)


# PINS

def _pinned(tmp_path, *names):
    models = _files(tmp_path)
    entries = ", ".join(f"{{ path = '../models/{name}.pm', sha256 = '{_sha256(models / f'{name}.pm')}' }}"
                        for name in names)
    return models, config.read(_write(tmp_path, include=f"['../models/first.pm', {entries}]"))


def test_correct_pins_pass(tmp_path):
    _, found = _pinned(tmp_path, "second", "third")
    config.check_pins(found)


def test_pinned_file_edited_after_pinning_fails_with_both_hashes(tmp_path):
    models, found = _pinned(tmp_path, "second")
    pinned = _sha256(models / "second.pm")
    (models / "second.pm").write_text("* card second, edited\n")
    edited = _sha256(models / "second.pm")

    with pytest.raises(ConfigError, match=re.escape(f"configuration {found.source}: key include entry 2: "
                                                    f"../models/second.pm is pinned to {pinned} but hashes to "
                                                    f"{edited}")):
        config.check_pins(found)


def test_two_bad_pins_are_both_named(tmp_path):
    models, found = _pinned(tmp_path, "second", "third")
    for name in ("second", "third"):
        (models / f"{name}.pm").write_text("* edited\n")

    with pytest.raises(ConfigError) as raised:
        config.check_pins(found)
    assert "key include entry 2: ../models/second.pm is pinned to" in str(raised.value)
    assert "key include entry 3: ../models/third.pm is pinned to" in str(raised.value)


def test_pinned_file_removed_after_reading_fails(tmp_path):
    models, found = _pinned(tmp_path, "second")
    (models / "second.pm").unlink()
    with pytest.raises(ConfigError, match=re.escape("key include entry 2: ../models/second.pm does not read")):
        config.check_pins(found)


# TEXT

def test_header_and_option_text(tmp_path):
    models = _files(tmp_path)
    found = config.read(_write(tmp_path, include="['../models/second.pm', '../models/first.pm']", temp="-40",
                               vdd="0.63"))

    assert config.header_text(found) == ("* configuration tt_check\n"
                                         f".include {models.resolve() / 'second.pm'}\n"
                                         f".include {models.resolve() / 'first.pm'}\n"
                                         ".temp -40\n"
                                         ".param vdd=0.63\n")
    assert config.option_text(found) == "reltol=0.0001 method=gear"


def test_numbers_keep_every_digit(tmp_path):
    # Six significant digits would round these values
    _files(tmp_path)
    found = config.read(_write(tmp_path, temp="27.1234567", vdd="0.7012345",
                               options="{ abstol = 1.2345678e-13, itl1 = 1234567, gmin = 1e-12 }"))

    assert ".temp 27.1234567\n.param vdd=0.7012345\n" in config.header_text(found)
    assert config.option_text(found) == "abstol=1.2345678e-13 itl1=1234567 gmin=1e-12"


def test_summary_is_json(tmp_path):
    models = _files(tmp_path)
    pinned = _sha256(models / "second.pm")
    found = config.read(_write(tmp_path, include=f"['../models/first.pm', {{ path = '../models/second.pm', "
                                                 f"sha256 = '{pinned}' }}]"))

    summary = config.to_dict(found)

    assert summary == {"name": "tt_check", "flavour": "R", "corner": "tt", "temp": 25.0, "vdd": 0.7,
                       "include": ["../models/first.pm", "../models/second.pm"],
                       "pinned": {"../models/second.pm": pinned}, "options": {"reltol": 1e-4, "method": "gear"},
                       "nets": "../nets.toml", "edit": []}
    assert json.loads(json.dumps(summary)) == summary
