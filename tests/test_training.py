import json
from pathlib import Path

import numpy as np
import pytest

import eye
import training as bench
import training_rule as rule
from prbs import follows_prbs7, prbs7

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"



# MAP ERROR

def test_map_error_sums_the_smaller_count_of_each_pattern():
    counts = np.zeros((2, 2, 2))
    counts[0, 0] = [30, 2]      # b1 = 0: pattern 1 seen twice with b0 = 0
    counts[1, 0] = [5, 28]
    counts[0, 1] = [31, 0]
    counts[1, 1] = [0, 33]
    assert rule.map_error(counts) == 2 + 5


@pytest.mark.parametrize("counts", [np.zeros((2, 2)), np.zeros((3, 2, 2)), -np.ones((2, 2, 2))])
def test_map_error_refuses_garbled_counts(counts):
    with pytest.raises(ValueError):
        rule.map_error(counts)


# TIE RULE

def test_open_eye_takes_the_middle():
    assert rule.pick(np.zeros(91)) == 45


def test_even_run_takes_the_lower_middle():
    assert rule.pick([3, 0, 0, 0, 0, 3]) == 2


def test_closed_eye_takes_the_least_error():
    errors = np.abs(np.arange(-10, 11) - 4) + 1.0
    assert rule.pick(errors) == 14


def test_taken_candidate_splits_the_run():
    # zero error everywhere, 0..9 left and 11..20 right of the taken 10: equal runs, the first wins
    assert rule.pick(np.zeros(21), taken=[10]) == 4


@pytest.mark.parametrize("longer_first", [True, False])
def test_longer_run_wins_in_either_order(longer_first):
    errors = np.ones(20)
    long_run, short_run = (slice(1, 8), slice(12, 15)) if longer_first else (slice(12, 19), slice(1, 4))
    errors[long_run] = 0
    errors[short_run] = 0
    expected = 4 if longer_first else 15
    assert rule.pick(errors) == expected


@pytest.mark.parametrize("starts", [(2, 10), (10, 2)])
def test_equal_runs_take_the_first_in_ascending_t(starts):
    errors = np.ones(20)
    for start in starts:
        errors[start:start + 3] = 0
    assert rule.pick(errors) == min(starts) + 1


def test_pick_refuses_bad_input():
    with pytest.raises(ValueError):
        rule.pick([])
    with pytest.raises(ValueError):
        rule.pick([0, np.nan])
    with pytest.raises(ValueError):
        rule.pick([0, 1], taken=[0, 1])


# GREEDY PLACEMENT OF ONE GROUP

def open_eye_counts(placed, level, t):
    # every threshold separates the bits perfectly: no pattern is shared by b0 = 0 and 1
    counts = np.zeros((2, 2, 2))
    counts[0, :, 0] = 32
    counts[1, :, 1] = 32
    return counts


def test_open_eye_places_middle_then_the_middles_of_the_runs_either_side():
    placed, _ = rule.place_group(open_eye_counts, np.arange(-45, 46))
    assert placed == {1: 0, 0: -23, 2: 23}


def test_closed_eye_places_at_a_known_best():
    # the middle slicer's error grows away from t = 7, the others are free
    def counts(placed, level, t):
        result = np.zeros((2, 2, 2))
        result[0, :, 0] = result[1, :, 1] = 32
        if level == 1:
            result[0, 0, 1] = abs(t - 7)
        return result
    placed, trace = rule.place_group(counts, np.arange(-20, 21))
    assert placed[1] == 7
    assert trace[1][27] == 0


def test_reference_on_a_model_eye_matches_the_rule():
    # a clean pulse of 100 mV: the eye is open over the whole candidate range
    dt, ui = 5e-12, 0.8e-9
    time = np.arange(400) * dt
    h = 0.1 * np.clip(1 - np.abs(time - 1.0e-9) / ui, 0, None)
    model_eye = eye.statistical_eye(h, dt, 1.0e-9, ui)
    transfer = {level: (0.0, 1e-3) for level in range(3)}
    placed, volts = rule.reference_group(model_eye, transfer, {0: 0, 1: 0, 2: 0}, bits=128, limit=45)
    assert placed == {1: 0, 0: -23, 2: 23}
    assert volts[0] == pytest.approx(-0.023)


def test_reference_moves_with_the_eye():
    # a slicer offset of -20 mV: the middle slicer still lands at the eye centre, 20 codes up
    dt, ui = 5e-12, 0.8e-9
    time = np.arange(400) * dt
    h = 0.03 * np.clip(1 - np.abs(time - 1.0e-9) / ui, 0, None)
    model_eye = eye.statistical_eye(h, dt, 1.0e-9, ui)
    transfer = {level: (-0.02, 1e-3) for level in range(3)}
    placed, volts = rule.reference_group(model_eye, transfer, {0: 0, 1: 0, 2: 0}, bits=128, limit=45)
    assert abs(volts[1]) <= 1.5e-3


# TABLES

def test_table_entries_of_an_open_eye_hit_the_floor():
    totals = np.full((2, 2), 64.0)
    hits = np.array([[0, 0], [64, 64]])          # output 1 exactly when b0 = 1
    entries = rule.table_entries(hits, totals, scale=10)
    assert entries[0, 1] == 60 and entries[1, 1] == 60      # 10 log2(64)
    assert entries[0, 0] == -60 and entries[1, 0] == -60


def test_table_entries_follow_the_previous_bit():
    totals = np.full((2, 2), 64.0)
    hits = np.array([[16, 0], [64, 32]])          # h[b0][b1]
    entries = rule.table_entries(hits, totals, scale=16)
    assert entries[0, 1] == round(16 * np.log2(64 / 16))
    assert entries[1, 1] == round(16 * np.log2(32 / 1))


@pytest.mark.parametrize("start", [0, 5, 93])
def test_condition_counts_match_the_pattern_from_any_start(start):
    # group 0 sees line UIs 4c and 4c + 2 of cycle c, each with the line bit before it
    cycles = 2032
    line = prbs7(4 * cycles + 127 + 1)[start:start + 4 * cycles + 1]
    counted = np.zeros((2, 2), dtype=int)
    for n in range(1, 4 * cycles + 1, 2):
        counted[line[n], line[n - 1]] += 1
    assert counted.tolist() == [[992, 1024], [1024, 1024]]
    assert rule.condition_counts(cycles).tolist() == counted.tolist()


@pytest.mark.parametrize("cycles", [0, 2048, 256])
def test_condition_counts_refuse_a_partial_period(cycles):
    with pytest.raises(ValueError):
        rule.condition_counts(cycles)


class StepEye:
    """A sample at +-1 V by the sent bit alone, as eye.statistical_eye would give it without noise."""

    def above(self, thresholds):
        result = np.zeros((2, 2, len(thresholds)))
        for i, t in enumerate(thresholds):
            result[1, :, i] = float(t < 1.0)
            result[0, :, i] = float(t < -1.0)
        return result


def test_reference_tables_use_the_exact_condition_counts():
    # an open eye: hits are N for b0 = 1 and none for b0 = 0, so output 1 after prev reads
    # S log2 N[0][prev] and output 0 reads -S log2 N[1][prev]; at S = 12 the 992 UIs of
    # (0, 0) give 119 where 1024 give 120
    tables = rule.reference_tables(StepEye(), [0.0], cycles=2032, scale=12)
    assert tables[0].tolist() == [[-120, 119], [-120, 120]]


def test_table_entries_refuse_impossible_counts():
    with pytest.raises(ValueError):
        rule.table_entries(np.array([[70, 0], [0, 0]]), np.full((2, 2), 64.0), 10)


# LANE SAMPLES

@pytest.fixture(scope="module")
def typical():
    return bench.load_corner(CASES / "corner_typical.json", CASES / "placement_typical.json")


def test_pattern_samples_follow_the_pulse(typical):
    bits, values, slopes = bench.pattern_samples(typical)
    assert len(bits) == 127 and follows_prbs7(np.concatenate([bits, bits])).size == 0
    for g in range(4):
        ones, zeros = values[g][bits == 1], values[g][bits == 0]
        # the typical eye is open by more than 100 mV either side
        assert ones.min() > 0.1 and zeros.max() < -0.1
    assert np.all(np.abs(slopes) < 1e9)


def test_load_corner_refuses_a_missing_key(tmp_path):
    (tmp_path / "corner.json").write_text('{"ui_s": 8e-10}')
    (tmp_path / "placement.json").write_text((CASES / "placement_typical.json").read_text())
    with pytest.raises(ValueError):
        bench.load_corner(tmp_path / "corner.json", tmp_path / "placement.json")


def test_error_rate_tells_good_codes_from_bad(typical):
    slicers = bench.transfer(typical, np.zeros(12))
    codes = [-23, 0, 23] * 4
    tables = np.tile(np.array([[[-60, 60], [-60, 60]]]), (12, 1, 1))
    good = bench.log10_ber(typical, bench.realised(slicers, codes), tables)
    assert good <= -12
    # every threshold far above the ones' level: every one is read as a zero
    bad = bench.log10_ber(typical, bench.realised(slicers, [60] * 12), tables)
    assert bad > -2


def test_corner_from_a_lane_run_matches_its_files(typical):
    record = json.loads((CASES / "placement_typical.json").read_text())
    corner = json.loads((CASES / "corner_typical.json").read_text())
    built = bench.corner_from(corner["pulse_v"], corner["dt_s"], corner["ui_s"], corner["pulse_start_s"],
                              {g: 1e-12 * t for g, t in record["instants_ps"].items()}, typical["scale"])
    for g in bench.GROUPS:
        assert built["instants"][g] == pytest.approx(typical["instants"][g], abs=1e-15)


def test_trace_reader_refuses_a_short_row(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("0 0.000 " + " ".join(["0"] * 12) + "\n1 1.5 " + " ".join(["1"] * 11) + "\n")
    with pytest.raises(ValueError):
        bench.read_trace(path)
    path.write_text("0 0.000 " + " ".join(["0"] * 12) + "\n")
    assert bench.read_trace(path)[0][2] == [0] * 12


def test_noise_split_comes_from_the_model_at_the_phase_offset(typical):
    split = bench.noise_split(typical)
    assert np.hypot(split["front"], split["slicer"]) == pytest.approx(1.5e-3, rel=1e-6)
    assert split["correlation"] == pytest.approx(eye.NOISE.rho(25e-12), abs=1e-3)
    assert 0 < split["correlation"] < 1
    assert split["jitter"] == pytest.approx(8e-12)
