import subprocess

import numpy as np
import pytest

from pheasant import spice


@pytest.mark.parametrize("line", [
    "ERROR **",
    "Error: incomplete or empty netlist",
    "Error on line 75 or its substitute:",
    "doAnalyses: TRAN:  Timestep too small; time = 1.58e-09",
    "run simulation(s) aborted",
    "Warning: can't find model sg13_lv_nmos",
    "Error: no such vector xphase0.col_p",
])
def test_failure_lines_are_caught(line):
    assert spice.FAILURE.search(line)


@pytest.mark.parametrize("line", [
    "error                              1.20000e-03",
    "edge_error 0.1",
    "No. of Data Rows : 2569",
])
def test_node_and_summary_lines_pass(line):
    assert not spice.FAILURE.search(line)


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_wrdata_column_count_must_match(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(path, ["a"])
    wave = spice.read_wrdata(path, ["a", "b"])
    assert list(wave["b"]) == [2, 4]
    assert list(wave["time"]) == [0, 1]


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.signoff_includes()


# SUPPLY RAMP

def test_ramped_source_known_answer():
    assert spice.ramped("vdd", "vdd", 0, "{vdd}", 5e-10).splitlines() == [
        "bvdd_ramp vdd_ramp 0 v = {vdd} * 0.5 * (1 - cos(pi * min(time / 5e-10, 1)))",
        "vdd vdd vdd_ramp 0",
    ]
    assert spice.ramped("vcc", "vcc", "0", 1.5, 2e-9).splitlines()[0].endswith("v = 1.5 * 0.5 * (1 - cos(pi * min(time / 2e-09, 1)))")


def test_ramped_source_in_ngspice(tmp_path):
    deck = "\n".join(["ramp", ".param vdd=1.2", spice.ramped("vdd", "supply", 0, "{vdd}", 1e-9),
                      "rload supply 0 1k", ".control", "tran 10p 2n", "wrdata ramp.txt v(supply) i(vdd)", ".endc",
                      ".end"])
    (tmp_path / "ramp.sp").write_text(deck + "\n")
    subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    wave = spice.read_wrdata(tmp_path / "ramp.txt", ["supply", "current"])
    at = lambda time: np.interp(time, wave["time"], wave["supply"])
    assert at(0.0) == pytest.approx(0.0, abs=1e-9)
    assert at(0.25e-9) == pytest.approx(0.6 * (1 - np.cos(np.pi / 4)), abs=2e-3)
    assert at(0.5e-9) == pytest.approx(0.6, abs=2e-3)
    assert at(1.5e-9) == pytest.approx(1.2, abs=1e-6)
    assert np.interp(1.5e-9, wave["time"], wave["current"]) == pytest.approx(-1.2e-3, rel=1e-3)


@pytest.mark.parametrize("arguments", [
    ("vdd", "vdd", 0, "{vdd}", 0.0),
    ("vdd", "vdd", 0, "{vdd}", -1e-9),
    ("vdd", "vdd", 0, "{vdd}", float("nan")),
    ("vdd", "vdd", 0, "", 1e-9),
    ("vdd", "vdd 0", 0, "{vdd}", 1e-9),
    ("", "vdd", 0, "{vdd}", 1e-9),
])
def test_ramped_source_garbled_fails(arguments):
    with pytest.raises(ValueError):
        spice.ramped(*arguments)


# DC SOLVE

FAILED_DC = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "ref"
run simulation(s) aborted
"""

RESCUED_DC = """The temperature limiting function received NaN.
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
No. of Data Rows : 5636
"""


def test_failed_dc_solve_names_the_dc_solve():
    with pytest.raises(spice.SimulationError) as caught:
        spice.check_log(FAILED_DC, 0, "tdc.sp")
    message = str(caught.value)
    assert message.startswith("no DC operating point")
    assert 'node "ref"' in message
    assert "timestep too small" not in message.lower()


def test_failed_dc_solve_is_caught_with_a_clean_exit_code():
    with pytest.raises(spice.SimulationError, match="DC solve"):
        spice.check_log("Error: The operating point could not be simulated successfully.\n", 0, "div2.sp")


def test_dc_solve_rescued_by_stepping_passes():
    spice.check_log(RESCUED_DC, 0, "div2.sp")


def test_stall_in_the_transient_is_not_a_dc_failure():
    with pytest.raises(spice.SimulationError) as caught:
        spice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1.58e-09, timestep = 1e-21: trouble with xq1\n",
                        0, "loop.sp")
    assert "timestep too small" in str(caught.value).lower()
    assert "DC" not in str(caught.value)


def test_nonzero_exit_fails_without_a_failure_line():
    with pytest.raises(spice.SimulationError):
        spice.check_log("No. of Data Rows : 12\n", 1, "div2.sp")


def test_first_failure_is_the_last_line():
    log = ("doAnalyses: TRAN:  Timestep too small; time = 1.125e-09, timestep = 1.25e-23: trouble with xbuf.xqa[3]\n"
           "tran simulation(s) aborted\n"
           "Error: incomplete or empty netlist\n")
    with pytest.raises(spice.SimulationError) as caught:
        spice.check_log(log, 1, "div2.sp")
    last = str(caught.value).splitlines()[-1]
    assert last.startswith("first failure: doAnalyses: TRAN:  Timestep too small; time = 1.125e-09")
