import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

from waveform import (WaveformError, crossings, cursors, peak_time,
                      pulse_from_responses, read_wrdata, resample)


def write(path, text):
    path.write_text(text)
    return path


# WRDATA

def test_read_two_vectors(tmp_path):
    path = write(tmp_path / "two.txt",
                 " 0.00000000e+00  1.5e-01  0.00000000e+00 -2.0e+00 \n"
                 " 1.00000000e-09  2.5e-01  1.00000000e-09 -3.0e+00 \n"
                 " 3.00000000e-09  4.5e-01  3.00000000e-09 -5.0e+00 \n")
    time, values = read_wrdata(path, ["a", "b"])
    assert time == pytest.approx([0, 1e-9, 3e-9])
    assert values["a"] == pytest.approx([0.15, 0.25, 0.45])
    assert values["b"] == pytest.approx([-2.0, -3.0, -5.0])


def test_read_ngspice_output(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    output = tmp_path / "rc.txt"
    write(tmp_path / "rc.cir", f"""rc step
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 5u uic
wrdata {output} v(out) v(in)
.endc
.end
""")
    result = subprocess.run([ngspice, "-b", "rc.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    time, values = read_wrdata(output, ["out", "in"])
    _, out = resample(time, values["out"], 50e-9, 0.5e-6, 4.5e-6)
    grid = 0.5e-6 + 50e-9 * np.arange(len(out))
    assert out == pytest.approx(1 - np.exp(-grid / 1e-6), abs=2e-3)
    assert values["in"][-1] == pytest.approx(1.0)


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_short_line_raises(tmp_path):
    path = write(tmp_path / "short.txt", "0 1 0 2\n1e-9 1.5 1e-9\n2e-9 1 2e-9 2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a", "b"])


def test_read_garbled_value_raises(tmp_path):
    path = write(tmp_path / "garbled.txt", "0 1\n1e-9 1.2.3\n2e-9 1\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a"])


def test_read_nan_raises(tmp_path):
    path = write(tmp_path / "nan.txt", "0 1\n1e-9 nan\n2e-9 1\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a"])


def test_read_wrong_name_count_raises(tmp_path):
    path = write(tmp_path / "count.txt", "0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a"])
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a", "b", "c"])


def test_read_header_raises(tmp_path):
    path = write(tmp_path / "header.txt", "time v(out)\n0 1\n1e-9 2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["out"])


def test_read_empty_raises(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(write(tmp_path / "empty.txt", ""), ["a"])


def test_read_unequal_scales_raise(tmp_path):
    path = write(tmp_path / "scales.txt", "0 1 0 2\n1e-9 1 2e-9 2\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["a", "b"])


# RESAMPLE

def test_read_drops_repeated_time_points(tmp_path):
    # ngspice writes a breakpoint's time twice; the first sample at that time is kept
    path = tmp_path / "repeat.txt"
    path.write_text("0 0.0\n1e-12 1.0\n1e-12 2.0\n2e-12 3.0\n1.5e-12 4.0\n3e-12 5.0\n")
    time, waves = read_wrdata(path, ["v"])
    assert list(time) == [0.0, 1e-12, 2e-12, 3e-12]
    assert list(waves["v"]) == [0.0, 1.0, 3.0, 5.0]
    path.write_text("1e-12 1.0\n1e-12 2.0\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, ["v"])


def test_resample_sine():
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 4001), [3.3333e-9]]))
    value = np.sin(2 * np.pi * 250e6 * time)
    grid, sampled = resample(time, value, 0.1e-9, 1e-9, 9e-9)
    assert len(grid) == 81
    assert grid[0] == pytest.approx(1e-9) and grid[-1] == pytest.approx(9e-9)
    assert sampled == pytest.approx(np.sin(2 * np.pi * 250e6 * grid), abs=1e-4)


def test_resample_outside_data_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        resample(time, time, 0.1e-9, 0.0, 1.1e-9)
    with pytest.raises(WaveformError):
        resample(time, time, 0.1e-9, -0.1e-9, 0.5e-9)


def test_resample_bad_time_raises():
    with pytest.raises(WaveformError):
        resample([0, 2, 1, 3], [0, 1, 2, 3], 0.5, 0, 1)
    with pytest.raises(WaveformError):
        resample([0, 1, 2], [0, 1], 0.5, 0, 1)


# PULSE RESPONSE AND CURSORS

UI = 0.8e-9
KNOWN = {-1: 0.04, 0: 0.35, 1: 0.15, 2: -0.03, 3: 0.02}
T_MAIN = 3.3e-9


def known_pulse(t):
    """Piecewise-linear pulse through the known cursors around T_MAIN."""
    knots = [T_MAIN + k * UI for k in range(-2, 5)]
    levels = [0.0] + [KNOWN[k] for k in range(-1, 4)] + [0.0]
    return np.interp(t, knots, levels, left=0.0, right=0.0)


def stream_response(t, symbols):
    """Superposition y(t) = sum (s_k + 1) h(t - kT) over a settled -1 start."""
    wander = -0.53 + 0.02 * np.sin(2 * np.pi * 40e6 * t)
    return wander + sum((s + 1) * known_pulse(t - k * UI) for k, s in enumerate(symbols))


def test_pulse_cursors_from_two_runs():
    t_pulse = np.linspace(0, 12e-9, 2401)
    t_base = np.linspace(0, 12e-9, 1777)
    y_pulse = stream_response(t_pulse, [1, -1, -1, -1])
    y_base = stream_response(t_base, [-1, -1, -1, -1])
    dt = 5e-12
    h = pulse_from_responses((t_pulse, y_pulse), (t_base, y_base), dt, 0.0, 11e-9)
    assert peak_time(h, dt) == pytest.approx(T_MAIN, abs=1e-12)
    values = cursors(h, dt, T_MAIN, UI, 1, 3)
    assert values == pytest.approx([KNOWN[k] for k in range(-1, 4)], abs=1e-3)


def test_pulse_grid_offset():
    time = np.linspace(0, 12e-9, 2401)
    y_pulse = stream_response(time, [1, -1])
    y_base = stream_response(time, [-1, -1])
    h = pulse_from_responses((time, y_pulse), (time, y_base), 10e-12, 1e-9, 10e-9)
    assert peak_time(h, 10e-12) == pytest.approx(T_MAIN - 1e-9, abs=2.5e-12)


def test_pulse_outside_data_raises():
    time = np.linspace(0, 5e-9, 101)
    with pytest.raises(WaveformError):
        pulse_from_responses((time, time), (time, time), 1e-11, 0.0, 6e-9)


def test_peak_between_samples():
    dt = 10e-12
    t = dt * np.arange(500)
    h = np.exp(-((t - 2.3456e-9) / 0.4e-9) ** 2)
    assert peak_time(h, dt) == pytest.approx(2.3456e-9, abs=0.5e-12)


def test_peak_picks_larger_in_both_orders():
    dt = 10e-12
    t = dt * np.arange(800)

    def bump(center, height):
        return height * np.exp(-((t - center) / 0.3e-9) ** 2)

    assert peak_time(bump(2e-9, 0.3) + bump(5e-9, 0.2), dt) == pytest.approx(2e-9, abs=1e-12)
    assert peak_time(bump(2e-9, 0.2) + bump(5e-9, 0.3), dt) == pytest.approx(5e-9, abs=1e-12)


def test_peak_at_record_end_raises():
    with pytest.raises(WaveformError):
        peak_time(np.linspace(0, 1, 50), 1e-12)


def test_cursors_outside_record_raise():
    h = np.zeros(100)
    with pytest.raises(WaveformError):
        cursors(h, 1e-11, 0.5e-9, 0.8e-9, 1, 0)
    with pytest.raises(WaveformError):
        cursors(h, 1e-11, 0.5e-9, 0.8e-9, 0, 1)


# CROSSINGS

def test_crossings_of_sine():
    frequency = 625e6
    time = np.linspace(0, 4 / frequency, 20001)
    value = 0.2 + np.sin(2 * np.pi * frequency * time)
    phase = np.arcsin(0.3)
    period = 1 / frequency
    rising = (phase / (2 * np.pi) + np.arange(4)) * period
    falling = ((np.pi - phase) / (2 * np.pi) + np.arange(4)) * period
    assert crossings(time, value, 0.5, "rising") == pytest.approx(rising, abs=1e-14)
    assert crossings(time, value, 0.5, "falling") == pytest.approx(falling, abs=1e-14)
    assert crossings(time, value, 0.5, "both") == pytest.approx(np.sort(np.concatenate([rising, falling])), abs=1e-14)


def test_crossings_of_inverted_sine():
    frequency = 625e6
    time = np.linspace(0, 2 / frequency, 10001)
    value = -np.sin(2 * np.pi * frequency * time)
    offset = np.arcsin(0.1) / (2 * np.pi)
    period = 1 / frequency
    rising = [(0.5 + offset) * period, (1.5 + offset) * period]
    falling = [(1 - offset) * period, (2 - offset) * period]
    assert crossings(time, value, 0.1, "rising") == pytest.approx(rising, abs=1e-14)
    assert crossings(time, value, 0.1, "falling") == pytest.approx(falling, abs=1e-14)


def test_crossings_bad_input_raises():
    with pytest.raises(WaveformError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "up")
    with pytest.raises(WaveformError):
        crossings([0, 1, 2], [0, 1], 0.5, "rising")
    with pytest.raises(WaveformError):
        crossings([0, 1, 1], [0, 1, 0], 0.5, "rising")
