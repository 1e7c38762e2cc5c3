import numpy as np
import pytest

import lane_deck
import lane_run
import wake

UI = lane_run.UI
CODES = np.array([-40, -20, -5, 5, 20, 40, -35, -15, 0, 10, 25, 45])
VOLTS_PER_CODE = 2e-3
COMMON = 0.70
AUX_COMMON = 0.62
SENSITIVITY = [-0.8, 0.8]


def trained_state():
    values = {"v(xlane.fp)": COMMON, "v(xlane.fn)": COMMON}
    for k, code in enumerate(CODES):
        values[f"v(xlane.xslicer{k}.auxp)"] = AUX_COMMON - code * VOLTS_PER_CODE / 2
        values[f"v(xlane.xslicer{k}.auxn)"] = AUX_COMMON + code * VOLTS_PER_CODE / 2
    return values


def run_from(trained, time, moves=None):
    """Waveforms held at the trained state, with each (net, shift) of `moves` added from 100 ns on."""
    waves = {name: np.full_like(time, value) for name, value in trained.items()}
    for name, shift in (moves or {}).items():
        waves[name] = waves[name] + np.where(time >= 100e-9, shift, 0.0)
    return waves


TIME = np.arange(0, 200e-9, 10e-12)
LATE = [150e-9] * 12
EARLY = [50e-9] * 12


def settle(waves, instants=LATE, trained=None):
    return lane_run.threshold_settle(TIME, waves, trained or trained_state(), CODES, SENSITIVITY, instants)


def test_settled_run_gives_zero():
    figures = settle(run_from(trained_state(), TIME))
    assert figures["threshold_settle_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["threshold_settle_edge_mv"] == pytest.approx(0, abs=1e-9)


def test_dac_error_is_referred_through_the_step_bound():
    # half a code of DAC differential is 2 mV at the input with the 4 mV step bound
    waves = run_from(trained_state(), TIME, {"v(xlane.xslicer3.auxn)": VOLTS_PER_CODE / 2})
    figures = settle(waves)
    assert figures["threshold_settle_dac_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["threshold_settle_slicer"] == 3
    # the one-sided move also shifts the common mode by a quarter code, weighted at code 5
    slope = np.interp(5, wake.SENSITIVITY_CODES, SENSITIVITY)
    expected = 2.0 + abs(slope) * 1e3 * VOLTS_PER_CODE / 4
    assert figures["threshold_settle_mv"] == pytest.approx(expected, rel=1e-6)


def test_common_mode_gap_is_weighted_by_the_sensitivity_at_the_code():
    shift = 3e-3
    moves = {f"v(xlane.xslicer0.{side})": shift for side in ("auxp", "auxn")}
    figures = settle(run_from(trained_state(), TIME, moves))
    slope = np.interp(-40, wake.SENSITIVITY_CODES, SENSITIVITY)
    assert figures["threshold_settle_dac_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["threshold_settle_aux_cm_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["threshold_settle_mv"] == pytest.approx(3.0 * abs(slope), rel=1e-6)


def test_input_common_mode_moves_every_gap():
    moves = {"v(xlane.fp)": 2e-3, "v(xlane.fn)": 2e-3}
    figures = settle(run_from(trained_state(), TIME, moves))
    assert figures["threshold_settle_aux_cm_mv"] == pytest.approx(2.0, rel=1e-6)
    # code 45 sits furthest out, so it has the largest sensitivity
    assert figures["threshold_settle_slicer"] == 11


def test_error_after_the_instant_is_not_counted():
    waves = run_from(trained_state(), TIME, {"v(xlane.xslicer5.auxn)": 5 * VOLTS_PER_CODE})
    assert settle(waves, EARLY)["threshold_settle_mv"] == pytest.approx(0, abs=1e-9)
    assert settle(waves, LATE)["threshold_settle_mv"] > 20


@pytest.mark.parametrize("first, second", [(1, 7), (7, 1)])
def test_worst_slicer_is_picked_in_either_order(first, second):
    moves = {f"v(xlane.xslicer{first}.auxn)": 2 * VOLTS_PER_CODE,
             f"v(xlane.xslicer{second}.auxp)": -VOLTS_PER_CODE}
    figures = settle(run_from(trained_state(), TIME, moves))
    assert figures["threshold_settle_slicer"] == first
    assert figures["threshold_settle_dac_mv"] == pytest.approx(8.0, rel=1e-6)


def test_each_slicer_is_read_at_its_own_instant():
    waves = run_from(trained_state(), TIME, {"v(xlane.xslicer9.auxn)": VOLTS_PER_CODE})
    instants = list(LATE)
    instants[9] = 50e-9
    assert settle(waves, instants)["threshold_settle_mv"] == pytest.approx(0, abs=1e-9)


def test_kickback_within_the_period_leaves_the_mean():
    # a ripple of one differential code, symmetric over each 1.6 ns period, is seen at its peak
    # but not in the mean
    trained = trained_state()
    waves = run_from(trained, TIME)
    ripple = VOLTS_PER_CODE / 2 * np.sin(2 * np.pi * TIME / (2 * UI))
    waves["v(xlane.xslicer2.auxn)"] = waves["v(xlane.xslicer2.auxn)"] + ripple
    waves["v(xlane.xslicer2.auxp)"] = waves["v(xlane.xslicer2.auxp)"] - ripple
    instant = 150e-9 + 2 * UI / 4 - np.mod(150e-9, 2 * UI)
    figures = settle(waves, [instant] * 12)
    assert figures["threshold_settle_edge_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["threshold_settle_mv"] < 0.05


def test_drift_is_kept_in_the_mean():
    # the same ripple on a drift of half a code keeps the drift's 2 mV
    trained = trained_state()
    waves = run_from(trained, TIME, {"v(xlane.xslicer2.auxn)": VOLTS_PER_CODE / 4,
                                     "v(xlane.xslicer2.auxp)": -VOLTS_PER_CODE / 4})
    ripple = VOLTS_PER_CODE / 2 * np.sin(2 * np.pi * TIME / (2 * UI))
    waves["v(xlane.xslicer2.auxn)"] = waves["v(xlane.xslicer2.auxn)"] + ripple
    waves["v(xlane.xslicer2.auxp)"] = waves["v(xlane.xslicer2.auxp)"] - ripple
    figures = settle(waves)
    assert figures["threshold_settle_mv"] == pytest.approx(2.0, rel=1e-2)
    assert figures["threshold_settle_slicer"] == 2


@pytest.mark.parametrize("net", ["v(xlane.xslicer11.auxp)", "v(xlane.fn)"])
def test_missing_net_fails(net):
    waves = run_from(trained_state(), TIME)
    del waves[net]
    with pytest.raises(wake.WakeError):
        settle(waves)
    trained = trained_state()
    del trained[net]
    with pytest.raises(wake.WakeError):
        settle(run_from(trained_state(), TIME), trained=trained)


def test_wrong_counts_or_instant_outside_the_run_fail():
    waves = run_from(trained_state(), TIME)
    with pytest.raises(wake.WakeError):
        settle(waves, LATE[:11])
    with pytest.raises(wake.WakeError):
        settle(waves, [250e-9] * 12)
    with pytest.raises(wake.WakeError):
        lane_run.threshold_settle(TIME, waves, trained_state(), CODES[:11], SENSITIVITY, LATE)


def test_dac_falling_with_the_code_fails():
    trained = trained_state()
    for k in range(12):
        trained[f"v(xlane.xslicer{k}.auxp)"], trained[f"v(xlane.xslicer{k}.auxn)"] = \
            trained[f"v(xlane.xslicer{k}.auxn)"], trained[f"v(xlane.xslicer{k}.auxp)"]
    with pytest.raises(wake.WakeError):
        settle(run_from(trained, TIME), trained=trained)


def test_first_counted_bit_of_each_parity():
    instants = {"a0": 110.0e-9, "a1": 110.3e-9, "b0": 110.05e-9, "b1": 110.35e-9}
    delay = {"a0": 280e-12, "a1": 290e-12, "b0": 280e-12, "b1": 290e-12}
    found = lane_run.first_counted_edges(instants, delay)
    start = lane_deck.DATA_START + lane_run.FILL_UI * UI
    assert found[:3] == pytest.approx([start + 110.0e-9 - 280e-12] * 3)
    assert found[3:6] == pytest.approx([start + UI + 110.3e-9 - 290e-12] * 3)
    assert found[6:9] == pytest.approx([start + 110.05e-9 - 280e-12] * 3)
    assert found[9:] == pytest.approx([start + UI + 110.35e-9 - 290e-12] * 3)


# DECK

def deck_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return header, netlist


def test_awake_lane_deck_holds_en_high_from_the_operating_point(tmp_path):
    header, netlist = deck_files(tmp_path)
    common = (header, netlist, 1.2, [1, -1], 0, [0] * 12, {"a": 10e-9, "b": 10.1e-9}, 20e-9, ["v(q0)"])
    waking = lane_deck.lane_deck("lane", *common)
    awake = lane_deck.lane_deck("lane", *common, awake=True)
    assert "ven en_s 0 PWL(0 0 2n 0 2.1n 1.2)" in waking
    assert "ven en_s 0 1.2" in awake and "PWL(0 0 2n" not in awake
    assert "tran " in awake and "\nop\n" not in awake


def test_awake_transient_starts_with_the_release_flops_cleared(tmp_path):
    header, netlist = deck_files(tmp_path)
    common = (header, netlist, 1.2, [1, -1], 0, [0] * 12, {"a": 10e-9, "b": 10.1e-9}, 20e-9, ["v(q0)"])
    awake = lane_deck.lane_deck("lane", *common, awake=True)
    cleared = [line for line in awake.splitlines() if line.startswith(".ic ")]
    assert cleared == [".ic v(xlane.xclkctl.first_q)=0 v(xlane.xclkctl.second_q)=0 v(xlane.xclkctl.third_q)=0"]
    # nowhere else: the waking deck clears them through EN, the operating point needs no start
    assert ".ic " not in lane_deck.lane_deck("lane", *common)
    assert ".ic " not in lane_deck.lane_deck("lane", *common, op=True)
    assert ".ic " not in lane_deck.pulse_deck("pulse", header, netlist, 1.2, [1], 20e-9, awake=True)


def test_release_flops_are_in_the_clock_path_cell():
    text = (lane_deck.ROOT / "cells" / "hs_clkctl.spice").read_text()
    for flop in lane_deck.RELEASE_FLOPS:
        assert f" {flop}_q " in text


def test_lane_deck_takes_the_short_channel(tmp_path):
    header, netlist = deck_files(tmp_path)
    short = lane_deck.short_channel(tmp_path)
    deck = lane_deck.lane_deck("lane", header, netlist, 1.2, [1], 0, [0] * 12, {"a": None, "b": None}, 20e-9,
                               ["v(q0)"], awake=True, channel=short)
    assert f".include {short.resolve()}" in deck
    assert f".include {lane_deck.CHANNEL.resolve()}" not in deck
    with pytest.raises(Exception):
        lane_deck.lane_deck("lane", header, netlist, 1.2, [1], 0, [0] * 12, {"a": None, "b": None}, 20e-9,
                            ["v(q0)"], channel=tmp_path / "missing.spice")
