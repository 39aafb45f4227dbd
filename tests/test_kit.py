import dataclasses
import gzip

import pytest

from urban_pi.kit import (
    CELL_HEADER,
    CORNERS,
    FLAVOURS,
    Kit,
    KitError,
    card_fingerprint,
    cell_block,
    extract_cell,
    header_thresholds,
    lef_area,
    output_fins,
)
from urban_pi.measure import Thresholds


NAND2 = "NAND2xp33_ASAP7_75t_R"
INV = "INVx1_ASAP7_75t_R"

# The stack M0 (bottom, source on VSS) under M1 (drain on Y); M3 reaches Y by its source.
NETLIST = """\
.subckt PM_NAND2xp33_ASAP7_75t_R%Y vss 5 6 7 8
c1 5 vss 0.01f
r1 5 6 10.0
r2 6 7 10.0
r3 7 8 10.0
.ends
.subckt PM_NAND2xp33_ASAP7_75t_R%6 vss 2 3 1
c1 1 vss 0.001f
r1 2 1 0.3
r2 3 1 0.3
.ends
.subckt NAND2xp33_ASAP7_75t_R VSS VDD A B Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d B N_M1_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.027
M2 N_M2_d A VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071 $Y=0.216
M3 VDD B N_M3_s VDD pmos_rvt L=2e-08 W=1.08e-07 nfin=4 $X=0.125 $Y=0.216
x_PM_NAND2xp33_ASAP7_75t_R%Y vss Y N_M1_d N_M2_d
+ N_M3_s PM_NAND2xp33_ASAP7_75t_R%Y
x_PM_NAND2xp33_ASAP7_75t_R%6 vss N_M0_d N_M1_s N_6_1 PM_NAND2xp33_ASAP7_75t_R%6
.ends
.subckt PM_INVx1_ASAP7_75t_R%Y vss 3 4 5
c1 3 vss 0.02f
r1 3 4 5.0
r2 4 5 5.0
.ends
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INVx1_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d PM_INVx1_ASAP7_75t_R%Y
.ends
"""

HEADER = """\
library (demo) {
  delay_model : table_lookup;
  slew_derate_from_library : 0.6;
  input_threshold_pct_fall : 60;
  input_threshold_pct_rise : 40;
  output_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 80;
  cell (INVx1) {
    area : 0.05;
  }
}
"""

LEF = """\
MACRO TAPCELL_ASAP7_75t_R
  CLASS CORE ;
  ORIGIN 0 0 ;
END TAPCELL_ASAP7_75t_R

MACRO INVx2_ASAP7_75t_R
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.216 BY 0.27 ;
END INVx2_ASAP7_75t_R
"""

INV_BLOCK = """\
  cell (INVx1) {
    area : 0.05;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      timing () {
        values ("1, 2");
      }
    }
  }"""

LIBERTY = "library (demo) {\n" + INV_BLOCK + "\n  cell (INVx13) {\n    area : 0.3;\n  }\n}\n"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def device(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


# KIT AND CORNERS

def test_unknown_kit_fails():
    with pytest.raises(KitError, match="no kit 'nokit'"):
        Kit("nokit")


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(KitError, match=r"\$PDK_ROOT is not set"):
        Kit()


def test_missing_model_card_fails(monkeypatch, tmp_path):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    with pytest.raises(KitError, match="7nm_TT.pm"):
        Kit().card("tt")


def test_unknown_corner_fails(kit):
    with pytest.raises(KitError, match="unknown corner 'xx'"):
        kit.card("xx")


def test_unknown_flavour_fails(kit):
    with pytest.raises(KitError, match="unknown flavour 'Q'"):
        kit.netlist("Q")
    with pytest.raises(KitError, match="unknown flavour 'Q'"):
        kit.liberty_files("Q", "tt")


# NETLIST EXTRACTION

def test_extract_takes_cell_and_its_parasitics():
    text = extract_cell(NETLIST, NAND2)

    assert ".subckt PM_NAND2xp33_ASAP7_75t_R%Y vss" in text
    assert ".subckt PM_NAND2xp33_ASAP7_75t_R%6 vss" in text
    assert ".subckt NAND2xp33_ASAP7_75t_R VSS VDD A B Y" in text
    assert "INVx1" not in text
    assert "NAND2" not in extract_cell(NETLIST, INV)


def test_extract_renames_devices_and_drops_width():
    text = extract_cell(NETLIST, NAND2)

    assert device(text, "NM0") == "NM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027"
    assert [line.split()[0] for line in text.splitlines() if line.startswith("NM")] == ["NM0", "NM1", "NM2", "NM3"]
    assert not any(line.startswith("M") for line in text.splitlines())
    assert "W=" not in text


def test_extract_unknown_cell_fails():
    with pytest.raises(KitError, match="NAND3xp33_ASAP7_75t_R"):
        extract_cell(NETLIST, "NAND3xp33_ASAP7_75t_R")


def test_extract_real_inverter(kit):
    text = kit.cell_netlist("R", "INVx2_ASAP7_75t_R")

    assert kit.cell_ports("R", "INVx2_ASAP7_75t_R") == ["VSS", "VDD", "A", "Y"]
    assert not any(line[:1] in ("M", "m") for line in text.splitlines())
    assert sum(line.startswith("NM") for line in text.splitlines()) == 4


# OUTPUT FINS

def test_output_fins_count_only_devices_on_output():
    # n: M1 only (2), not M0 under it; p: M2 by its drain (1) and M3 by its source (4)
    assert output_fins(extract_cell(NETLIST, NAND2), NAND2, "Y") == {"n": 2, "p": 5}
    assert output_fins(extract_cell(NETLIST, INV), INV, "Y") == {"n": 3, "p": 3}


def test_output_fins_unknown_output_fails():
    with pytest.raises(KitError):
        output_fins(extract_cell(NETLIST, INV), INV, "Z")


def test_output_fins_of_largest_inverter(kit):
    cell = "CKINVDCx20_ASAP7_75t_R"

    assert output_fins(kit.cell_netlist("R", cell), cell, "Y") == {"n": 60, "p": 60}


# LIBERTY HEADER

def test_header_thresholds_fields():
    assert header_thresholds(HEADER) == Thresholds(
        input_rise=40.0, input_fall=60.0, output_rise=55.0, output_fall=45.0,
        slew_lower_rise=20.0, slew_lower_fall=30.0, slew_upper_rise=80.0, slew_upper_fall=70.0,
        slew_derate=0.6)


def test_header_missing_attribute_fails():
    text = HEADER.replace("  slew_derate_from_library : 0.6;\n", "")

    with pytest.raises(KitError, match="slew_derate_from_library"):
        header_thresholds(text)


def test_header_attribute_inside_cell_is_not_header():
    text = HEADER.replace("  slew_derate_from_library : 0.6;\n", "").replace(
        "    area : 0.05;\n", "    area : 0.05;\n    slew_derate_from_library : 0.6;\n")

    with pytest.raises(KitError, match="slew_derate_from_library"):
        header_thresholds(text)


def test_kit_thresholds(kit):
    assert kit.thresholds("R", "tt") == Thresholds(
        input_rise=50.0, input_fall=50.0, output_rise=50.0, output_fall=50.0,
        slew_lower_rise=10.0, slew_lower_fall=10.0, slew_upper_rise=90.0, slew_upper_fall=90.0,
        slew_derate=1.0)


# The kit's R, L and SL Liberty headers give the same thresholds, so each flavour's own file is told apart by a
# copy of the R header with one threshold changed
CHANGED = {"L": ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;", {"input_rise": 40.0}),
           "SL": ("slew_upper_threshold_pct_fall : 90;", "slew_upper_threshold_pct_fall : 80;",
                  {"slew_upper_fall": 80.0})}


def _kit_of_headers(tmp_path, monkeypatch, kit, flavours):
    """A kit whose tt Liberty of each flavour is the header of the kit's R file, changed as CHANGED says."""
    (path,) = [path for path in kit.liberty_files("R", "tt") if "_SIMPLE_" in path.name]
    with gzip.open(path, "rt") as handle:
        text = handle.read()
    header = text[:CELL_HEADER.search(text).start()] + "}\n"
    folder = tmp_path / "flow" / "platforms" / "asap7" / "lib" / "NLDM"
    folder.mkdir(parents=True)
    for flavour in flavours:
        written = header
        if flavour in CHANGED:
            before, after, _ = CHANGED[flavour]
            assert header.count(before) == 1
            written = header.replace(before, after)
        (folder / f"asap7sc7p5t_SIMPLE_{FLAVOURS[flavour]}_TT_nldm_211120.lib").write_text(written)
    (tmp_path / "pdk" / "asap7").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    return Kit()


def test_kit_headers_of_the_three_flavours_give_the_same_thresholds(kit):
    assert {kit.thresholds(flavour, "tt") for flavour in FLAVOURS} == {kit.thresholds("R", "tt")}


def test_thresholds_of_each_flavour_come_from_its_own_kit_liberty(tmp_path, monkeypatch, kit):
    expected = kit.thresholds("R", "tt")
    copy = _kit_of_headers(tmp_path, monkeypatch, kit, FLAVOURS)
    assert {flavour: copy.thresholds(flavour, "tt") for flavour in FLAVOURS} == {
        "R": expected, **{flavour: dataclasses.replace(expected, **fields)
                          for flavour, (_, _, fields) in CHANGED.items()}}


@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_thresholds_of_a_flavour_without_its_kit_liberty_fail(tmp_path, monkeypatch, kit, flavour):
    copy = _kit_of_headers(tmp_path, monkeypatch, kit, [other for other in FLAVOURS if other != flavour])
    with pytest.raises(KitError, match=f"no kit Liberty \\*_{FLAVOURS[flavour]}_TT_nldm_\\*"):
        copy.thresholds(flavour, "tt")


# LEF AREA

def test_lef_area():
    assert lef_area(LEF, "INVx2_ASAP7_75t_R") == pytest.approx(0.216 * 0.27)
    assert lef_area(LEF, "INVx2_ASAP7_75t_R") == pytest.approx(0.05832)


def test_lef_missing_macro_fails():
    with pytest.raises(KitError, match="INVx2 has no MACRO"):
        lef_area(LEF, "INVx2")


def test_lef_macro_without_size_fails():
    with pytest.raises(KitError, match="TAPCELL_ASAP7_75t_R has no SIZE"):
        lef_area(LEF, "TAPCELL_ASAP7_75t_R")


def test_kit_area(kit):
    assert kit.area("R", "INVx2_ASAP7_75t_R") == pytest.approx(0.05832)


# LIBERTY CELL BLOCKS

def test_cell_block_is_whole_nested_block():
    block = cell_block(LIBERTY, "INVx1")

    assert block.strip() == INV_BLOCK.strip()
    assert block.count("{") == block.count("}") == 4
    assert cell_block(LIBERTY, "INVx13").strip() == "cell (INVx13) {\n    area : 0.3;\n  }"


def test_cell_block_absent_cell():
    assert cell_block(LIBERTY, "INVx2") is None


def test_cell_block_unclosed_fails():
    with pytest.raises(KitError, match="INVx1 has no closing brace"):
        cell_block("library (demo) {\n" + INV_BLOCK[:-4], "INVx1")


# CARD FINGERPRINTS

def test_each_kit_card_names_its_own_corner(kit):
    corners = kit.card_corners()
    assert sorted(corners.values()) == sorted(CORNERS)
    for name in CORNERS:
        assert corners[card_fingerprint(kit.card(name).read_text())] == name


def test_copied_card_keeps_its_corner_and_an_edited_one_loses_it(kit):
    corners = kit.card_corners()
    text = kit.card("ss").read_text()

    # Comments, blank lines, spacing and case do not name another card
    copy = "* copied for a test\n\n" + text.replace("phig    = 4.372", "PHIG = 4.372", 1)
    assert copy != text and corners.get(card_fingerprint(copy)) == "ss"

    # One value changed names no kit corner
    edited = text.replace("phig    = 4.372", "phig    = 4.373", 1)
    assert edited != text and card_fingerprint(edited) not in corners
