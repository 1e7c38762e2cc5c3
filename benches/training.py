import importlib.util
import json
from pathlib import Path

import numpy as np

import eye
import placement
import superpose
from codes import ThresholdScale
from detector import Tables
from prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent

# The model's training rule shares this module's name, so it is loaded by path.
_spec = importlib.util.spec_from_file_location("model_training", ROOT / "model" / "training.py")
rule = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(rule)

PERIOD = 127
GROUPS = ("a0", "a1", "b0", "b1")
NOISE = {"front": 1.0e-3, "slicer": 1.1e-3, "correlation": 0.9, "jitter": 8e-12}
OFFSET_SIGMA = 10e-3        # V, slicer and front end together


# CORNER

def load_corner(corner_path, placement_path):
    """Pulse, timing and DAC transfer of a corner, and the instants the model chose there."""
    corner = json.loads(Path(corner_path).read_text())
    chosen = json.loads(Path(placement_path).read_text())
    for key in ("ui_s", "dt_s", "pulse_v", "pulse_start_s", "scale_codes", "scale_thresholds_v"):
        if key not in corner:
            raise ValueError(f"{corner_path} has no {key}")
    if "instants_ps" not in chosen or set(chosen["instants_ps"]) != set(GROUPS):
        raise ValueError(f"{placement_path} has no instants for groups {GROUPS}")
    h = np.asarray(corner["pulse_v"], dtype=float)
    if h.ndim != 1 or h.size < 10 or not np.all(np.isfinite(h)):
        raise ValueError(f"{corner_path} holds no usable pulse")
    return {"name": corner.get("corner", "unknown"), "h": h, "dt": float(corner["dt_s"]),
            "ui": float(corner["ui_s"]),
            "instants": {g: 1e-12 * float(chosen["instants_ps"][g]) - float(corner["pulse_start_s"])
                         for g in GROUPS},
            "scale": ThresholdScale(corner["scale_codes"], corner["scale_thresholds_v"])}


# SAMPLES OF THE REPEATING PATTERN

def pattern_samples(corner):
    """PRBS7 in steady state through the pulse: each group's noiseless sample (V) and slope
    (V/s) at every UI of one period, with the pattern bits of that period."""
    h, dt, ui = corner["h"], corner["dt"], corner["ui"]
    periods = int(np.ceil(len(h) * dt / ui / PERIOD)) + 1
    bits = prbs7(PERIOD * (periods + 1))
    wave = superpose.superpose(bits, h, dt, ui, 0.0)
    index = PERIOD * periods + np.arange(PERIOD)
    values = np.empty((4, PERIOD))
    slopes = np.empty((4, PERIOD))
    for g, name in enumerate(GROUPS):
        times = index * ui + corner["instants"][name]
        values[g] = superpose.sample(wave, times, dt)
        slopes[g] = (superpose.sample(wave, times + dt, dt) - superpose.sample(wave, times - dt, dt)) / (2 * dt)
    return bits[index].astype(int), values, slopes


# SLICERS

def slicer_offsets(seed, extra=None):
    """Each slicer's own offset (V), drawn with a fixed seed; extra {slicer: V} replaces some."""
    offsets = np.random.default_rng(seed).normal(0.0, OFFSET_SIGMA, 12)
    for k, value in (extra or {}).items():
        offsets[int(k)] = float(value)
    return offsets


def transfer(corner, offsets):
    """(threshold at code 0 in V, step in V/code) of each slicer: the corner's fitted DAC line
    plus the slicer's own offset."""
    scale = corner["scale"]
    return [(float(scale.offset + offset), float(scale.step)) for offset in offsets]


def write_lane(path, bits, values, slopes, slicers):
    lines = [f"hs_lane {PERIOD}"]
    for n in range(PERIOD):
        pairs = " ".join(f"{values[g, n]:.7e} {1e-12 * slopes[g, n]:.7e}" for g in range(4))
        lines.append(f"{int(bits[n])} {pairs}")
    lines.append("slicers 12")
    lines += [f"{offset:.7e} {step:.7e}" for offset, step in slicers]
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


# JUDGING TRAINED CODES

def realised(slicers, codes):
    """Threshold (V) that each slicer's code gives."""
    return np.array([offset + step * code for (offset, step), code in zip(slicers, codes)])


def log10_ber(corner, thresholds, tables):
    """The model's error rate with the given thresholds and int8 tables [slicer][prev][out];
    even UIs use groups a0 and b0, odd UIs a1 and b1, and the worse of the two is returned."""
    tables = np.asarray(tables, dtype=int).reshape(12, 2, 2)
    worst = -np.inf
    for pair in ((0, 2), (1, 3)):
        slicers = [3 * g + level for g in pair for level in range(3)]
        chosen = Tables(phase=np.repeat([0, 1], 3), threshold=np.asarray(thresholds)[slicers],
                        llr=tables[slicers].astype(float), table=tables[slicers].astype(np.int8), scale=1.0)
        instants = [corner["instants"][GROUPS[g]] for g in pair]
        split = [chosen.threshold[:3], chosen.threshold[3:]]
        worst = max(worst, placement.estimated_ber(corner["h"], corner["dt"], instants, split,
                                                   ui=corner["ui"], tables=chosen))
    return worst


def reference(corner, slicers, trims, window, limit, table_bits=None, scale=None):
    """The training rule on the model's probabilities: codes and thresholds of every slicer,
    and its tables when a table window and scale are given."""
    codes = list(trims)
    thresholds = realised(slicers, trims)
    tables = np.zeros((12, 2, 2), dtype=int)
    for g, name in enumerate(GROUPS):
        model_eye = eye.statistical_eye(corner["h"], corner["dt"], corner["instants"][name], corner["ui"])
        levels = range(3)
        placed, volts = rule.reference_group(
            model_eye, {level: slicers[3 * g + level] for level in levels},
            {level: trims[3 * g + level] for level in levels}, window, limit)
        for level, t in placed.items():
            codes[3 * g + level] = int(np.clip(trims[3 * g + level] + t, -64, 63))
            thresholds[3 * g + level] = volts[level]
        if table_bits and scale:
            tables[3 * g:3 * g + 3] = rule.reference_tables(model_eye, thresholds[3 * g:3 * g + 3],
                                                            table_bits, scale)
    return codes, thresholds, tables
