import numpy as np
import pytest

import wake

VDD = 1.2
START = 5e-9
VOLTS_PER_CODE = 3.2e-3


def grid(stop=800e-9, step=1e-9):
    return np.arange(0, stop + step / 2, step)


def decay(time, start, delay, tau, amplitude):
    """Zero before start + delay, then an exponential from `amplitude` towards zero."""
    late = time >= start + delay
    out = np.zeros_like(time)
    out[~late] = amplitude
    out[late] = amplitude * np.exp(-(time[late] - start - delay) / tau)
    return out


# SETTLING TIME

def test_exponential_settles_at_its_known_instant():
    time = grid(step=0.5e-9)
    error = decay(time, START, 40e-9, 30e-9, 100.0)
    expected = 40e-9 + 30e-9 * np.log(100.0 / 2.0)
    assert wake.settle_time(time, error, START) == pytest.approx(expected, rel=0.01)


def test_negative_error_settles_as_the_positive_one():
    time = grid(step=0.5e-9)
    positive = wake.settle_time(time, decay(time, START, 40e-9, 30e-9, 100.0), START)
    negative = wake.settle_time(time, decay(time, START, 40e-9, 30e-9, -100.0), START)
    assert negative == pytest.approx(positive, rel=1e-9)


def test_twice_the_time_constant_is_told_apart():
    time = grid()
    fast = wake.settle_time(time, decay(time, START, 0, 30e-9, 100.0), START)
    slow = wake.settle_time(time, decay(time, START, 0, 60e-9, 100.0), START)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_a_late_excursion_counts():
    time = grid()
    error = decay(time, START, 0, 20e-9, 50.0)
    error[(time > 300e-9) & (time < 320e-9)] = -3.0
    assert wake.settle_time(time, error, START) == pytest.approx(320e-9 - START, abs=1.5e-9)


def test_an_error_that_never_settles_fails():
    time = grid()
    with pytest.raises(wake.WakeError, match="end of the run"):
        wake.settle_time(time, np.full_like(time, 2.5), START)
    with pytest.raises(wake.WakeError, match="end of the run"):
        wake.settle_time(time, decay(time, START, 0, 400e-9, 100.0), START)


def test_an_error_inside_the_band_throughout_settles_at_once():
    time = grid()
    assert wake.settle_time(time, np.full_like(time, 1.5), START) == 0.0


def test_garbled_time_or_error_fails():
    time = grid()
    error = decay(time, START, 0, 20e-9, 50.0)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time[:-1], error, START)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time[::-1], error, START)
    broken = error.copy()
    broken[10] = np.nan
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, broken, START)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, error, 2e-6)


# CODES TO THE INPUT

def test_two_codes_of_error_are_eight_millivolts():
    settled = 0.1
    assert wake.input_referred_mv(settled + 2 * VOLTS_PER_CODE, settled, VOLTS_PER_CODE) == pytest.approx(8.0)
    assert wake.input_referred_mv(settled - 2 * VOLTS_PER_CODE, settled, VOLTS_PER_CODE) == pytest.approx(-8.0)


def test_step_per_code_from_settled_outputs():
    codes = np.array(wake.CODES)
    settled = 0.004 + VOLTS_PER_CODE * codes
    assert wake.dac_volts_per_code(codes, settled) == pytest.approx(VOLTS_PER_CODE, rel=1e-9)


def test_a_falling_flat_or_garbled_dac_fails():
    codes = np.array(wake.CODES)
    with pytest.raises(wake.WakeError, match="falls"):
        wake.dac_volts_per_code(codes, -VOLTS_PER_CODE * codes)
    with pytest.raises(wake.WakeError, match="falls"):
        wake.dac_volts_per_code(codes, np.zeros(len(codes)))
    with pytest.raises(wake.WakeError):
        wake.dac_volts_per_code(codes, VOLTS_PER_CODE * codes[:-1])
    with pytest.raises(wake.WakeError):
        wake.dac_volts_per_code(codes, np.full(len(codes), np.nan))
    with pytest.raises(wake.WakeError):
        wake.input_referred_mv(0.1, 0.0, 0.0)


# WHOLE BENCH ON SYNTHETIC WAVEFORMS

def synthetic(tau_of_slicer, time=None, pad_step=0.0):
    """Waveforms and trained values of a lane whose DACs settle with the given time constants."""
    time = grid() if time is None else time
    en = np.where(time < START, 0.0, VDD)
    waves = {"v(en)": en, "i(vsupply)": -(5e-3 - 4e-3 * decay(time, START, 0, 40e-9, 1.0)),
             "v(rxp)": 0.9 + pad_step * (time > 20e-9), "v(rxn)": 0.9 + pad_step * (time > 20e-9),
             "v(xlane.fp)": np.full_like(time, 0.83), "v(xlane.fn)": np.full_like(time, 0.83)}
    trained = {"i(vsupply)": -5e-3, "v(rxp)": 0.9, "v(rxn)": 0.9, "v(xlane.fp)": 0.83, "v(xlane.fn)": 0.83}
    for k, code in enumerate(wake.CODES):
        final = VOLTS_PER_CODE * code
        output = final * (1 - decay(time, START, 0, tau_of_slicer[k], 1.0))
        waves[f"v(xlane.xslicer{k}.auxp)"] = 0.83 - output / 2
        waves[f"v(xlane.xslicer{k}.auxn)"] = 0.83 + output / 2
        trained[f"v(xlane.xslicer{k}.auxp)"] = 0.83 - final / 2
        trained[f"v(xlane.xslicer{k}.auxn)"] = 0.83 + final / 2
    return time, waves, trained


def test_worst_slicer_is_found_in_either_order():
    taus = [20e-9] * len(wake.CODES)
    first, last = 1, len(wake.CODES) - 2
    for slow in (first, last):
        picked = list(taus)
        picked[slow] = 40e-9
        time, waves, trained = synthetic(picked)
        figures = wake.wake_figures(time, waves, trained, VDD)
        code = wake.CODES[slow]
        expected = 40e-9 * np.log(abs(code) * VOLTS_PER_CODE / VOLTS_PER_CODE * wake.STEP_BOUND_MV / wake.BAND_MV)
        assert figures["settle_worst_code"] == code
        assert figures["settle_ns"] == pytest.approx(1e9 * expected, rel=0.02)
        assert figures["dac_mv_per_code"] == pytest.approx(3.2, rel=1e-6)


def test_pad_common_mode_excursion_in_both_signs():
    for step in (0.004, -0.004):
        time, waves, trained = synthetic([20e-9] * len(wake.CODES), pad_step=step)
        figures = wake.wake_figures(time, waves, trained, VDD)
        assert figures["pad_cm_idle_mv"] == pytest.approx(900.0)
        assert figures["pad_cm_run_mv"] == pytest.approx(900.0 + 1e3 * step)
        assert figures["pad_cm_excursion_mv"] == pytest.approx(4.0)


def test_a_run_that_starts_with_the_dacs_on_fails():
    time, waves, trained = synthetic([20e-9] * len(wake.CODES))
    for k in range(len(wake.CODES)):
        for side in ("auxp", "auxn"):
            waves[f"v(xlane.xslicer{k}.{side})"] = np.full_like(time, trained[f"v(xlane.xslicer{k}.{side})"])
    with pytest.raises(wake.WakeError, match="idle"):
        wake.wake_figures(time, waves, trained, VDD)


def test_a_missing_waveform_fails():
    time, waves, trained = synthetic([20e-9] * len(wake.CODES))
    del waves["v(xlane.xslicer7.auxn)"]
    with pytest.raises(wake.WakeError, match="xslicer7"):
        wake.wake_figures(time, waves, trained, VDD)


def test_a_slicer_that_settles_elsewhere_fails():
    time, waves, trained = synthetic([20e-9] * len(wake.CODES))
    trained["v(xlane.xslicer3.auxn)"] += 0.002
    with pytest.raises(wake.WakeError, match="end of the run"):
        wake.wake_figures(time, waves, trained, VDD)


def test_a_slicer_that_settles_elsewhere_gives_the_bound_on_the_long_run():
    time, waves, trained = synthetic([20e-9] * len(wake.CODES))
    trained["v(xlane.xslicer3.auxn)"] += 0.002
    figures = wake.wake_figures(time, waves, trained, VDD, bound=True)
    assert figures["settle_ns"] == pytest.approx(1e9 * (time[-1] - START), rel=1e-3)
    assert figures["settle_worst_code"] == wake.CODES[3]
    assert figures["wake_settled"] == 0
    settled = wake.wake_figures(*synthetic([20e-9] * len(wake.CODES)), VDD, bound=True)
    assert settled["wake_settled"] == 1


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "result.txt"
    path.write_text("0 0.1 0\n1e-9 0.2\n")
    with pytest.raises(wake.waveform.WaveformError):
        wake.waveform.read_wrdata(path, ["v(en)", "v(rxp)"])
    with pytest.raises(wake.waveform.WaveformError):
        wake.waveform.read_wrdata(tmp_path / "absent.txt", ["v(en)"])


# OPERATING POINT PRINT

def test_operating_point_values_are_read():
    text = "Doing analysis\nv(rxp) = 8.992535e-01\ni(vsupply) = -5.82336e-03\n"
    assert wake.parse_print(text, ["v(rxp)", "i(vsupply)"]) == {"v(rxp)": 0.8992535, "i(vsupply)": -5.82336e-3}


def test_missing_repeated_or_garbled_operating_point_fails():
    with pytest.raises(wake.WakeError, match="0 values"):
        wake.parse_print("v(rxp) = 0.9\n", ["v(rxn)"])
    with pytest.raises(wake.WakeError, match="2 values"):
        wake.parse_print("v(rxp) = 0.9\nv(rxp) = 0.8\n", ["v(rxp)"])
    with pytest.raises(wake.WakeError, match="garbled"):
        wake.parse_print("v(rxp) = 0.9x\n", ["v(rxp)"])
    with pytest.raises(wake.WakeError, match="finite"):
        wake.parse_print("v(rxp) = nan\n", ["v(rxp)"])


# LOGIC OUTPUT

LOGIC_TEXT = """lock_us = 91.260
wake_cycles = 13
ckc_period_ns = 40.000
wake 0: release 0.50 ns, EN 40.0 ns after the command, first word 614.9 ns and first correct word 614.9 ns after EN
wakes = 8
wakes_without_data = 0
wakes_retrained = 0
command_to_data_ns = 657.5
en_to_data_ns = 617.5
tb/tb_hs_wake.sv:265: $finish called at 106797050 (1ps)
"""


def test_logic_figures_are_read():
    found = wake.parse_logic(LOGIC_TEXT)
    assert found["command_to_data_ns"] == 657.5
    assert found["wake_cycles"] == 13


def test_garbled_missing_or_failed_logic_output_fails():
    with pytest.raises(wake.WakeError, match="unexpected"):
        wake.parse_logic(LOGIC_TEXT + "error: watchdog\n")
    with pytest.raises(wake.WakeError, match="en_to_data_ns"):
        wake.parse_logic(LOGIC_TEXT.replace("en_to_data_ns = 617.5\n", ""))
    with pytest.raises(wake.WakeError, match="twice"):
        wake.parse_logic(LOGIC_TEXT + "wakes = 8\n")
    with pytest.raises(wake.WakeError, match="did not resume"):
        wake.parse_logic(LOGIC_TEXT.replace("wakes_without_data = 0", "wakes_without_data = 1"))
    with pytest.raises(wake.WakeError, match="trained again"):
        wake.parse_logic(LOGIC_TEXT.replace("wakes_retrained = 0", "wakes_retrained = 2"))
    with pytest.raises(wake.WakeError):
        wake.parse_logic("")


def test_resume_flags_a_settling_longer_than_the_wait():
    logic = wake.parse_logic(LOGIC_TEXT)
    short = wake.resume_figures(280.0, 300.0, logic)
    assert short["wake_wait_ns"] == pytest.approx(520.0)
    assert short["wake_wait_short"] == 0
    assert short["resume_ns"] == 657.5
    assert wake.resume_figures(560.0, 560.0, logic)["wake_wait_short"] == 1


def test_settling_beyond_the_wait_delays_the_first_correct_word(tmp_path):
    found = wake.logic_wake(tmp_path, 700.0)
    assert found["wake_cycles"] * found["ckc_period_ns"] < 700.0
    assert 700.0 <= found["en_to_data_ns"] < 800.0
    assert found["command_to_data_ns"] > found["en_to_data_ns"]


def test_recorded_words_cover_a_late_ready_time():
    assert wake.recorded_words(205.3) == 48
    assert wake.recorded_words(520.0) == 48
    assert wake.recorded_words(520.0 + 10 * 12.8) == 58
    assert wake.recorded_words(520.0 + 10.5 * 12.8) == 59
    for bad in (-1.0, float("nan")):
        with pytest.raises(wake.WakeError):
            wake.recorded_words(bad)


def test_an_unsettled_error_is_told_apart():
    time = np.linspace(0, 800e-9, 801)
    with pytest.raises(wake.NotSettled):
        wake.settle_time(time, 5.0 * np.exp(-time / 2e-6), 0.0)


# THRESHOLD AGAINST THE AUXILIARY COMMON MODE

def with_gap(time, waves, amplitude, tau):
    """The auxiliary gates of every slicer `amplitude` volts above their trained level at EN, decaying."""
    gap = decay(time, START, 0, tau, amplitude)
    for k in range(len(wake.CODES)):
        for side in ("auxp", "auxn"):
            waves[f"v(xlane.xslicer{k}.{side})"] = waves[f"v(xlane.xslicer{k}.{side})"] + gap
    return waves


def test_threshold_error_adds_the_common_mode_through_the_sensitivity():
    time, waves, trained = synthetic([1e-9] * len(wake.CODES))
    waves = with_gap(time, waves, 0.030, 40e-9)
    for slope in (0.5, 1.0):
        figures = wake.wake_figures(time, waves, trained, VDD, sensitivity=[slope, slope])
        expected = 40e-9 * np.log(slope * 30.0 / wake.BAND_MV)
        assert figures["settle_ns"] == pytest.approx(1e9 * expected, rel=0.02)
        assert figures["settle_dac_ns"] < 20
        assert figures["aux_sensitivity_low"] == figures["aux_sensitivity_high"] == slope
    unjudged = wake.wake_figures(time, waves, trained, VDD)
    assert unjudged["settle_ns"] == unjudged["settle_dac_ns"] < 20
    negative = wake.wake_figures(time, waves, trained, VDD, sensitivity=[-0.5, -0.5])
    assert negative["settle_ns"] == pytest.approx(1e9 * 40e-9 * np.log(15.0 / wake.BAND_MV), rel=0.02)


def test_worst_slicer_follows_the_larger_sensitivity_in_either_order():
    time, waves, trained = synthetic([1e-9] * len(wake.CODES))
    waves = with_gap(time, waves, 0.030, 40e-9)
    low = wake.wake_figures(time, waves, trained, VDD, sensitivity=[0.8, 0.2])
    high = wake.wake_figures(time, waves, trained, VDD, sensitivity=[0.2, 0.8])
    assert low["settle_worst_code"] == -64 and high["settle_worst_code"] == 63
    assert low["settle_ns"] == pytest.approx(high["settle_ns"], rel=1e-6)
    assert low["settle_ns"] == pytest.approx(1e9 * 40e-9 * np.log(24.0 / wake.BAND_MV), rel=0.02)


def test_sensitivity_is_linear_in_the_code():
    assert wake.code_sensitivities([0.8, 0.2])[[0, -1]] == pytest.approx([0.8, 0.2])
    middle = wake.CODES.index(0)
    assert wake.code_sensitivities([0.8, 0.2])[middle] == pytest.approx(0.8 - 0.6 * 64 / 127)
    for bad in ([0.5], [0.5, np.nan], [0.1, 0.2, 0.3]):
        with pytest.raises(wake.WakeError):
            wake.code_sensitivities(bad)


CELLS = """.subckt hs_term RXP RXN
r1 RXP RXN 100
.ends hs_term
.subckt hs_slicer INP INN CK VDDA VSSA
XM14 cmmirror auxmid cmtail VSSA sg13_lv_nmos w=2u l=1u
XM15 cmgate inmid cmtail VSSA sg13_lv_nmos w=2u l=1u
X5 auxn auxmid VSSA rhigh l=24u w=0.5u
.ends hs_slicer
"""


def test_shifted_netlist_moves_only_the_loop_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    text = wake.shifted_netlist(netlist, tmp_path / "run").read_text()
    assert ".subckt hs_slicer INP INN CK VDDA VSSA params: aux_shift=0\nvaux_shift auxmid auxsense {aux_shift}\n" in text
    assert "XM14 cmmirror auxsense cmtail VSSA" in text
    assert "XM15 cmgate inmid cmtail VSSA" in text and "X5 auxn auxmid VSSA" in text
    assert text.replace(" params: aux_shift=0\nvaux_shift auxmid auxsense {aux_shift}", "").replace(
        "auxsense", "auxmid") == CELLS


@pytest.mark.parametrize("change", [lambda text: text.replace("XM14 cmmirror auxmid", "XM14 cmmirror other"),
                                    lambda text: text.replace("XM15 cmgate inmid", "XM15 cmmirror auxmid"),
                                    lambda text: text.replace("hs_slicer", "hs_other")])
def test_shifted_netlist_of_another_slicer_fails(tmp_path, change):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(change(CELLS))
    with pytest.raises(wake.WakeError):
        wake.shifted_netlist(netlist, tmp_path / "run")


def test_each_staircase_slicer_gets_its_own_shift():
    deck = "Xslicer0 a b ck hs_slicer\nXslicer1 c d ck hs_slicer\n"
    assert wake.shift_slicers(deck, [-0.02, 0.02]) == \
        "Xslicer0 a b ck hs_slicer aux_shift=-0.02\nXslicer1 c d ck hs_slicer aux_shift=0.02\n"
    with pytest.raises(wake.WakeError):
        wake.shift_slicers(deck, [0.0, 0.0, 0.0])
