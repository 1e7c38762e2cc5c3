import json
from pathlib import Path

import numpy as np

import eye
import placement
import superpose
import training_rule as rule
from codes import ThresholdScale
from detector import Tables
from prbs import prbs7

ROOT = Path(__file__).resolve().parent.parent


PERIOD = 127
GROUPS = ("a0", "a1", "b0", "b1")
HALF_PERIOD = 2 * PERIOD     # UIs of PRBS7 at 625 MBd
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


def corner_from(h, dt, ui, start, instants, scale, name="unknown"):
    """The same record from a lane run's own values: instants (s) after the launch, as
    placement.json holds them, and the pulse starting at `start` after the launch."""
    return {"name": name, "h": np.asarray(h, dtype=float), "dt": float(dt), "ui": float(ui),
            "instants": {g: float(instants[g]) - float(start) for g in GROUPS}, "scale": scale}


# SAMPLES OF THE REPEATING PATTERN

def pattern_samples(corner):
    """PRBS7 in steady state through the pulse: each group's noiseless sample (V) and slope
    (V/s) at every UI of one period, with the pattern bits of that period.

    The channel is linear and the pattern repeats every 127 UI, so these 127 x 4 values are
    all that the lane model needs; it adds noise and jitter through the slope itself."""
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


def noise_split(corner):
    """The model's noise at this corner's phase offset: front-end and own rms (V), the front
    end's correlation between phases A and B, and the common jitter (s)."""
    lag = corner["instants"]["b0"] - corner["instants"]["a0"]
    split = eye.NOISE
    return {"front": split.frontend, "slicer": split.slicer, "correlation": split.rho(lag),
            "jitter": split.jitter}


def write_lane(path, bits, values, slopes, slicers, noise):
    """The lane model's file: one row a UI of the pattern (127 at full speed, 254 at 625 MBd), the
    slicers' offsets and steps, and the noise."""
    lines = [f"hs_lane {len(bits)}"]
    for n in range(len(bits)):
        pairs = " ".join(f"{values[g, n]:.7e} {1e-12 * slopes[g, n]:.7e}" for g in range(4))
        lines.append(f"{int(bits[n])} {pairs}")
    lines.append("slicers 12")
    lines += [f"{offset:.7e} {step:.7e}" for offset, step in slicers]
    lines.append(f"noise {noise['front']:.7e} {noise['slicer']:.7e} {noise['correlation']:.7f} "
                 f"{1e12 * noise['jitter']:.4f}")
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


def reference(corner, slicers, trims, window, limit):
    """The training rule on the model's probabilities: codes and thresholds of every slicer."""
    codes = list(trims)
    thresholds = realised(slicers, trims)
    for g, name in enumerate(GROUPS):
        model_eye = eye.statistical_eye(corner["h"], corner["dt"], corner["instants"][name], corner["ui"])
        levels = range(3)
        placed, volts = rule.reference_group(
            model_eye, {level: slicers[3 * g + level] for level in levels},
            {level: trims[3 * g + level] for level in levels}, window, limit)
        for level, t in placed.items():
            codes[3 * g + level] = int(np.clip(trims[3 * g + level] + t, -64, 63))
            thresholds[3 * g + level] = volts[level]
    return codes, thresholds


def tables_at(corner, thresholds, cycles, scale):
    """Tables [slicer][prev][out] by the training rule from the model's probabilities at these
    thresholds, for a table count of `cycles` CKL cycles (whole PRBS7 periods)."""
    tables = np.zeros((12, 2, 2), dtype=int)
    for g, name in enumerate(GROUPS):
        model_eye = eye.statistical_eye(corner["h"], corner["dt"], corner["instants"][name], corner["ui"])
        tables[3 * g:3 * g + 3] = rule.reference_tables(model_eye, np.asarray(thresholds)[3 * g:3 * g + 3],
                                                        cycles, scale)
    return tables


# THE LANE AT 625 MBD

def half_pattern_samples(corner):
    """PRBS7 symbols of 1.6 ns through the half-speed pulse, sampled by every group at each of
    the 254 UIs of one period. Symbol j fills UIs 2j and 2j + 1, so the even groups see it at
    their instant in UI 2j and the odd groups at theirs in UI 2j + 1."""
    h, dt = corner["h"], corner["dt"]
    periods = int(np.ceil(len(h) * dt / eye.UI_HALF_SPEED / PERIOD)) + 1
    # one period more than is sampled, for an odd group whose instant falls in the next symbol
    symbols = prbs7(PERIOD * (periods + 2))
    wave = superpose.superpose(symbols, h, dt, eye.UI_HALF_SPEED, 0.0)
    index = HALF_PERIOD * periods + np.arange(HALF_PERIOD)
    values = np.empty((4, HALF_PERIOD))
    slopes = np.empty((4, HALF_PERIOD))
    for g, name in enumerate(GROUPS):
        times = index * eye.UI + corner["instants"][name]
        values[g] = superpose.sample(wave, times, dt)
        slopes[g] = (superpose.sample(wave, times + dt, dt) - superpose.sample(wave, times - dt, dt)) / (2 * dt)
    return symbols[index // 2].astype(int), values, slopes


def half_log10_ber(corner, thresholds, tables):
    """The model's error rate at 625 MBd on the logic's codes and tables of groups a0 and b0."""
    tables = np.asarray(tables, dtype=int).reshape(12, 2, 2)
    slicers = [0, 1, 2, 6, 7, 8]
    chosen = Tables(phase=np.repeat([0, 1], 3), threshold=np.asarray(thresholds)[slicers],
                    llr=tables[slicers].astype(float), table=tables[slicers].astype(np.int8), scale=1.0)
    instants = [corner["instants"]["a0"], corner["instants"]["b0"]]
    return placement.estimated_ber(corner["h"], corner["dt"], instants, [chosen.threshold[:3], chosen.threshold[3:]],
                                   ui=eye.UI_HALF_SPEED, tables=chosen)


# TRAINING THE LOGIC ON A CORNER

def read_trace(path):
    """Rows of (step, time ns, twelve codes) that the testbench wrote at each code change."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 14:
            raise ValueError(f"{path}:{number}: expected 14 fields, got {len(fields)}")
        rows.append((int(fields[0]), float(fields[1]), [int(v) for v in fields[2:]]))
    if not rows:
        raise ValueError(f"{path} holds no trace")
    return rows


def train(corner, folder, seed=1, order=(0, 0, 0, 0), offsets=None, binary=None):
    """Calibrate and train the RTL in closed loop on the lane model of this corner.

    corner is a record of load_corner or corner_from; order[g] = 1 starts group g with its
    QE and QO swapped (group 0 gives CKL, so its bit is 0); offsets (V) are the slicers' own,
    zero by default; binary is a testbench built by logic.build_verilator, built here when
    missing. Returns codes, order bits, tables [slicer][prev][out], the thresholds the codes
    realise (V), the reference thresholds, codes and tables of the training rule on the model,
    the model's error rate on the trained codes and tables, the data check and the trace.
    """
    import logic

    order = [int(bit) for bit in order]
    if len(order) != 4 or any(bit not in (0, 1) for bit in order):
        raise ValueError(f"order {order} is not four bits")
    if order[0]:
        raise ValueError("group 0 gives CKL, so order bits are taken relative to it and its own is 0")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if binary is None:
        binary = logic.build_verilator(folder)
    slicers = transfer(corner, np.zeros(12) if offsets is None else np.asarray(offsets, dtype=float))
    bits, values, slopes = pattern_samples(corner)
    lane = folder / "lane.txt"
    write_lane(lane, bits, values, slopes, slicers, noise_split(corner))
    swapped = sum(bit << g for g, bit in enumerate(order))
    text = logic.simulate(binary, [f"+lane={lane}", "+run=train", "+name=train", f"+order={swapped:x}",
                                   f"+seed={int(seed)}", f"+words={logic.WORDS}",
                                   f"+trace={folder / 'trace.txt'}"], folder / "train.log")
    found, failed = logic.parse(text, ("failures", "place_cycles", "range_codes", "table_cycles", "table_scale",
                                       "train.data_errors"))
    trained = logic.training_figures(found, "train")
    limit, window = int(found["range_codes"]), 2 * int(found["place_cycles"])
    codes, reference_v = reference(corner, slicers, trained["trims"], window, limit)
    thresholds = realised(slicers, trained["codes"])
    return {"codes": trained["codes"], "trims": trained["trims"], "order": trained["order"],
            "order_bits": [(trained["order"] >> g) & 1 for g in range(4)],
            "tables": trained["tables"].tolist(), "flags": trained["flags"],
            "thresholds_v": thresholds.tolist(), "reference_v": list(map(float, reference_v)),
            "reference_codes": codes,
            "reference_tables": tables_at(corner, thresholds, int(found["table_cycles"]),
                                          int(found["table_scale"])).tolist(),
            "log10_ber": log10_ber(corner, thresholds, trained["tables"]),
            "data_errors": int(found["train.data_errors"]), "data_bits": int(found["train.data_bits"]),
            "failures": failed, "trace": read_trace(folder / "trace.txt")}
