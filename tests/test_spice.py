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
