import numpy as np

from waveform import WaveformError, crossings

DIVIDERS = ("a_even", "a_odd", "b_even", "b_odd")


def wrap(offset, span):
    """An offset folded into [-span/2, span/2)."""
    return (offset + span / 2) % span - span / 2


def wake_phases(time, waves, windows, period, level, edges=2):
    """Release times of RSTA and RSTB and each divider's phase, for every wake window (start, end).

    The start is the time from the last CKA rising edge before RSTA releases to the first rising edge of the
    phase-A even divider. A phase is the time from that divider's rising edge to the divider's own, folded into
    one output period (two clock periods) and averaged over the last few edges of the window. Either is None
    where the divider gave too few edges, and a release is None where the reset never rose.
    """
    if period <= 0 or not windows:
        raise WaveformError("no period or no wake windows")
    missing = {"cka", "rsta", "rstb", *DIVIDERS} - set(waves)
    if missing:
        raise WaveformError(f"no waveform for {', '.join(sorted(missing))}")
    time = np.asarray(time, dtype=float)
    trials = []
    for start, end in windows:
        if not time[0] <= start < end <= time[-1]:
            raise WaveformError(f"wake window {start:g} to {end:g} lies outside the waveforms")
        trial = {}
        for reset in ("rsta", "rstb"):
            rise = crossings(time, waves[reset], level)
            rise = rise[(rise > start) & (rise < end)]
            trial[reset] = rise[0] if rise.size else None
        rises = {}
        for name in DIVIDERS:
            rise = crossings(time, waves[name], level)
            rises[name] = rise[(rise > start) & (rise < end)][-edges:]
        trial["start"] = None
        clock = crossings(time, waves["cka"], level)
        first = crossings(time, waves["a_even"], level)
        if trial["rsta"] is not None:
            before, after = clock[clock < trial["rsta"]], first[(first > trial["rsta"]) & (first < end)]
            if before.size and after.size:
                trial["start"] = after[0] - before[-1]
        reference = rises["a_even"]
        for name in DIVIDERS:
            if len(rises[name]) < edges or len(reference) < edges:
                trial[name] = None
                continue
            turns = np.exp(1j * np.pi * (rises[name] - reference) / period)
            trial[name] = float(np.angle(np.mean(turns)) * period / np.pi) % (2 * period)
        trial["gap"] = trial["rstb"] - trial["rsta"] if trial["rsta"] is not None and trial["rstb"] is not None else None
        trials.append(trial)
    return trials


def order_errors(trials, period):
    """Wakes after which the dividers start in another clock period, or one sits in another half of its output
    period, than after the first wake."""
    if not trials:
        raise WaveformError("no wake trials")
    first = trials[0]
    errors = 0
    for trial in trials:
        moved = False
        for name in ("start", *DIVIDERS):
            if first[name] is None or trial[name] is None:
                moved = True
            elif abs(trial[name] - first[name] if name == "start" else wrap(trial[name] - first[name], 2 * period)) > period / 2:
                moved = True
        errors += moved
    return errors


def worst_spread(trials, period):
    """Largest move of any divider's phase, and of the start, from its value after the first wake."""
    if not trials:
        raise WaveformError("no wake trials")
    first = trials[0]
    phase, start = 0.0, 0.0
    for trial in trials:
        for name in DIVIDERS:
            if trial[name] is not None and first[name] is not None:
                phase = max(phase, abs(wrap(trial[name] - first[name], 2 * period)))
        if trial["start"] is not None and first["start"] is not None:
            start = max(start, abs(trial["start"] - first["start"]))
    return phase, start
