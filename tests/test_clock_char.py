import numpy as np
import pytest

import clock_char
import waveform

PERIOD = 1.6e-9
STEP = 2e-12
VDD = 1.2


def square(time, first_rise, period, high=None):
    high = period / 2 if high is None else high
    phase = (time - first_rise) % period
    wave = np.where(phase < high, VDD, 0.0)
    return np.where(time < first_rise, 0.0, wave)


def step(time, at):
    return np.where(time < at, 0.0, VDD)


def wake(phases, rsta=10.5e-9, rstb=11.4e-9, a_even_first=11.7e-9, length=24e-9):
    time = np.arange(0, length, STEP)
    waves = {"cka": square(time, 0.3e-9 + STEP / 3, PERIOD), "rsta": step(time, rsta), "rstb": step(time, rstb)}
    for name in clock_char.DIVIDERS:
        waves[name] = square(time, a_even_first + phases.get(name, 0.0) + STEP / 3, 2 * PERIOD)
    return time, waves


def test_known_phases_and_release():
    time, waves = wake({"a_odd": 0.8e-9, "b_even": 0.3e-9, "b_odd": 1.1e-9})
    (trial,) = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert trial["a_even"] == pytest.approx(0.0, abs=5e-12)
    assert trial["a_odd"] == pytest.approx(0.8e-9, abs=5e-12)
    assert trial["b_even"] == pytest.approx(0.3e-9, abs=5e-12)
    assert trial["b_odd"] == pytest.approx(1.1e-9, abs=5e-12)
    assert trial["gap"] == pytest.approx(0.9e-9, abs=5e-12)
    # the last CKA rising edge before 10.5 ns is at 9.9 ns
    assert trial["start"] == pytest.approx(1.8e-9, abs=5e-12)


def test_phase_near_the_fold_is_not_averaged_away():
    time, waves = wake({"b_odd": 3.199e-9})
    (trial,) = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert min(trial["b_odd"], 2 * PERIOD - trial["b_odd"]) < 5e-12


def test_falling_edges_are_not_taken_for_rising():
    time, waves = wake({"a_odd": 0.8e-9})
    waves["a_odd"] = VDD - waves["a_odd"]
    (trial,) = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert trial["a_odd"] == pytest.approx(2.4e-9, abs=5e-12)


def test_order_error_counted_in_either_order():
    time, waves = wake({"a_odd": 0.8e-9, "b_odd": 1.1e-9})
    good = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    time, waves = wake({"a_odd": 0.8e-9, "b_odd": 2.7e-9})
    slipped = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert clock_char.order_errors(good + good + slipped, PERIOD) == 1
    assert clock_char.order_errors(slipped + good + good, PERIOD) == 2
    assert clock_char.order_errors(good + good, PERIOD) == 0
    assert clock_char.worst_spread(good + slipped, PERIOD)[0] == pytest.approx(1.6e-9, abs=5e-12)
    assert clock_char.worst_spread(slipped + good, PERIOD)[0] == pytest.approx(1.6e-9, abs=5e-12)


def test_start_one_clock_later_is_an_error():
    time, waves = wake({})
    early = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    time, waves = wake({}, a_even_first=11.7e-9 + 2 * PERIOD)
    late = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert late[0]["start"] - early[0]["start"] == pytest.approx(2 * PERIOD, abs=5e-12)
    assert clock_char.order_errors(early + late, PERIOD) == 1
    assert clock_char.worst_spread(late + early, PERIOD)[1] == pytest.approx(2 * PERIOD, abs=5e-12)


def test_stopped_divider_is_an_error():
    time, waves = wake({})
    good = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    waves["b_even"] = np.zeros_like(time)
    stopped = clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    assert stopped[0]["b_even"] is None
    assert clock_char.order_errors(good + stopped, PERIOD) == 1


def test_missing_or_garbled_input_raises(tmp_path):
    time, waves = wake({})
    del waves["rstb"]
    with pytest.raises(waveform.WaveformError):
        clock_char.wake_phases(time, waves, [(1e-9, 23e-9)], PERIOD, VDD / 2)
    time, waves = wake({})
    with pytest.raises(waveform.WaveformError):
        clock_char.wake_phases(time, waves, [(1e-9, 30e-9)], PERIOD, VDD / 2)
    with pytest.raises(waveform.WaveformError):
        clock_char.order_errors([], PERIOD)
    garbled = tmp_path / "wake.txt"
    garbled.write_text("0 0 0 1.2\n1e-12 0 1e-12 nope\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(garbled, ["cka", "rsta"])




# LANE LOADS

LANE = """.subckt hs_lane CKA CKB VDDA VSSA
xclk_a0 CKA CK_a0 CKB_a0 EN VDDA VSSA hs_clkbuf
cw_clk_a0 CK_a0 VSSA 40f
cw_clkb_a0 CKB_a0 VSSA 25f
* a second estimate on the same net adds up
cw_clk_a0_far CK_a0 VSSA 0.01p
xslicer0 FP FN CK_a0 SP0 SN0 IDAC0 EN VDDA VSSA hs_slicer
xslicer1 FP FN CK_a0 SP1 SN1 IDAC1
+ EN VDDA VSSA hs_slicer
xdemux0 L0 CKD_a0 Q0 Q1 VDDA VSSA hs_demux
xdemux1 L1 CKD_a0 Q2 Q3 VDDA VSSA hs_demux
xdemux2 CKD_a0 CK_a0 Q4 Q5 VDDA VSSA hs_demux
cw_ckd_a0 CKD_a0 VSSA 30f
.ends hs_lane
"""

CELLS = """.subckt hs_slicer INP INN
+ CK OUTP OUTN IDAC EN VDDA VSSA
.ends
.subckt hs_demux D CKD QE QO VDDA VSSA
.ends
"""


def test_lane_wire_adds_every_estimate_on_a_net():
    wire, instances = clock_char.lane_top(LANE)
    assert wire["CK_a0"] == pytest.approx(50e-15)
    assert wire["CKB_a0"] == pytest.approx(25e-15)
    assert len(instances) == 6


def test_pins_are_counted_by_their_port_not_by_their_place():
    instances = clock_char.lane_top(LANE)[1]
    assert clock_char.ports(CELLS, "hs_slicer")[2] == "CK"
    assert clock_char.pins_on(instances, "CK_a0", "hs_slicer", "CK", CELLS) == 2
    # the third demux has CKD_a0 on its D and CK_a0 on its CKD
    assert clock_char.pins_on(instances, "CKD_a0", "hs_demux", "CKD", CELLS) == 2
    assert clock_char.pins_on(instances, "CK_a0", "hs_demux", "CKD", CELLS) == 1


def test_net_loads_add_wire_and_the_pins_left_out():
    nets = {"slicers": "CK_a0", "divider_clock": "CKB_a0", "divided": "CKD_a0"}
    loads = clock_char.net_loads(nets, {"hs_slicer": 45e-15, "hs_demux": 9e-15}, CELLS, LANE)
    assert loads["slicers"] == pytest.approx(50e-15 + 2 * 45e-15 + 9e-15)
    assert loads["divider_clock"] == pytest.approx(25e-15)
    assert loads["divided"] == pytest.approx(30e-15 + 2 * 9e-15)
    # a bench that holds its own demuxes passes the slicer pin alone
    loads = clock_char.net_loads(nets, {"hs_slicer": 45e-15}, CELLS, LANE)
    assert loads["divided"] == pytest.approx(30e-15)


def test_the_lane_file_gives_each_slicer_clock_three_slicers_and_its_wire():
    wire, instances = clock_char.lane_top(clock_char.LANE.read_text())
    cells = (clock_char.LANE.parents[1] / "cells" / "hs_slicer.spice").read_text()
    for net in ("CK_a0", "CKB_a1", "CK_b0", "CKB_b1"):
        assert clock_char.pins_on(instances, net, "hs_slicer", "CK", cells) == 3
        assert wire[net] > 0


def test_unknown_net_or_pin_fails():
    with pytest.raises(waveform.WaveformError, match="no wire load on CK_z9"):
        clock_char.net_loads({"slicers": "CK_z9"}, {"hs_slicer": 45e-15}, CELLS, LANE)
    with pytest.raises(waveform.WaveformError, match="no pin"):
        clock_char.pins_on([], "CK_a0", "hs_slicer", "CLK", CELLS)
    with pytest.raises(waveform.WaveformError, match="no subcircuit"):
        clock_char.ports(CELLS, "hs_div2")


def test_garbled_lane_fails():
    with pytest.raises(waveform.WaveformError, match="wire load"):
        clock_char.lane_top(LANE.replace("cw_clk_a0 CK_a0 VSSA 40f", "cw_clk_a0 CK_a0 40f"))
    with pytest.raises(waveform.WaveformError, match="cannot read"):
        clock_char.lane_top(LANE.replace("40f", "4Of"))
    with pytest.raises(waveform.WaveformError, match="no hs_lane"):
        clock_char.lane_top(LANE.replace("hs_lane", "hs_other"))
    with pytest.raises(waveform.WaveformError):
        clock_char.lane_top("")


def test_spice_values_keep_their_scale():
    assert clock_char.spice_value("15f") == pytest.approx(15e-15)
    assert clock_char.spice_value("1.2P") == pytest.approx(1.2e-12)
    assert clock_char.spice_value("40e-15") == pytest.approx(40e-15)
    with pytest.raises(waveform.WaveformError):
        clock_char.spice_value("fF")


# PIN CHARGE

def pin_current(time, rise, fall, charge_rise, charge_fall, edge=50e-12):
    """Branch current of a source that puts charge_rise into the pin over its rising edge and takes
    charge_fall out over its falling edge, negative while it charges the pin."""
    current = np.zeros_like(time)
    current[(time >= rise) & (time < rise + edge)] = -charge_rise / edge
    current[(time >= fall) & (time < fall + edge)] = charge_fall / edge
    return current


def test_pin_capacitance_is_the_charge_of_each_edge_over_the_supply():
    time = np.arange(0, 4e-9, 1e-12)
    current = pin_current(time, 1.0e-9, 1.8e-9, 45e-15 * VDD, 30e-15 * VDD)
    rise, fall = clock_char.pin_capacitance(time, current, VDD, 0.99e-9, 1.79e-9)
    assert rise == pytest.approx(45e-15, rel=0.03)
    assert fall == pytest.approx(30e-15, rel=0.03)
    # the larger edge the other way round
    current = pin_current(time, 1.0e-9, 1.8e-9, 30e-15 * VDD, 45e-15 * VDD)
    rise, fall = clock_char.pin_capacitance(time, current, VDD, 0.99e-9, 1.79e-9)
    assert (rise, fall) == (pytest.approx(30e-15, rel=0.03), pytest.approx(45e-15, rel=0.03))


def test_pin_current_of_the_wrong_sign_or_outside_fails():
    time = np.arange(0, 4e-9, 1e-12)
    current = pin_current(time, 1.0e-9, 1.8e-9, 45e-15 * VDD, 30e-15 * VDD)
    with pytest.raises(waveform.WaveformError, match="no charge"):
        clock_char.pin_capacitance(time, -current, VDD, 0.99e-9, 1.79e-9)
    with pytest.raises(waveform.WaveformError, match="outside"):
        clock_char.pin_capacitance(time, current, VDD, 2.99e-9, 3.79e-9)
    with pytest.raises(waveform.WaveformError):
        clock_char.pin_capacitance(time, np.zeros_like(time), VDD, 0.99e-9, 1.79e-9)


def test_pin_deck_holds_the_slicer_and_demux_and_its_windows():
    text, slicer, demux = clock_char.pin_deck(".include header.spice", 1.14, "pins.txt")
    assert " hs_slicer" in text and " hs_demux" in text and "wrdata pins.txt i(vclock) i(vdivided)" in text
    # each window starts just before an edge of its own source and spans half its period
    assert slicer[1] - slicer[0] == pytest.approx(clock_char.PIN_PERIOD / 2)
    assert demux[1] - demux[0] == pytest.approx(clock_char.PIN_PERIOD)
    assert 0 < clock_char.PIN_DELAY + 2 * clock_char.PIN_PERIOD - slicer[0] < clock_char.PIN_EDGE
