import numpy as np

from eye import _bits, _positive, _pulse, _vector


# WAVEFORMS

def superpose(bits, h, dt, ui, s_init):
    """y(n dt) = sum_k (s_k - s_init) h(n dt - k ui), s = 2b - 1, from a start settled at s_init."""
    bits = _bits("bits", bits)
    h, dt = _pulse(h, dt)
    ui = _positive("ui", ui)
    s_init = float(s_init)
    if not np.isfinite(s_init):
        raise ValueError("s_init must be finite")
    symbols = 2.0 * bits - 1.0 - s_init
    count = int(np.ceil(((len(bits) - 1) * ui) / dt)) + len(h)
    y = np.zeros(count)
    ratio = ui / dt
    whole = int(round(ratio))
    if abs(ratio - whole) < 1e-9:
        impulses = np.zeros(count)
        impulses[np.arange(len(bits)) * whole] = symbols
        return np.convolve(impulses, h)[:count]
    grid = dt * np.arange(len(h))
    for k, symbol in enumerate(symbols):
        if symbol == 0:
            continue
        start = int(np.ceil(k * ratio - 1e-9))
        stop = min(count, start + len(h) + 1)
        t = dt * np.arange(start, stop) - k * ui
        y[start:stop] += symbol * np.interp(t, grid, h, left=0.0, right=0.0)
    return y


def sample(y, times, dt):
    """Linear interpolation of a waveform on the grid n dt at the given times (s)."""
    y = _vector("waveform", y, 2)
    dt = _positive("dt", dt)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise ValueError("sampling times are empty or non-finite")
    if np.any(times < 0) or np.any(times > (len(y) - 1) * dt):
        raise ValueError("sampling times fall outside the waveform")
    return np.interp(times, dt * np.arange(len(y)), y)


# SAMPLING MARGIN

def sampling_margin(values, bits, previous=None):
    """Half the one-tap conditioned opening of sampled values, V, the worst over prev and phases.

    values[..., i] belongs to bits[i], and its previous bit is bits[i - 1], so the first value
    is left out; with previous given, previous[i] is that bit and every value counts.
    """
    if values is None:
        raise ValueError("values are missing")
    if previous is None:
        bits = _bits("bits", bits, 2)
        current, previous = bits[1:], bits[:-1]
        first = 1
    else:
        current = _bits("current bits", bits)
        previous = _bits("previous bits", previous)
        if len(previous) != len(current):
            raise ValueError(f"{len(current)} current bits but {len(previous)} previous bits")
        first = 0
    values = np.asarray(values, dtype=float)
    if values.ndim == 1:
        values = values[None, :]
    if values.ndim != 2 or values.shape[1] != len(current) + first:
        raise ValueError(f"values of shape {values.shape} do not match {len(current) + first} bits")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold non-finite entries")
    margins = []
    for phase in values[:, first:]:
        for prev in (0, 1):
            ones = phase[(current == 1) & (previous == prev)]
            zeros = phase[(current == 0) & (previous == prev)]
            if ones.size == 0 or zeros.size == 0:
                raise ValueError(f"no bit pairs with b0 = {1 if ones.size == 0 else 0} after {prev}")
            margins.append((ones.min() - zeros.max()) / 2)
    return float(min(margins))


def margin_error_pct(model, measured):
    model = float(model)
    measured = float(measured)
    if not np.isfinite(model):
        raise ValueError("model margin is not finite")
    if not np.isfinite(measured) or measured == 0:
        raise ValueError(f"measured margin {measured} is zero or not finite")
    return 100.0 * abs(model - measured) / abs(measured)
