import math
import re
from pathlib import Path

import pytest

from urban_pi import liberty, netbench, reduce, spef, sta, wire
from urban_pi.netbench import NetBenchError
from urban_pi.sta import StaError

LIBRARY = Path(__file__).parent.parent / "libs" / "urban_pi_R_tt.lib"
RECEIVER = "INVx2_ASAP7_75t_R"
INPUT_SLEW_PS = 20.0
RECEIVER_LOAD_FF = 1.0
CHAIN = wire.chain("thin", 100.0)

BUFFER_NAME = "BUFx4.A.Y.none.rise.thin.100"
BUFFER = sta.NetCase(spef.identifier(BUFFER_NAME), "BUFx4_ASAP7_75t_R", "A", "Y", (), ("A",), ("Y",),
                     "rise", "rise")

# Only the rising output tells the selected arc from the others: on the falling output our tables of the four
# arcs lie within 1 % of each other at this load.
AOI_NAME = "AOI22xp5.A1.Y.A2=1_B1=0_B2=0.fall.thin.100"
AOI_STATE = (("A2", 1), ("B1", 0), ("B2", 0))
AOI = sta.NetCase(spef.identifier(AOI_NAME), "AOI22xp5_ASAP7_75t_R", "A1", "Y", AOI_STATE,
                  ("A1", "A2", "B1", "B2"), ("Y",), "fall", "rise")
AOI_WHEN = "A2 & !B1 & !B2"
AOI_CONDITION = "(A2*!B1)*!B2"
AOI_OTHER_WHENS = ("A2 & B1 & !B2", "A2 & !B1 & B2", None)

TRANSITION = re.compile(r"^  ([\^v]) -> ([\^v]) (\S+):\S+$")


def _spef(folder, name, case):
    return spef.write(Path(folder) / f"{case.identifier}.spef", name, CHAIN, driver=sta.DRIVER,
                      driver_pin=case.output, receiver=sta.RECEIVER)


def _run(folder, library, cases, spef_files):
    return sta.run(folder, [library], cases, spef_files, RECEIVER, INPUT_SLEW_PS, RECEIVER_LOAD_FF)


def _block(text, header, start=0):
    """Span of the whole lines of the Liberty group that opens with header at or after start."""
    begin = text.index(header, start)
    depth = 0
    for position in range(text.index("{", begin), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text.rindex("\n", 0, begin) + 1, text.index("\n", position) + 1
    raise ValueError(f"group {header} is not closed")


def _without_timing(text, cell, keep=lambda group: False):
    """The Liberty text with the timing groups of cell dropped, except those that keep accepts."""
    start, end = _block(text, f"cell ({cell})")
    body, parts, position = text[start:end], [], 0
    while "timing ()" in body[position:]:
        first, last = _block(body, "timing ()", position)
        parts.append(body[position:first])
        if keep(body[first:last]):
            parts.append(body[first:last])
        position = last
    parts.append(body[position:])
    return text[:start] + "".join(parts) + text[end:]


def _arc_delays(log, case, calculator):
    """Delays of each arc that report_edges printed for the net, in its order, by condition (None for the
    default arc)."""
    lines = log.splitlines()
    arcs = []
    for line in lines[lines.index(f"NET {case.identifier} {calculator}") + 1:]:
        if line == f"{case.input} -> {case.output} combinational":
            arcs.append([None, {}])
        elif line.startswith("  Condition: "):
            arcs[-1][0] = line.split(": ", 1)[1]
        elif match := TRANSITION.match(line):
            arcs[-1][1][(match.group(1), match.group(2))] = float(match.group(3))
        elif line.startswith("Library: "):
            return dict(arcs)
    raise ValueError(f"report_edges printed no arc of net {case.identifier}")


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    spef_files = {BUFFER.identifier: _spef(folder, BUFFER_NAME, BUFFER), AOI.identifier: _spef(folder, AOI_NAME, AOI)}
    return folder / "run", spef_files, _run(folder / "run", LIBRARY, [BUFFER, AOI], spef_files)


# OPENSTA ON OUR LIBERTY

def test_opensta_pi_model_is_ours_with_c1_and_c2_swapped(timed):
    _, _, report = timed
    opensta_c2, resistance_kohm, opensta_c1 = report.delays[(BUFFER.identifier, "dmp_ceff_two_pole")].pi
    rise_ff = liberty.pin_capacitance(liberty.read_library(LIBRARY), RECEIVER, "A")["rise"]
    ours = reduce.pi_model(reduce.tree_of(CHAIN, rise_ff))
    resistance = ours.resistance / reduce.OHM_PER_KOHM

    assert (opensta_c2, resistance_kohm, opensta_c1) == pytest.approx((ours.c_near, resistance, ours.c_far),
                                                                       rel=1e-5)
    assert (opensta_c2, resistance_kohm, opensta_c1) != pytest.approx((ours.c_far, resistance, ours.c_near),
                                                                       rel=1e-3)


@pytest.mark.parametrize("calculator", sta.CALCULATORS)
def test_driver_delay_is_that_of_the_arc_the_side_state_selects(timed, calculator):
    folder, _, report = timed
    arcs = _arc_delays((folder / f"sta_{calculator}.log").read_text(), AOI, calculator)
    arrows = (sta.ARROWS[AOI.input_edge], sta.ARROWS[AOI.output_edge])
    delay = report.delays[(AOI.identifier, calculator)].driver_delay_ps

    # OpenSTA prints the default arc first, so a reader that took the first arc would give its delay.
    assert next(iter(arcs)) is None
    assert delay == arcs[AOI_CONDITION][arrows]
    for condition, delays in arcs.items():
        if condition != AOI_CONDITION:
            assert abs(delays[arrows] - delay) > 0.01 * delay, condition


@pytest.mark.parametrize("calculator", sta.CALCULATORS)
def test_driver_delay_lies_near_our_table_of_the_selected_arc(timed, calculator):
    _, _, report = timed
    library = liberty.read_library(LIBRARY)
    total_ff = CHAIN.total_capacitance_ff + liberty.pin_capacitance(library, RECEIVER, "A")[AOI.output_edge]
    kind = f"cell_{AOI.output_edge}"
    delay = report.delays[(AOI.identifier, calculator)].driver_delay_ps

    def table(when):
        return liberty.timing_table(library, AOI.driver, AOI.output, AOI.input, when, kind).lookup(
            INPUT_SLEW_PS, total_ff)

    assert delay == pytest.approx(table(AOI_WHEN), rel=0.1)
    for when in AOI_OTHER_WHENS:
        assert abs(table(when) - delay) > 0.01 * delay, when


def test_receiver_slew_is_the_worst_that_opensta_carries(timed, tmp_path):
    _, spef_files, report = timed

    # Copies of our Liberty that hold only one of the arcs from A1 to Y: the selected one, or the default one
    def only(when):
        def keep(group):
            if f'related_pin : "{AOI.input}"' not in group:
                return True
            return f'when : "{when}"' in group if when else "when :" not in group
        library = tmp_path / (when or "default").replace(" ", "").replace("&", "_").replace("!", "not") / LIBRARY.name
        library.parent.mkdir()
        library.write_text(_without_timing(LIBRARY.read_text(), AOI.driver, keep))
        return _run(library.parent / "run", library, [AOI], {AOI.identifier: spef_files[AOI.identifier]})

    def figures(found, name):
        return {calculator: getattr(found.delays[(AOI.identifier, calculator)], name)
                for calculator in sta.CALCULATORS}

    # The delay is the selected arc's, while the pin's slew is the worst over every arc, the disabled ones too.
    selected, default = only(AOI_WHEN), only(None)
    assert figures(report, "driver_delay_ps") == pytest.approx(figures(selected, "driver_delay_ps"), rel=1e-6)
    assert figures(report, "receiver_slew_ps") == pytest.approx(figures(default, "receiver_slew_ps"), rel=1e-6)
    for calculator, slew in figures(report, "receiver_slew_ps").items():
        assert slew > 1.1 * figures(selected, "receiver_slew_ps")[calculator], calculator


# INPUTS OPENSTA MUST NOT TAKE

@pytest.mark.parametrize("old, new", [
    ("*I rcv:A I\n", ""),
    (f"1 drv:Y {BUFFER.identifier}:1 27.499\n", f"1 drv:Y {BUFFER.identifier}:1 27.4.99\n"),
    ("*C_UNIT 1 FF\n", "*C_UNIT 1 XF\n"),
])
def test_bad_spef_fails_naming_the_net(tmp_path, old, new):
    good = spef.text(BUFFER_NAME, CHAIN, driver=sta.DRIVER, driver_pin=BUFFER.output, receiver=sta.RECEIVER)
    assert good.count(old) == 1
    path = tmp_path / f"{BUFFER.identifier}.spef"
    path.write_text(good.replace(old, new))

    with pytest.raises(StaError, match=rf"^net {re.escape(BUFFER.identifier)}: "):
        _run(tmp_path / "run", LIBRARY, [BUFFER], {BUFFER.identifier: path})


def test_liberty_without_the_arc_fails(tmp_path):
    library = tmp_path / LIBRARY.name
    library.write_text(_without_timing(LIBRARY.read_text(), BUFFER.driver))
    start, end = _block(library.read_text(), f"cell ({BUFFER.driver})")
    assert "timing ()" not in library.read_text()[start:end]

    with pytest.raises(StaError, match=r"0 arcs from A to Y are enabled"):
        _run(tmp_path / "run", library, [BUFFER], {BUFFER.identifier: _spef(tmp_path, BUFFER_NAME, BUFFER)})


# REPORT READER

KIT_FILE = Path("platforms") / "asap7" / "lib" / "NLDM" / "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz"
PI_LINE = "Pi model C2=3.270212 Rpi=0.059066 C1=14.012021, Ceff=16.960258"
RISE_LINE = "  ^ -> ^ 45.747189:45.747189"


def _section(calculator="dmp_ceff_two_pole"):
    return [f"NET {BUFFER.identifier} {calculator}",
            "A -> Y combinational",
            RISE_LINE,
            "  v -> v 46.991711:46.991711",
            "Library: urban_pi_R_tt",
            "Cell: BUFx4_ASAP7_75t_R",
            "Arc sense: positive_unate",
            "Arc type: combinational",
            "A ^ -> Y ^",
            PI_LINE,
            "P = 1.000000 V = 0.700000 T = 25.000000",
            "------- input_net_transition = 20.000000",
            "|       total_output_net_capacitance = 16.960258",
            "|        11.520000     23.040001",
            "v      --------------------",
            "20.000000 | 39.949299     52.226601",
            "40.000000 | 46.098499     58.390896",
            "Table value = 45.747189",
            "PVT scale factor = 1.000000",
            "Delay = 45.747189",
            "",
            ".............................................",
            "",
            "RECEIVER SLEW 47.027184 40.046291"]


def _text(lines, done=True):
    return "\n".join(lines + (["DONE"] if done else [])) + "\n"


def _parse(lines, calculators=("dmp_ceff_two_pole",), cases=(BUFFER,), **options):
    return sta.parse(_text(lines, **options), list(cases), list(calculators))


def _edited(old, new):
    lines = _section()
    lines[lines.index(old)] = new
    return lines


def test_parse_reads_delay_slew_and_pi_model():
    delay = _parse(_section()).delays[(BUFFER.identifier, "dmp_ceff_two_pole")]

    assert delay == sta.Delay(45.747189, 47.027184, (3.270212, 0.059066, 14.012021))


def test_parse_fails_on_an_unread_line_naming_it():
    lines = _edited("Delay = 45.747189", "Delay = 45.747189 ps")
    number = lines.index("Delay = 45.747189 ps") + 1

    with pytest.raises(StaError, match=rf"^line {number} of the OpenSTA report .*cannot read"):
        _parse(lines)


def test_parse_fails_on_an_error_line():
    lines = _section()
    lines.insert(1, "Error 1551: pin drv/Z not found.")

    with pytest.raises(StaError, match=r"OpenSTA reports 'Error 1551"):
        _parse(lines)


def test_parse_fails_without_done():
    with pytest.raises(StaError, match=r"ends before DONE"):
        _parse(_section(), done=False)


@pytest.mark.parametrize("calculators, cases, missing", [
    (("dmp_ceff_two_pole", "arnoldi"), (BUFFER,), f"net {BUFFER.identifier}: no arnoldi section"),
    (("dmp_ceff_two_pole",), (BUFFER, AOI), f"net {AOI.identifier}: no dmp_ceff_two_pole section"),
])
def test_parse_fails_on_a_missing_section(calculators, cases, missing):
    with pytest.raises(StaError, match=rf"^{re.escape(missing)}"):
        _parse(_section(), calculators, cases)


def test_parse_fails_on_two_enabled_arcs():
    lines = _section()
    lines[4:4] = lines[1:4]

    with pytest.raises(StaError, match=r"2 arcs from A to Y are enabled, not one"):
        _parse(lines)


def test_parse_skips_an_arc_disabled_by_constant():
    lines = _section()
    lines[1:1] = ["A -> Y combinational", "  Disabled by constant", "  ^ -> ^ 99.000000:99.000000"]

    assert _parse(lines).delays[(BUFFER.identifier, "dmp_ceff_two_pole")].driver_delay_ps == 45.747189


def test_parse_does_not_take_a_disabled_transition_of_the_enabled_arc():
    with pytest.raises(StaError, match=r"the enabled arc has no \^ -> \^ delay"):
        _parse(_edited(RISE_LINE, f"{RISE_LINE} disabled"))


def test_parse_sorts_warnings_by_the_file_they_name():
    kit = f"{KIT_FILE} line 40, cell 'AO21x1_ASAP7_75t_R' has no function."
    other = f"{BUFFER.identifier}.spef line 12, unknown units XF."
    lines = [f"Warning 1140: {kit}", f"Warning 1642: {other}", *_section()]

    report = sta.parse(_text(lines), [BUFFER], ["dmp_ceff_two_pole"], kit_files=[KIT_FILE])

    assert report.kit_warnings == (kit,)
    assert report.warnings == (other,)


def test_parse_fails_on_a_dmp_calculator_without_pi_model():
    lines = _section()
    lines.remove(PI_LINE)

    with pytest.raises(StaError, match=r"no pi model for \^ -> \^"):
        _parse(lines)


def test_parse_takes_arnoldi_without_pi_model():
    lines = _section("arnoldi")
    lines.remove(PI_LINE)

    assert _parse(lines, ("arnoldi",)).delays[(BUFFER.identifier, "arnoldi")] == sta.Delay(45.747189, 47.027184)


# ERROR FIGURES

@pytest.mark.parametrize("pairs", [
    [(103.0, 100.0), (45.0, 50.0), (200.0, 200.0)],
    [(200.0, 200.0), (45.0, 50.0), (103.0, 100.0)],
])
def test_error_pct_gives_worst_and_median(pairs):
    worst, median = netbench.error_pct(pairs)

    assert worst == pytest.approx(10.0)
    assert median == pytest.approx(3.0)


def test_error_pct_fails_without_pairs():
    with pytest.raises(NetBenchError, match="no pair"):
        netbench.error_pct([])


@pytest.mark.parametrize("model, reference", [
    (1.0, 0.0), (1.0, -2.0), (1.0, math.inf), (1.0, math.nan), (math.nan, 1.0)])
def test_error_pct_fails_on_a_pair_it_cannot_compare(model, reference):
    with pytest.raises(NetBenchError, match="cannot be compared"):
        netbench.error_pct([(10.0, 10.0), (model, reference)])


# NETLISTS

def test_module_fails_on_a_side_pin_without_level():
    case = sta.NetCase(AOI.identifier, AOI.driver, "A1", "Y", (("A2", 1), ("B1", 0)), AOI.inputs, ("Y",),
                       "fall", "rise")

    with pytest.raises(StaError, match=rf"^net {AOI.identifier}: side pin B2 of {AOI.driver} has no level"):
        sta.module(case, RECEIVER)


def test_module_ties_side_pins_and_leaves_the_other_output_open():
    name = "FAx1.A.CON.B=0_CI=1.rise.thin.100"
    net = spef.identifier(name)
    case = sta.NetCase(net, "FAx1_ASAP7_75t_R", "A", "CON", (("B", 0), ("CI", 1)), ("A", "B", "CI"),
                       ("CON", "SN"), "rise", "fall")

    lines = sta.module(case, RECEIVER).splitlines()

    assert f"  FAx1_ASAP7_75t_R drv (.A(in), .B(1'b0), .CI(1'b1), .CON({net}), .SN());" in lines


# WARNINGS OF THE KIT'S FILES

def test_warning_of_a_kit_file_given_as_a_link_is_the_kit_file_s(timed, tmp_path):
    _, spef_files, _ = timed
    text = LIBRARY.read_text()
    assert "capacitive_load_unit (1.0, ff);" in text
    target = tmp_path / "kit_release_two.lib"
    target.write_text(text.replace("capacitive_load_unit (1.0, ff);", "capacitive_load_unit (1.0, xf);", 1))
    link = tmp_path / "kit_release_one.lib"
    link.symlink_to(target.name)

    found = sta.run(tmp_path / "run", [link], [BUFFER], {BUFFER.identifier: spef_files[BUFFER.identifier]},
                    RECEIVER, INPUT_SLEW_PS, RECEIVER_LOAD_FF, kit_files=[link])
    ours = sta.run(tmp_path / "ours", [link], [BUFFER], {BUFFER.identifier: spef_files[BUFFER.identifier]},
                   RECEIVER, INPUT_SLEW_PS, RECEIVER_LOAD_FF)

    assert found.warnings == () and len(found.kit_warnings) == 1 and str(target) in found.kit_warnings[0]
    assert len(ours.warnings) == 1 and ours.kit_warnings == ()
