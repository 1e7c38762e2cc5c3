#!/usr/bin/env python3
import os

# one numerical thread, because every bench shares the machine's cores
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import resource  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]

import training  # noqa: E402
from logic_tb import (WORDS, build_icarus, build_verilator, parse, simulate,  # noqa: E402
                      training_figures)

CASES = ROOT / "tests" / "cases"

OFFSET_SEED = 11
FLAGGED_SLICER = 1          # A-even middle, the slicer that aligns the local PRBS7
FLAGGED_OFFSET = 0.100      # V, leaves fewer codes than 120 mV needs below the trim
SWAPPED = 0b0010            # A-odd divider one half-rate edge late
HALF_SWAPPED = 0b0100       # B-even divider late, a group that half speed uses
CAL_RESIDUAL = 1e-3         # V at the slicers, following the line pattern
# A 128-bit count moves each end of a zero-error run by about a code where the expected
# error count crosses one half, so the middle of a run moves by a code; two allows both ends.
CODE_TOLERANCE = 2          # codes between a trained code and the reference
# An entry moves by about 2 units (S = 14) when a 128-UI count of a threshold inside the noise
# moves by its standard deviation; in an open eye the counts are 0 or N and the entries agree.
TABLE_TOLERANCE = 4         # table units between a trained entry and the reference
TRIM_NOISE = 0.75e-3        # V, three sigma of a 64-decision count at 1.5 mV rms
BER_LIMIT = -12.0

RUNS = {
    "typical": {"corner": "typical", "run": "typical", "trace": True},
    "slow": {"corner": "slow", "run": "train"},
    "flagged": {"corner": "typical", "run": "train", "extra": {FLAGGED_SLICER: FLAGGED_OFFSET}},
    "calibration": {"corner": "typical", "run": "calibration", "residual": CAL_RESIDUAL},
    "swapped": {"corner": "typical", "run": "train", "order": SWAPPED},
    "timeouts": {"corner": "typical", "run": "timeouts"},
    "half": {"corner": "typical", "run": "half", "order": HALF_SWAPPED},
}
TRAINED = ("typical", "slow", "flagged", "swapped")
CASE_NAMES = ("reset", "typical", "slow", "flagged", "calibration", "swapped", "idle_wake", "runt", "timeout",
              "half", "half_change")


# LANE FILES

def load(corner):
    path = (CASES / f"corner_{corner}.json", CASES / f"placement_{corner}.json")
    for p in path:
        if not p.is_file():
            raise RuntimeError(f"missing {p}")
    return training.load_corner(*path)


def lane_file(folder, name, corner, extra=None):
    """The lane as the model sees it at this corner, with this case's slicer offsets."""
    offsets = training.slicer_offsets(OFFSET_SEED, extra)
    slicers = training.transfer(corner, offsets)
    bits, values, slopes = training.pattern_samples(corner)
    path = folder / f"lane_{name}.txt"
    training.write_lane(path, bits, values, slopes, slicers, training.noise_split(corner))
    return path, slicers


def half_lane_file(folder, name, corner):
    """The same slicers at 625 MBd: PRBS7 symbols of two UIs through the corner's own pulse.
    The pulse keeps the full-speed CTLE, which the logic cannot tell from the half-speed one."""
    slicers = training.transfer(corner, training.slicer_offsets(OFFSET_SEED))
    bits, values, slopes = training.half_pattern_samples(corner)
    path = folder / f"lane_{name}_625mbd.txt"
    training.write_lane(path, bits, values, slopes, slicers, training.noise_split(corner))
    return path, slicers


# JUDGING A TRAINING

def flags_of(trims, limit):
    return sum(1 << k for k, t in enumerate(trims) if t + limit > 63 or t - limit < -64)


def model_flags(slicers, limit):
    """Slicers that calibration must flag, from the trim that zeroes each one's offset. A trim
    within a code of the flag boundary cannot be judged, so it is refused."""
    flags = 0
    for k, (offset, step) in enumerate(slicers):
        trim = -offset / step
        margin = min(63 - limit - trim, trim - limit + 64)
        if abs(margin) < 1:
            raise ValueError(f"slicer {k} needs a trim of {trim:.2f}, within a code of the flag boundary")
        flags |= int(margin < 0) << k
    return flags


def judge_trims(trims, slicers, flags):
    """Failures of trims that are not within one step (and the count's noise) of the slicer's offset."""
    failed = []
    for k, ((offset, step), trim) in enumerate(zip(slicers, trims)):
        if (flags >> k) & 1:
            continue
        residue = offset + step * trim
        if abs(residue) > step + TRIM_NOISE:
            failed.append(f"trim_{k} leaves {1e3 * residue:.2f} mV at code {trim}")
    return failed


def judge_training(name, corner, slicers, trained, limit, window, expected_flags, table_cycles, scale):
    """Checks and figures of one training against the model: flags, trims, codes and tables
    near the reference and the model's error rate on the trained thresholds and tables."""
    failed, printed = [], {}
    found = flags_of(trained["trims"], limit)
    if trained["flags"] != found:
        failed.append(f"CAL_FLAG {trained['flags']:03x}, trims give {found:03x}")
    if trained["flags"] != expected_flags:
        failed.append(f"CAL_FLAG {trained['flags']:03x}, offsets give {expected_flags:03x}")
    failed += judge_trims(trained["trims"], slicers, trained["flags"])

    codes, thresholds = training.reference(corner, slicers, trained["trims"], window, limit)
    realised = training.realised(slicers, trained["codes"])
    for k in range(12):
        printed[f"{name}_threshold_{k}_mv"] = 1e3 * realised[k]
        printed[f"{name}_reference_{k}_mv"] = 1e3 * thresholds[k]
        if abs(trained["codes"][k] - codes[k]) > CODE_TOLERANCE:
            failed.append(f"code_{k} is {trained['codes'][k]}, reference {codes[k]}")

    # tables by the same rule from the model's probabilities at the trained thresholds
    tables = training.tables_at(corner, realised, table_cycles, scale)
    difference = np.abs(np.asarray(trained["tables"]) - tables)
    printed[f"{name}_table_difference_max"] = difference.max()
    for k in np.flatnonzero(difference.max(axis=(1, 2)) > TABLE_TOLERANCE):
        failed.append(f"table of slicer {k} is {trained['tables'][k].tolist()}, reference {tables[k].tolist()}")

    ber = training.log10_ber(corner, realised, trained["tables"])
    printed[f"log10_ber_rtl_{name}"] = ber
    if not ber <= BER_LIMIT:
        failed.append(f"model error rate 1e{ber:.1f} on the trained codes and tables")
    return failed, printed


def judge_half(corner, slicers, found, limit, window, table_cycles, scale):
    """The half-speed training: its flags and the model's error rate at 625 MBd on its codes and
    tables; then the full-speed training after HALF was cleared, judged as any other."""
    failed, printed = [], {}
    if "half.trim_0" in found:
        half = training_figures(found, "half")
        expected = model_flags(slicers, limit)
        if half["flags"] != expected:
            failed.append(f"half.flags {half['flags']:03x}, the model's offsets give {expected:03x}")
        ber = training.half_log10_ber(corner, training.realised(slicers, half["codes"]), half["tables"])
        printed["log10_ber_rtl_half"] = ber
        if not ber <= BER_LIMIT:
            failed.append(f"half.model error rate 1e{ber:.1f} at 625 MBd on the trained codes and tables")
    if "half_change.trim_0" in found:
        more, figures = judge_training("half_change", corner, slicers, training_figures(found, "half_change"),
                                       limit, window, model_flags(slicers, limit), table_cycles, scale)
        failed += [f"half_change.{line}" for line in more]
        printed.update(figures)
    return failed, printed


# BENCH

def main():
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if path:
            Path(path).read_text()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    corners = {name: load(name) for name in ("typical", "slow")}
    icarus = build_icarus(folder)
    verilator = build_verilator(folder)

    figures = {}

    # reset with every input unknown, four-state
    lane, _ = lane_file(folder, "reset", corners["typical"])
    found, failed = parse(simulate(icarus, [f"+lane={lane}", "+run=reset"], folder / "reset.log"),
                          ("failures", "reset_unknowns"))
    figures["reset_unknowns"] = found["reset_unknowns"]
    missed = list(failed)

    for name, case in RUNS.items():
        corner = corners[case["corner"]]
        lane, slicers = lane_file(folder, name, corner, case.get("extra"))
        plusargs = [f"+lane={lane}", f"+run={case['run']}", f"+name={name}", f"+order={case.get('order', 0):x}",
                    f"+words={WORDS}", f"+cal_residual={case.get('residual', 0.0):.6g}"]
        if case.get("trace"):
            plusargs.append(f"+trace={folder / 'training_trace.txt'}")
        required = ["failures", "place_cycles", "range_codes", "table_cycles", "table_scale"]
        if case["run"] == "typical":
            required.append("resume_logic_ns")
        if case["run"] == "half":
            half_lane, _ = half_lane_file(folder, name, corner)
            plusargs[0] = f"+lane={half_lane}"
            plusargs += ["+half", f"+full_lane={lane}"]
        found, failed = parse(simulate(verilator, plusargs, folder / f"{name}.log"), required)
        limit = int(found["range_codes"])
        window = 2 * int(found["place_cycles"])

        if name in TRAINED:
            expected = sum(1 << k for k, value in (case.get("extra") or {}).items())
            more, printed = judge_training(name, corner, slicers, training_figures(found, name),
                                           limit, window, expected, int(found["table_cycles"]),
                                           int(found["table_scale"]))
            failed += [f"{name}.{line}" for line in more]
            figures.update(printed)
            if name == "flagged":
                figures["flagged_out_of_range"] = bin(int(found["flagged.flags"])).count("1")
        if case["run"] == "typical":
            figures["resume_logic_ns"] = found["resume_logic_ns"]
        if case["run"] == "calibration":
            trims = [int(found[f"{name}.trim_{k}"]) for k in range(12)]
            failed += [f"{name}.{line}" for line in judge_trims(trims, slicers, int(found[f"{name}.flags"]))]
            expected = model_flags(slicers, limit)
            if int(found[f"{name}.flags"]) != expected:
                failed.append(f"{name}.flags {int(found[f'{name}.flags']):03x}, the model's offsets give {expected:03x}")
        if case["run"] == "half":
            more, printed = judge_half(corner, slicers, found, limit, window, int(found["table_cycles"]),
                                       int(found["table_scale"]))
            failed += more
            figures.update(printed)
        for case_name in (name, "half_change"):
            for key in ("data_errors", "data_bits"):
                if f"{case_name}.{key}" in found:
                    figures[f"{case_name}_{key}"] = found[f"{case_name}.{key}"]
        missed += failed

    # every failed check, counted against its case
    for line in missed:
        print(f"fail: {line}", file=sys.stderr)
    for case in CASE_NAMES:
        figures[f"{case}_failures"] = sum(line.split(".")[0] == case for line in missed)
    figures["failures"] = len(missed)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_seconds"] = sum(u.ru_utime + u.ru_stime for u in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
