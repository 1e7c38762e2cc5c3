import numpy as np
import pytest

import lane_deck
import lane_run

UI = lane_run.UI


def synthetic_response(cursors, arrival, base=0.01, launch=10e-9):
    """A settled -1 stream at `base` plus twice a pulse of triangular cursors arriving at launch + arrival."""
    time = np.arange(0, launch + arrival + 80 * UI, 1e-12)
    h = np.zeros_like(time)
    for k, value in enumerate(cursors):
        centre = launch + arrival + k * UI
        h += value * np.clip(1 - np.abs(time - centre) / UI, 0, None)
    return time, base + 2 * h, launch


def test_pulse_is_half_the_step_from_the_settled_level():
    time, y, launch = synthetic_response([0.17, 0.05, -0.02], 30e-9)
    h, start, base = lane_run.extract_pulse(time, y, launch, time[-1])
    assert base == pytest.approx(0.01)
    peak = int(np.argmax(h))
    assert h[peak] == pytest.approx(0.17, abs=1e-4)
    assert np.interp(peak * lane_run.STEP + UI, lane_run.STEP * np.arange(len(h)), h) == pytest.approx(0.05, abs=1e-4)
    assert np.interp(peak * lane_run.STEP + 2 * UI, lane_run.STEP * np.arange(len(h)), h) == pytest.approx(-0.02, abs=1e-4)
    # the peak sits PULSE_LEAD_UI plus one UI of rise after the start of h
    assert start + peak * lane_run.STEP == pytest.approx(30e-9, abs=lane_run.STEP)


def test_inverted_pulse_keeps_its_sign():
    time, y, launch = synthetic_response([-0.1, -0.03], 20e-9)
    h, _, _ = lane_run.extract_pulse(time, y, launch, time[-1])
    assert h.min() == pytest.approx(-0.1, abs=1e-4)
    assert h.max() <= 1e-9


def test_flat_or_short_response_raises():
    time = np.arange(0, 100e-9, 1e-12)
    with pytest.raises(ValueError):
        lane_run.extract_pulse(time, np.zeros_like(time), 10e-9, 90e-9)
    time, y, launch = synthetic_response([0.1], 20e-9)
    with pytest.raises(ValueError):
        lane_run.extract_pulse(time, y, launch, launch + 25e-9)


def test_source_edges_are_centred_on_the_boundaries():
    points = np.array(lane_deck.symbol_pwl([1, 1, -1], 1e-9, 0, 0.4, 0.6).split(), dtype=float).reshape(-1, 2)
    # idle at 0.6 V, up by 0.4 V at the first boundary, down by 0.8 V at the third
    assert points[0].tolist() == [0.0, 0.6]
    assert points[1] == pytest.approx([1e-9 - 40e-12, 0.6])
    assert points[2] == pytest.approx([1e-9 + 40e-12, 1.0])
    assert points[3] == pytest.approx([1e-9 + 2 * UI - 40e-12, 1.0])
    assert points[4] == pytest.approx([1e-9 + 2 * UI + 40e-12, 0.2])
    assert len(points) == 5


def test_clock_edges_land_on_the_chosen_instant():
    instants = {"a0": 111.0e-9, "b0": 111.2e-9}
    delay = {"a0": 0.2e-9, "b0": 0.25e-9}
    plan = lane_run.clock_plan(instants, delay, 105e-9)
    for phase in "ab":
        # an even bit's sampling instant is the rising edge plus the pin delay
        sampled = plan[phase] + delay[phase + "0"] - lane_run.DATA_START - instants[phase + "0"]
        assert sampled / (2 * UI) == pytest.approx(round(sampled / (2 * UI)), abs=1e-6)
        assert plan[phase] >= 105e-9 + lane_run.CLOCK_START_UI * UI
        assert plan[phase] < 105e-9 + lane_run.CLOCK_START_UI * UI + 2 * UI


# PULSE DECK

def pulse_decks(tmp_path, half=False):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    symbols = -np.ones(20, dtype=int)
    symbols[10] = 1
    lane = lane_deck.lane_deck("pulse", header, netlist, 1.2, symbols, -1, [0] * 12, {"a": None, "b": None},
                              30e-9, ["v(xlane.fp)", "v(xlane.fn)"])
    return lane, lane_deck.pulse_deck("pulse", header, netlist, 1.2, symbols, 30e-9, half)


def section(deck, title):
    return next(block for block in deck.split("\n\n") if block.startswith(title))


def test_pulse_deck_keeps_source_channel_and_controls(tmp_path):
    lane, pulse = pulse_decks(tmp_path)
    for title in ("* SUPPLY", "* DATA SOURCE", "* REFERENCE AND CONTROLS"):
        assert section(pulse, title) == section(lane, title)
    assert pulse.splitlines()[:5] == lane.splitlines()[:5]
    assert section(pulse, ".options") == section(lane, ".options")


def test_pulse_deck_holds_the_lane_front_end_and_twelve_slicers(tmp_path):
    _, pulse = pulse_decks(tmp_path)
    body = section(pulse, "* FRONT END AND SLICERS").splitlines()
    lane = lane_deck.LANE.read_text().split("* CLOCKS")[0].split("* FRONT END")[1]
    wired = [line for line in lane.splitlines() if line and not line.startswith("*")]
    assert len(wired) == 24 and all(line in body for line in wired)
    cells = [line.split()[-1] for line in body if line.lower().startswith("x")]
    assert sorted(set(cells)) == ["hs_bias", "hs_ctle", "hs_fanout", "hs_lane_frontend", "hs_slicer",
                                  "hs_term"]
    assert cells.count("hs_slicer") == 12 and body[-1].split()[0] == "xlane"
    for absent in ("hs_clkbuf", "hs_clkctl", "hs_div2", "hs_srlatch", "hs_demux", " hs_lane\n"):
        assert absent not in pulse
    for wire in ("cw_fan_p FP VSSA 100f", "cw_clk_a0 CK_a0 VSSA 40f", "cw_clkb_a1 CKB_a1 VSSA 40f"):
        assert wire in body


def test_stopped_clocks_hold_the_slicers_as_in_the_lane(tmp_path):
    _, pulse = pulse_decks(tmp_path)
    held = section(pulse, "* HELD SLICER CLOCKS").splitlines()
    assert "vck_low ck_low 0 0" in held and "vck_high ck_high 0 1.2" in held
    assert {line.split()[2]: line.split()[1] for line in held if line.startswith("r")} == \
        {"ck_a0": "ck_low", "ckb_a1": "ck_high", "ck_b0": "ck_low", "ckb_b1": "ck_high"}
    slicers = [line.split() for line in pulse.splitlines() if line.startswith("xslicer")]
    assert [words[3] for words in slicers] == ["CK_a0"] * 3 + ["CKB_a1"] * 3 + ["CK_b0"] * 3 + ["CKB_b1"] * 3


def test_half_speed_pulse_deck_ties_half_high(tmp_path):
    _, full = pulse_decks(tmp_path)
    _, half = pulse_decks(tmp_path, half=True)
    assert "rhalf half 0 1k" in full and "rhalf half vdda 1k" not in full
    assert "rhalf half vdda 1k" in half and "rhalf half 0 1k" not in half


@pytest.mark.parametrize("change", [
    lambda text: text.replace("* SLICERS", "* SLICER BANK"),
    lambda text: text.replace("xslicer11 ", "*xslicer11 "),
    lambda text: text.replace("xslicer5 FP FN CKB_a1", "xslicer5 FP FN CK_a1"),
    lambda text: text.replace("cw_clk_b0 CK_b0 VSSA 40f\n", ""),
])
def test_garbled_lane_top_fails(tmp_path, change):
    lane = tmp_path / "hs_lane.spice"
    lane.write_text(change(lane_deck.LANE.read_text()))
    with pytest.raises(RuntimeError):
        lane_deck.frontend_subcircuit(lane)


def test_operating_point_deck_is_the_pulse_deck_awake(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    op = lane_deck.pulse_deck("op", header, netlist, 1.2, [-1], 0, op=True)
    _, pulse = pulse_decks(tmp_path)
    assert section(op, "* FRONT END AND SLICERS") == section(pulse, "* FRONT END AND SLICERS")
    assert "ven en_s 0 1.2" in op and "PWL(0 0 2n" not in op
    assert "\nop\n" in op and "tran " not in op
    assert "print v(xlane.fp) v(xlane.fn)" in op


def test_nominal_model_places_on_its_own_pulse(tmp_path, monkeypatch):
    step = lane_run.STEP
    grid = np.arange(int(40 * UI / step)) * step
    h = 0.17 * np.clip(1 - np.abs(grid - 6 * UI) / UI, 0, None) + 0.03 * np.clip(1 - np.abs(grid - 7 * UI) / UI, 0, None)
    calls = []

    def fake_pulse(header, netlist, vdd, folder, half=False):
        calls.append(half)
        return h, 100e-9, -0.002
    monkeypatch.setattr(lane_run, "model_pulse", fake_pulse)
    figures = lane_run.nominal_model("header", "cells", 1.2, tmp_path)
    assert calls == [False]
    assert figures["pulse_main_mv"] == pytest.approx(170, abs=0.5)
    assert figures["pulse_h1_mv"] == pytest.approx(30, abs=0.5)
    assert figures["frontend_offset_mv"] == pytest.approx(-2.0)
    assert figures["log10_ber_model"] < -12
    assert 0 < figures["phase_offset_ps"] <= 400
    assert (tmp_path / "model_nominal.json").is_file()


class FlashModel:
    """The parts of a sample's model that the clipped flash reads: every slicer off by +1 mV."""

    def __init__(self, h):
        self.h, self.step, self.ui, self.skew = h, lane_run.STEP, UI, 10e-12
        self.reference_step = 3e-3

    def errors(self, slicers, codes):
        return np.full(len(codes), 1e-3)


def test_clipped_flash_stacks_its_codes_on_the_dac_limits():
    # cursors of 200 and 100 mV reach +-300 mV, beyond the +-120 mV that the DAC sets
    step = lane_run.STEP
    grid = np.arange(int(10 * UI / step)) * step
    h = 0.2 * np.clip(1 - np.abs(grid - 3 * UI) / UI, 0, None) + 0.1 * np.clip(1 - np.abs(grid - 4 * UI) / UI, 0, None)
    model = FlashModel(h)
    sets = lane_run.clipped_flash(model)
    assert len(sets) == 2
    (even, nominal, errors), (odd, _, _) = sets
    assert odd[0] - even[0] == pytest.approx(model.skew)
    assert np.allclose(errors, 1e-3)
    codes = np.round(nominal[0] / model.reference_step).astype(int)
    assert codes.tolist()[:4] == [-40] * 4 and codes.tolist()[-4:] == [40] * 4
    assert np.all(np.diff(codes) >= 0) and codes[7] == 0


def test_a_sample_is_judged_against_its_own_corners_step(monkeypatch):
    import mismatch
    for corner, step in mismatch.STEP_REFERENCES.items():
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert lane_run.sample_reference_step() == step
    assert mismatch.STEP_REFERENCES["slow"] != mismatch.STEP_REFERENCES["typical"]
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    with pytest.raises(mismatch.BenchError):
        lane_run.sample_reference_step()
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(mismatch.BenchError):
        lane_run.sample_reference_step()
