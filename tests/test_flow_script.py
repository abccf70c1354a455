# ----------------------------------------------------------------------------
# test_flow_script.py  report reading of the logic flow script
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "flow.py"
spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

VIOLATION = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer Metal2
"""


def route_tree(tmp_path, counts, violations=None):
    logs = tmp_path / "logs" / flow.PLATFORM / flow.NAME / "base"
    reports = tmp_path / "reports" / flow.PLATFORM / flow.NAME / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    lines = ["[INFO DRT-0199]   Number of violations = %d." % count for count in counts]
    (logs / "5_2_route.log").write_text("\n".join(lines) + "\n")
    if violations is not None:
        (reports / "5_route_drc.rpt").write_text(VIOLATION * violations)
    return tmp_path


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def test_last_iteration_counts(tmp_path):
    assert flow.route_violations(route_tree(tmp_path, [15, 2, 0], 0)) == 0


def test_violations_left_are_counted(tmp_path):
    assert flow.route_violations(route_tree(tmp_path, [15, 2], 2)) == 2


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_tree(tmp_path, [0]))


def test_log_without_count_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_tree(tmp_path, [], 0))


def test_report_and_log_must_agree(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_tree(tmp_path, [3], 0))


# ----------------------------------------------------------------------------
# Timing figures
# ----------------------------------------------------------------------------

def test_figure_is_read():
    assert flow.figure("setup_slack = 19.8092\n", "setup_slack", "log") == pytest.approx(19.8092)


@pytest.mark.parametrize("text", ["", "setup_slack = 1.0\nsetup_slack = 2.0\n", "setup_slack = 1e30\n"])
def test_missing_repeated_or_unbounded_figure_fails(text):
    with pytest.raises(flow.FlowError):
        flow.figure(text, "setup_slack", "log")
