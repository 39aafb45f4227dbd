import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "related_output"
ARRIVAL = re.compile(r"^\s+(-?\d+\.\d+)\s+data arrival time$", re.MULTILINE)
WARNING = re.compile(r"^Warning (\d+): .*$", re.MULTILINE)
CON_LOADS_FF = (1, 20, 40)


def _timed(tmp_path, library):
    """OpenSTA's arrival at SN of the made-up cell SUM from a rising A of 5 ps, with 1 fF on SN and each load of
    CON_LOADS_FF on CON, and the numbers of its warnings."""
    lines = [f"read_liberty {CASES / library}", f"read_verilog {CASES / 'sum.v'}", "link_design sum",
             "set_input_transition 5 [get_ports a]", "set_load 1 [get_ports sn]"]
    for load in CON_LOADS_FF:
        lines += [f"set_load {load} [get_ports con]",
                  "report_checks -unconstrained -rise_from [get_ports a] -to [get_ports sn] -format full -digits 4"]
    script = tmp_path / "sum.tcl"
    script.write_text("\n".join(lines) + "\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                             text=True, check=False)
    assert process.returncode == 0, process.stdout + process.stderr
    arrivals = [float(value) for value in ARRIVAL.findall(process.stdout)]
    assert len(arrivals) == len(CON_LOADS_FF), process.stdout
    return arrivals, WARNING.findall(process.stdout)


def test_opensta_reads_a_related_output_load_as_zero(tmp_path):
    arrivals, warnings = _timed(tmp_path, "related_output_pin.lib")

    # At 5 ps and 1 fF the table gives 10 ps with 1 fF on CON and 110 ps with 40 fF. OpenSTA extrapolates to a CON
    # load of 0 whatever CON drives, where 20 fF would read 10 + 100 x 19 / 39 = 58.72 ps.
    assert warnings == []
    assert arrivals == pytest.approx([10.0 - 100.0 / 39.0] * len(CON_LOADS_FF), abs=1e-3)


def test_opensta_follows_con_only_through_a_timing_group_from_it(tmp_path):
    arrivals, warnings = _timed(tmp_path, "timing_from_con.lib")

    assert warnings == ["1212"]
    assert arrivals[0] < arrivals[1] < arrivals[2]

    # Through CON at 40 fF: A to CON gives 10 + 20 x 39 / 19 = 51.05 ps and as much slew, and CON to SN at that
    # slew and 1 fF gives 12 + 12 x 46.05 / 95 = 17.82 ps.
    assert arrivals[2] == pytest.approx(10.0 + 20.0 * 39.0 / 19.0 + 12.0 + 12.0 * (20.0 * 39.0 / 19.0 + 5.0) / 95.0,
                                        abs=1e-3)
