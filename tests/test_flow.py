import sys

import pytest

from pheasant import spice

sys.path.insert(0, str(spice.ROOT / "benches"))
import flow as flow_bench  # noqa: E402

CASES = spice.ROOT / "tests/cases/flow"


def read(name):
    return (CASES / name).read_text()


# ROUTE VIOLATIONS

def test_counts_each_violation():
    assert flow_bench.route_violations(read("drc_two.rpt")) == 2


def test_an_empty_report_has_no_violation():
    assert flow_bench.route_violations("") == 0
    assert flow_bench.route_violations("\n\n") == 0


def test_a_cut_or_garbled_report_fails():
    with pytest.raises(ValueError):
        flow_bench.route_violations(read("drc_cut.rpt"))
    with pytest.raises(ValueError):
        flow_bench.route_violations(read("drc_two.rpt") + "[ERROR DRT-0073] No access point\n")
    with pytest.raises(ValueError):
        flow_bench.route_violations("    srcs: net:a\n  violation type: Short\n")


# SLACK AND CELLS

def test_known_figures():
    figures = flow_bench.flow_figures(read("report_setup_slow.txt"))
    assert figures["cells"] == 27412
    assert figures["cell_area_um2"] == pytest.approx(301233.4)
    assert figures["core_width_um"] == pytest.approx(812.16)
    assert figures["core_height_um"] == pytest.approx(808.92)
    assert figures["setup_slow_ns"] == pytest.approx(-14.166)
    assert figures["hold_fast_ns"] == pytest.approx(-0.042)


def test_worst_of_setup_and_hold_in_both_orders():
    # setup worst at slow and hold worst at fast
    figures = flow_bench.flow_figures(read("report_setup_slow.txt"))
    assert figures["slack_slow_ns"] == pytest.approx(-14.166)
    assert figures["slack_fast_ns"] == pytest.approx(-0.042)
    # hold worst at slow and setup worst at fast
    figures = flow_bench.flow_figures(read("report_hold_slow.txt"))
    assert figures["slack_slow_ns"] == pytest.approx(-0.08)
    assert figures["slack_fast_ns"] == pytest.approx(-0.2)


def test_corners_are_not_swapped():
    figures = flow_bench.flow_figures(read("report_hold_slow.txt"))
    assert figures["setup_slow_ns"] == pytest.approx(0.35)
    assert figures["setup_fast_ns"] == pytest.approx(-0.2)


def test_an_unconstrained_corner_fails():
    with pytest.raises(ValueError, match="no constrained path"):
        flow_bench.flow_figures(read("report_unconstrained.txt"))


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError, match="no hold slack at fast"):
        flow_bench.flow_figures(read("report_no_fast_hold.txt"))
    with pytest.raises(ValueError, match="unparsed"):
        flow_bench.flow_figures(read("report_garbled.txt"))
    with pytest.raises(ValueError):
        flow_bench.flow_figures("")
    twice = read("report_hold_slow.txt") + "flow slack fast hold 0.5000\n"
    with pytest.raises(ValueError, match="twice"):
        flow_bench.flow_figures(twice)
