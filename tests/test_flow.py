from pathlib import Path

import pytest

import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# SLACK

def test_slack_reads_both_checks():
    setup, hold = flow.parse_slack(text("timing_met.log"))
    assert setup == pytest.approx(0.1236)
    assert hold == pytest.approx(0.0872)


def test_slack_keeps_sign_of_violations():
    setup, hold = flow.parse_slack(text("timing_violated.log"))
    assert setup == pytest.approx(-0.62)
    assert hold == pytest.approx(-0.0315)


def test_slack_lines_in_either_order():
    swapped = "worst slack min 0.0300\nworst slack max 0.4000\n"
    assert flow.parse_slack(swapped) == (pytest.approx(0.4), pytest.approx(0.03))


@pytest.mark.parametrize("log", [
    "",                                                   # missing report
    "worst slack max 0.1000\n",                           # hold missing
    text("timing_infinite.log"),                          # nothing timed
    "worst slack max 0.1000\nworst slack min 0.0x2\n",    # garbled number
    "worst slack max 0.1000\nworst slack min\n",          # value cut off
    "worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n",
    text("timing_error.log"),                             # tool error ahead of the figures
])
def test_slack_refuses_bad_logs(log):
    with pytest.raises(ValueError):
        flow.parse_slack(log)


# PARASITICS

def test_annotation_counts_unannotated_drivers():
    assert flow.parse_annotation(text("timing_met.log")) == 0
    assert flow.parse_annotation(text("timing_unannotated.log")) == 14


@pytest.mark.parametrize("log", [
    "worst slack max 0.1\nworst slack min 0.1\n",
    "Found some unannotated drivers.\n",
    "Found 0 unannotated drivers.\nFound 0 unannotated drivers.\n",
])
def test_annotation_refuses_missing_or_garbled(log):
    with pytest.raises(ValueError):
        flow.parse_annotation(log)


# ROUTE AND CELLS

def test_route_violations():
    assert flow.parse_route(text("route_clean.json")) == 0
    assert flow.parse_route(text("route_dirty.json")) == 7


@pytest.mark.parametrize("metrics", [
    text("route_garbled.json"),
    '{"detailedroute__route__wirelength": 612345}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": 0',
    "",
])
def test_route_refuses_missing_or_garbled(metrics):
    with pytest.raises(ValueError):
        flow.parse_route(metrics)


def test_cells_reads_standard_cells_only():
    assert flow.parse_cells(text("report_final.json")) == 18342


@pytest.mark.parametrize("metrics", ['{"finish__design__instance__count": 41230}', "[]", "not json"])
def test_cells_refuses_missing(metrics):
    with pytest.raises(ValueError):
        flow.parse_cells(metrics)
