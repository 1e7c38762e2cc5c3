import numpy as np
import pytest

import mismatch as mm

REFERENCE = 3e-3
LSB = 7e-3                      # DAC volts a code
TRANSFER = REFERENCE / LSB      # threshold over DAC voltage


def dac_volts(bump_code=None, bump=0.0):
    volts = LSB * np.arange(-64, 64, dtype=float)
    if bump_code is not None:
        volts[bump_code + 64:] += bump
    return volts


def threshold_of(volts, offset, transfer=TRANSFER):
    return lambda code: offset + transfer * volts[code + 64]


# SYNTHETIC LOGS

def count_lines(ones_at, decisions=3, first=8):
    """The search's seven steps and two recounts, with ones_at(code, count) ones in each count."""
    lines = []

    def decide(code):
        count = first if not lines else decisions
        ones = ones_at(code, count)
        if len(lines) < 7:
            lines.append(f"trim_step bit={6 - len(lines)} trial={code + 64} ones={ones} decisions={count}")
        else:
            lines.append(f"trim_recount trial={code + 64} ones={ones} decisions={count}")
        return ones * mm.HARDWARE_DECISIONS / count
    trim = mm.sar_search(decide)
    return trim, lines


def trim_lines(threshold, decisions=3, first=8):
    """Counts of a noiseless slicer whose input sits at 0 V."""
    return count_lines(lambda code, count: count if 0 > threshold(code) else 0, decisions, first)


def make_log(threshold, volts, codes=None, width=0.5e-3):
    trim, steps = trim_lines(threshold)
    reach = max(mm.span_codes(REFERENCE))
    codes = codes if codes is not None else sorted({-64, 63, trim,
                                                     mm.saturate(trim - reach), mm.saturate(trim + reach)})
    lines = ["offset_cal_v = 1.2E-04", "cal_residual_v = 0.000254703", "cal_leak_v = 3.18276E-06",
             "cal_sampled_v = 4.1E-05", "decisions_per_step = 3"] + steps
    lines += [f"trim_code = {trim}", "inconsistent_decisions = 0"]
    for code in codes:
        middle = threshold(code)
        lines.append(f"threshold code={code} low={middle - width / 2:.6g} high={middle + width / 2:.6g} "
                     f"probes=5 finished=1")
    lines += [f"dac code={code} volts={volts[code + 64]:.6g}" for code in range(-64, 64)]
    return "\n".join(lines) + "\n", trim


def run_figures(text, reference=REFERENCE):
    scalars, steps, recounts, measured = mm.parse_log(text)
    return mm.figures(scalars, steps, recounts, measured, mm.dac.parse_log(text), reference)


def queued(counts, below, above):
    """decide() with ones of 64 from a queue at the codes in counts, `below` under them and `above` over
    them; it records the codes that it was asked for."""
    queues = {code: list(values) for code, values in counts.items()}
    asked = []

    def decide(code):
        asked.append(code)
        if code in queues:
            return queues[code].pop(0)
        return below if code < min(queues) else above
    return decide, asked


# CODES AND SEARCH

def test_span_reaches_the_ends():
    assert mm.span_codes(3e-3) == list(range(-40, 41))
    assert max(mm.span_codes(2.9e-3)) == 42
    assert max(mm.span_codes(1.5e-3)) == 80
    with pytest.raises(mm.BenchError):
        mm.span_codes(0)


@pytest.mark.parametrize("offset, trim", [(-10.2e-3, 3), (10.2e-3, -4), (0.5, -64), (-0.5, 63), (-0.1e-3, 0)])
def test_search_finds_the_last_code_below_the_input(offset, trim):
    def decide(code):
        return 64 if 0 > offset + 3e-3 * code else 0
    assert mm.sar_search(decide) == trim


def test_search_keeps_a_bit_only_above_half():
    assert mm.sar_search(lambda code: 32) == -64
    assert mm.sar_search(lambda code: 33) == 63


@pytest.mark.parametrize("near, trim", [(25, -2), (0, -3), (40, -2)])
def test_search_rounds_to_the_nearer_end(near, trim):
    # all ones up to code -3, `near` of 64 at code -2, none above
    def decide(code):
        return 64 if code <= -3 else near if code == -2 else 0
    assert mm.sar_search(decide) == trim


def test_search_rounding_needs_more_than_the_decisions():
    # 40 ones at code 7 and 24 at code 8 put the half-ones point exactly between them
    def decide(code):
        return 64 if code < 7 else 40 if code == 7 else 24 if code == 8 else 0
    assert mm.sar_search(decide) == 7


@pytest.mark.parametrize("at_minus_3, at_minus_2, trim", [
    ((40, 50), (20, 30), -2),    # the search's own pair, 40 + 20, would stay at -3
    ((64, 50), (25, 10), -3),    # the search's own pair, 64 + 25, would round to -2
])
def test_search_rounds_on_the_recounts_and_not_on_its_own_counts(at_minus_3, at_minus_2, trim):
    decide, asked = queued({-3: at_minus_3, -2: at_minus_2}, 64, 0)
    assert mm.sar_search(decide) == trim
    # u = 61 (code -3): bits 6 and 1 cleared, the rest kept; then u and u + 1 again
    assert asked == [0, -32, -16, -8, -4, -2, -3, -3, -2]


@pytest.mark.parametrize("recounts, trim", [((33, 32), 63), ((33, 31), 62), ((20, 10), 62)])
def test_search_at_the_top_counts_code_63_twice(recounts, trim):
    decide, asked = queued({63: (33,) + recounts}, 64, 0)
    assert mm.sar_search(decide) == trim
    assert asked[-3:] == [63, 63, 63]


@pytest.mark.parametrize("bottom, trim", [(64, -63), (50, -64), (40, -64)])
def test_search_at_the_bottom_counts_code_minus_64_first(bottom, trim):
    # every trial is cleared, with 14 ones at code -63; code -64 is counted only in the rounding,
    # where 64 + 14 rounds up, 50 + 14 is exactly 64 and stays, and 40 + 14 stays
    decide, asked = queued({-64: (bottom,), -63: (14, 14)}, 0, 0)
    assert mm.sar_search(decide) == trim
    assert asked == [0, -32, -48, -56, -60, -62, -63, -64, -63]


SEARCH_TO_CODE_3 = [(6, 64, 8, 8), (5, 96, 0, 3), (4, 80, 0, 3), (3, 72, 0, 3), (2, 68, 0, 3), (1, 66, 3, 3),
                    (0, 67, 2, 3)]


@pytest.mark.parametrize("ones_above, trim", [(1, 3), (2, 4)])
def test_deck_recounts_of_three_decisions_round_only_above_half(ones_above, trim):
    # 2 and 1 of 3 are 64 of 64 exactly, which stays at code 3; 2 and 2 of 3 round up
    steps = [dict(bit=bit, trial=trial, ones=ones, decisions=count) for bit, trial, ones, count in SEARCH_TO_CODE_3]
    recounts = [dict(trial=67, ones=2, decisions=3), dict(trial=68, ones=ones_above, decisions=3)]
    mm.check_trim(steps, recounts, trim, mm.HARDWARE_DECISIONS)
    with pytest.raises(mm.BenchError):
        mm.check_trim(steps, recounts, 7 - trim, mm.HARDWARE_DECISIONS)


def test_data_source_swings_both_ways_with_real_edges():
    points = [float(value) for value in mm.data_pwl([1, 1, 0, 1], 1e-9, 0.4).split()]
    times, levels = points[0::2], points[1::2]
    assert levels[0] == 0 and max(levels) == pytest.approx(0.4) and min(levels) == pytest.approx(-0.4)
    assert times[2] - times[1] == pytest.approx(mm.DATA_EDGE)
    assert np.all(np.diff(times) >= 0)


# TRANSFER AND FIGURES

def test_threshold_map_keeps_each_codes_dac_error():
    volts = dac_volts(bump_code=10, bump=3.5e-3)
    threshold = threshold_of(volts, 0.0)
    measured = {code: threshold(code) for code in (-64, 0, 40, 63)}
    found = mm.threshold_map(measured, volts)
    assert found[9] == pytest.approx(threshold(9), abs=1e-9)
    assert found[10] - found[9] == pytest.approx(TRANSFER * (LSB + 3.5e-3), abs=1e-9)


def test_threshold_map_refuses_too_few_or_falling_codes():
    volts = dac_volts()
    with pytest.raises(mm.BenchError):
        mm.threshold_map({0: 0.0}, volts)
    with pytest.raises(mm.BenchError):
        mm.threshold_map({-64: 0.1, 63: -0.1}, volts)
    with pytest.raises(mm.BenchError):
        mm.threshold_map({-40: -0.1, 63: 0.2}, volts)
    with pytest.raises(mm.BenchError):
        mm.threshold_map({-64: -0.2, 63: 0.2}, volts[:100])


def test_ideal_slicer_has_no_error():
    volts = dac_volts()
    text, trim = make_log(threshold_of(volts, -0.5e-3), volts)
    result = run_figures(text)
    assert trim == 0
    assert result["trim_code"] == 0
    assert result["threshold_error_mv"] == pytest.approx(0.5, abs=1e-3)
    assert result["step_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["nominal_step_mv"] == pytest.approx(3.0, abs=1e-6)


def test_gain_error_shows_at_the_span_ends():
    volts = dac_volts()
    # 10% more step and a trimmed offset: the worst is 40 codes out, 12 mV
    text, trim = make_log(threshold_of(volts, -20.1e-3, 1.1 * TRANSFER), volts)
    result = run_figures(text)
    assert trim == 6
    assert result["threshold_error_mv"] == pytest.approx(12.0 + 0.3, abs=0.05)
    assert result["step_mv"] == pytest.approx(3.3, abs=1e-6)
    assert result["untrimmed_error_mv"] == pytest.approx(20.1 + 0.3 * 40, abs=0.05)
    assert result["offset_mv"] == pytest.approx(-20.1, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_error_is_found_on_either_side(sign):
    # 20 mV more DAC voltage beyond code 30, or less below code -30, moves those thresholds by 8.6 mV
    volts = dac_volts()
    if sign > 0:
        volts[30 + 64:] += 20e-3
    else:
        volts[:-30 + 64 + 1] -= 20e-3
    threshold = threshold_of(volts, -1.5e-3)
    text, trim = make_log(threshold, volts)
    result = run_figures(text)
    assert trim == 0
    errors = [threshold(c) - c * REFERENCE for c in range(-40, 41)]
    worst = int(np.argmax(np.abs(errors))) - 40
    assert worst * sign >= 30
    assert result["threshold_error_mv"] == pytest.approx(1e3 * abs(errors[worst + 40]), abs=1e-3)
    assert result["threshold_error_mv"] > 5


def test_trimmed_range_takes_the_smaller_side():
    volts = dac_volts()
    text, trim = make_log(threshold_of(volts, 30e-3), volts)
    result = run_figures(text)
    zero = 30e-3 + REFERENCE * trim
    assert result["trimmed_range_mv"] == pytest.approx(1e3 * (zero - (30e-3 - 64 * REFERENCE)), abs=1e-3)
    text, trim = make_log(threshold_of(volts, -30e-3), volts)
    result = run_figures(text)
    zero = -30e-3 + REFERENCE * trim
    assert result["trimmed_range_mv"] == pytest.approx(1e3 * ((-30e-3 + 63 * REFERENCE) - zero), abs=1e-3)


def test_reference_step_is_the_constant_and_not_the_sample():
    volts = dac_volts()
    text, _ = make_log(threshold_of(volts, 0.0, 1.2 * TRANSFER), volts)
    result = run_figures(text)
    assert result["reference_step_mv"] == pytest.approx(1e3 * REFERENCE)
    assert result["step_mv"] == pytest.approx(3.6, abs=1e-6)
    # trimmed to code -1, so the low end is 41 codes of 3.6 mV against 40 of 3 mV
    assert result["threshold_error_mv"] == pytest.approx(41 * 3.6 - 40 * 3.0, abs=0.01)


def test_saturated_code_counts_as_error():
    volts = dac_volts()
    text, trim = make_log(threshold_of(volts, -0.1), volts)
    result = run_figures(text)
    assert trim == 33
    assert result["threshold_error_mv"] > 20


# BROKEN LOGS

def good_log():
    volts = dac_volts()
    return make_log(threshold_of(volts, -10.2e-3), volts)[0]


@pytest.mark.parametrize("old, new", [
    ("trim_code = 3", "trim_code = x3"),
    ("trim_code = 3\n", ""),
    ("cal_residual_v = 0.000254703\n", ""),
    ("inconsistent_decisions = 0", "inconsistent_decisions = 0\ninconsistent_decisions = 1"),
    ("finished=1", "finished=0"),
    ("trim_step bit=6", "trim_step bit=5"),
    ("dac code=17 volts", "dac code=17 volt"),
    ("trim_recount trial=68", "trim_recount trial=69"),
    ("trim_recount trial=68 ones=0", "trim_recount trial=68 ones=4"),
    ("trim_recount trial=67 ones=3", "trim_recount trial=67 ones=x"),
    ("trim_recount trial=68 ones=0 decisions=3\n", ""),
])
def test_garbled_or_missing_lines_fail(old, new):
    text = good_log()
    assert old in text
    with pytest.raises((mm.BenchError, mm.dac.BenchError)):
        run_figures(text.replace(old, new, 1))


def test_unfinished_search_fails():
    with pytest.raises(mm.BenchError, match="did not close"):
        mm.parse_log(good_log() + "search_unfinished = 1\n")


def test_reported_trim_must_follow_from_the_steps():
    text = good_log().replace("trim_code = 3", "trim_code = 4")
    with pytest.raises(mm.BenchError):
        run_figures(text)


def test_missing_end_code_fails():
    volts = dac_volts()
    text, _ = make_log(threshold_of(volts, 0.0), volts, codes=[-64, -40, 0, 40])
    with pytest.raises(mm.BenchError, match="63"):
        run_figures(text)


def test_empty_log_fails():
    with pytest.raises(mm.BenchError):
        mm.parse_log("")


# REFERENCE STEP OF EACH CORNER

def test_each_corner_has_its_own_reference_step():
    assert mm.reference_step("typical") == mm.STEP_REFERENCE == pytest.approx(3.2343e-3)
    assert mm.reference_step("slow") == mm.STEP_REFERENCES["slow"]
    assert mm.reference_step("fast") == mm.STEP_REFERENCES["fast"]
    assert mm.reference_step("slow") != mm.reference_step("fast")
    for step in mm.STEP_REFERENCES.values():
        assert 2.7e-3 < step < 4.0e-3


@pytest.mark.parametrize("corner", [None, "", "tt", "Slow", "nokit"])
def test_unknown_corner_has_no_reference_step(corner):
    with pytest.raises(mm.BenchError, match="reference step"):
        mm.reference_step(corner)


@pytest.mark.parametrize("judged, other", [("slow", "fast"), ("fast", "slow")])
def test_sample_is_judged_against_its_own_corners_step(judged, other):
    own, foreign = mm.reference_step(judged), mm.reference_step(other)
    volts = dac_volts()
    text, trim = make_log(threshold_of(volts, -0.5e-3, own / LSB), volts)
    assert trim == 0
    result = run_figures(text, own)
    assert result["reference_step_mv"] == pytest.approx(1e3 * own)
    assert result["threshold_error_mv"] == pytest.approx(0.5, abs=1e-3)

    # the same slicer against the other corner's step errs by the gap at the far end of that span
    reach = max(mm.span_codes(foreign))
    gap = reach * (own - foreign)
    expected = max(abs(-0.5e-3 + gap), abs(-0.5e-3 - gap))
    assert run_figures(text, foreign)["threshold_error_mv"] == pytest.approx(1e3 * expected, abs=1e-3)


def test_bench_without_a_corner_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(mm.BenchError, match="reference step"):
        mm.main()
