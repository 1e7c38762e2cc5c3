#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import spice

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
SDC = FLOW / "constraint.sdc"
RESULTS = Path("results/ihp-sg13g2/hs_logic/base")
LOGS = Path("logs/ihp-sg13g2/hs_logic/base")
REPORTS = Path("reports/ihp-sg13g2/hs_logic/base")
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


# REPORTS

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
NUMBER = re.compile(r"^-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
ANNOTATION = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")
TOOL_ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\]|^Error:|^Error ")


def tool_errors(text):
    """Raise on any error line that OpenROAD or OpenSTA wrote into a log."""
    found = [line.strip() for line in text.splitlines() if TOOL_ERROR.match(line.strip())]
    if found:
        raise ValueError("tool reported: " + "; ".join(found[:3]))


def parse_slack(text):
    """Worst setup and hold slack in ns of one corner's timing log."""
    tool_errors(text)
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match or not NUMBER.match(match.group(2)):
            raise ValueError(f"slack line not understood: {line!r}")
        if match.group(1) in found:
            raise ValueError(f"worst {match.group(1)} slack printed twice")
        found[match.group(1)] = float(match.group(2))
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise ValueError(f"no worst {' or '.join(missing)} slack in the timing log")
    return found["max"], found["min"]


def parse_annotation(text):
    """Drivers on a net that the parasitics left out, fully or in part, from one timing log.

    An output with no net (the clock tree's dummy loads) has nothing to annotate, and the timing
    script prints each one, so only unannotated drivers that it does not name are returned.
    """
    found = {}
    without_net = set()
    listing = None
    for line in text.splitlines():
        if line.startswith("Output without a net: "):
            without_net.add(line[len("Output without a net: "):].strip())
            listing = None
        elif "unannotated drivers" in line:
            match = ANNOTATION.match(line.strip())
            if not match:
                raise ValueError(f"annotation line not understood: {line.strip()!r}")
            kind = "partially" if match.group(2) else "whole"
            if kind in found:
                raise ValueError(f"{kind} annotation summary printed twice")
            found[kind] = (int(match.group(1)), [])
            listing = found[kind][1]
        elif listing is not None and line.startswith("  ") and line.strip():
            continue  # a load that a partially annotated driver's parasitics miss
        elif listing is not None and line.startswith(" ") and line.strip():
            listing.append(line.strip())
        else:
            listing = None
    for kind in ("whole", "partially"):
        if kind not in found:
            raise ValueError(f"no {kind} annotation summary in the timing log")
        count, pins = found[kind]
        if len(pins) != count:
            raise ValueError(f"{count} {kind} unannotated drivers counted, {len(pins)} listed")
    unannotated = [pin for pin in found["whole"][1] if pin not in without_net]
    return unannotated + found["partially"][1]


def parse_route(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"route metrics are not JSON: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"route metrics hold no violation count (found {value!r})")
    return value


def parse_synth_cells(text):
    """Cells and flip-flops after synthesis, from yosys's statistics of the flat netlist."""
    modules = re.findall(r"^=== (\S+) ===$", text, flags=re.MULTILINE)
    if modules != ["hs_logic"]:
        raise ValueError(f"synthesis statistics of {modules or 'no module'}, expected hs_logic alone")
    totals = re.findall(r"^\s*(\d+)\s+\S+\s+cells$", text, flags=re.MULTILINE)
    if len(totals) != 1:
        raise ValueError(f"{len(totals)} cell totals in the synthesis statistics, expected one")
    flops = sum(int(count) for count in re.findall(r"^\s*(\d+)\s+\S+\s+sg13g2_df\w*$", text, flags=re.MULTILINE))
    cells = int(totals[0])
    if cells <= 0 or flops <= 0 or flops > cells:
        raise ValueError(f"synthesis statistics give {cells} cells and {flops} flip-flops")
    return cells, flops


# TOOLS

def tool(name):
    path = shutil.which(name)
    if not path:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def run_flow(work):
    # a previous run's results would let make skip steps, so every run starts empty
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(os.environ, FLOW_WORK=str(work))
    with open(work / "flow.log", "w") as log:
        done = subprocess.run([str(FLOW / "run.sh"), "finish"], stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode != 0:
        tail = (work / "flow.log").read_text()[-2000:]
        raise RuntimeError(f"the flow exited {done.returncode}:\n{tail}")


def corner_timing(work, corner):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    liberty = platform / LIBERTY[corner]
    for path in (liberty, work / RESULTS / "6_final.odb", work / RESULTS / "6_final.spef"):
        if not path.is_file():
            raise RuntimeError(f"missing {path}")
    environment = dict(os.environ, HS_FLOW_RESULTS=str(work / RESULTS), HS_LIBERTY=str(liberty),
                       HS_LOGIC_SDC=str(SDC))
    done = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit",
                           str(FLOW / "sta.tcl")], cwd=work, env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (work / f"timing_{corner}.log").write_text(text)
    if done.returncode != 0:
        raise RuntimeError(f"timing at {corner} exited {done.returncode}:\n{text[-1500:]}")
    missing = parse_annotation(text)
    if missing:
        raise RuntimeError(f"timing at {corner} left {len(missing)} drivers on a net without parasitics, "
                           f"first {', '.join(missing[:5])}")
    return parse_slack(text)


# BENCH

def main():
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if path:
            Path(path).read_text()
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench")
    work = folder / "flow"

    run_flow(work)
    flow_cpu = spice.bench_cpu_seconds()

    cells, flops = parse_synth_cells((work / REPORTS / "synth_stat.txt").read_text())
    figures = {"route_violations": parse_route((work / LOGS / "5_2_route.json").read_text()),
               "synth_cells": cells, "synth_flops": flops}
    for corner in ("slow", "fast"):
        setup, hold = corner_timing(work, corner)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold

    figures["flow_cpu_s"] = flow_cpu
    figures["bench_cpu_s"] = spice.bench_cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
