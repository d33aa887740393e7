"""Report readers of the SAR logic flow."""

import pytest

from hescap import sar_flow
from hescap.sar_flow import FlowError

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:_092_
\tbbox = (41.3800, 58.2350) - (41.4800, 58.4800) on Layer Metal2
violation type: Short
\tsrcs: net:_050_ net:net61
\tbbox = (78.1400, 58.3250) - (78.2200, 58.6600) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

TIMING_LOG = """[INFO ORD-0030] Using 1 thread(s).
Found 4 unannotated drivers.
 clkload0/Y
 clkload1/Y
 clkload12/Y
 _120_/Y
Found 0 partially unannotated drivers.
check_setup begin
check_setup end
worst slack max 48.5892
worst slack min 0.1863
Design area 2700 um^2 41% utilization.
Cell type report:                       Count       Area
  Fill cell                              1101    3891.89
  Clock buffer                              5      72.58
  Sequential cell                          25    1224.72
  Multi-Input combinational cell           97    1028.76
  Total                                  1228    6217.95
[INFO ANT-0002] Found 0 net violations.
"""


def test_drc_violations_known_answer():
    assert sar_flow.drc_violations(DRC_REPORT, ROUTE_LOG) == 2


def test_a_clean_route_has_an_empty_report():
    assert sar_flow.drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_a_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        sar_flow.drc_violations(DRC_REPORT + "violations: many\n", ROUTE_LOG)
    with pytest.raises(FlowError):
        sar_flow.drc_violations(DRC_REPORT.replace("bbox = ", "box "), ROUTE_LOG)


def test_a_drc_report_that_disagrees_with_its_log_fails():
    with pytest.raises(FlowError):
        sar_flow.drc_violations("", ROUTE_LOG)
    with pytest.raises(FlowError):
        sar_flow.drc_violations(DRC_REPORT, "[INFO DRT-0194] Start detail routing.\n")


def test_antenna_violations_take_the_last_check():
    assert sar_flow.antenna_violations(ROUTE_LOG, "log") == 1
    assert sar_flow.antenna_violations(TIMING_LOG, "log") == 0
    with pytest.raises(FlowError):
        sar_flow.antenna_violations("[INFO ANT-0001] Found 1 pin violations.\n", "log")


def test_worst_slacks_known_answer():
    assert sar_flow.worst_slack(TIMING_LOG, "max") == pytest.approx(48.5892)
    assert sar_flow.worst_slack(TIMING_LOG, "min") == pytest.approx(0.1863)


def test_a_missing_twice_printed_or_unreadable_slack_fails():
    with pytest.raises(FlowError):
        sar_flow.worst_slack(TIMING_LOG.replace("worst slack min", "worst hold"), "min")
    with pytest.raises(FlowError):
        sar_flow.worst_slack(TIMING_LOG + "worst slack max 1.0\n", "max")
    with pytest.raises(FlowError):
        sar_flow.worst_slack(TIMING_LOG.replace("0.1863", "INF"), "min")
    with pytest.raises(FlowError):
        sar_flow.worst_slack(TIMING_LOG.replace("0.1863", "nan"), "min")
    with pytest.raises(FlowError):
        sar_flow.worst_slack(TIMING_LOG.replace("0.1863", "0.18.63"), "min")


def test_unannotated_drivers_leave_out_the_dummy_loads():
    assert sar_flow.unannotated(TIMING_LOG) == (["_120_/Y"], 0)
    with pytest.raises(FlowError):
        sar_flow.unannotated(TIMING_LOG.replace("Found 4 unannotated", "Found 5 unannotated"))
    with pytest.raises(FlowError):
        sar_flow.unannotated("worst slack max 1.0\n")


def test_check_setup_output_is_a_problem():
    assert sar_flow.setup_problems(TIMING_LOG) == []
    text = TIMING_LOG.replace("check_setup end", "Warning: There is 1 unconstrained endpoint.\ncheck_setup end")
    assert len(sar_flow.setup_problems(text)) == 1
    with pytest.raises(FlowError):
        sar_flow.setup_problems(TIMING_LOG.replace("check_setup end\n", ""))


def test_cell_usage_known_answer():
    types, area, utilisation = sar_flow.cell_usage(TIMING_LOG)
    assert types["Sequential cell"] == (25, pytest.approx(1224.72))
    assert sum(count for name, (count, _) in types.items() if name != "Fill cell") == 127
    assert (area, utilisation) == (2700, 41)


def test_a_cell_table_that_does_not_add_up_fails():
    with pytest.raises(FlowError):
        sar_flow.cell_usage(TIMING_LOG.replace("1228", "1229"))
    with pytest.raises(FlowError):
        sar_flow.cell_usage(TIMING_LOG.replace("Design area", "Area"))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        sar_flow.read(tmp_path / "5_route_drc.rpt", "the routing DRC report")
    (tmp_path / "garbled.rpt").write_bytes(b"violation type: \xff\xfe\n")
    with pytest.raises(FlowError):
        sar_flow.read(tmp_path / "garbled.rpt", "the routing DRC report")
