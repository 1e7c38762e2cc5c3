from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# WRDATA FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file of the vectors `names`.

    Returns the scale and a dict of one array per name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    if not names:
        raise WaveformError("no vector names given")
    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric value") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value is not finite")
    scale = data[:, 0]
    for k in range(1, len(names)):
        if not np.allclose(data[:, 2 * k], scale, rtol=1e-9, atol=0.0):
            raise WaveformError(f"{path}: scale of {names[k]} differs from that of {names[0]}")

    # ngspice repeats a time point at some breakpoints; only samples later than all before are kept
    keep = np.concatenate(([True], scale[1:] > np.maximum.accumulate(scale)[:-1]))
    if keep.sum() < 2:
        raise WaveformError(f"{path}: fewer than two distinct time points")
    return scale[keep], {name: data[keep, 2 * k + 1] for k, name in enumerate(names)}


# RESAMPLING

def _check_time(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveformError("time and value differ in shape")
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError("time must rise strictly over at least two points")
    return time, value


def resample(time, value, dt, t0, t1):
    """Linear interpolation onto t0, t0 + dt, ... up to t1."""
    time, value = _check_time(time, value)
    if dt <= 0 or t1 <= t0:
        raise WaveformError("empty grid")
    count = int(np.floor((t1 - t0) / dt + 1e-9)) + 1
    grid = t0 + dt * np.arange(count)
    slack = 1e-9 * dt
    if grid[0] < time[0] - slack or grid[-1] > time[-1] + slack:
        raise WaveformError(f"grid {grid[0]:.4g}..{grid[-1]:.4g} s leaves the data "
                            f"{time[0]:.4g}..{time[-1]:.4g} s")
    return grid, np.interp(grid, time, value)


# PULSE RESPONSE

def pulse_from_responses(pulse, base, dt, t0, t1):
    """Pulse response h = (y_pulse - y_base) / 2 of one +1 symbol in a -1 stream.

    `pulse` and `base` are (time, value) pairs, which may come from separate runs.
    h is returned on the grid t0 + k dt, and later times are taken from t0."""
    _, y_pulse = resample(*pulse, dt, t0, t1)
    _, y_base = resample(*base, dt, t0, t1)
    return (y_pulse - y_base) / 2


def peak_time(h, dt):
    """Time of the largest sample of h on a grid from t = 0, refined by a parabola."""
    h = np.asarray(h, dtype=float)
    if h.ndim != 1 or len(h) < 3:
        raise WaveformError("pulse response too short")
    k = int(np.argmax(h))
    if k in (0, len(h) - 1):
        raise WaveformError("peak sits at the end of the record")
    left, middle, right = h[k - 1:k + 2]
    curvature = left - 2 * middle + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    return (k + offset) * dt


def cursors(h, dt, t_main, ui, pre, post):
    """h at t_main + k ui for k = -pre .. post, from a grid starting at t = 0."""
    h = np.asarray(h, dtype=float)
    times = t_main + ui * np.arange(-pre, post + 1)
    if times[0] < 0 or times[-1] > (len(h) - 1) * dt:
        raise WaveformError("cursor falls outside the record")
    return np.interp(times, dt * np.arange(len(h)), h)


# CROSSINGS

def crossings(time, value, level, edge="rising"):
    """Times at which value crosses level, by linear interpolation."""
    if edge not in ("rising", "falling", "both"):
        raise WaveformError(f"unknown edge {edge!r}")
    time, value = _check_time(time, value)
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rising":
        index = index[rising]
    elif edge == "falling":
        index = index[~rising]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
