import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from urban_pi.deck import (DeckError, DuplicateDefinition, check_stored, content_hash, definitions, include_line,
                           render, store, store_file, walk)

CASES = Path(__file__).parent / "cases"
TITLE = "* urban-pi deck test\n"

ARC_VALUES = {
    "cell": "INVx2_ASAP7_75t_R",
    "related": "A",
    "output": "Y",
    "input_edge": "rise",
    "side": "none",
    "card_include": ".include card.pm",
    "cell_include": ".include cells.sp",
    "temp": "25",
    "options": "itl1=100 itl4=10",
    "nodesets": ".nodeset v(xdut.n1)=0.7",
    "loads": "cload out 0 1f",
    "vdd": "0.7",
    "side_sources": "",
    "input_start": "0",
    "input_end": "0.7",
    "ports": "in out vdd vss",
    "points": "tran 1p 100p",
}


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return path


def includes(*paths):
    return "".join(f".include {path}\n" for path in paths)


# RENDER

def test_render_fills_template():
    text = render("arc.sp", **ARC_VALUES)

    assert text.splitlines()[0] == "* urban-pi arc INVx2_ASAP7_75t_R A to Y, input rise, side none"
    assert ".include card.pm" in text.splitlines()
    assert ".options itl1=100 itl4=10" in text.splitlines()
    assert "$" not in text


def test_render_missing_value_fails():
    values = dict(ARC_VALUES)
    del values["vdd"]

    with pytest.raises(DeckError, match="arc.sp needs a value for 'vdd'"):
        render("arc.sp", **values)


def test_render_unknown_template_fails():
    with pytest.raises(DeckError, match="no deck template nokit.sp"):
        render("nokit.sp", **ARC_VALUES)


# DUPLICATE DEFINITIONS

@pytest.mark.parametrize("order", [("first.pm", "second.pm"), ("second.pm", "first.pm")])
def test_duplicate_model_names_both_files(tmp_path, order):
    write(tmp_path, "first.pm", ".model nch nmos level=1 vto=0.3\n")
    write(tmp_path, "second.pm", ".model nch nmos level=1 vto=0.25\n")
    deck = TITLE + includes(*(tmp_path / name for name in order))

    with pytest.raises(DuplicateDefinition) as error:
        definitions(deck, tmp_path)

    message = str(error.value)
    assert ".model nch is defined twice" in message
    assert str((tmp_path / "first.pm").resolve()) in message
    assert str((tmp_path / "second.pm").resolve()) in message


def test_duplicate_model_ignores_case(tmp_path):
    write(tmp_path, "first.pm", ".model nch nmos level=1\n")
    write(tmp_path, "second.pm", ".MODEL NCH nmos level=1\n")

    with pytest.raises(DuplicateDefinition, match="NCH is defined twice"):
        definitions(TITLE + includes(tmp_path / "first.pm", tmp_path / "second.pm"), tmp_path)


def test_duplicate_subckt_names_both_files(tmp_path):
    write(tmp_path, "cells.sp", ".subckt inv a y\nr1 a y 1k\n.ends inv\n")
    write(tmp_path, "edit.sp", ".subckt inv a y\nr1 a y 2k\n.ends inv\n")

    with pytest.raises(DuplicateDefinition) as error:
        definitions(TITLE + includes(tmp_path / "cells.sp", tmp_path / "edit.sp"), tmp_path)

    message = str(error.value)
    assert ".subckt inv is defined twice" in message
    assert str((tmp_path / "cells.sp").resolve()) in message
    assert str((tmp_path / "edit.sp").resolve()) in message


def test_duplicate_param_names_both_files(tmp_path):
    write(tmp_path, "card.pm", ".param vdd_nominal=0.7 temp_nominal=25\n")
    write(tmp_path, "corner.pm", ".param temp_nominal=100\n")

    with pytest.raises(DuplicateDefinition) as error:
        definitions(TITLE + includes(tmp_path / "card.pm", tmp_path / "corner.pm"), tmp_path)

    message = str(error.value)
    assert ".param temp_nominal is defined twice" in message
    assert str((tmp_path / "card.pm").resolve()) in message
    assert str((tmp_path / "corner.pm").resolve()) in message


def test_duplicate_param_in_deck_names_deck(tmp_path):
    write(tmp_path, "card.pm", ".param supply=0.7\n")
    deck = TITLE + ".param supply=0.77\n" + includes(tmp_path / "card.pm")

    with pytest.raises(DuplicateDefinition, match=r"in deck and in .*card\.pm"):
        definitions(deck, tmp_path)


def test_duplicate_through_nested_include(tmp_path):
    write(tmp_path, "a.sp", "* cells of the bench\n.include b.sp\n")
    write(tmp_path, "b.sp", ".model pch pmos level=1 vto=-0.3\n")
    write(tmp_path, "c.pm", ".model pch pmos level=1 vto=-0.25\n")

    with pytest.raises(DuplicateDefinition) as error:
        definitions(TITLE + includes(tmp_path / "a.sp", tmp_path / "c.pm"), tmp_path)

    message = str(error.value)
    assert str((tmp_path / "b.sp").resolve()) in message
    assert str((tmp_path / "c.pm").resolve()) in message


def test_definitions_reach_nested_includes(tmp_path):
    write(tmp_path, "a.sp", ".include b.sp\n.subckt buf a y\nr1 a y 1k\n.ends buf\n")
    write(tmp_path, "b.sp", ".model pch pmos level=1\n")

    found = definitions(TITLE + includes(tmp_path / "a.sp"), tmp_path)

    assert found == {
        ("model", "pch"): str((tmp_path / "b.sp").resolve()),
        ("subckt", "buf"): str((tmp_path / "a.sp").resolve()),
    }


# LOCAL DEFINITIONS

def test_model_and_param_inside_subckt_are_local(tmp_path):
    write(tmp_path, "cells.sp", (
        ".subckt inv a y\n"
        ".param rpull=1k\n"
        ".model nch nmos level=1\n"
        "r1 a y {rpull}\n"
        ".ends inv\n"
        ".model pch pmos level=1\n"
    ))
    write(tmp_path, "card.pm", ".model nch nmos level=1 vto=0.3\n.param rpull=2k\n")

    found = definitions(TITLE + includes(tmp_path / "cells.sp", tmp_path / "card.pm"), tmp_path)

    card = str((tmp_path / "card.pm").resolve())
    cells = str((tmp_path / "cells.sp").resolve())
    assert found[("model", "nch")] == card
    assert found[("param", "rpull")] == card
    assert found[("subckt", "inv")] == cells
    assert found[("model", "pch")] == cells


# LIBRARY SECTIONS

def test_lib_section_reads_only_that_section():
    library = CASES / "deck_corners.lib"

    found = definitions(TITLE + f".lib {library} tt\n", CASES)

    assert found == {
        ("param", "corner_vdd"): f"{library.resolve()} section tt",
        ("model", "nch"): f"{library.resolve()} section tt",
    }


def test_two_sections_defining_one_model_are_duplicates():
    library = CASES / "deck_corners.lib"

    with pytest.raises(DuplicateDefinition, match="section tt and in .* section ff"):
        definitions(TITLE + f".lib {library} tt\n.lib {library} ff\n", CASES)


def test_missing_lib_section_fails():
    with pytest.raises(DeckError, match="no .lib section ss"):
        definitions(TITLE + f".lib {CASES / 'deck_corners.lib'} ss\n", CASES)


# BROKEN INCLUDES

def test_missing_include_fails(tmp_path):
    deck = TITLE + includes(tmp_path / "absent.pm")

    with pytest.raises(DeckError, match="absent.pm does not exist"):
        definitions(deck, tmp_path)
    with pytest.raises(DeckError, match="absent.pm does not exist"):
        content_hash(deck, tmp_path)


def test_missing_nested_include_fails(tmp_path):
    write(tmp_path, "a.sp", ".include absent.pm\n")

    with pytest.raises(DeckError, match="absent.pm does not exist"):
        definitions(TITLE + includes(tmp_path / "a.sp"), tmp_path)


def test_file_including_itself_fails(tmp_path):
    write(tmp_path, "loop.sp", ".model nch nmos level=1\n.include loop.sp\n")
    deck = TITLE + includes(tmp_path / "loop.sp")

    with pytest.raises(DeckError, match="loop.sp includes itself"):
        definitions(deck, tmp_path)
    with pytest.raises(DeckError, match="loop.sp includes itself"):
        content_hash(deck, tmp_path)


def test_include_cycle_over_two_files_fails(tmp_path):
    write(tmp_path, "a.sp", ".include b.sp\n")
    write(tmp_path, "b.sp", ".include a.sp\n")
    deck = TITLE + includes(tmp_path / "a.sp")

    with pytest.raises(DeckError, match="includes itself"):
        definitions(deck, tmp_path)
    with pytest.raises(DeckError, match="includes itself"):
        content_hash(deck, tmp_path)


# CONTENT HASH

def project_copy(folder):
    folder.mkdir()
    write(folder, "card.pm", ".param rload=1k\n.model nch nmos level=1 vto=0.3\n")
    write(folder, "my_card.sp", "* wrapper of the card\n.include card.pm\n")
    write(folder, "cells.sp", ".subckt inv a y\nr1 a y {rload}\n.ends inv\n")
    return folder


def bench_deck(folder, order=("my_card.sp", "cells.sp")):
    return TITLE + includes(*(folder / name for name in order)) + "xinv in out inv\nc1 out 0 1f\n.end\n"


def test_hash_equal_from_two_folders(tmp_path):
    first = project_copy(tmp_path / "first")
    second = tmp_path / "second"
    shutil.copytree(first, second)

    assert bench_deck(first) != bench_deck(second)
    assert content_hash(bench_deck(first), first) == content_hash(bench_deck(second), second)


def test_hash_follows_included_file(tmp_path):
    folder = project_copy(tmp_path / "project")
    before = content_hash(bench_deck(folder), folder)

    write(folder, "cells.sp", ".subckt inv a y\nr1 a y {2*rload}\n.ends inv\n")

    assert content_hash(bench_deck(folder), folder) != before


def test_hash_follows_nested_include(tmp_path):
    folder = project_copy(tmp_path / "project")
    before = content_hash(bench_deck(folder), folder)

    write(folder, "card.pm", ".param rload=1k\n.model nch nmos level=1 vto=0.31\n")

    assert content_hash(bench_deck(folder), folder) != before


def test_hash_follows_include_order(tmp_path):
    folder = project_copy(tmp_path / "project")

    assert (content_hash(bench_deck(folder, ("my_card.sp", "cells.sp")), folder)
            != content_hash(bench_deck(folder, ("cells.sp", "my_card.sp")), folder))


def test_hash_follows_lib_section_only(tmp_path):
    library = tmp_path / "corners.lib"
    shutil.copy(CASES / "deck_corners.lib", library)
    deck = TITLE + f".lib {library} tt\n"
    before = content_hash(deck, tmp_path)

    library.write_text(library.read_text().replace("vto=0.25", "vto=0.2"))
    assert content_hash(deck, tmp_path) == before

    library.write_text(library.read_text().replace("vto=0.3", "vto=0.35"))
    assert content_hash(deck, tmp_path) != before


# STORE

def stored_includes(text):
    """The path of each include line, which the store writes in double quotes."""
    lines = [line for line in text.splitlines() if line.startswith(".include")]
    quoted = [re.fullmatch(r'\.include "([^"]+)"', line) for line in lines]
    assert all(quoted), lines
    return [match.group(1) for match in quoted]


def test_store_digest_is_the_content_hash(tmp_path):
    folder = project_copy(tmp_path / "project")
    shutil.copy(CASES / "deck_corners.lib", folder / "corners.lib")
    deck = bench_deck(folder) + f".lib {folder / 'corners.lib'} ff\n"

    text, digest = store(deck, folder, tmp_path / "inputs")

    assert digest == content_hash(deck, folder)
    assert check_stored(text, tmp_path / "inputs") == digest
    for path in (tmp_path / "inputs").iterdir():
        assert path.name == content_hash(path.read_text(), tmp_path / "inputs")


def test_stored_deck_includes_only_stored_copies(tmp_path):
    folder = project_copy(tmp_path / "project")
    shutil.copy(CASES / "deck_corners.lib", folder / "corners.lib")
    deck = bench_deck(folder) + f".lib {folder / 'corners.lib'} ff\n"
    inputs = (tmp_path / "inputs").resolve()

    text, _ = store(deck, folder, inputs)

    [card, cells, section] = stored_includes(text)
    assert [Path(path).parent for path in (card, cells, section)] == [inputs] * 3
    assert Path(section).read_text() == "\n.param corner_vdd=0.77\n.model nch nmos level=1 vto=0.25\n"
    assert Path(cells).read_text() == (folder / "cells.sp").read_text()
    [nested] = stored_includes(Path(card).read_text())
    assert Path(nested).read_text() == (folder / "card.pm").read_text()
    assert not any(str(folder) in path.read_text() for path in inputs.iterdir())
    assert str(folder) not in text


def test_store_from_two_folders_writes_the_same_copies(tmp_path):
    first = project_copy(tmp_path / "first")
    second = tmp_path / "second"
    shutil.copytree(first, second)

    first_text, first_digest = store(bench_deck(first), first, tmp_path / "inputs")
    copies = sorted(path.name for path in (tmp_path / "inputs").iterdir())
    second_text, second_digest = store(bench_deck(second), second, tmp_path / "inputs")

    assert first_digest == second_digest
    assert first_text == second_text
    assert sorted(path.name for path in (tmp_path / "inputs").iterdir()) == copies


def test_store_copied_to_another_build_folder_names_its_own_copies(tmp_path):
    folder = project_copy(tmp_path / "project")
    _, digest = store(bench_deck(folder), folder, tmp_path / "main" / "inputs")
    shutil.copytree(tmp_path / "main", tmp_path / "copy")

    text, copied_digest = store(bench_deck(folder), folder, tmp_path / "copy" / "inputs")

    assert copied_digest == digest
    assert check_stored(text, tmp_path / "copy" / "inputs") == digest
    for path in (tmp_path / "copy" / "inputs").iterdir():
        assert str(tmp_path / "main") not in path.read_text(errors="replace")


def test_store_keeps_continuation_lines_and_bytes(tmp_path):
    card = tmp_path / "card.pm"
    card.write_bytes(b"* card \xb5m\r\n.model nch nmos level=1\n+ vto=0.3\n+ kp=1e-4\n")
    deck = TITLE + includes(card)

    text, digest = store(deck, tmp_path, tmp_path / "inputs")

    [copy] = stored_includes(text)
    assert Path(copy).read_bytes() == card.read_bytes()
    assert digest == content_hash(deck, tmp_path)


def test_stored_copy_is_written_once_and_again_when_its_bytes_differ(tmp_path):
    folder = project_copy(tmp_path / "project")
    text, _ = store(bench_deck(folder), folder, tmp_path / "inputs")
    [_, cells] = stored_includes(text)
    written = Path(cells).stat().st_mtime_ns, Path(cells).stat().st_ino
    expected = Path(cells).read_bytes()

    store(bench_deck(folder), folder, tmp_path / "inputs")
    assert (Path(cells).stat().st_mtime_ns, Path(cells).stat().st_ino) == written

    Path(cells).write_text("* not the stored bytes\n")
    store(bench_deck(folder), folder, tmp_path / "inputs")
    assert Path(cells).read_bytes() == expected


def test_edited_stored_copy_fails_its_check(tmp_path):
    folder = project_copy(tmp_path / "project")
    text, _ = store(bench_deck(folder), folder, tmp_path / "inputs")
    [card] = stored_includes(Path(stored_includes(text)[0]).read_text())
    Path(card).write_text(Path(card).read_text().replace("vto=0.3", "vto=0.35"))

    with pytest.raises(DeckError, match=f"stored input {re.escape(card)} hashes to [0-9a-f]{{64}}, remove it"):
        check_stored(text, tmp_path / "inputs")


def test_missing_stored_copy_fails_its_check(tmp_path):
    folder = project_copy(tmp_path / "project")
    text, _ = store(bench_deck(folder), folder, tmp_path / "inputs")
    [_, cells] = stored_includes(text)
    Path(cells).unlink()

    with pytest.raises(DeckError, match=f"stored input {re.escape(cells)} is missing"):
        check_stored(text, tmp_path / "inputs")


def test_deck_outside_the_store_fails_its_check(tmp_path):
    folder = project_copy(tmp_path / "project")

    with pytest.raises(DeckError, match="names no stored input"):
        check_stored(bench_deck(folder), tmp_path / "inputs")


def test_store_file_names_copy_by_its_bytes(tmp_path):
    library = tmp_path / "model.osdi"
    library.write_bytes(b"\x7fELF stand-in\n")

    copy, digest = store_file(library, tmp_path / "inputs")

    assert digest == hashlib.sha256(library.read_bytes()).hexdigest()
    assert copy == tmp_path / "inputs" / digest
    assert copy.read_bytes() == library.read_bytes()


# INCLUDE LINES

def test_include_line_quotes_every_path():
    assert include_line(Path("/models/card.pm")) == '.include "/models/card.pm"'
    assert include_line("card.pm") == '.include "card.pm"'
    assert include_line(Path("/bench work/card.pm")) == '.include "/bench work/card.pm"'
    assert include_line("/bench\twork/card.pm") == '.include "/bench\twork/card.pm"'


@pytest.mark.parametrize("path", ['/the "new" models/card.pm', "/models\n/card.pm", "/models\r/card.pm",
                                  "/models\x0c/card.pm"])
def test_include_line_refuses_a_path_it_cannot_carry(path):
    with pytest.raises(DeckError, match=re.escape(f"the path {path!r} holds a double quote or a line break")):
        include_line(path)


def blank_project(tmp_path):
    """A card, a cell file and a library under folders with blanks, reached by quoted, nested include lines."""
    folder = tmp_path / "bench work" / "model files"
    (folder / "lower half").mkdir(parents=True)
    write(folder, "card.pm", "* card\n.include 'lower half/params.pm'\n.model pch pmos level=1 vto=-0.3\n")
    write(folder / "lower half", "params.pm", ".param rload=1k\n")
    write(folder, "cell list.sp", ".subckt inv a y\nr1 a y {rload}\n.ends inv\n")
    shutil.copy(CASES / "deck_corners.lib", folder / "corner models.lib")
    deck = (TITLE + include_line(folder / "card.pm") + "\n" + include_line(folder / "cell list.sp") + "\n"
            + f'.lib "{folder / "corner models.lib"}" ff\nxinv in out inv\n.end\n')
    return folder.resolve(), deck


def test_walk_reads_quoted_includes_under_folders_with_blanks(tmp_path):
    folder, deck = blank_project(tmp_path)

    assert [source for source, _ in walk(deck, tmp_path)] == [
        "deck", str(folder / "card.pm"), str(folder / "lower half" / "params.pm"), str(folder / "cell list.sp"),
        f"{folder / 'corner models.lib'} section ff"]
    assert definitions(deck, tmp_path) == {
        ("model", "pch"): str(folder / "card.pm"),
        ("param", "rload"): str(folder / "lower half" / "params.pm"),
        ("subckt", "inv"): str(folder / "cell list.sp"),
        ("param", "corner_vdd"): f"{folder / 'corner models.lib'} section ff",
        ("model", "nch"): f"{folder / 'corner models.lib'} section ff",
    }


def test_duplicate_names_under_folders_with_blanks_name_both_files(tmp_path):
    folder, deck = blank_project(tmp_path)
    write(folder, "second card.pm", ".model pch pmos level=1 vto=-0.25\n")

    with pytest.raises(DuplicateDefinition) as error:
        definitions(deck + include_line(folder / "second card.pm") + "\n", tmp_path)

    assert str(folder / "card.pm") in str(error.value)
    assert str(folder / "second card.pm") in str(error.value)


def test_quoting_leaves_the_content_hash_as_it_was(tmp_path):
    folder, deck = blank_project(tmp_path)
    plain = tmp_path / "plain"
    (plain / "lower_half").mkdir(parents=True)
    write(plain, "card.pm", (folder / "card.pm").read_text().replace("'lower half/params.pm'", "lower_half/params.pm"))
    shutil.copy(folder / "lower half" / "params.pm", plain / "lower_half" / "params.pm")
    shutil.copy(folder / "cell list.sp", plain / "cell_list.sp")
    shutil.copy(folder / "corner models.lib", plain / "corner_models.lib")
    unquoted = (TITLE + f".include {plain / 'card.pm'}\n.include {plain / 'cell_list.sp'}\n"
                + f".lib {plain / 'corner_models.lib'} ff\nxinv in out inv\n.end\n")

    assert content_hash(deck, tmp_path) == content_hash(unquoted, tmp_path)


def test_store_under_a_folder_with_a_blank_quotes_the_stored_copies(tmp_path):
    folder, deck = blank_project(tmp_path)
    inputs = (tmp_path / "build work" / "inputs").resolve()

    text, digest = store(deck, tmp_path, inputs)

    lines = [line for line in text.splitlines() if line.startswith(".include")]
    assert lines == [f'.include "{inputs / name}"' for name in re.findall(r'(?m)^\.include "[^"]*/([0-9a-f]{64})"$',
                                                                           text)]
    assert len(lines) == 3
    [nested] = re.findall(r'(?m)^\.include "(.*)"$', Path(lines[0][len('.include "'):-1]).read_text())
    assert Path(nested).parent == inputs
    assert digest == content_hash(deck, tmp_path)
    assert check_stored(text, inputs) == digest


@pytest.mark.parametrize("line, message", [
    (".include {folder}/card file.pm", ".include {folder}/card file.pm names more than one file"),
    ('.include "{folder}/card file.pm', '.include "{folder}/card file.pm has an unclosed quote'),
    (".include '{folder}/card file.pm", ".include '{folder}/card file.pm has an unclosed quote"),
    (".include", ".include names no file"),
    (".lib", ".lib names no file"),
    ('.lib "{folder}/corners.lib" tt ff', '.lib "{folder}/corners.lib" tt ff does not read as .lib FILE SECTION'),
])
def test_garbled_include_line_fails(tmp_path, line, message):
    write(tmp_path, "card file.pm", "* card\n")
    deck = TITLE + line.format(folder=tmp_path) + "\n"

    for reader in (definitions, content_hash):
        with pytest.raises(DeckError, match=re.escape(message.format(folder=tmp_path))):
            reader(deck, tmp_path)
    with pytest.raises(DeckError, match=re.escape(message.format(folder=tmp_path))):
        store(deck, tmp_path, tmp_path / "inputs")


def test_garbled_nested_include_line_names_its_file(tmp_path):
    write(tmp_path, "card.pm", ".include lower half.pm\n")

    with pytest.raises(DeckError, match=re.escape(f"{(tmp_path / 'card.pm').resolve()}: .include lower half.pm names "
                                                  f"more than one file")):
        definitions(TITLE + includes(tmp_path / "card.pm"), tmp_path)


# FILES THAT DO NOT READ

def refuse_reading(monkeypatch, refused):
    # Root reads a file of mode 000, and tests may run as root, so Path.read_bytes is made to refuse the file
    read_bytes = Path.read_bytes

    def refuse(path):
        if Path(path).resolve() == refused.resolve():
            raise PermissionError(13, "Permission denied", str(path))
        return read_bytes(path)

    monkeypatch.setattr(Path, "read_bytes", refuse)


def test_unreadable_nested_include_is_named(tmp_path, monkeypatch):
    folder = project_copy(tmp_path / "project")
    refuse_reading(monkeypatch, folder / "card.pm")
    message = re.escape(f"included file {(folder / 'card.pm').resolve()} does not read: [Errno 13] Permission denied")

    for reader in (definitions, content_hash):
        with pytest.raises(DeckError, match=message):
            reader(bench_deck(folder), folder)
    with pytest.raises(DeckError, match=message):
        store(bench_deck(folder), folder, tmp_path / "inputs")


def test_empty_nested_include_is_named(tmp_path):
    folder = project_copy(tmp_path / "project")
    write(folder, "card.pm", "")
    message = re.escape(f"included file {(folder / 'card.pm').resolve()} is empty")

    for reader in (definitions, content_hash):
        with pytest.raises(DeckError, match=message):
            reader(bench_deck(folder), folder)
    with pytest.raises(DeckError, match=message):
        store(bench_deck(folder), folder, tmp_path / "inputs")


def test_unreadable_stored_copy_fails_its_check(tmp_path, monkeypatch):
    folder = project_copy(tmp_path / "project")
    text, _ = store(bench_deck(folder), folder, tmp_path / "inputs")
    [_, cells] = stored_includes(text)
    refuse_reading(monkeypatch, Path(cells))

    with pytest.raises(DeckError, match=re.escape(f"included file {cells} does not read")):
        check_stored(text, tmp_path / "inputs")


# NGSPICE ON QUOTED INCLUDES

def run_ngspice(text, folder):
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.mark.ngspice
def test_ngspice_reads_quoted_includes_under_folders_with_blanks(tmp_path):
    # A divider of 1k over 3k whose two halves are in files under folders with blanks, run as written and as stored
    folder = tmp_path / "model files"
    (folder / "lower half").mkdir(parents=True)
    write(folder, "divider.sp", '.include "lower half/lower.sp"\n.subckt divider top middle\nrtop top middle 1k\n'
                                "xlower middle 0 lower\n.ends divider\n")
    write(folder / "lower half", "lower.sp", ".subckt lower a b\nrlower a b 3k\n.ends lower\n")
    deck = (TITLE + include_line(folder / "divider.sp") + "\nv1 top 0 1\nx1 top middle divider\n"
            + ".control\nop\nprint v(middle)\n.endc\n.end\n")
    stored, _ = store(deck, tmp_path, tmp_path / "build work" / "inputs")
    assert '.include "' in stored
    for text in (deck, stored):
        run_folder = tmp_path / "run"
        run_folder.mkdir(exist_ok=True)

        output = run_ngspice(text, run_folder)

        assert re.search(r"(?m)^v\(middle\) = 7\.500000e-01$", output), output
