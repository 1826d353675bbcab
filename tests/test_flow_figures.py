import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402
from figures import ReportError, corner_slacks, route_violations, worst  # noqa: E402

DRC_THREE = """\
violation type: Short
\tsrcs: net:_123_ net:net51
\tbbox = (46.4600, 51.3900) - (46.6600, 51.5150) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:clknet_0_CLK
\tbbox = (49.5400, 76.9600) - (49.8200, 77.1800) on Layer Metal2
violation type: Cut Short
\tsrcs: net:win_lo_sync\\[0\\] net:VSS
\tbbox = (30.3400, 64.4050) - (30.4400, 64.5800) on Layer Via1
"""

SLOW = "corner = slow\nsetup_slack_ns = 748.5743\nhold_slack_ns = 0.2719\n"
FAST = "corner = fast\nsetup_slack_ns = 749.4102\nhold_slack_ns = 0.1151\n"


def test_violations_are_counted():
    assert route_violations(DRC_THREE) == 3


def test_clean_route_has_an_empty_report():
    assert route_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError, match="unexpected line"):
        route_violations("[INFO DRT-0199] Number of violations = 0.\n")


def test_violation_without_box_fails():
    with pytest.raises(ReportError, match="3 violations but 2 boxes"):
        route_violations(DRC_THREE.rsplit("\tbbox", 1)[0])


def test_corner_slacks_known_answer():
    assert corner_slacks(FAST) == (749.4102, 0.1151)
    assert corner_slacks("setup_slack_ns = -1.25\nhold_slack_ns = -0.0300\n") == (-1.25, -0.03)


@pytest.mark.parametrize("reports", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_corner_in_either_order(reports):
    # setup is worst at slow and hold at fast
    assert worst(reports) == (748.5743, 0.1151)


@pytest.mark.parametrize("order", [1, -1])
def test_negative_slack_is_the_worst(order):
    failing = "setup_slack_ns = -0.4000\nhold_slack_ns = -0.0200\n"
    passing = "setup_slack_ns = 0.3000\nhold_slack_ns = 0.0100\n"
    assert worst([failing, passing][::order]) == (-0.4, -0.02)


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns = 748.5743\n", "hold_slack_ns is missing"),
    ("setup_slack_ns = abc\nhold_slack_ns = 0.1\n", "not a number"),
    ("setup_slack_ns = 1e30\nhold_slack_ns = 0.1\n", "no path was timed"),
    ("setup_slack_ns = nan\nhold_slack_ns = 0.1\n", "no path was timed"),
    (SLOW + "hold_slack_ns = 0.5\n", "given twice"),
    ("", "setup_slack_ns is missing"),
])
def test_garbled_timing_report_fails(text, message):
    with pytest.raises(ReportError, match=message):
        corner_slacks(text)


def test_no_corner_fails():
    with pytest.raises(ReportError, match="no corner"):
        worst([])


def run_script(tmp_path, drc, corners):
    paths = []
    for name, text in [("drc.rpt", drc)] + corners:
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        paths.append(str(path))
    return subprocess.run([sys.executable, figures.__file__, *paths],
                          capture_output=True, text=True)


def test_script_prints_three_figures(tmp_path):
    result = run_script(tmp_path, DRC_THREE, [("slow.rpt", SLOW), ("fast.rpt", FAST)])
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 748.5743",
        "hold_slack_ns = 0.1151",
    ]


@pytest.mark.parametrize("missing", ["drc.rpt", "fast.rpt"])
def test_missing_report_fails(tmp_path, missing):
    drc = None if missing == "drc.rpt" else ""
    fast = None if missing == "fast.rpt" else FAST
    result = run_script(tmp_path, drc, [("slow.rpt", SLOW), ("fast.rpt", fast)])
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"cannot read {tmp_path / missing}" in result.stderr


def test_garbled_report_fails_without_figures(tmp_path):
    result = run_script(tmp_path, "", [("slow.rpt", SLOW), ("fast.rpt", "hold_slack_ns = 0.1\n")])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "setup_slack_ns is missing" in result.stderr
