#!/usr/bin/env python3
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane_run  # noqa: E402
import waveform  # noqa: E402


def main(run, out):
    run = Path(run)
    placement = json.loads((run / "placement.json").read_text())
    time, waves = waveform.read_wrdata(run / "lane" / "result.txt", lane_run.saved_names())
    signal = 1e3 * (waves["fp"] - waves["fn"])
    instants = {group: 1e-12 * value for group, value in placement["instants_ps"].items()}
    ui = lane_run.UI

    # fold the counted bits around phase A's instant
    first = lane_run.DATA_START + lane_run.FILL_UI * ui + instants["a0"]
    last = first + lane_run.COUNTED_UI * ui
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for centre in np.arange(first, last, ui):
        window = (time > centre - ui) & (time < centre + ui)
        axes.plot(1e12 * (time[window] - centre), signal[window], color="tab:blue", lw=0.4, alpha=0.35)

    # sampling instants and thresholds of the even groups
    for phase, colour in (("a", "tab:red"), ("b", "tab:green")):
        offset = 1e12 * (instants[phase + "0"] - instants["a0"])
        axes.axvline(offset, color=colour, lw=0.8)
        for level in placement["thresholds_mv"][phase + "0"]:
            axes.plot([offset - 60, offset + 60], [level, level], color=colour, lw=1.5)
    axes.set_xlabel("time from phase A sampling instant (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(f"Lane at the slicers, {lane_run.COUNTED_UI} counted UI, {run.name}")
    axes.set_xlim(-1e12 * ui, 1e12 * ui)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_eye.py LANE_RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
