from pathlib import Path

import pytest

import flow
from flow import FlowError, corner_figures, route_violations, summary
from model.timing import TimingError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
CONFIGURED = "ff=0.30,tt=0.55,ss=1.00"


def case(name):
    return (CASES / name).read_text()


def figures():
    return {corner: corner_figures(case(f"sta_{corner}.log"), corner) for corner in flow.CORNERS}


# STA OUTPUT

def test_slow_corner_known_answers():
    found = corner_figures(case("sta_slow.log"), "slow")
    assert found["setup_slack"] == pytest.approx(0.123456)
    assert found["hold_slack"] == pytest.approx(0.287654)
    assert found["code_output_latest"] == pytest.approx(1.2245)
    assert found["code_output_earliest"] == pytest.approx(0.939727)
    assert found["cells"] == 3963
    assert found["area_um2"] == pytest.approx(51008)
    assert found["utilisation_pct"] == pytest.approx(36)
    assert found["power"] == pytest.approx(0.0109601)
    assert found["power_quiet"] == pytest.approx(0.00396015)
    assert found["retime_hold_slack"] == pytest.approx(0.374494)


def test_negative_slack_keeps_its_sign():
    found = corner_figures(case("sta_fast.log"), "fast")
    assert found["hold_slack"] == pytest.approx(-0.012345)
    assert found["setup_slack"] == pytest.approx(1.00029)


@pytest.mark.parametrize("name", ["sta_missing_hold.log", "sta_garbled_figure.log", "sta_error.log",
                                  "sta_repeated_figure.log", "sta_no_area.log", "sta_swapped_output.log"])
def test_bad_sta_output_fails(name):
    with pytest.raises(FlowError):
        corner_figures(case(name), "slow")


def test_empty_sta_output_fails():
    with pytest.raises(FlowError):
        corner_figures("", "slow")


# ROUTE METRICS

def test_route_violations_read():
    assert route_violations(case("route.json")) == 0
    assert route_violations('{"detailedroute__route__drc_errors": 17}') == 17


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors__iter:4": 0}', "{", "[]",
                                  '{"detailedroute__route__drc_errors": "none"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_route_metrics_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        route_violations(text)


# SUMMARY

def test_worst_slack_of_slow_and_fast_in_both_orders():
    found = figures()
    out = summary(found, CONFIGURED)
    assert out["setup_slack_ns"] == pytest.approx(0.123456)
    assert out["hold_slack_ns"] == pytest.approx(-0.012345)
    found["slow"]["setup_slack"], found["fast"]["setup_slack"] = found["fast"]["setup_slack"], found["slow"]["setup_slack"]
    found["slow"]["hold_slack"], found["fast"]["hold_slack"] = found["fast"]["hold_slack"], found["slow"]["hold_slack"]
    out = summary(found, CONFIGURED)
    assert out["setup_slack_ns"] == pytest.approx(0.123456)
    assert out["hold_slack_ns"] == pytest.approx(-0.012345)


def test_typical_slack_is_printed_but_never_the_worst():
    found = figures()
    found["typical"]["setup_slack"] = -5.0
    out = summary(found, CONFIGURED)
    assert out["setup_slack_ns"] == pytest.approx(0.123456)
    assert out["setup_slack_typical_ns"] == pytest.approx(-5.0)


def test_code_output_difference_by_process():
    out = summary(figures(), CONFIGURED)
    assert out["code_output_difference_ss_ns"] == pytest.approx(1.00 - 1.2245)
    assert out["code_output_difference_tt_ns"] == pytest.approx(0.55 - 0.787486)
    assert out["code_output_difference_ff_ns"] == pytest.approx(0.30 - 0.532458)
    assert out["code_output_latest_slow_ns"] == pytest.approx(1.2245)
    assert out["power_typical_mw"] == pytest.approx(13.9541)
    assert out["power_quiet_typical_mw"] == pytest.approx(4.99359)


def test_missing_corner_or_configured_process_fails():
    found = figures()
    with pytest.raises(FlowError):
        summary({corner: found[corner] for corner in ("slow", "fast")}, CONFIGURED)
    with pytest.raises(FlowError):
        summary(found, "ff=0.30,ss=1.00")
    with pytest.raises(TimingError):
        summary(found, "ff=0.30,tt=fast,ss=1.00")
