import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow import run  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# CORNER SLACKS
def test_corner_slacks_of_a_routed_run():
    setup, hold = run.corner_slacks(case("flow_corners.rpt"))
    assert setup == pytest.approx(4.629, abs=1e-9)
    assert hold == pytest.approx(0.113, abs=1e-9)


def test_worst_corner_is_picked_either_way():
    # setup is worst at fast and hold at slow here, the other way round from the routed run
    setup, hold = run.corner_slacks(case("flow_corners_swapped.rpt"))
    assert setup == pytest.approx(-1.5, abs=1e-9)
    assert hold == pytest.approx(-0.04, abs=1e-9)


def test_missing_corner_fails():
    with pytest.raises(run.ReportError, match="fast"):
        run.corner_slacks(case("flow_corners_no_fast.rpt"))


def test_garbled_corner_report_fails():
    with pytest.raises(run.ReportError):
        run.corner_slacks(case("flow_corners_garbled.rpt"))


def test_empty_corner_report_fails():
    with pytest.raises(run.ReportError):
        run.corner_slacks("")


# ROUTE VIOLATIONS
def test_last_iteration_count_is_read():
    assert run.route_violations(case("flow_route.log")) == 0
    assert run.route_violations(case("flow_route_unclean.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(run.ReportError):
        run.route_violations(case("flow_route_no_count.log"))


# CLOCK TO TRK
def test_clock_output_delays_of_a_routed_run():
    delays = run.clock_output_delays(case("flow_clock_outputs.rpt"))
    assert delays["trk"] == pytest.approx(63.042 - 62.523, abs=1e-9)
    assert delays["trk_r"] == pytest.approx(63.046 - 62.523, abs=1e-9)


def test_clock_output_missing_port_fails():
    with pytest.raises(run.ReportError, match="trk_r"):
        run.clock_output_delays(case("flow_clock_outputs_no_trk_r.rpt"))


def test_clock_output_at_fast_corner_fails():
    text = case("flow_clock_outputs.rpt").replace("Corner: slow", "Corner: fast", 1)
    with pytest.raises(run.ReportError, match="fast"):
        run.clock_output_delays(text)


def test_clock_output_garbled_arrival_fails():
    text = case("flow_clock_outputs.rpt").replace("63.042 v trk (out)", "nan v trk (out)")
    with pytest.raises(run.ReportError):
        run.clock_output_delays(text)


# DERATES AND MISSING REPORTS
def test_sdc_without_derate_fails():
    run.check_derates("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(run.ReportError, match="late"):
        run.check_derates("set_timing_derate -early 0.9500\n")


def test_missing_reports_fail(tmp_path):
    with pytest.raises(run.ReportError, match="missing report"):
        run.figures(tmp_path)
