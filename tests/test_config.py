import hashlib
import json
import math
import os
import re
import sys
from pathlib import Path

import pytest

from urban_pi import config, deck, edits
from urban_pi.config import ConfigError, Include

VARIABLE = "URBAN_PI_TEST_MODELS"
UNSET = "URBAN_PI_TEST_UNSET"
PIN = "0" * 64
BENCH_CONFIGS = Path(__file__).parent.parent / "benches" / "configs"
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


# OPTIONS

NORMAL = sys.float_info.min
SUPPORTED = "reltol, abstol, vntol, chgtol, trtol, gmin, itl1, itl4, maxord, method"


@pytest.mark.parametrize("options, message", [
    ("{ relto = 1e-4 }", f"key options.relto is not an ngspice option that the bench supports; it takes {SUPPORTED}"),
    ("{ RelTol = 1e-4 }", "key options.RelTol is not an ngspice option that the bench supports"),
    ("{ rshunt = 1e13 }", "key options.rshunt is not an ngspice option that the bench supports"),
    ("{ method = 'euler' }", "key options.method is 'euler', not one of trap, gear"),
    ("{ method = 'trapezoidal' }", "key options.method is 'trapezoidal', not one of trap, gear"),
    ("{ method = 'Gear' }", "key options.method is 'Gear', not one of trap, gear"),
    ("{ method = 'gear trap' }", "key options.method is 'gear trap', not one of trap, gear"),
    ("{ method = 2 }", "key options.method is 2, not one of trap, gear"),
    ("{ method = ['gear'] }", "key options.method is ['gear'], not one of trap, gear"),
    ("{ reltol = 0 }", f"key options.reltol is 0, not a number of at least {NORMAL!r} and below 1"),
    ("{ reltol = 0.0 }", "key options.reltol is 0.0, not a number of at least"),
    ("{ reltol = -1e-4 }", "key options.reltol is -0.0001, not a number of at least"),
    ("{ reltol = 5e-324 }", "key options.reltol is 5e-324, not a number of at least"),
    ("{ reltol = 1 }", "key options.reltol is 1, not a number of at least"),
    ("{ reltol = 1.0 }", "key options.reltol is 1.0, not a number of at least"),
    ("{ reltol = '1e-4' }", "key options.reltol is '1e-4', not a number"),
    ("{ reltol = true }", "key options.reltol is True, not a number"),
    ("{ reltol = [1e-4] }", "key options.reltol is [0.0001], not a number"),
    ("{ reltol = nan }", "key options.reltol is nan, not a finite number"),
    ("{ abstol = 0 }", f"key options.abstol is 0, not a number of at least {NORMAL!r}"),
    ("{ abstol = 5e-324 }", "key options.abstol is 5e-324, not a number of at least"),
    (f"{{ abstol = {math.nextafter(NORMAL, 0.0)!r} }}", "key options.abstol is 2.225073858507201e-308, not a number"),
    ("{ abstol = -1e-12 }", "key options.abstol is -1e-12, not a number of at least"),
    ("{ abstol = inf }", "key options.abstol is inf, not a finite number"),
    ("{ vntol = 0 }", "key options.vntol is 0, not a number of at least"),
    ("{ vntol = 'small' }", "key options.vntol is 'small', not a number"),
    ("{ chgtol = 0 }", "key options.chgtol is 0, not a number of at least"),
    ("{ trtol = 0 }", "key options.trtol is 0, not a number of at least"),
    ("{ gmin = 0 }", "key options.gmin is 0, not a number of at least"),
    ("{ gmin = 5e-324 }", "key options.gmin is 5e-324, not a number of at least"),
    ("{ itl1 = 0 }", "key options.itl1 is 0, not an integer from 1 to 2147483647"),
    ("{ itl1 = -5 }", "key options.itl1 is -5, not an integer from 1 to 2147483647"),
    ("{ itl1 = 2147483648 }", "key options.itl1 is 2147483648, not an integer from 1 to 2147483647"),
    ("{ itl1 = 2.5 }", "key options.itl1 is 2.5, not an integer"),
    ("{ itl1 = 100.0 }", "key options.itl1 is 100.0, not an integer"),
    ("{ itl1 = '100' }", "key options.itl1 is '100', not an integer"),
    ("{ itl1 = true }", "key options.itl1 is True, not an integer"),
    ("{ itl4 = 0 }", "key options.itl4 is 0, not an integer from 1 to 2147483647"),
    ("{ maxord = 0 }", "key options.maxord is 0, not an integer from 1 to 6"),
    ("{ maxord = 7 }", "key options.maxord is 7, not an integer from 1 to 6"),
    ("{ maxord = 2.0 }", "key options.maxord is 2.0, not an integer"),
])
def test_options_outside_the_supported_list_are_refused(tmp_path, options, message):
    _files(tmp_path)
    path = _write(tmp_path, options=options)
    with pytest.raises(ConfigError, match=re.escape(f"configuration {path}: {message}")):
        config.read(path)


def test_two_bad_options_name_the_first(tmp_path):
    _files(tmp_path)
    path = _write(tmp_path, options="{ reltol = 1e-4, abstol = 0, maxord = 9 }")
    with pytest.raises(ConfigError, match=re.escape(f"configuration {path}: key options.abstol is 0")):
        config.read(path)


@pytest.mark.parametrize("options, text", [
    (f"{{ reltol = {NORMAL!r} }}", f"reltol={NORMAL!r}"),
    (f"{{ reltol = {math.nextafter(1.0, 0.0)!r} }}", "reltol=0.9999999999999999"),
    (f"{{ abstol = {NORMAL!r}, gmin = {NORMAL!r} }}", f"abstol={NORMAL!r} gmin={NORMAL!r}"),
    ("{ itl1 = 1, itl4 = 2147483647 }", "itl1=1 itl4=2147483647"),
    ("{ maxord = 1, method = 'trap' }", "maxord=1 method=trap"),
    ("{ maxord = 6, method = 'gear' }", "maxord=6 method=gear"),
    ("{ trtol = 7, vntol = 1e-6, chgtol = 1e-14 }", "trtol=7 vntol=1e-06 chgtol=1e-14"),
    ("{ abstol = 1e300 }", "abstol=1e+300"),
])
def test_options_at_their_limits_are_taken(tmp_path, options, text):
    _files(tmp_path)
    assert config.option_text(config.read(_write(tmp_path, options=options))) == text


def test_supported_options_are_the_listed_ones():
    assert sorted(config.OPTIONS) == sorted(SUPPORTED.split(", "))


@pytest.mark.parametrize("name, card, rest, options", [
    ("tt", "7nm_TT.pm", ".temp 25\n.param vdd=0.7\n", ""),
    ("ff", "7nm_FF.pm", ".temp 0\n.param vdd=0.77\n", ""),
    ("ss", "7nm_SS.pm", ".temp 100\n.param vdd=0.63\n", ""),
    ("tt_85c", "7nm_TT.pm", ".temp 85\n.param vdd=0.7\n", ""),
    ("tt_reltol", "7nm_TT.pm", ".temp 25\n.param vdd=0.7\n", "reltol=0.0001"),
    ("tt_gear", "7nm_TT.pm", ".temp 25\n.param vdd=0.7\n", "method=gear"),
    ("tt_nand2_m2_halved", "7nm_TT.pm", ".temp 25\n.param vdd=0.7\n", ""),
    ("ff_nand2_m2_halved", "7nm_FF.pm", ".temp 0\n.param vdd=0.77\n", ""),
    ("ss_nand2_m2_halved", "7nm_SS.pm", ".temp 100\n.param vdd=0.63\n", ""),
    ("tt_L", "7nm_TT.pm", ".temp 25\n.param vdd=0.7\n", ""),
    ("ff_L", "7nm_FF.pm", ".temp 0\n.param vdd=0.77\n", ""),
    ("ss_L", "7nm_SS.pm", ".temp 100\n.param vdd=0.63\n", ""),
    ("tt_SL", "7nm_TT.pm", ".temp 25\n.param vdd=0.7\n", ""),
    ("ff_SL", "7nm_FF.pm", ".temp 0\n.param vdd=0.77\n", ""),
    ("ss_SL", "7nm_SS.pm", ".temp 100\n.param vdd=0.63\n", ""),
])
def test_bench_configurations_read_and_render_as_before(name, card, rest, options):
    found = config.read(BENCH_CONFIGS / f"{name}.toml")
    models = Path(os.environ["PDK_ROOT"]).resolve() / "asap7" / "models" / "ngspice"
    assert config.header_text(found) == f'* configuration {name}\n.include "{models / card}"\n{rest}'
    assert config.option_text(found) == options


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_flavour_configurations_are_their_corner_with_the_cells_of_the_flavour(corner, flavour):
    base = config.read(BENCH_CONFIGS / f"{corner}.toml")
    found = config.read(BENCH_CONFIGS / f"{corner}_{flavour}.toml")
    assert (found.name, found.flavour) == (f"{corner}_{flavour}", flavour)
    assert (found.corner, found.temp, found.vdd, found.includes, found.options, found.nets, found.edits) == (
        base.corner, base.temp, base.vdd, base.includes, base.options, base.nets, base.edits)


def test_every_bench_configuration_is_covered():
    covered = {"tt", "ff", "ss", "tt_85c", "tt_reltol", "tt_gear", "tt_nand2_m2_halved", "ff_nand2_m2_halved",
               "ss_nand2_m2_halved", "tt_L", "ff_L", "ss_L", "tt_SL", "ff_SL", "ss_SL"}
    assert {path.stem for path in BENCH_CONFIGS.glob("*.toml")} == covered


# MODEL FILES

def test_empty_model_file_is_named(tmp_path):
    models = _files(tmp_path)
    (models / "second.pm").write_text("")
    path = _write(tmp_path)
    with pytest.raises(ConfigError, match=re.escape(f"configuration {path}: key include entry 2: ../models/second.pm "
                                                    f"names {models.resolve() / 'second.pm'}, which is empty")):
        config.read(path)


def test_model_file_of_blanks_is_empty(tmp_path):
    models = _files(tmp_path)
    (models / "first.pm").write_text(" \n\t\n")
    with pytest.raises(ConfigError, match=re.escape(f"../models/first.pm names {models.resolve() / 'first.pm'}, "
                                                    f"which is empty")):
        config.read(_write(tmp_path))


def test_unreadable_model_file_is_named(tmp_path, monkeypatch):
    # Root reads a file of mode 000, and tests may run as root, so Path.read_bytes is made to refuse the file
    models = _files(tmp_path)
    unreadable = (models / "second.pm").resolve()
    read_bytes = Path.read_bytes

    def refuse(path):
        if Path(path) == unreadable:
            raise PermissionError(13, "Permission denied", str(path))
        return read_bytes(path)

    monkeypatch.setattr(Path, "read_bytes", refuse)
    path = _write(tmp_path)
    with pytest.raises(ConfigError, match=re.escape(f"configuration {path}: key include entry 2: ../models/second.pm "
                                                    f"names {unreadable}, which does not read: [Errno 13] Permission "
                                                    f"denied")):
        config.read(path)


# PATHS WITH BLANKS

def test_configuration_and_models_in_folders_with_blanks(tmp_path):
    root = tmp_path / "bench work"
    root.mkdir()
    models = _files(root)
    (models / "second.pm").write_text("* card second\n.model nch nmos level=1\n")
    path = _write(root, "with blank", include="['../models/first.pm', '../models/second.pm']")

    found = config.read(path)
    header = config.header_text(found)

    assert header.splitlines()[1:3] == [f'.include "{models.resolve() / "first.pm"}"',
                                        f'.include "{models.resolve() / "second.pm"}"']
    reached = [source for source, _ in deck.walk(header, str(root))]
    assert reached == ["deck", str(models.resolve() / "first.pm"), str(models.resolve() / "second.pm")]
    assert deck.definitions(header, str(root)) == {("model", "nch"): str(models.resolve() / "second.pm"),
                                                   ("param", "vdd"): "deck"}


def test_model_path_with_a_double_quote_is_refused(tmp_path):
    folder = tmp_path / 'the "new" models'
    folder.mkdir()
    (folder / "card.pm").write_text("* card\n")
    (tmp_path / "nets.toml").write_text("# nets\n")
    (tmp_path / "configs").mkdir()
    path = _write(tmp_path, include=f"['{folder / 'card.pm'}']")
    with pytest.raises(ConfigError, match=re.escape(f"configuration {path}: key include entry 1: ") + ".*double quote"):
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
                                         f'.include "{models.resolve() / "second.pm"}"\n'
                                         f'.include "{models.resolve() / "first.pm"}"\n'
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
