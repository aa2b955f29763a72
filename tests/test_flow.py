from pathlib import Path

import pytest

from tanphi import flow

CASES = Path(__file__).parent / "cases"


def read(name):
    return flow.read_report((CASES / name).read_text())


def test_known_report():
    result = flow.figures(read("flow_report.txt"))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(52.817)
    assert result["hold_slack_ns"] == pytest.approx(0.198)
    assert result["setup_slack_slow_ns"] == pytest.approx(52.817)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.412)
    assert result["flow_minutes"] == pytest.approx(5.2)


def test_worse_corner_in_either_order():
    # Here fast comes first, setup is worse at fast and hold is worse at slow, and both are negative
    result = flow.figures(read("flow_report_fast_first.txt"))
    assert result["setup_slack_ns"] == pytest.approx(-1.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.075)
    assert result["route_violations"] == 7


def test_swapped_corners_give_the_same_worst():
    text = (CASES / "flow_report.txt").read_text()
    swapped = text.replace("[slow]", "[other]").replace("[fast]", "[slow]").replace("[other]", "[fast]")
    result = flow.figures(flow.read_report(swapped))
    assert result["setup_slack_ns"] == pytest.approx(52.817)
    assert result["hold_slack_ns"] == pytest.approx(0.198)
    assert result["setup_slack_fast_ns"] == pytest.approx(52.817)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.198)


@pytest.mark.parametrize("name", ["flow_report_short.txt", "flow_report_garbled.txt",
                                  "flow_report_unconstrained.txt"])
def test_bad_report_fails(name):
    with pytest.raises(flow.ReportError):
        read(name)


def test_empty_or_duplicated_report_fails():
    with pytest.raises(flow.ReportError):
        flow.read_report("")
    text = (CASES / "flow_report.txt").read_text()
    with pytest.raises(flow.ReportError):
        flow.read_report(text + "[route]\nviolations = 0\n")
    with pytest.raises(flow.ReportError):
        flow.read_report(text.replace("violations = 0", "violations = 0.5"))
