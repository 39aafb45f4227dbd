import math
import re
from pathlib import Path

import pytest

from urban_pi import cell, kit, liberty, logic, nets, netbench
from urban_pi.nets import Arc, Net, NetError, NetList
from urban_pi.netbench import NetBenchError, worst_error_pct


NAND2 = Arc(("A", "B"), "!(A & B)", 23.04)
XOR2 = Arc(("A", "B"), "(A ^ B)", 23.04)
AOI22 = Arc(("A1", "A2", "B1", "B2"), "(!((A1 * A2) + (B1 * B2)))", 23.04)
FULL_ADDER = Arc(("A", "B", "CI"), "(!((A * B) + (CI * (A + B))))", 46.08)
BUFFER = Arc(("A",), "A", 184.32)
INVERTER = Arc(("A",), "(!A)", 184.32)
RECEIVER_FF = 1.32
ROOT = Path(__file__).parent.parent
NET_LIST_FILE = ROOT / "benches" / "nets.toml"
SAMPLE_LIBRARY = ROOT / "tests" / "cases" / "tables" / "urban_pi_R_tt.lib"

# Per 25 um segment, ground plus two grounded couplings, in fF
THIN_SEGMENT = 0.8552525 * 0.1 / 0.14 + 2 * 1.7081
THICK_SEGMENT = 0.8552525 + 2 * 1.834275
DUAL_RAIL_SEGMENT = 2 * 0.8552525 * 0.1 / 0.14 + 2 * 1.7081


# NET NAMES

@pytest.mark.parametrize("name", [
    "NAND2xp33.A.Y.B=1.rise.thin.100",
    "BUFx4.A.Y.none.fall.thick.1000",
    "FAx1.A.SN.B=1_CI=0.rise.thin.250",
    "AOI22xp5.A1.Y.A2=1_B1=0_B2=1.fall.dual_rail.50",
])
def test_name_round_trip(name):
    assert nets.parse(name).name == name


def test_name_fields():
    net = nets.parse("FAx1.A.SN.B=1_CI=0.rise.thin.250")

    assert net == Net("FAx1", "A", "SN", (("B", 1), ("CI", 0)), "rise", "thin", 250.0)
    assert net.when == "B & !CI"
    assert nets.parse("BUFx4.A.Y.none.fall.thick.1000").state == ()


def test_output_pin_separates_full_adder_nets():
    carry = Net("FAx1", "A", "CON", (("B", 1), ("CI", 0)), "rise", "thin", 100.0)
    total = Net("FAx1", "A", "SN", (("B", 1), ("CI", 0)), "rise", "thin", 100.0)

    assert carry.name == "FAx1.A.CON.B=1_CI=0.rise.thin.100"
    assert total.name == "FAx1.A.SN.B=1_CI=0.rise.thin.100"
    assert nets.parse(carry.name) == carry
    assert nets.parse(total.name) == total
    assert carry != total


@pytest.mark.parametrize("name, message", [
    ("NAND2xp33.A.Y.B=1.rise.thin", "DRIVER.INPUT.OUTPUT.STATE.EDGE.WIRE.LENGTH"),
    ("NAND2xp33.A.B=1.rise.thin.100", "DRIVER.INPUT.OUTPUT.STATE.EDGE.WIRE.LENGTH"),
    ("NAND2xp33.A.Y.B=2.rise.thin.100", "state 'B=2'"),
    ("NAND2xp33.A.Y.B1.rise.thin.100", "state 'B1'"),
    ("FAx1.A.SN.B=1__CI=0.rise.thin.100", "state 'B=1__CI=0'"),
    ("NAND2xp33.A.Y.B=1.up.thin.100", "edge 'up'"),
    ("NAND2xp33.A.Y.B=1.rise.medium.100", "unknown wire 'medium'"),
    ("NAND2xp33.A.Y.B=1.rise.thin.long", "length 'long'"),
    ("NAND2xp33.A.Y.B=1.rise.thin.100.0", "DRIVER.INPUT.OUTPUT.STATE.EDGE.WIRE.LENGTH"),
])
def test_garbled_name_refused(name, message):
    with pytest.raises(NetError, match=re.escape(message)):
        nets.parse(name)


@pytest.mark.parametrize("length", ["1e2", "0100", "+100"])
def test_length_not_written_as_the_list_writes_it(length):
    with pytest.raises(NetError, match=re.escape("not written as the net list writes it "
                                                 "(NAND2xp33.A.Y.B=1.rise.thin.100)")):
        nets.parse(f"NAND2xp33.A.Y.B=1.rise.thin.{length}")


def test_underscore_inside_state_refused():
    with pytest.raises(NetError):
        nets.parse("NAND2xp33.A.Y.X_Y=1.rise.thin.100")


@pytest.mark.parametrize("name", [
    "NAND2xp33.A.Y.B=1.rise.thin.nan",
    "NAND2xp33.A.Y.B=1.rise.thin.inf",
    "NAND2xp33.A.Y.B=1.rise.thin.-100",
    "NAND2xp33.A.Y.B=1.rise.thin.0",
    ".A.Y.B=1.rise.thin.100",
    "NAND2xp33..Y.B=1.rise.thin.100",
])
def test_impossible_fields_refused(name):
    with pytest.raises(NetError):
        nets.parse(name)


# SIDE STATES AND LIMITS

def test_nand_sense():
    assert nets.sense(NAND2, "A", (("B", 1),)) == "negative_unate"
    assert nets.sense(NAND2, "B", (("A", 1),)) == "negative_unate"


def test_nand_refuses_state_that_blocks_the_input():
    with pytest.raises(NetError, match=r"side state !B does not sensitise A; it allows B$"):
        nets.sense(NAND2, "A", (("B", 0),))


def test_sense_refuses_unknown_input():
    with pytest.raises(NetError, match="C is not an input; the inputs are A, B"):
        nets.sense(NAND2, "C", (("A", 1),))


def test_exclusive_or_sense_follows_state():
    assert nets.sense(XOR2, "A", (("B", 0),)) == "positive_unate"
    assert nets.sense(XOR2, "A", (("B", 1),)) == "negative_unate"
    assert nets.sense(XOR2, "B", (("A", 0),)) == "positive_unate"
    assert nets.sense(XOR2, "B", (("A", 1),)) == "negative_unate"


def test_output_edge():
    assert logic.output_edge("positive_unate", "rise") == "rise"
    assert logic.output_edge("positive_unate", "fall") == "fall"
    assert logic.output_edge("negative_unate", "rise") == "fall"
    assert logic.output_edge("negative_unate", "fall") == "rise"


def test_check_limit_just_above_and_below():
    net = Net("NAND2xp33", "A", "Y", (("B", 1),), "rise", "thin", 100.0)
    # 4 x (0.610895 + 2 x 1.7081) + 1.2 = 16.1084 + 1.2 = 17.3084 fF
    assert 4 * THIN_SEGMENT + 1.2 == pytest.approx(17.3084, abs=1e-4)
    passing = Arc(NAND2.inputs, NAND2.function, 17.31)
    refusing = Arc(NAND2.inputs, NAND2.function, 17.30)

    assert nets.check(net, passing, 1.2) == "negative_unate"
    with pytest.raises(NetError, match=re.escape("net NAND2xp33.A.Y.B=1.rise.thin.100: 17.31 fF with the receiver "
                                                 "pin is over the max_capacitance of NAND2xp33 Y, 17.3 fF")):
        nets.check(net, refusing, 1.2)


def test_check_refuses_blocking_state_with_net_name():
    net = Net("NAND2xp33", "A", "Y", (("B", 0),), "rise", "thin", 50.0)
    with pytest.raises(NetError, match=re.escape("net NAND2xp33.A.Y.B=0.rise.thin.50: side state !B")):
        nets.check(net, NAND2, RECEIVER_FF)


@pytest.mark.parametrize("limit", [math.nan, math.inf])
def test_check_refuses_limit_that_is_not_finite(limit):
    net = Net("BUFx4", "A", "Y", (), "rise", "thin", 50.0)
    with pytest.raises(NetError, match="max_capacitance"):
        nets.check(net, Arc(("A",), "A", limit), RECEIVER_FF)


# FULL SET

def _lengths(found):
    lengths = {}
    for net in found:
        lengths.setdefault((net.driver, net.output, net.wire), set()).add(net.length_um)
    return lengths


def test_full_set_lengths_by_limit():
    arcs = {("NAND2xp33", "Y"): NAND2, ("FAx1", "CON"): FULL_ADDER, ("BUFx4", "Y"): BUFFER}

    lengths = _lengths(nets.full_set(arcs, RECEIVER_FF))

    # Weak cells, 23.04 fF
    # thin 250: 2.5 x 16.1084 + 1.32 = 41.59 > 23.04
    # dual_rail 100: 18.5520 + 1.32 = 19.87 <= 23.04
    assert lengths[("NAND2xp33", "Y", "thin")] == {50.0, 100.0}
    assert lengths[("NAND2xp33", "Y", "thick")] == {50.0, 100.0}
    assert lengths[("NAND2xp33", "Y", "dual_rail")] == {50.0, 100.0}

    # FAx1, 46.08 fF
    # thin 250: 2.5 x 16.1084 + 1.32 = 41.59 <= 46.08
    # thin 500: 5 x 16.1084 + 1.32 = 81.86 > 46.08
    # thick 250: 2.5 x 18.0952 + 1.32 = 46.56 > 46.08
    # dual_rail 250: 2.5 x 18.5520 + 1.32 = 47.70 > 46.08
    assert lengths[("FAx1", "CON", "thin")] == {50.0, 100.0, 250.0}
    assert lengths[("FAx1", "CON", "thick")] == {50.0, 100.0}
    assert lengths[("FAx1", "CON", "dual_rail")] == {50.0, 100.0}

    # BUFx4, 184.32 fF
    # thin 1000: 10 x 16.1084 + 1.32 = 162.40 <= 184.32
    # thick 1000: 10 x 18.0952 + 1.32 = 182.27 <= 184.32
    # dual_rail 1000: 10 x 18.5520 + 1.32 = 186.84 > 184.32
    assert lengths[("BUFx4", "Y", "thin")] == {50.0, 100.0, 250.0, 500.0, 1000.0}
    assert lengths[("BUFx4", "Y", "thick")] == {50.0, 100.0, 250.0, 500.0, 1000.0}
    assert lengths[("BUFx4", "Y", "dual_rail")] == {50.0, 100.0, 250.0, 500.0}


def test_full_set_boundary_totals_by_hand():
    # 100 um is four segments
    assert 4 * THIN_SEGMENT == pytest.approx(16.1084, abs=1e-4)
    assert 4 * THICK_SEGMENT == pytest.approx(18.0952, abs=1e-4)
    assert 4 * DUAL_RAIL_SEGMENT == pytest.approx(18.5520, abs=1e-4)
    for kind, segment in (("thin", THIN_SEGMENT), ("thick", THICK_SEGMENT), ("dual_rail", DUAL_RAIL_SEGMENT)):
        for length in nets.LENGTHS_UM:
            total = nets.wire.chain(kind, length).total_capacitance_ff
            assert total == pytest.approx(length / 25.0 * segment)

    assert 10 * THIN_SEGMENT + RECEIVER_FF == pytest.approx(41.59, abs=0.01)
    assert 20 * THIN_SEGMENT + RECEIVER_FF == pytest.approx(81.86, abs=0.01)
    assert 10 * THICK_SEGMENT + RECEIVER_FF == pytest.approx(46.56, abs=0.01)
    assert 10 * DUAL_RAIL_SEGMENT + RECEIVER_FF == pytest.approx(47.70, abs=0.01)
    assert 40 * THIN_SEGMENT + RECEIVER_FF == pytest.approx(162.40, abs=0.01)
    assert 40 * THICK_SEGMENT + RECEIVER_FF == pytest.approx(182.27, abs=0.01)
    assert 40 * DUAL_RAIL_SEGMENT + RECEIVER_FF == pytest.approx(186.84, abs=0.01)


def test_full_set_counts():
    # 1 state x 2 edges x (5 thin + 5 thick + 4 dual_rail)
    assert len(nets.full_set({("INVx13", "Y"): INVERTER}, RECEIVER_FF)) == 1 * 2 * (5 + 5 + 4)

    # 2 inputs x 1 state x 2 edges x 3 wires x 2 lengths
    assert len(nets.full_set({("NAND2xp33", "Y"): NAND2}, RECEIVER_FF)) == 2 * 1 * 2 * 3 * 2

    # 3 inputs x 2 states x 2 edges x (3 thin + 2 thick + 2 dual_rail)
    assert len(nets.full_set({("FAx1", "CON"): FULL_ADDER}, RECEIVER_FF)) == 3 * 2 * 2 * (3 + 2 + 2)


def test_full_set_names_are_unique_and_sensitised():
    arcs = {("NAND2xp33", "Y"): NAND2, ("XOR2xp5", "Y"): XOR2, ("FAx1", "CON"): FULL_ADDER,
            ("FAx1", "SN"): Arc(FULL_ADDER.inputs, "(A ^ B ^ CI)", 46.08), ("BUFx4", "Y"): BUFFER}

    found = nets.full_set(arcs, RECEIVER_FF)

    names = [net.name for net in found]
    assert len(names) == len(set(names))
    for net in found:
        nets.check(net, arcs[(net.driver, net.output)], RECEIVER_FF)
        assert nets.parse(net.name) == net


# CI SAMPLE

AOI22_STATES = [(("A2", 1), ("B1", 0), ("B2", 0)),
                (("A2", 1), ("B1", 0), ("B2", 1)),
                (("A2", 1), ("B1", 1), ("B2", 0))]


def _delay(table, calls=None):
    def delay(driver, output, pin, state, edge, slew, load):
        if calls is not None:
            calls.append((driver, output, pin, state, edge, slew, load))
        return table[(edge, state)]
    return delay


@pytest.mark.parametrize("delays, slowest", [
    ((30.0, 10.0, 20.0), 0),
    ((10.0, 20.0, 30.0), 2),
    ((20.0, 30.0, 10.0), 1),
])
def test_sample_takes_slowest_state(delays, slowest):
    table = {(edge, state): delay for edge in nets.EDGES for state, delay in zip(AOI22_STATES, delays)}

    found = nets.sample_set({("AOI22xp5", "Y"): AOI22}, RECEIVER_FF, _delay(table), 20.0)

    state = AOI22_STATES[slowest]
    assert found == [Net("AOI22xp5", "A1", "Y", state, "rise", "thin", 100.0),
                     Net("AOI22xp5", "A1", "Y", state, "fall", "thin", 100.0),
                     Net("AOI22xp5", "A1", "Y", state, "rise", "thick", 100.0),
                     Net("AOI22xp5", "A1", "Y", state, "fall", "thick", 100.0)]


def test_sample_choice_differs_between_edges():
    table = {("rise", (("B", 0),)): 25.0, ("rise", (("B", 1),)): 15.0,
             ("fall", (("B", 0),)): 12.0, ("fall", (("B", 1),)): 18.0}

    found = nets.sample_set({("XOR2xp5", "Y"): XOR2}, RECEIVER_FF, _delay(table), 20.0)

    assert [(net.edge, net.wire, net.state) for net in found] == [
        ("rise", "thin", (("B", 0),)), ("fall", "thin", (("B", 1),)),
        ("rise", "thick", (("B", 0),)), ("fall", "thick", (("B", 1),))]


def test_sample_longest_nets_and_load():
    arcs = {("FAx1", "CON"): FULL_ADDER, ("BUFx4", "Y"): BUFFER}
    table = {(edge, state): 10.0 for edge in nets.EDGES
             for state in [(("B", 0), ("CI", 1)), (("B", 1), ("CI", 0)), ()]}
    calls = []

    found = nets.sample_set(arcs, RECEIVER_FF, _delay(table, calls), 20.0)

    assert [(net.driver, net.input, net.wire, net.length_um, net.edge) for net in found] == [
        ("FAx1", "A", "thin", 250.0, "rise"), ("FAx1", "A", "thin", 250.0, "fall"),
        ("FAx1", "A", "thick", 100.0, "rise"), ("FAx1", "A", "thick", 100.0, "fall"),
        ("BUFx4", "A", "thin", 1000.0, "rise"), ("BUFx4", "A", "thin", 1000.0, "fall"),
        ("BUFx4", "A", "thick", 1000.0, "rise"), ("BUFx4", "A", "thick", 1000.0, "fall")]

    # thin 250: 10 x 4.027095 + 1.32, thick 100: 4 x 4.5238025 + 1.32
    loads = {(call[0], call[4], round(call[6], 6)) for call in calls}
    assert ("FAx1", "rise", round(10 * THIN_SEGMENT + RECEIVER_FF, 6)) in loads
    assert ("FAx1", "fall", round(4 * THICK_SEGMENT + RECEIVER_FF, 6)) in loads
    assert {call[5] for call in calls} == {20.0}
    assert {call[2] for call in calls} == {"A"}


def test_sample_refuses_driver_without_any_net():
    # thin 50: 2 x 4.027095 + 1.32 = 9.37 > 9.0
    weak = Arc(("A",), "(!A)", 9.0)
    with pytest.raises(NetError, match="no thin wire fits under a max_capacitance of 9 fF"):
        nets.sample_set({("INVx2", "Y"): weak}, RECEIVER_FF, _delay({}), 20.0)


# NET LIST FILE

NAND_A = "NAND2xp33.A.Y.B=1.rise.thin.100"
NAND_B = "NAND2xp33.B.Y.A=1.fall.thick.50"
BUFFER_LONG = "BUFx4.A.Y.none.fall.thick.1000"

GOOD = {
    "receiver": '"INVx2"',
    "receiver_load_ff": "1",
    "input_slew_ps": "20",
    "other_output": '"copy"',
    "nets": f'["{NAND_A}", "{NAND_B}", "{BUFFER_LONG}"]',
    "sample": f'["{NAND_A}", "{BUFFER_LONG}"]',
}


def _write(tmp_path, **changes):
    entries = {**GOOD, **changes}
    path = tmp_path / "nets.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in entries.items() if value is not None))
    return path


def test_read_good_list(tmp_path):
    net_list = nets.read(_write(tmp_path))

    assert net_list.receiver == "INVx2"
    assert net_list.receiver_load_ff == 1.0
    assert net_list.input_slew_ps == 20.0
    assert net_list.other_output == "copy"
    assert [net.name for net in net_list.nets] == [NAND_A, NAND_B, BUFFER_LONG]
    assert [net.name for net in net_list.sample] == [NAND_A, BUFFER_LONG]


@pytest.mark.parametrize("changes, message", [
    ({"spare": "1"}, "unknown keys spare"),
    ({"sample": None}, "lacks sample"),
    ({"input_slew_ps": None}, "lacks input_slew_ps"),
    ({"receiver": '"BUFx4"'}, "not BUFx4"),
    ({"other_output": None}, "lacks other_output"),
    ({"other_output": '"open"'}, "other_output = 'open'"),
    ({"other_output": "1"}, "other_output = 1"),
    ({"input_slew_ps": "0"}, "input_slew_ps = 0 must be a positive number"),
    ({"input_slew_ps": "-20"}, "input_slew_ps = -20 must be a positive number"),
    ({"input_slew_ps": '"20"'}, "input_slew_ps = '20' must be a positive number"),
    ({"input_slew_ps": "true"}, "input_slew_ps = True must be a positive number"),
    ({"input_slew_ps": "inf"}, "input_slew_ps = inf must be a positive number"),
    ({"input_slew_ps": "nan"}, "input_slew_ps = nan must be a positive number"),
    ({"receiver_load_ff": "0.0"}, "receiver_load_ff = 0.0 must be a positive number"),
    ({"sample": "[]"}, "sample must be a list of net names"),
    ({"sample": f'"{NAND_A}"'}, "sample must be a list of net names"),
    ({"nets": f'["{NAND_A}", 5]'}, "nets must be a list of net names"),
    ({"nets": f'["{NAND_A}", "{NAND_B}", "{NAND_A}"]', "sample": f'["{NAND_B}"]'},
     f"net {NAND_A} is given twice in nets"),
    ({"sample": f'["{NAND_B}", "{NAND_B}"]'}, f"net {NAND_B} is given twice in sample"),
    ({"nets": f'["{NAND_A}", "{NAND_B}"]'}, f"not in the net list: {BUFFER_LONG}"),
])
def test_read_refuses(tmp_path, changes, message):
    path = _write(tmp_path, **changes)
    with pytest.raises(NetError, match=re.escape(f"net list {path}") + ".*" + re.escape(message)):
        nets.read(path)


def test_read_refuses_garbled_name(tmp_path):
    path = _write(tmp_path, sample='["NAND2xp33.A.Y.B=1.rise.thin.100.0"]')
    with pytest.raises(NetError, match=re.escape("NAND2xp33.A.Y.B=1.rise.thin.100.0")):
        nets.read(path)


def test_read_refuses_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(NetError, match=re.escape(f"net list {path} does not read")):
        nets.read(path)


def test_read_refuses_garbled_toml(tmp_path):
    path = tmp_path / "nets.toml"
    path.write_text('receiver = "INVx2\nnets = [\n')
    with pytest.raises(NetError, match=re.escape(f"net list {path} does not read")):
        nets.read(path)


def test_text_round_trip(tmp_path):
    arcs = {("NAND2xp33", "Y"): NAND2, ("FAx1", "SN"): Arc(FULL_ADDER.inputs, "(A ^ B ^ CI)", 46.08),
            ("BUFx4", "Y"): BUFFER}
    every = nets.full_set(arcs, RECEIVER_FF)
    sample = [every[0], every[-1]]
    written = NetList("INVx2", 1.0, 20.0, tuple(every), tuple(sample))
    path = tmp_path / "nets.toml"

    path.write_text(nets.text(written, "from a test library"))

    assert nets.read(path) == written


# PI DELAY ERROR

def test_worst_error_zero_within_floor():
    # 101.5 - 100 and 98.5 - 100 both stay within 2 ps
    assert worst_error_pct([(101.5, 100.0), (98.5, 100.0), (20.0, 20.0)]) == 0.0


def test_worst_error_just_past_floor():
    assert worst_error_pct([(52.01, 50.0)]) == pytest.approx(100 * 2.01 / 50.0)
    assert worst_error_pct([(51.99, 50.0)]) == 0.0


def test_worst_error_floor_is_a_parameter():
    # 1.5 ps over a 1 ps floor
    assert worst_error_pct([(21.5, 20.0)], floor_ps=1.0) == pytest.approx(100 * 1.5 / 20.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_error_picks_largest_relative(order):
    # 30 ps on 200 ps is the larger error in ps, 10 ps on 50 ps the larger in percent
    pairs = [(230.0, 200.0), (60.0, 50.0)]
    if order:
        pairs.reverse()
    assert worst_error_pct(pairs) == pytest.approx(100 * 10.0 / 50.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_error_counts_negative_by_magnitude(order):
    pairs = [(75.0, 100.0), (110.0, 100.0)]
    if order:
        pairs.reverse()
    assert worst_error_pct(pairs) == pytest.approx(100 * 25.0 / 100.0)


@pytest.mark.parametrize("pair", [
    (math.nan, 100.0),
    (100.0, math.nan),
    (math.inf, 100.0),
    (100.0, math.inf),
    (5.0, 0.0),
    (5.0, -10.0),
])
def test_worst_error_refuses_bad_pair(pair):
    with pytest.raises(NetBenchError, match="cannot be compared"):
        worst_error_pct([(100.0, 100.0), pair])


# THE COMMITTED NET LIST

def test_committed_net_list_is_what_the_generator_writes_from_the_tt_sample():
    # The generator takes the largest receiver pin over the three corners, 1.30 fF at ff. The tt pin of the
    # committed sample gives the same set, since the nearest net (FAx1 on 250 um of thick wire) stays 0.33 fF
    # over its limit with the smaller pin.
    net_list = nets.read(NET_LIST_FILE)
    library = liberty.read_library(SAMPLE_LIBRARY)
    arcs = netbench.driver_arcs(cell.driver_setups(kit.Kit(), "R", "tt"))
    receiver_ff = max(liberty.pin_capacitance(library, "INVx2_ASAP7_75t_R", "A").values())

    def delay(driver, output, pin, state, edge, slew, load):
        edge = logic.output_edge(nets.sense(arcs[(driver, output)], pin, state), edge)
        return liberty.timing_table(library, f"{driver}_ASAP7_75t_R", output, pin, logic.when(state) or None,
                                    f"cell_{edge}").lookup(slew, load)

    assert list(net_list.nets) == nets.full_set(arcs, receiver_ff)
    assert list(net_list.sample) == nets.sample_set(arcs, receiver_ff, delay, net_list.input_slew_ps)
    assert len(net_list.sample) == 28
