import numpy as np
import pytest

import clock_char
import demux

VDD = 1.2
STEP = 1e-12


def ramp(time, at, before, after, edge=40e-12):
    """A linear edge from before to after, centred on at."""
    fraction = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
    return before + (after - before) * fraction


# CAPTURES

def test_changed_capture_gives_its_delay():
    time = np.arange(0, 3e-9, STEP)
    output = ramp(time, 1.25e-9, 0.0, VDD)
    correct, delay = demux.judge_capture(time, output, VDD, 1.0e-9, 2.5e-9, 1)
    assert correct
    assert delay == pytest.approx(250e-12, abs=2e-12)


def test_capture_of_the_wrong_value_fails():
    time = np.arange(0, 3e-9, STEP)
    falling = ramp(time, 1.25e-9, VDD, 0.0)
    assert demux.judge_capture(time, falling, VDD, 1.0e-9, 2.5e-9, 1)[0] is False
    # a late D leaves the output where it was
    held = np.zeros_like(time)
    correct, delay = demux.judge_capture(time, held, VDD, 1.0e-9, 2.5e-9, 1)
    assert not correct and delay is None


def test_glitch_on_a_held_output_fails():
    time = np.arange(0, 3e-9, STEP)
    glitch = ramp(time, 1.2e-9, VDD, 0.0) + ramp(time, 1.4e-9, 0.0, VDD)
    assert demux.judge_capture(time, glitch, VDD, 1.0e-9, 2.5e-9, 1)[0] is False
    steady = np.full_like(time, VDD)
    assert demux.judge_capture(time, steady, VDD, 1.0e-9, 2.5e-9, 1) == (True, None)


def test_capture_window_outside_the_waveform_raises():
    time = np.arange(0, 3e-9, STEP)
    with pytest.raises(demux.DemuxError):
        demux.judge_capture(time, np.zeros_like(time), VDD, 2e-9, 4e-9, 0)


# BOUNDARY OF A SWEEP

def test_boundary_in_either_order():
    offsets = [300e-12, 200e-12, 100e-12, 50e-12, 0.0]
    passed = [True, True, True, False, False]
    assert demux.boundary(offsets, passed) == (100e-12, 50e-12)
    assert demux.boundary(offsets[::-1], passed[::-1]) == (100e-12, 50e-12)


def test_boundary_takes_the_first_failure_from_the_top():
    # a pass below a failure does not count, so the setup is never read too small
    offsets = [300e-12, 200e-12, 100e-12, 50e-12]
    assert demux.boundary(offsets, [True, False, True, False]) == (300e-12, 200e-12)


@pytest.mark.parametrize("passed", [[True, True, True], [False, False, False], [True, False, False]])
def test_boundary_without_both_outcomes_raises(passed):
    with pytest.raises(demux.DemuxError):
        demux.boundary([0.0, 1e-10, 2e-10], passed)


def test_boundary_of_unequal_lists_raises():
    with pytest.raises(demux.DemuxError):
        demux.boundary([0.0, 1e-10, 2e-10], [True, False])


# MARGIN AND STIMULUS

def test_setup_margin_subtracts_resolve_and_setup():
    assert demux.setup_margin(1.1e-9, 150e-12) == pytest.approx(250e-12)
    assert demux.setup_margin(1.1e-9, 150e-12, resolve=500e-12) == pytest.approx(450e-12)
    assert demux.setup_margin(0.8e-9, 200e-12) < 0


def test_decisions_go_to_their_own_side():
    set_side, reset_side = demux.decision_pulses([(1e-9, 1), (3e-9, 0), (5e-9, 1)])
    assert set_side == [1e-9, 5e-9]
    assert reset_side == [3e-9]


def test_core_wave_is_low_for_a_pulse():
    text = demux.core_wave([1e-9], VDD)
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == VDD
    assert np.interp(1.15e-9, times, levels) == 0.0
    assert np.interp(1.5e-9, times, levels) == VDD


def test_overlapping_core_pulses_raise():
    with pytest.raises(demux.DemuxError):
        demux.core_wave([1e-9, 1.1e-9], VDD)


def test_trial_changes_alternate_before_their_edges():
    rising = np.array([10e-9, 13.2e-9, 16.4e-9])
    falling = rising + 1.6e-9
    channels = demux.trial_changes(rising, falling, {0: 50e-12, 1: 50e-12}, [200e-12, 100e-12],
                                   [150e-12, 150e-12], [40e-12], [-20e-12])
    even, odd, hold = channels
    assert even[1:] == [(pytest.approx(9.75e-9), 0), (pytest.approx(13.05e-9), 1)]
    assert odd[1:] == [(pytest.approx(11.4e-9), 0), (pytest.approx(14.6e-9), 1)]
    # hold: 0 over the rising edge, 1 after it, 0 after the falling edge, 1 midway to the next rising edge
    assert hold[0][1] == 0
    assert hold[1:] == [(pytest.approx(9.99e-9), 1), (pytest.approx(11.53e-9), 0), (pytest.approx(12.35e-9), 1)]


def test_trial_changes_allow_for_each_direction_of_d():
    rising = np.array([10e-9, 13.2e-9, 16.4e-9])
    falling = rising + 1.6e-9
    even = demux.trial_changes(rising, falling, {0: 30e-12, 1: 70e-12}, [100e-12, 100e-12], [], [], [])[0]
    # a falling D is started 30 ps ahead and a rising D 70 ps ahead of where it must arrive
    assert even[1:] == [(pytest.approx(9.87e-9), 0), (pytest.approx(13.03e-9), 1)]


def test_changed_capture_is_read_from_the_output_at_the_edge():
    time = np.arange(0, 3e-9, STEP)
    # the output already holds the expected value, so a crossing is a fault
    low = np.zeros_like(time)
    assert demux.judge_capture(time, low, VDD, 1.0e-9, 2.5e-9, 0) == (True, None)
    pulse = ramp(time, 1.3e-9, 0.0, VDD) + ramp(time, 1.8e-9, 0.0, -VDD)
    assert demux.judge_capture(time, pulse, VDD, 1.0e-9, 2.5e-9, 0)[0] is False


# CLOCK EDGES

def test_clock_edges_and_spans():
    time = np.arange(0, 12e-9, STEP)
    ck = np.where(((time - 0.4e-9) % 1.6e-9) < 0.8e-9, VDD, 0.0)
    ckd = np.where(((time - 1.5e-9) % 3.2e-9) < 1.6e-9, VDD, 0.0)
    edges = demux.clock_edges(time, {"ck": ck, "ckd": ckd}, VDD, 1e-9)
    assert edges["rising"][0] == pytest.approx(1.5e-9, abs=2e-12)
    assert edges["falling"][0] == pytest.approx(3.1e-9, abs=2e-12)
    assert edges["rising"][0] - demux.last_before(edges["ck"], edges["rising"][0]) == \
        pytest.approx(1.1e-9, abs=2e-12)


def test_stopped_divider_raises():
    time = np.arange(0, 12e-9, STEP)
    ck = np.where(((time - 0.4e-9) % 1.6e-9) < 0.8e-9, VDD, 0.0)
    with pytest.raises(demux.DemuxError):
        demux.clock_edges(time, {"ck": ck, "ckd": np.zeros_like(time)}, VDD, 1e-9)


# SLICER OUTPUT DRIVER

SLICER = """.subckt hs_slicer INP INN CK OUTP OUTN VDDA VSSA
XM1 OUTP bufferp VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u m=1
XM2 latchp CK VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u m=1
XM3 VDDA bufferp OUTP VDDA sg13_lv_pmos w=2.4u l=0.13u m=1
XM4 bufferp latchp VSSA VSSA sg13_lv_nmos w=1.2u l=0.13u m=1
XM5 bufferp latchp VDDA VDDA sg13_lv_pmos w=2u l=0.13u m=1
XM6 OUTN buffern VSSA VSSA sg13_lv_nmos w=0.7u l=0.13u m=1
XM7 OUTN buffern VDDA VDDA sg13_lv_pmos
+ w=1.7u l=0.13u m=1
XM8 buffern latchn VSSA VSSA sg13_lv_nmos w=0.4u l=0.13u m=1
XM9 buffern latchn VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u m=1
Cw1 OUTP VSSA 2f
Cw2 bufferp CK 1f
Cw3 latchp VSSA 9f
Cw4 OUTN VDDA 3f
.ends
"""


def test_driver_copies_the_drawn_inverters_in_front_of_its_port():
    lines = demux.output_driver(SLICER, "OUTP", "slicer_output_p").splitlines()
    assert lines[0] == ".subckt slicer_output_p core out vdda vssa" and lines[-1] == ".ends"
    assert "XM4 buffer core vssa vssa sg13_lv_nmos w=1.2u l=0.13u m=1" in lines
    assert "XM5 buffer core vdda vdda sg13_lv_pmos w=2u l=0.13u m=1" in lines
    assert "XM1 out buffer vssa vssa sg13_lv_nmos w=1.2u l=0.13u m=1" in lines
    assert "XM3 vdda buffer out vdda sg13_lv_pmos w=2.4u l=0.13u m=1" in lines
    # wire on the buffer to another slicer net goes to ground; the core's own wire is left out
    assert "Cw1 out vssa 2f" in lines and "Cw2 buffer vssa 1f" in lines
    assert not any(line.startswith(("Cw3", "Cw4", "XM2", "XM6")) for line in lines)


def test_driver_of_the_other_port_takes_its_own_sizes():
    lines = demux.output_driver(SLICER, "OUTN", "slicer_output_n").splitlines()
    assert "XM7 out buffer vdda vdda sg13_lv_pmos w=1.7u l=0.13u m=1" in lines
    assert "XM8 buffer core vssa vssa sg13_lv_nmos w=0.4u l=0.13u m=1" in lines
    assert "Cw4 out vdda 3f" in lines
    assert not any(" w=2.4u" in line for line in lines)


def test_driver_that_is_not_an_inverter_fails():
    with pytest.raises(demux.DemuxError, match="OUTP is not driven by one inverter"):
        demux.output_driver(SLICER.replace("XM3 VDDA bufferp OUTP", "XM3 VDDA latchp OUTP"), "OUTP", "d")
    with pytest.raises(demux.DemuxError, match="bufferp is not driven"):
        demux.output_driver(SLICER.replace("XM5 bufferp", "XM5 other"), "OUTP", "d")
    with pytest.raises(demux.DemuxError, match="outside its inverters"):
        demux.output_driver(SLICER.replace("XM4 bufferp latchp VSSA VSSA", "XM4 bufferp latchp tail VSSA"),
                            "OUTP", "d")
    with pytest.raises(demux.DemuxError, match="no complete subcircuit"):
        demux.output_driver(SLICER.replace(".ends", ""), "OUTP", "d")


# LOADS

def test_bench_loads_take_the_lane_group_and_the_slicer_pin():
    cells = SLICER + ".subckt hs_demux D CKD QE QO VDDA VSSA\n.ends\n"
    loads = demux.bench_loads(cells, 45e-15)
    # the lane's group b0: three slicers on CK_b0 and three demuxes on CKD_b0
    wire = clock_char.lane_top(clock_char.LANE.read_text())[0]
    assert loads["ck"] == pytest.approx(wire["CK_b0"] + 3 * 45e-15)
    assert loads["ckd"] == pytest.approx(wire["CKD_b0"])
    assert loads["qo2"] == pytest.approx(wire["Q17"])
    lane = clock_char.LANE.read_text().replace("xdemux8 L8 CKD_b0", "xdemux8 L8 CKD_b1")
    with pytest.raises(demux.DemuxError, match="hangs 2 demuxes"):
        demux.bench_loads(cells, 45e-15, lane)
