# ============================================================================
# test_seq_flow.py  Sequencer flow report parsing
# ============================================================================
import pytest

from botquil.seq_flow import FlowError, count_violations, parse_slacks, worst_slacks

SLOW = """\
Found 0 unannotated drivers.
Startpoint: RST_N (input port clocked by CLK)
                              15997.4814   slack (MET)
corner slow
worst slack max 15994.2363
worst slack min 0.3112
"""

FAST = """\
corner fast
worst slack max 15997.4736
worst slack min 0.1011
"""

VIOLATION = """\
violation type: Short
\tsrcs: net:_0412_ net:_0413_
\tbbox = ( 52.3200, 10.0800 ) - ( 52.5200, 10.2900 ) on Layer Metal2
"""

SPACING = """\
violation type: Metal Spacing
\tsrcs: net:_0101_ inst:place12
\tcomment: parallel run
\tbbox = ( 1.0000, 2.0000 ) - ( 1.2000, 2.2100 ) on Layer Metal3
"""


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("text", [SLOW + FAST, FAST + SLOW])
def test_worst_slack_over_both_corners(text):
    slacks = parse_slacks(text)
    assert slacks[("setup", "slow")] == pytest.approx(15994.2363)
    assert slacks[("hold", "fast")] == pytest.approx(0.1011)
    assert worst_slacks(slacks, ["slow", "fast"]) == pytest.approx((15994.2363, 0.1011))


def test_negative_slack_is_kept():
    slacks = parse_slacks(SLOW + FAST.replace("min 0.1011", "min -0.0420"))
    assert worst_slacks(slacks, ["slow", "fast"])[1] == pytest.approx(-0.042)


def test_missing_corner_raises():
    with pytest.raises(FlowError):
        worst_slacks(parse_slacks(SLOW), ["slow", "fast"])


def test_missing_hold_raises():
    with pytest.raises(FlowError):
        parse_slacks(SLOW + FAST.replace("worst slack min 0.1011\n", ""))


@pytest.mark.parametrize("text", [
    "",
    "Error: no such file 6_final.spef\n",
    SLOW + FAST.replace("0.1011", "n/a"),
    SLOW + FAST.replace("0.1011", "1e+30"),
    "worst slack max 1.0\nworst slack min 0.1\n",
    SLOW + SLOW,
])
def test_garbled_slack_report_raises(text):
    with pytest.raises(FlowError):
        parse_slacks(text)


# ----------------------------------------------------------------------------
# Router violations
# ----------------------------------------------------------------------------
def test_clean_route_counts_zero():
    log = "[INFO DRT-0199]   Number of violations = 374.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert count_violations("", log) == 0


def test_violations_are_counted():
    log = "[INFO DRT-0199]   Number of violations = 2.\n"
    assert count_violations(VIOLATION + SPACING, log) == 2


def test_missing_route_report_raises():
    with pytest.raises(FlowError):
        count_violations(None, "[INFO DRT-0199]   Number of violations = 0.\n")


@pytest.mark.parametrize("report, log", [
    (VIOLATION, "[INFO DRT-0199]   Number of violations = 0.\n"),
    (VIOLATION, ""),
    ("segmentation fault\n", "[INFO DRT-0199]   Number of violations = 0.\n"),
    (VIOLATION.replace("\tbbox", "\tbox"), "[INFO DRT-0199]   Number of violations = 1.\n"),
])
def test_garbled_route_report_raises(report, log):
    with pytest.raises(FlowError):
        count_violations(report, log)
