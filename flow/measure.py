#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# step logs in the order the flow runs them; synthesis and merge logs are written by yosys and klayout
# flow/run.sh writes 1_0_synth, which runs made with the flow's own synthesis lack
OWN_STEPS = ("1_0_synth",)
STEPS = ("1_0_synth", "1_1_yosys_canonicalize", "1_2_yosys", "1_synth",
         "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
         "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized", "3_5_place_dp",
         "4_1_cts", "5_1_grt", "5_2_route", "5_3_fillcell", "6_1_fill", "6_1_merge", "6_report")

STEP_TIME = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) \(")
NUMBER = re.compile(r"^\d+(?:\.\d*)?$")
CLOCK = re.compile(r"^(\d+):(\d\d):(\d\d)$")
DRT_CPU = re.compile(r"^\[INFO DRT-0267\] cpu time = (\S+), elapsed time = (\S+),")
DRT_VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
DRT_LAYER = re.compile(r"^Total wire length on LAYER (\S+) = (\d+(?:\.\d*)?) um\.$")
GRT_ROW = re.compile(r"^(\S+)\s+(\d+)\s+(\d+)\s+(\d+(?:\.\d*)?)%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)$")
GRT_WIRE = re.compile(r"^\[INFO GRT-0018\] Total wirelength: (\d+(?:\.\d*)?) um$")
GRT_LAYER = re.compile(r"^(\S+)\s+(\d+(?:\.\d*)?)um\s+(\d+)%$")


# STEP CPU

def step_cpu(text):
    """User plus system CPU seconds of one step, from the time line that the flow appends to its log."""
    found = [line.strip() for line in text.splitlines() if line.startswith("Elapsed time:")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} time lines in the step log, expected one")
    match = STEP_TIME.match(found[0])
    if not match or not NUMBER.match(match.group(2)) or not NUMBER.match(match.group(3)):
        raise ValueError(f"time line not understood: {found[0]!r}")
    return float(match.group(2)) + float(match.group(3))


def clock_seconds(value):
    match = CLOCK.match(value)
    if not match:
        raise ValueError(f"time not understood: {value!r}")
    hours, minutes, seconds = (int(part) for part in match.groups())
    return 3600 * hours + 60 * minutes + seconds


# ROUTING

def pin_access_cpu(text):
    """CPU seconds of the router's pin access, which both routing steps run first."""
    lines = [line.strip() for line in text.splitlines()]
    for index, line in enumerate(lines):
        if line.startswith("[INFO DRT-0166] Complete pin access"):
            for later in lines[index + 1:]:
                if later.startswith("[INFO DRT-0267]"):
                    match = DRT_CPU.match(later)
                    if not match:
                        raise ValueError(f"router CPU line not understood: {later!r}")
                    return clock_seconds(match.group(1))
            break
    raise ValueError("no finished pin access in the log")


def detailed_route(text):
    """Iterations of the detailed router, each with its violations, CPU seconds and wire per layer."""
    tool_errors(text)
    iterations = []
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("[INFO DRT-0195] Start"):
            current = {"number": len(iterations), "violations": None, "cpu": None, "layers": {}}
            iterations.append(current)
        elif stripped.startswith("[INFO DRT-0198]") or stripped.startswith("[INFO DRT-0166]"):
            current = None
        elif current is None:
            continue
        elif stripped.startswith("[INFO DRT-0199]"):
            match = DRT_VIOLATIONS.match(stripped)
            if not match:
                raise ValueError(f"violation line not understood: {stripped!r}")
            current["violations"] = int(match.group(1))
        elif stripped.startswith("[INFO DRT-0267]"):
            match = DRT_CPU.match(stripped)
            if not match:
                raise ValueError(f"router CPU line not understood: {stripped!r}")
            current["cpu"] = clock_seconds(match.group(1))
        elif stripped.startswith("Total wire length on LAYER"):
            match = DRT_LAYER.match(stripped)
            if not match:
                raise ValueError(f"wire line not understood: {stripped!r}")
            current["layers"][match.group(1)] = float(match.group(2))
    if not iterations:
        raise ValueError("no detailed-routing iteration in the routing log")
    return iterations


# GLOBAL ROUTING

def global_route(text):
    """Demand on each layer in the global router's last congestion report, and its total wire in um."""
    tool_errors(text)
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line.startswith("[INFO GRT-0096]")]
    if not starts:
        raise ValueError("no congestion report in the global-routing log")
    layers = {}
    for line in lines[starts[-1] + 1:]:
        if line.startswith("Total"):
            break
        if not line or line.startswith("Layer") or set(line) == {"-"}:
            continue
        match = GRT_ROW.match(line)
        if not match:
            raise ValueError(f"congestion row not understood: {line!r}")
        layers[match.group(1)] = {"resource": int(match.group(2)), "demand": int(match.group(3)),
                                  "overflow": int(match.group(7))}
    else:
        raise ValueError("congestion report ends without its total")
    if not layers:
        raise ValueError("congestion report lists no layer")
    wires = [float(match.group(1)) for match in map(GRT_WIRE.match, lines) if match]
    if not wires:
        raise ValueError("no total wire length in the global-routing log")
    return layers, wires[-1]


def global_route_layers(text):
    """Wire on each layer in um after global routing, from report_wire_length -summary."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line.startswith("[INFO GRT-0278]")]
    if not starts:
        raise ValueError("no wire per layer after global routing in the log")
    layers = {}
    rules = 0
    for line in lines[starts[-1] + 1:]:
        if line.startswith("Layer"):
            continue
        if line and set(line) == {"-"}:
            rules += 1
            if rules == 2:
                break
            continue
        match = GRT_LAYER.match(line)
        if not match:
            raise ValueError(f"wire row not understood: {line!r}")
        layers[match.group(1)] = float(match.group(2))
    else:
        raise ValueError("wire per layer ends without its closing rule")
    if not layers:
        raise ValueError("wire per layer lists no layer")
    return layers


TOOL_ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\]")


def tool_errors(text):
    found = [line.strip() for line in text.splitlines() if TOOL_ERROR.match(line.strip())]
    if found:
        raise ValueError("tool reported: " + "; ".join(found[:3]))


# REPORT

def shares(values):
    total = sum(values.values())
    if total <= 0:
        return {name: 0.0 for name in values}
    return {name: 100.0 * value / total for name, value in values.items()}


def step_log(logs, step):
    # flow.sh renames the log only when the step ends, so a stopped step leaves its .tmp.log
    for name in (f"{step}.log", f"{step}.tmp.log"):
        if (logs / name).is_file():
            return logs / name
    return None


def print_global_route(text):
    layers, wire = global_route(text)
    demand = shares({name: values["demand"] for name, values in layers.items()})
    print(f"global routing: {wire:.0f} um, pin access {pin_access_cpu(text)} CPU s")
    print("layer      resource    demand  share %  overflow")
    for name, values in layers.items():
        print(f"{name:9s} {values['resource']:9d} {values['demand']:9d} {demand[name]:8.1f} "
              f"{values['overflow']:9d}")
    wire = global_route_layers(text)
    print("layer       wire um  share %")
    for name, share in shares(wire).items():
        print(f"{name:9s} {wire[name]:9.0f} {share:8.1f}")


def print_detailed_route(text):
    iterations = detailed_route(text)
    print(f"detailed routing: pin access {pin_access_cpu(text)} CPU s")
    print("iteration  violations   CPU s")
    for iteration in iterations:
        violations = "-" if iteration["violations"] is None else iteration["violations"]
        cpu = "-" if iteration["cpu"] is None else iteration["cpu"]
        print(f"{iteration['number']:9d} {violations:>11} {cpu:>7}")
    print(f"first violations {iterations[0]['violations']}, final {iterations[-1]['violations']}")
    wire = iterations[-1]["layers"]
    if not wire:
        raise ValueError("the last iteration printed no wire per layer")
    print("layer       wire um  share %")
    for name, share in shares(wire).items():
        print(f"{name:9s} {wire[name]:9.0f} {share:8.1f}")


def measure(logs):
    """Print what the run's logs hold; True when every step finished and every figure was read."""
    finished = True
    total = 0.0
    print("step                      CPU s")
    for step in STEPS:
        path = step_log(logs, step)
        if path is None and step in OWN_STEPS:
            print(f"{step:24s}  not in this run")
            continue
        if path is None:
            print(f"{step:24s}  no log")
            finished = False
            continue
        try:
            seconds = step_cpu(path.read_text())
        except ValueError as error:
            print(f"{step:24s}  did not finish ({error})")
            finished = False
            continue
        total += seconds
        print(f"{step:24s}  {seconds:8.1f}")
    print(f"{'total' if finished else 'finished steps':24s}  {total:8.1f}")

    # a stopped run still shows what its routing reached
    for step, show in (("5_1_grt", print_global_route), ("5_2_route", print_detailed_route)):
        path = step_log(logs, step)
        if path is None:
            continue
        print()
        try:
            show(path.read_text())
        except ValueError as error:
            print(f"{step}: {error}")
            finished = False
    return finished


def main():
    parser = argparse.ArgumentParser(description="CPU time, routing violations and wire per layer of one flow run")
    parser.add_argument("logs", type=Path, help="the run's log folder, logs/ihp-sg13g2/DESIGN/VARIANT")
    arguments = parser.parse_args()
    if not arguments.logs.is_dir():
        print(f"no log folder {arguments.logs}", file=sys.stderr)
        return 1
    try:
        finished = measure(arguments.logs)
    except (ValueError, OSError) as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    if not finished:
        print("the run did not finish", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
