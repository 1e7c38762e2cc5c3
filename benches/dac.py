import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

IREF = 50e-6
COMMON_MODE = 0.8
CODES = range(-64, 64)
CELL = "hs_slicer"


class BenchError(RuntimeError):
    pass


# DECK

def bit_formula(bit, offset_binary):
    """Expression, 0 or 1, of code input D<bit> for the offset binary u = code + 64 named `offset_binary`.
    The code is two's complement, so D6 is the inverted top bit of u; half a code of margin keeps a
    swept voltage clear of the steps."""
    if bit not in range(7):
        raise BenchError(f"no code bit {bit}")
    value = f"floor(({offset_binary} + 0.5) / {2 ** bit}) - 2 * floor(({offset_binary} + 0.5) / {2 ** (bit + 1)})"
    return f"1 - ({value})" if bit == 6 else value


def complement_lines(instance, vdd, code_input, condition=None):
    """Sources that hold each inverted code input of the slicer at the complement of its code input.

    The cell's code inverters drive the other switch of each steering pair. On a rising code input an
    inverter turns its switch off before the input has turned the partner on, so the Newton step from
    the last code of a DC sweep leaves that unit's current with no path. The kit's PSP models carry no
    voltage limiting, the step ends in NaN, and ngspice solves the code again from scratch with gmin
    stepping. Held from outside, both switches of a pair move at once. The inverters' outputs sit at
    the same rails at every code, so each code's solution is unchanged. With a condition the hold is a
    1 S conductance that is there only while the condition is true, and no current flows otherwise."""
    lines = []
    for bit in range(7):
        node = f"{instance}.d{bit}b"
        target = f"{vdd} - {code_input.format(bit=bit)}"
        if condition is None:
            lines.append(f"bhold{bit} {node} 0 v = {target}")
        else:
            lines.append(f"bhold{bit} {node} 0 i = {condition} ? v({node}) - ({target}) : 0")
    return lines


def separate_fingers(text, cell=CELL):
    """The netlist with every transistor of `cell` that carries m=N written as N transistors of m=1.

    The kit draws a width and a length error for each instance, and its threshold and mobility
    errors shrink with the square root of m times the area. The width error of a merged DAC source
    (one instance of m=64) therefore moves all its 64 units together, where the 64 drawn fingers
    each have their own, so a merged netlist puts about sqrt(64) = 8 times too much width error on
    the sign bit's step. Each finger of the layout is its own transistor again here, as the
    extraction lists it and as a schematic instance with m stands for."""
    lines, inside, found, split = [], False, False, 0
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif head == ".ends":
            inside = False
        if inside and words and words[0][0] in "xX" and any(w.startswith("sg13_") for w in words[1:6]):
            multiplier = [w for w in words if w.lower().startswith("m=")]
            if len(multiplier) > 1:
                raise BenchError(f"{words[0]}: more than one m")
            count = round(float(multiplier[0].split("=", 1)[1])) if multiplier else 1
            if multiplier and (count < 1 or count != float(multiplier[0].split("=", 1)[1])):
                raise BenchError(f"{words[0]}: m is not a whole number")
            if count > 1:
                rest = [w for w in words[1:] if not w.lower().startswith("m=")]
                lines += [" ".join([f"{words[0]}_f{k}"] + rest + ["m=1"]) for k in range(count)]
                split += 1
                continue
        lines.append(line)
    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return "\n".join(lines) + "\n", split


def deck(header, netlist, vdd):
    lines = ["* hs_slicer DAC at every code, DC",
             spice.header_lines(header, netlist), ""]
    lines += ["* SUPPLY, REFERENCE AND CONTROLS",
              f"vsupply vdda 0 {vdd}", f"ven en 0 {vdd}",
              f"iref 0 iref {IREF:g}", "riref iref 0 10meg",
              "xbias iref en ictle ifan " + " ".join(f"idac{k}" for k in range(11, -1, -1)) + " vdda 0 hs_bias",
              "rictle ictle 0 1k", "rifan ifan 0 1k"]
    lines.append("* the other eleven DAC references end in their slicers' diodes")
    lines += [f"xdiode{k} idac{k} idac{k} 0 0 sg13_lv_nmos w=0.5u l=4u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
              for k in range(1, 12)]

    lines += ["", "* SLICER",
              "* The clock is held low (precharge) and the inputs sit at the fan-out's output level, which",
              "* the slicer's loop copies to the middle of the auxiliary gates; the DAC sets their difference.",
              f"vcommon common 0 {COMMON_MODE}", "rinp common inp 300", "rinn common inn 300",
              "rclock ck 0 1k"]
    # The swept source is the offset binary u = code + 64, and each code input is one of its bits
    # behind 1 kohm (D6 inverted), so a DC sweep walks every code from the last solution.
    lines.append("vcode code 0 0")
    for bit in range(7):
        lines += [f"bcode{bit} code{bit}_s 0 v = {vdd} * ({bit_formula(bit, 'v(code)')})",
                  f"rcode{bit} code{bit}_s d{bit} 1k"]
    lines += ["xslicer inp inn ck outp outn d6 d5 d4 d3 d2 d1 d0 idac0 en vdda 0 hs_slicer",
              "xlatch outp outn q qb vdda 0 hs_srlatch"]
    lines += complement_lines("xslicer", vdd, "v(code{bit}_s)")

    # a rising code steers current into auxp, so auxn - auxp rises with the threshold
    lines += ["", ".control", "set num_threads=1", "dc vcode 0 127 1",
              "let out = v(xslicer.auxn) - v(xslicer.auxp)",
              "let u = 0", "while u < 128",
              "  let code = u - 64", "  let volts = out[u]",
              "  echo dac code=$&code volts=$&volts",
              "  let u = u + 1",
              "end", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def parse_log(text):
    """DAC voltage of every code from the echoed lines; a missing, repeated or garbled code fails."""
    found = {}
    for match in re.finditer(r"(?m)^\s*dac (.*)$", text):
        fields = dict(re.findall(r"(\w+)=(\S+)", match.group(1)))
        if set(fields) != {"code", "volts"}:
            raise BenchError(f"garbled DAC line: {match.group(0).strip()!r}")
        try:
            code, volts = int(float(fields["code"])), float(fields["volts"])
        except ValueError:
            raise BenchError(f"garbled DAC line: {match.group(0).strip()!r}") from None
        if code in found:
            raise BenchError(f"code {code} is reported twice")
        if not np.isfinite(volts):
            raise BenchError(f"code {code} has no finite output")
        found[code] = volts
    missing = [code for code in CODES if code not in found]
    if missing:
        raise BenchError(f"{len(missing)} codes missing, first {missing[0]}")
    extra = sorted(set(found) - set(CODES))
    if extra:
        raise BenchError(f"codes outside -64..63 reported: {extra}")
    return np.array([found[code] for code in CODES])


def figures(outputs):
    """Steps of the DAC output over codes -64..63, in the sense that raises the threshold."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.shape != (len(CODES),) or not np.all(np.isfinite(outputs)):
        raise BenchError(f"need {len(CODES)} finite outputs, one a code")
    steps = np.diff(outputs)
    lsb = (outputs[-1] - outputs[0]) / (len(CODES) - 1)
    if lsb == 0:
        raise BenchError("the DAC output does not change over the codes")
    dnl = steps / lsb - 1
    worst = int(np.argmax(np.abs(dnl)))
    return {
        "nonmonotonic_steps": int(np.count_nonzero(steps <= 0)),
        "dnl_worst_lsb": float(abs(dnl[worst])),
        "dnl_worst_code": CODES[worst + 1],
        "step_min_lsb": float(steps.min() / lsb),
        "step_min_mv": 1e3 * float(steps.min()),
        "lsb_mv": 1e3 * lsb,
        "span_mv": 1e3 * float(outputs[-1] - outputs[0]),
    }


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dac")
    folder.mkdir(parents=True, exist_ok=True)
    text, split = separate_fingers(Path(netlist).read_text())
    fingers = folder / "cells_fingers.spice"
    fingers.write_text(text)
    log = spice.run(deck(header, fingers, spice.corner_vdd(header)), folder, "dac")
    print(f"merged_devices_split = {split}")
    for name, value in figures(parse_log(log)).items():
        print(f"{name} = {value:.6g}")
    print(f"bench_cpu_s = {spice.bench_cpu_seconds():.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, OSError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
