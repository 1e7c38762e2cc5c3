import os
import stat

import numpy as np
import pytest

import slicer_char as sc


# CODES AND LOGS

def test_code_bits_are_twos_complement_sign_first():
    assert sc.code_bits(0) == [0] * 7
    assert sc.code_bits(-1) == [1] * 7
    assert sc.code_bits(63) == [0, 1, 1, 1, 1, 1, 1]
    assert sc.code_bits(-64) == [1, 0, 0, 0, 0, 0, 0]
    assert sc.code_bits(5) == [0, 0, 0, 0, 1, 0, 1]


@pytest.mark.parametrize("code", [64, -65, 1.5])
def test_code_out_of_range_raises(code):
    with pytest.raises(sc.CharacterisationError):
        sc.code_bits(code)


def test_log_with_error_raises():
    with pytest.raises(sc.CharacterisationError):
        sc.check_log("Circuit: x\nError: unknown subckt: xslicer0 hs_slicer\n")
    with pytest.raises(sc.CharacterisationError):
        sc.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    sc.check_log("Circuit: x\nNo. of Data Rows : 1200\n")


# WAVEFORM TABLES

def write_table(path, rows, names=("time", "v(vdda)", "v(q0)")):
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows)
    path.write_text(text + "\n")


def test_table_round_trip(tmp_path):
    rows = [(k * 1e-12, 1.2, 0.1 * k) for k in range(5)]
    write_table(tmp_path / "wave.txt", rows)
    table = sc.read_table(tmp_path / "wave.txt")
    assert np.allclose(sc.column(table, "v(q0)"), [0.0, 0.1, 0.2, 0.3, 0.4])
    with pytest.raises(sc.CharacterisationError):
        sc.column(table, "v(q1)")


def test_missing_table_raises(tmp_path):
    with pytest.raises(sc.CharacterisationError):
        sc.read_table(tmp_path / "absent.txt")


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(vdda) v(q0)\n0 1.2 0\n1e-12 1.2 nan\n2e-12 1.2 0.3\n")
    with pytest.raises(sc.CharacterisationError):
        sc.read_table(path)
    path.write_text("time v(vdda) v(q0)\n0 1.2 0\n1e-12 1.2\n2e-12 1.2 0.3\n")
    with pytest.raises(sc.CharacterisationError):
        sc.read_table(path)
    path.write_text("time v(vdda) v(q0)\n0 1.2 0\n1e-12 1.2 x0.1\n2e-12 1.2 0.3\n")
    with pytest.raises(sc.CharacterisationError):
        sc.read_table(path)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 2e-9, 2001)
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * time / 1e-9)
    assert np.allclose(sc.crossings(time, wave, 0.6, rising=False), [0.5e-9, 1.5e-9], atol=2e-12)
    assert np.allclose(sc.crossings(time, wave, 0.6 + 0.6 * np.sin(np.pi / 6), rising=True),
                       [1e-9 / 12, 1e-9 + 1e-9 / 12], atol=2e-12)


# THRESHOLD SEARCH

def test_threshold_from_clean_step():
    levels = np.linspace(-0.01, 0.01, 21)
    decisions = (levels > 0.0042).astype(int)
    assert sc.threshold_from_decisions(levels, decisions) == pytest.approx(0.0045, abs=1e-9)


def test_threshold_counts_zeros_through_dither():
    levels = np.arange(10) * 1e-3
    decisions = [0, 0, 0, 1, 0, 1, 1, 1, 1, 1]
    assert sc.threshold_from_decisions(levels, decisions) == pytest.approx(3.5e-3)


@pytest.mark.parametrize("decisions", [[0] * 10, [1] * 10, [1, 1, 1, 1, 1, 0, 0, 0, 0, 0],
                                       [0, 1, 0, 0, 0, 0, 0, 0, 1, 1]])
def test_threshold_outside_window_or_wrong_sign_raises(decisions):
    with pytest.raises(sc.CharacterisationError):
        sc.threshold_from_decisions(np.arange(10) * 1e-3, decisions)


def synthetic_slicer(true_threshold):
    def decide(group, sweeps, name):
        return [(np.asarray(levels) > true_threshold(code)).astype(int) for code, levels in zip(group, sweeps)]
    return decide


def test_search_finds_a_fraction_of_a_step():
    truth = {code: 3.3e-3 * code + 1.7e-3 for code in range(-64, 64)}
    codes = [-64, -32, -1, 0, 1, 31, 32, 63, 5, -5, 17, -17, 40]
    found = sc.search_thresholds(codes, synthetic_slicer(truth.get))
    assert np.allclose(found, [truth[code] for code in codes], atol=sc.SEARCH_RESOLUTION / 2)
    assert sc.SEARCH_RESOLUTION < 0.4 * 3.3e-3


def test_search_rounds_run_the_first_grid_then_the_middle_of_each_narrower_one():
    truth = {code: 3.3e-3 * code + 0.4e-3 for code in range(-64, 64)}
    seen = []

    def decide(group, sweeps, name):
        seen.append([np.array(levels) for levels in sweeps])
        return synthetic_slicer(truth.get)(group, sweeps, name)
    found = sc.search_thresholds([63, 0], decide)
    assert [len(levels) for levels in seen[0]] == [sc.SEARCH_FIRST_LEVELS] * 2
    assert all(len(levels) == sc.SEARCH_KEPT for sweeps in seen[1:] for levels in sweeps)
    assert len(seen) == 3

    # each narrowing round keeps the middle of a grid over 1.5 of the last spacings each side
    first, second = seen[0][0], seen[1][0]
    above = int(np.argmax(first > truth[63]))
    centre, half_width = (first[above - 1] + first[above]) / 2, 1.5 * (first[1] - first[0])
    grid = np.linspace(centre - half_width, centre + half_width, sc.SEARCH_LEVELS)
    cut = (sc.SEARCH_LEVELS - sc.SEARCH_KEPT) // 2
    assert np.allclose(second, grid[cut:cut + sc.SEARCH_KEPT], rtol=0, atol=1e-12)
    assert abs(found[0] - truth[63]) <= sc.SEARCH_RESOLUTION / 2


def test_search_moves_a_window_that_misses():
    # 60 mV at code 0 lies outside its first window of +-30 mV
    found = sc.search_thresholds([0, 10], synthetic_slicer(lambda code: 0.060 + 3.3e-3 * code))
    assert found[0] == pytest.approx(0.060, abs=sc.SEARCH_RESOLUTION / 2)
    assert found[1] == pytest.approx(0.093, abs=sc.SEARCH_RESOLUTION / 2)


def test_search_keeps_sign_and_order():
    found = sc.search_thresholds([10, -10], synthetic_slicer(lambda code: 4e-3 * code))
    assert found[0] == pytest.approx(0.040, abs=0.3e-3)
    assert found[1] == pytest.approx(-0.040, abs=0.3e-3)


@pytest.mark.parametrize("threshold", [0.35, -0.35])
def test_search_raises_when_threshold_is_out_of_reach(threshold):
    with pytest.raises(sc.CharacterisationError):
        sc.search_thresholds([0], synthetic_slicer(lambda code: threshold))


def test_search_raises_on_a_slicer_that_never_changes():
    def decide(group, sweeps, name):
        return [np.ones(len(levels), dtype=int) for levels in sweeps]
    with pytest.raises(sc.CharacterisationError):
        sc.search_thresholds([0, 5], decide)


def test_latch_decisions_read_after_each_edge():
    supply = 1.2
    wanted = [0, 1, 1, 0, 1]
    time = np.linspace(0, sc.edge_time(sc.WARM_CYCLES + len(wanted) + 1), 20001)
    latch = np.zeros_like(time)
    for j, bit in enumerate(wanted):
        start = sc.edge_time(sc.WARM_CYCLES + j) + 0.3e-9
        latch[time >= start] = supply * bit
    decided = sc.decisions_from_latch(time, latch, supply, sc.WARM_CYCLES, len(wanted))
    assert list(decided) == wanted


# SAMPLING INSTANT SEARCH

def synthetic_clock_path(rising_instant, falling_instant):
    def decide(rising_offsets, falling_offsets, name):
        return [[int(offset < rising_instant) for offset in rising_offsets],
                [int(offset < falling_instant) for offset in falling_offsets]]
    return decide


@pytest.mark.parametrize("rising, falling", [(0.31e-9, 0.27e-9), (0.27e-9, 0.31e-9)])
def test_sampling_search_finds_each_phase(rising, falling):
    # four rounds of three probes narrow a 1.2 ns window to brackets of about 9 ps, read at their middle
    found = sc.search_sampling_instants(synthetic_clock_path(rising, falling))
    assert found["ckout"] == pytest.approx(rising, abs=5e-12)
    assert found["ckoutb"] == pytest.approx(falling, abs=5e-12)


def test_sampling_search_raises_outside_window():
    with pytest.raises(sc.CharacterisationError):
        sc.search_sampling_instants(synthetic_clock_path(1.5e-9, 0.3e-9))


def test_bracket_rejects_wrong_edge_sense():
    with pytest.raises(sc.CharacterisationError):
        sc.transition_bracket([0.0, 1.0, 2.0, 3.0], [0, 0, 1, 1])
    with pytest.raises(sc.CharacterisationError):
        sc.transition_bracket([0.0, 1.0, 2.0, 3.0], [1, 0, 1, 0])
    assert sc.transition_bracket([0.0, 1.0, 2.0, 3.0], [1, 1, 0, 0]) == (1.0, 2.0)


# RESOLVE TIME

def resolve_waveforms(delays, supply=1.2):
    time = np.linspace(0, sc.edge_time(len(delays) + 1), 40001)
    clock = np.zeros_like(time)
    latch = np.zeros_like(time)
    edges = []
    level = 0.0
    for j, delay in enumerate(delays):
        edge = sc.edge_time(j)
        edges.append(edge)
        clock[(time >= edge + 40e-12) & (time < edge + sc.PERIOD / 2)] = supply
        level = supply - level
        latch[time >= edge + 40e-12 + delay] = level
    return time, clock, latch, edges


@pytest.mark.parametrize("delays", [[300e-12, 450e-12, 300e-12, 450e-12], [450e-12, 300e-12, 450e-12, 300e-12]])
def test_resolve_takes_the_worst_edge(delays):
    time, clock, latch, edges = resolve_waveforms(delays)
    found = sc.resolve_delays(time, clock, latch, 1.2, edges)
    assert found.max() == pytest.approx(450e-12, abs=2e-12)
    assert found.min() == pytest.approx(300e-12, abs=2e-12)


def test_resolve_without_latch_change_raises():
    time, clock, latch, edges = resolve_waveforms([300e-12, 300e-12])
    with pytest.raises(sc.CharacterisationError):
        sc.resolve_delays(time, clock, np.zeros_like(latch), 1.2, edges)


# NGSPICE RUNS

def fake_ngspice(folder, script):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.mark.parametrize("script", ["echo 'Error: no such vector v(q0)'\nexit 0\n", "exit 1\n"])
def test_run_raises_on_reported_error_or_exit_code(tmp_path, monkeypatch, script):
    bin_folder = fake_ngspice(tmp_path, script)
    monkeypatch.setenv("PATH", bin_folder + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(sc.CharacterisationError):
        sc.run_ngspice("* deck\n.end\n", tmp_path / "run", "deck")


def test_missing_waveform_after_clean_run_raises(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path, "echo 'No. of Data Rows : 10'\nexit 0\n")
    monkeypatch.setenv("PATH", bin_folder + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(sc.CharacterisationError):
        sc.simulate_sweep("header.lib", "netlist.spice", [0], [np.linspace(-0.01, 0.01, 5)], tmp_path / "run", "sweep")


# SLICER BENCH FIGURES

def bench_module():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "slicer.py"
    spec = importlib.util.spec_from_file_location("slicer_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_figures_from_a_linear_slicer():
    bench = bench_module()
    codes = bench.CODES
    found = [3.3e-3 * code + 2e-3 for code in codes]
    result = bench.figures(codes, found)
    assert result["step_mv"] == pytest.approx(3.3)
    assert result["nonmonotonic_steps"] == 0
    assert result["range_mv"] == pytest.approx(min(3.3 * 63 + 2, 3.3 * 64 - 2))
    assert result["offset_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_bench_range_takes_the_smaller_side(offset):
    bench = bench_module()
    codes = bench.CODES
    found = [3.3e-3 * code + offset for code in codes]
    expected = min(3.3 * 63 + 1e3 * offset, 3.3 * 64 - 1e3 * offset)
    assert bench.figures(codes, found)["range_mv"] == pytest.approx(expected)


def test_bench_counts_a_reversed_carry():
    bench = bench_module()
    codes = bench.CODES
    found = [3.3e-3 * code for code in codes]
    found[codes.index(32)] = found[codes.index(31)] - 1e-4
    assert bench.figures(codes, found)["nonmonotonic_steps"] == 1


@pytest.mark.parametrize("delays", [{-64: 610e-12, 0: 580e-12, 63: 655e-12}, {-64: 655e-12, 0: 580e-12, 63: 610e-12}])
def test_bench_resolve_takes_the_worst_code(delays):
    bench = bench_module()
    result = bench.resolve_figures(delays)
    assert result["resolve_ps"] == pytest.approx(655.0)
    assert result["resolve_0_ps"] == pytest.approx(580.0)
    assert result["resolve_m64_ps"] == pytest.approx(1e12 * delays[-64])
    assert result["resolve_p63_ps"] == pytest.approx(1e12 * delays[63])


@pytest.mark.parametrize("delays", [{-64: 610e-12, 63: 655e-12}, {-64: 610e-12, 0: float("nan"), 63: 655e-12}, {}])
def test_bench_resolve_without_a_code_fails(delays):
    bench = bench_module()
    with pytest.raises(sc.CharacterisationError):
        bench.resolve_figures(delays)


def test_resolve_deck_takes_the_code_and_common_mode(tmp_path, monkeypatch):
    decks = []

    def capture(deck, folder, name):
        decks.append((deck, name))
        raise sc.CharacterisationError("stop")
    monkeypatch.setattr(sc, "run_ngspice", capture)
    with pytest.raises(sc.CharacterisationError):
        sc.resolve_time("header.spice", "cells.spice", tmp_path, threshold=0.1, code=63, common_mode=0.7,
                        name="resolve_p63")
    deck, name = decks[0]
    assert name == "resolve_p63"
    assert deck.count("0 vdda vdda vdda vdda vdda vdda idac") == sc.SLICERS_PER_BUFFER
    assert "7.600000e-01" in deck and "6.400000e-01" in deck       # 0.7 V +- (0.1 V + 20 mV) / 2
    assert "8.000000e-01" not in deck


# DECK LOADS

def test_three_slicers_share_each_clock_buffer():
    nets = [sc.clock_net(index) for index in range(7)]
    assert nets == ["ck", "ck", "ck", "ck1", "ck1", "ck1", "ck2"]
    head = "\n".join(sc.deck_head("* title", "header.spice", "cells.spice", buffers=3))
    assert head.count("hs_clkbuf") == 3
    assert "Xclock2 ckin ck2 ckb2 en vdda 0 hs_clkbuf" in head


def test_staircase_comes_up_to_its_first_level_from_below():
    levels = [0.010, 0.012, 0.014]
    points = sc.staircase(levels, 3, approach=0.01)
    assert points[0] == (0.0, 0.0)
    first_change = sc.edge_time(3) - sc.CHANGE_BEFORE_EDGE
    assert points[1] == (first_change, 0.0) and points[2][1] == 0.010
    assert points[2][0] > points[1][0]
    # each level is in place before the edge that reads it
    times = [t for t, _ in points]
    values = [v for _, v in points]
    for j, level in enumerate(levels):
        assert np.interp(sc.edge_time(3 + j), times, values) == pytest.approx(level)
    assert np.interp(sc.edge_time(2), times, values) == pytest.approx(0.0)
    assert sc.staircase(levels, 3)[0] == (0.0, 0.010)


def test_staircase_deck_loads_the_latch_without_a_demux():
    sweeps = [np.linspace(-0.01, 0.01, 5)] * 4
    deck = sc.sweep_deck("header.spice", "cells.spice", [0, 1, 2, 3], sweeps, "table.txt")
    assert "hs_demux" not in deck
    assert deck.count("Cdemux") == 4
    assert "Xslicer3 inp3 inn3 ck1 " in deck
    with_demux = "\n".join(sc.slicer_lines(0, 0, "ck", "0", "0"))
    assert "Xdemux0 q0 ckd qe0 qo0 vdda 0 hs_demux" in with_demux


def test_delay_deck_stops_after_its_last_read_and_loads_the_latch_without_a_demux():
    deck = sc.delay_deck("header.spice", "cells.spice", [0.1e-9, 0.3e-9, 0.5e-9], [0.1e-9, 0.3e-9, 0.5e-9], "d.txt")
    stop = float(next(line.split()[2] for line in deck.splitlines() if line.startswith("tran ")))
    last_read = sc.edge_time(sc.DELAY_WARM, True) + sc.READ_AFTER_EDGE
    assert last_read < stop <= last_read + sc.READ_MARGIN + 1e-15
    assert "hs_demux" not in deck and deck.count("Cdemux") == 6


# BENCH CLOCKS

def clock_wave(line, vdd=1.2):
    expression = line.split(" V = ", 1)[1].replace("{vdd}", str(vdd))
    names = {"tanh": np.tanh, "sin": np.sin, "u": lambda x: (x > 0).astype(float)}
    return lambda time: eval(expression, names, {"time": np.asarray(time, dtype=float)})


@pytest.mark.parametrize("first_rise, period", [(sc.edge_time(0), sc.PERIOD), (1.0e-9, 1.6e-9), (1.225e-9, 3.2e-9)])
def test_smooth_clock_crosses_where_the_pulse_does_at_its_slope(first_rise, period):
    wave = clock_wave(sc.smooth_clock("clock", "node", first_rise, period))
    time = np.arange(0, first_rise + 3 * period, 0.05e-12)
    values = wave(time)
    rises = sc.crossings(time, values, 0.6, rising=True)
    falls = sc.crossings(time, values, 0.6, rising=False)
    assert np.allclose(rises[:3], first_rise + period * np.arange(3), atol=0.1e-12)
    assert np.allclose(falls[:3], first_rise + period * (np.arange(3) + 0.5), atol=0.1e-12)
    slope = np.gradient(values, time)[np.searchsorted(time, first_rise)]
    assert slope == pytest.approx(1.2 / sc.CLOCK_EDGE, rel=0.01)
    assert np.all(values[time < first_rise - period / 4] < 1e-6)
    assert values.max() == pytest.approx(1.2, abs=1e-6)


def test_staircase_decks_drop_the_pulse_corners_and_the_timing_decks_keep_them():
    sweep = sc.sweep_deck("header.spice", "cells.spice", [0, 31], [[-0.01, 0.0, 0.01]] * 2, "t.txt")
    assert "PULSE" not in sweep
    assert "Bclock clocksource 0 V = " in sweep and "Bdivided ckd_source 0 V = " in sweep
    delay = sc.delay_deck("header.spice", "cells.spice", [0.1e-9] * 3, [0.1e-9] * 3, "d.txt")
    pulse = "\n".join(sc.deck_head("* title", "header.spice", "cells.spice"))
    for deck in (delay, pulse):
        assert "Vclock clocksource 0 PULSE(0 {vdd} 4e-10 5e-11 5e-11 7.5e-10 1.6e-09)" in deck
        assert "Vdivided ckd_source 0 PULSE(0 {vdd} 1.2e-09 5e-11 5e-11 1.55e-09 3.2e-09)" in deck
        assert "Bclock" not in deck


def test_resolve_deck_keeps_the_pulse_clock(tmp_path, monkeypatch):
    decks = []

    def capture(deck, folder, name):
        decks.append(deck)
        raise sc.CharacterisationError("stop")
    monkeypatch.setattr(sc, "run_ngspice", capture)
    with pytest.raises(sc.CharacterisationError):
        sc.resolve_time("header.spice", "cells.spice", tmp_path, threshold=0.0)
    assert "Vclock clocksource 0 PULSE(" in decks[0] and "Bclock" not in decks[0]
