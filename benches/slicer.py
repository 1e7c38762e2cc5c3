import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane_run  # noqa: E402
import slicer_char  # noqa: E402
import spice  # noqa: E402

CODES = [-64, -33, -32, -1, 0, 1, 15, 16, 31, 32, 62, 63]
RESOLVE_CODES = [-64, 0, 63]        # both ends of the DAC and its middle


def figures(codes, found):
    by_code = dict(zip(codes, found))
    ordered = [by_code[code] for code in sorted(by_code)]
    low, high = min(by_code), max(by_code)
    return {
        "step_mv": 1e3 * (by_code[high] - by_code[low]) / (high - low),
        "nonmonotonic_steps": sum(1 for a, b in zip(ordered, ordered[1:]) if b <= a),
        "range_mv": 1e3 * min(by_code[high], -by_code[low]),
        "offset_mv": 1e3 * by_code[0],
    }


def code_name(code):
    return ("m" if code < 0 else "p" if code > 0 else "") + str(abs(code))


def resolve_figures(delays):
    """Each resolve code's delay in ps and the worst of them; a code without a delay fails."""
    result = {}
    for code in RESOLVE_CODES:
        delay = delays.get(code)
        if delay is None or not math.isfinite(delay) or delay <= 0:
            raise slicer_char.CharacterisationError(f"no resolve time at code {code}")
        result[f"resolve_{code_name(code)}_ps"] = 1e12 * delay
    result["resolve_ps"] = max(result.values())
    return result


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    # the step moves with the input common mode, so it is taken at the fan-out's own level
    common = lane_run.slicer_common_mode(header, netlist, spice.corner_vdd(header), folder / "op")
    print(f"common_mode_v = {common:.4f}")
    found = slicer_char.thresholds(header, netlist, CODES, folder / "thresholds", common_mode=common)
    result = figures(CODES, found)
    for code, value in zip(CODES, found):
        sign = "m" if code < 0 else "p"
        print(f"threshold_{sign}{abs(code)}_mv = {1e3 * value:.3f}")

    # 20 mV either side of each code's own threshold, at the same common mode
    delays = {code: slicer_char.resolve_time(header, netlist, folder / "resolve", threshold=found[CODES.index(code)],
                                             code=code, common_mode=common, name=f"resolve_{code_name(code)}")
              for code in RESOLVE_CODES}
    result.update(resolve_figures(delays))
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"bench_cpu_s = {spice.bench_cpu_seconds():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (slicer_char.CharacterisationError, RuntimeError, KeyError, OSError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
