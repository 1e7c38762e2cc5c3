import importlib.util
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

def test_annotation_lets_through_outputs_without_a_net():
    assert flow.parse_annotation(text("timing_met.log")) == []


def test_annotation_returns_drivers_on_a_net_and_partial_ones():
    assert flow.parse_annotation(text("timing_unannotated.log")) == [
        "_30412_/X", "measure.zero_smaller$_DFF_PN0_/Q", "registers.ORDER\\[0\\]$_DFFE_PN0P_/Q"]
    assert flow.parse_annotation(text("timing_violated.log")) == ["_4410_/X", "_4411_/Y"]


def test_annotation_needs_the_netless_line_for_every_dummy_load():
    log = text("timing_met.log").replace("Output without a net: clkload1/Y\n", "")
    assert flow.parse_annotation(log) == ["clkload1/Y"]


@pytest.mark.parametrize("log", [
    "worst slack max 0.1\nworst slack min 0.1\n",
    "Found some unannotated drivers.\nFound 0 partially unannotated drivers.\n",
    "Found 0 unannotated drivers.\nFound 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
    "Found 0 unannotated drivers.\n",                                              # partial summary missing
    "Found 2 unannotated drivers.\n clkload0/Y\nFound 0 partially unannotated drivers.\n"
    "Output without a net: clkload0/Y\n",                                          # list cut short
    "Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n",      # partial list missing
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


def test_synth_cells_and_flops():
    assert flow.parse_synth_cells(text("synth_stat.txt")) == (9120, 1412)


@pytest.mark.parametrize("stat", [
    "",
    text("synth_stat.txt").replace("9120 1.61E+05 cells", "9120 1.61E+05 cels"),
    text("synth_stat.txt").replace("=== hs_logic ===", "=== hs_measure ===\n\n     12 1.0E+02 cells\n\n=== hs_logic ==="),
    text("synth_stat.txt").replace("sg13g2_dfrbpq_1", "sg13g2_nand2_1").replace("sg13g2_dfrbpq_2", "sg13g2_nand2_2"),
])
def test_synth_cells_refuse_missing_or_garbled(stat):
    with pytest.raises(ValueError):
        flow.parse_synth_cells(stat)


# MEASURING A RUN

def load_measure():
    path = Path(__file__).resolve().parents[1] / "flow" / "measure.py"
    spec = importlib.util.spec_from_file_location("flow_measure", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure = load_measure()


def test_step_cpu_adds_user_and_system():
    assert measure.step_cpu(text("step_finished.log")) == pytest.approx(121.75)


@pytest.mark.parametrize("log", [
    text("step_stopped.log"),                                                    # step cut off
    "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.0x sys 0.1 (90%).\n",    # garbled
    "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.0 sys 0.1 (90%).\n" * 2,
    "",
])
def test_step_cpu_refuses_missing_or_garbled(log):
    with pytest.raises(ValueError):
        measure.step_cpu(log)


def test_router_iterations_in_order():
    iterations = measure.detailed_route(text("route_iterations.log"))
    assert [iteration["violations"] for iteration in iterations] == [3120, 41, 7]
    assert [iteration["cpu"] for iteration in iterations] == [3723, 300, 45]
    assert iterations[0]["layers"]["Metal2"] == pytest.approx(300000)
    assert iterations[-1]["layers"]["Metal4"] == pytest.approx(76000)
    assert len(iterations[-1]["layers"]) == 5


def test_router_first_count_is_not_the_largest():
    log = ("[INFO DRT-0195] Start 0th optimization iteration.\n"
           "[INFO DRT-0199]   Number of violations = 5.\n"
           "[INFO DRT-0195] Start 1st optimization iteration.\n"
           "[INFO DRT-0199]   Number of violations = 90.\n")
    iterations = measure.detailed_route(log)
    assert (iterations[0]["violations"], iterations[-1]["violations"]) == (5, 90)


def test_pin_access_of_both_routing_steps():
    assert measure.pin_access_cpu(text("route_iterations.log")) == 725
    assert measure.pin_access_cpu(text("global_route.log")) == 200


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0195] Start 0th optimization iteration.\n[INFO DRT-0199]   Number of violations = many.\n",
    "[INFO DRT-0195] Start 0th optimization iteration.\n[INFO DRT-0267] cpu time = 3 minutes\n",
    text("route_iterations.log") + "[ERROR DRT-0305] Net n1 of signal type SIGNAL is not routable.\n",
])
def test_router_refuses_missing_or_garbled(log):
    with pytest.raises(ValueError):
        measure.detailed_route(log)


def test_global_route_demand_per_layer():
    layers, wire = measure.global_route(text("global_route.log"))
    assert wire == pytest.approx(812345)
    assert [layers[name]["demand"] for name in ("Metal2", "Metal3", "Metal4", "Metal5")] == \
        [120000, 60000, 15000, 5000]
    assert (layers["Metal2"]["overflow"], layers["Metal3"]["overflow"]) == (5, 2)
    shares = measure.shares({name: values["demand"] for name, values in layers.items()})
    assert shares["Metal2"] == pytest.approx(60.0)
    assert shares["Metal5"] == pytest.approx(2.5)


@pytest.mark.parametrize("log", [
    "",
    text("global_route.log").replace("Metal3          190000", "Metal3          19O000"),
    text("global_route.log").replace("[INFO GRT-0018] Total wirelength: 812345 um\n", ""),
    text("global_route.log").split("Total           770000")[0],
    "[ERROR GRT-0116] Global routing finished with congestion.\n" + text("global_route.log"),
])
def test_global_route_refuses_missing_or_garbled(log):
    with pytest.raises(ValueError):
        measure.global_route(log)


def test_unfinished_run_is_not_a_total(tmp_path, capsys):
    (tmp_path / "3_5_place_dp.log").write_text(text("step_finished.log"))
    (tmp_path / "5_2_route.tmp.log").write_text(text("step_stopped.log"))
    assert not measure.measure(tmp_path)
    printed = capsys.readouterr().out
    assert "3_5_place_dp" in printed and "121.8" in printed
    assert "did not finish" in printed and "\ntotal" not in printed
    assert "5_2_route: no finished pin access" in printed
    assert "1_0_synth" in printed and "not in this run" in printed


def test_global_route_wire_per_layer():
    wire = measure.global_route_layers(text("global_route.log"))
    assert wire == {"Metal2": 250000, "Metal3": 150000, "Metal4": 75000, "Metal5": 25000}
    assert measure.shares(wire)["Metal4"] == pytest.approx(15.0)


@pytest.mark.parametrize("log", [
    text("global_route.log").split("report_wire_length")[0],
    text("global_route.log").replace("Metal4  75000.00um", "Metal4  75000.00 um"),
    text("global_route.log").rstrip("-\n"),
])
def test_global_route_wire_refuses_missing_or_garbled(log):
    with pytest.raises(ValueError):
        measure.global_route_layers(log)
