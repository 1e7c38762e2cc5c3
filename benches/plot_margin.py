#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import samples  # noqa: E402
from eye import UI  # noqa: E402
from noise_split import NoiseSplit  # noqa: E402

STEP = 5e-12
SHIFTS = np.linspace(-0.5, 0.4, 19) * UI
FLOOR = -40.0
FIELDS = ("h", "transfers", "residual", "skew", "noise", "lags", "correlation", "reference_step", "instants",
          "threshold_a", "threshold_b")


class Placed:
    def __init__(self, instants, a, b):
        self.instants = np.asarray(instants, dtype=float)
        self.thresholds = {"a": np.asarray(a, dtype=float), "b": np.asarray(b, dtype=float)}


def load(folder):
    """The model bench's saved state of one run."""
    path = Path(folder) / "model.npz"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run bench model first")
    data = np.load(path)
    missing = [name for name in FIELDS if name not in data]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    frontend, slicer, jitter = data["noise"]
    split = NoiseSplit(float(frontend), float(slicer), float(jitter), data["lags"], data["correlation"])
    model = samples.SampleModel(data["h"], STEP, UI, float(data["skew"]), data["transfers"], float(data["residual"]),
                                split, float(data["reference_step"]))
    return model, Placed(data["instants"], data["threshold_a"], data["threshold_b"])


def bathtub(model, placed, shifts=SHIFTS):
    """log10 error of the worse of the even and odd slicer sets against a shift of both phases."""
    curve = []
    for shift in shifts:
        moved = Placed(placed.instants + shift, placed.thresholds["a"], placed.thresholds["b"])
        curve.append(model.pair_estimate(model.h, model.ui, model.pairs(moved, 3), model.noise))
    return np.array(curve)


def main(output, folders):
    if not folders:
        raise SystemExit("usage: plot_margin.py OUTPUT.png RUN_FOLDER...")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for folder in folders:
        model, placed = load(folder)
        curve = bathtub(model, placed)
        axes.plot(1e12 * SHIFTS, np.maximum(curve, FLOOR), marker=".", label=Path(folder).name)
    axes.axhline(-12, color="k", linewidth=0.8, linestyle="--")
    axes.set_xlabel("shift of both sampling instants (ps)")
    axes.set_ylabel("log10 estimated BER")
    axes.set_ylim(FLOOR - 1, 0)
    axes.set_title("Six slicers at slow, 1.5 mV rms, 8 ps rms, each sample's threshold errors", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    figure.text(0.01, 0.01, "made by benches/plot_margin.py from bench model runs; values below 1e-40 drawn at 1e-40",
                fontsize=5)
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": "benches/plot_margin.py"})


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "", sys.argv[2:])
