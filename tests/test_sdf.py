import bisect
import math
import re
import shutil
from pathlib import Path

import pytest

from urban_pi import kit, liberty, netbench, pathbench, paths, sdf, wire
from urban_pi.pathbench import PathBenchError
from urban_pi.sdf import Delays, Interconnect, IoPath, SdfError

ROOT = Path(__file__).parent.parent
PATH_LIST_FILE = ROOT / "benches" / "paths.toml"
SAMPLE_LIBRARY = ROOT / "libs" / "urban_pi_R_tt.lib"


# WRITER

def test_text_holds_wires_in_the_top_cell_and_one_cell_an_instance():
    text = sdf.text("top", [IoPath("p/s1", "NAND2xp33_ASAP7_75t_R", "A", "Y", Delays(12.5, 10.25)),
                            IoPath("p/s2", "INVx2_ASAP7_75t_R", "A", "Y", Delays(3.0, 4.0))],
                    [Interconnect("p/s1/Y", "p/s2/A", Delays(0.125, 0.5))])
    assert text == """(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "top")
  (VENDOR "urban_pi")
  (PROGRAM "urban_pi")
  (DIVIDER /)
  (TIMESCALE 1ps)
  (CELL
    (CELLTYPE "top")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT p/s1/Y p/s2/A (0.1250:0.1250:0.1250) (0.5000:0.5000:0.5000))
      )
    )
  )
  (CELL
    (CELLTYPE "NAND2xp33_ASAP7_75t_R")
    (INSTANCE p/s1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (12.5000:12.5000:12.5000) (10.2500:10.2500:10.2500))
      )
    )
  )
  (CELL
    (CELLTYPE "INVx2_ASAP7_75t_R")
    (INSTANCE p/s2)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (3.0000:3.0000:3.0000) (4.0000:4.0000:4.0000))
      )
    )
  )
)
"""


@pytest.mark.parametrize("value", [-1e-9, math.nan, math.inf, True, "1.0", None])
def test_delay_that_is_not_a_number_of_zero_or_more_is_refused(value):
    with pytest.raises(SdfError, match="p/s1, fall: the delay"):
        sdf.text("top", [IoPath("p/s1", "INVx2_ASAP7_75t_R", "A", "Y", Delays(1.0, value))], [])


@pytest.mark.parametrize("iopaths, interconnects, message", [
    ([IoPath("p/s 1", "INVx2", "A", "Y", Delays(1.0, 1.0))], [], "instance 'p/s 1'"),
    ([IoPath("p/s1", "INVx2", "A", "Y[0]", Delays(1.0, 1.0))], [], "pin 'Y[0]'"),
    ([], [Interconnect("p/s1/Y", "p//s2/A", Delays(1.0, 1.0))], "sink 'p//s2/A'"),
    ([IoPath("p/s1", "INVx2", "A", "Y", Delays(1.0, 1.0)), IoPath("p/s1", "BUFx4", "A", "Y", Delays(1.0, 1.0))], [],
     "instance p/s1 is given as BUFx4, INVx2"),
    ([IoPath("p/s1", "INVx2", "A", "Y", Delays(1.0, 1.0)), IoPath("p/s1", "INVx2", "A", "Y", Delays(2.0, 2.0))], [],
     "IOPATH A Y of p/s1 is given twice"),
    ([], [Interconnect("p/s1/Y", "p/s2/A", Delays(1.0, 1.0))] * 2, "INTERCONNECT p/s1/Y p/s2/A is given twice"),
])
def test_bad_name_or_entry_given_twice_is_refused(iopaths, interconnects, message):
    with pytest.raises(SdfError, match=re.escape(message)):
        sdf.text("top", iopaths, interconnects)


# ENTRIES FROM OUR CALCULATOR

def _figure(edge, driver, far):
    return pathbench.StageDelay(edge, 20.0, 1.0, driver, far, 10.0)


def _list(*timed):
    return paths.PathList("INVx2", 1.0, 20.0, tuple(timed))


INVERTERS = paths.TimedPath("p", tuple(paths.Stage("INVx2", "A", "Y", (), "thin", 25.0) for _ in range(4)))


def test_iopath_is_the_driver_delay_and_interconnect_the_rest_of_the_far_end_delay():
    calculated = {("p", "rise"): [_figure("fall" if position % 2 == 0 else "rise", 10.0 + position, 12.0 + position)
                                  for position in range(4)],
                  ("p", "fall"): [_figure("rise" if position % 2 == 0 else "fall", 20.0 + position, 23.0 + position)
                                  for position in range(4)]}
    iopaths, interconnects = pathbench.sdf_entries(_list(INVERTERS), calculated, "R")

    # Stage 1 falls from a rising launch and rises from a falling one
    assert iopaths[0] == IoPath("p/s1", "INVx2_ASAP7_75t_R", "A", "Y", Delays(20.0, 10.0))
    assert interconnects[0] == Interconnect("p/s1/Y", "p/s2/A", Delays(3.0, 2.0))
    assert iopaths[1].delays == Delays(11.0, 21.0)
    assert interconnects[1].delays == Delays(2.0, 3.0)
    assert interconnects[3].sink == "p/rcv/A"


def test_two_launch_edges_with_one_output_edge_are_refused():
    calculated = {(("p", launch)): [_figure("rise", 1.0, 2.0)] * 4 for launch in paths.LAUNCH_EDGES}
    with pytest.raises(PathBenchError, match="stage 1 .* both launch edges give a rise output"):
        pathbench.sdf_entries(_list(INVERTERS), calculated, "R")


@pytest.mark.parametrize("offset_ps, refused", [(pathbench.SDF_ROUNDING_PS * 1.01, True),
                                                (-pathbench.SDF_ROUNDING_PS * 1.01, True),
                                                (pathbench.SDF_ROUNDING_PS * 0.99, False),
                                                (-pathbench.SDF_ROUNDING_PS * 0.99, False)])
def test_sdf_arrival_just_past_and_within_the_rounding(offset_ps, refused):
    calculated = [_figure("rise", 1.0, 100.0), _figure("fall", 1.0, 50.25)]
    arrival = pathbench.Arrival("fall", 150.25 + offset_ps, 10.0, (100.0, 150.25 + offset_ps))
    row = {"path": "p", "launch": "rise"}
    if refused:
        with pytest.raises(PathBenchError, match="path p from a rise input: OpenSTA reads"):
            pathbench.checked_sdf_arrival(row, arrival, calculated)
    else:
        assert pathbench.checked_sdf_arrival(row, arrival, calculated) == pytest.approx(150.25)


# OPENSTA ON OUR SDF

@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """The committed paths timed at tt on our sample Liberty, with a made-up ngspice delay of 1 ps."""
    build = tmp_path_factory.mktemp("sdf") / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SAMPLE_LIBRARY, build / "lib" / "tt" / "urban_pi_R_tt.lib")
    kit_access = kit.Kit()
    setting = netbench.kit_setting(kit_access, "R", "tt", build)
    path_list = paths.read(PATH_LIST_FILE)
    setups = pathbench.stage_setups(kit_access, setting, path_list)
    senses = {timed.name: paths.check(timed, netbench.driver_arcs(setups),
                                      pathbench.pin_capacitance(liberty.read_library(SAMPLE_LIBRARY), "R"),
                                      path_list.receiver) for timed in path_list.paths}
    rows = [{"path": timed.name, "launch": launch, "ngspice_delay_ps": 1.0,
             "end_edge": paths.input_edges(senses[timed.name], launch)[1]}
            for timed in path_list.paths for launch in paths.LAUNCH_EDGES]
    pathbench.time_paths(kit_access, setting, path_list, rows, build)
    return build, path_list, setups, rows


def _entries(text):
    """Every delay of an SDF by (instance or source, pin or sink) and edge, read with a pattern of its own."""
    found, instance = {}, None
    for line in text.splitlines():
        if match := re.match(r"^\s+\(INSTANCE ?(\S*)\)$", line):
            instance = match.group(1)
        elif match := re.match(r"^\s+\((IOPATH|INTERCONNECT) (\S+) (\S+) \((\S+):\S+:\S+\) \((\S+):\S+:\S+\)\)$",
                               line):
            key = (instance, match.group(2), match.group(3))
            found[key] = {"rise": float(match.group(4)), "fall": float(match.group(5))}
    return found


def test_opensta_reads_the_sum_of_the_sdf_stage_delays(timed):
    build, path_list, _, rows = timed
    entries = _entries((build / "paths" / "tt" / "sdf" / "urban_pi_paths.sdf").read_text())
    assert len(entries) == 2 * sum(len(path.stages) for path in path_list.paths)
    by_name = {path.name: path for path in path_list.paths}
    for row in rows:
        timed_path = by_name[row["path"]]
        total = 0.0
        for position, stage in enumerate(timed_path.stages):
            edge = row["urban_pi_stages"][position]["edge"]
            total += entries[(f"{timed_path.name}/s{position + 1}", stage.input, stage.output)][edge]
            total += entries[("", f"{timed_path.name}/s{position + 1}/{stage.output}",
                              pathbench.sink_pin(timed_path, position))][edge]
        assert row["sdf_delay_ps"] == pytest.approx(total, abs=pathbench.SDF_ROUNDING_PS), row["path"]
        assert row["sdf_delay_ps"] == pytest.approx(row["urban_pi_delay_ps"], abs=pathbench.SDF_ROUNDING_PS)

        # The SDF gives other delays than the SPEF
        assert abs(row["sdf_delay_ps"] - row["sta_delay_ps"]) > 1.0, row["path"]


def _bilinear(table, slew, load):
    """The table's value at (slew, load) from the four points around it, written out."""
    row = bisect.bisect_right(list(table.index_1), slew) - 1
    column = bisect.bisect_right(list(table.index_2), load) - 1
    row, column = min(row, len(table.index_1) - 2), min(column, len(table.index_2) - 2)
    x0, x1 = table.index_1[row], table.index_1[row + 1]
    y0, y1 = table.index_2[column], table.index_2[column + 1]
    u, v = (slew - x0) / (x1 - x0), (load - y0) / (y1 - y0)
    values = table.values
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def test_first_stage_worked_by_hand(timed):
    """NAND2xp33 A to Y with B at 1, into 50 um of thin wire and the A1 pin of AOI22xp5, from a rising input."""
    build, path_list, _, rows = timed
    row = next(row for row in rows if row["path"] == "nand_aoi_oai_buf" and row["launch"] == "rise")
    stage = row["urban_pi_stages"][0]
    assert stage["edge"] == "fall" and stage["input_slew_ps"] == 20.0
    entries = _entries((build / "paths" / "tt" / "sdf" / "urban_pi_paths.sdf").read_text())
    iopath = entries[("nand_aoi_oai_buf/s1", "A", "Y")]["fall"]
    interconnect = entries[("", "nand_aoi_oai_buf/s1/Y", "nand_aoi_oai_buf/s2/A1")]["fall"]

    # IOPATH: our Liberty's fall delay at the input slew and Ceff1, between the table's points. The driver delay is
    # the 50 % crossing of the Ceff1 source on the pi load, which lies 0.04 % from the table's delay at Ceff1 here.
    library = liberty.read_library(SAMPLE_LIBRARY)
    nand = library.get_groups("cell", "NAND2xp33_ASAP7_75t_R")[0]
    table = liberty.state_table(nand, "Y", "A", (("B", 1),), "cell_fall")
    chain = wire.chain("thin", 50.0)
    pin_ff = max(liberty.pin_capacitance(library, "AOI22xp5_ASAP7_75t_R", "A1").values())
    assert 0.5 * chain.total_capacitance_ff < stage["ceff1_ff"] <= chain.total_capacitance_ff + pin_ff
    assert iopath == pytest.approx(_bilinear(table, 20.0, stage["ceff1_ff"]), rel=2e-3)
    assert iopath == pytest.approx(stage["driver_delay_ps"], abs=1e-4)

    # INTERCONNECT: about the wire's Elmore delay, two 27.499 ohm segments of 2.0135, 4.0271 and 2.0135 fF
    assert chain.resistances_ohm == pytest.approx((27.499, 27.499))
    assert chain.capacitances_ff == pytest.approx((2.013547, 4.027095, 2.013547), rel=1e-6)
    elmore_ps = (27.499 * (4.027095 + 2.013547 + pin_ff) + 27.499 * (2.013547 + pin_ff)) * 1e-3
    assert interconnect == pytest.approx(elmore_ps, rel=0.05)

    # The stage is the two added, with the driver counted once
    assert row["sdf_stage_outputs_ps"][0] == pytest.approx(iopath, abs=1e-3)
    assert iopath + interconnect == pytest.approx(stage["far_delay_ps"], abs=2e-4)
    assert iopath > 40.0 * interconnect


def _session(timed, tmp_path, text):
    build, path_list, setups, _ = timed
    folder = build / "paths" / "tt"
    written = tmp_path / "garbled.sdf"
    written.write_text(text)
    verilog = [folder / f"{path.name}.v" for path in path_list.paths] + [folder / f"{pathbench.TOP}.v"]
    spefs = [(path.name, spef) for path in path_list.paths
             for spef in sorted((folder / "spef").glob(f"{path.name}__*.spef"))]
    assert len(spefs) == sum(len(path.stages) for path in path_list.paths)
    return pathbench.run_sdf_session(tmp_path, [build / "lib" / "tt" / "urban_pi_R_tt.lib"], verilog, spefs,
                                     path_list, pathbench.unwired_pins(path_list, setups), written)


def test_written_sdf_reads_without_warning(timed, tmp_path):
    build = timed[0]
    report = _session(timed, tmp_path, (build / "paths" / "tt" / "sdf" / "urban_pi_paths.sdf").read_text())
    assert report.warnings == ()


@pytest.mark.parametrize("old, new, message", [
    ("(INSTANCE nand_aoi_oai_buf/s1)", "(INSTANCE nand_aoi_oai_buf/s9)", "instance nand_aoi_oai_buf/s9 not found"),
    ("(IOPATH A Y", "(IOPATH Q Y", "port Q not found"),
])
def test_sdf_with_a_cell_or_pin_missing_from_the_netlist_fails(timed, tmp_path, old, new, message):
    text = (timed[0] / "paths" / "tt" / "sdf" / "urban_pi_paths.sdf").read_text()
    assert old in text
    with pytest.raises(PathBenchError, match=f"OpenSTA warns on our SDF .*{re.escape(message)}"):
        _session(timed, tmp_path, text.replace(old, new, 1))


@pytest.mark.parametrize("garble", [lambda triple: triple.replace(":", ":x", 1),
                                    lambda triple: triple.rsplit(":", 1)[0] + ")"])
def test_sdf_with_a_garbled_delay_triple_fails(timed, tmp_path, garble):
    text = (timed[0] / "paths" / "tt" / "sdf" / "urban_pi_paths.sdf").read_text()
    triple = re.search(r"\(\d+\.\d+:\d+\.\d+:\d+\.\d+\)", text).group(0)
    with pytest.raises(PathBenchError, match="OpenSTA exited with 1"):
        _session(timed, tmp_path, text.replace(triple, garble(triple), 1))


def test_sdf_path_error_is_the_worst_over_paths_and_edges_in_both_orders():
    low = {"path": "a", "launch": "rise", "ngspice_delay_ps": 100.0, "sdf_delay_ps": 104.0, "sta_delay_ps": 100.0}
    high = {"path": "b", "launch": "fall", "ngspice_delay_ps": 200.0, "sdf_delay_ps": 190.0, "sta_delay_ps": 200.0}
    for rows in ([low, high], [high, low]):
        worst, row = pathbench.worst_error(rows, "sdf_delay_ps")
        assert worst == pytest.approx(5.0) and row is high
        assert pathbench.worst_error(rows)[0] == 0.0
