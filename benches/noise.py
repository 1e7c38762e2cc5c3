import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import slicer_char  # noqa: E402
import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
FREQUENCY_START = 1e4
FREQUENCY_STOP = 3e10
POINTS_PER_DECADE = 50
SENSE_RESISTANCE = 1.0       # noiseless, holds the drains at the supply
INPUT_RESISTANCE = 300.0     # noiseless, the fan-out's output resistance is counted in the front end
NOISE_BAND = (2e8, 2e9)      # Hz, white region of the input stage
REGENERATION_DROP = 0.05     # V below the supply on the latch node ends integration
CORRELATION_LAGS = np.arange(0, 801) * 1e-12

# Regeneration, precharge and output buffers of hs_slicer, known by their gates so that the
# extracted netlist's numbered devices are found too; what remains is its input stage as it is at
# the start of evaluation, with the drains still at the supply. Wiring on the nodes that go is
# returned to ground, since they hold still while the input stage integrates.
DROPPED_GATES = {"latchp", "latchn", "bufferp", "buffern"}
QUIET_NODES = {"latchp", "latchn", "bufferp", "buffern", "outp", "outn"}
MOS_MODEL = re.compile(r"sg13_(lv|hv)_(n|p)mos", re.I)


class NoiseError(RuntimeError):
    pass


# READING

def read_columns(path, count):
    """wrdata table with one frequency column and count vectors (wr_singlescale)."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"ngspice wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            continue
        if len(values) != 1 + count:
            raise NoiseError(f"{path.name}: a row holds {len(values)} values, expected {1 + count}")
        rows.append(values)
    if len(rows) < 10:
        raise NoiseError(f"{path.name} holds {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path.name} holds non-finite values")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path.name}: frequencies do not rise")
    return frequency, [data[:, 1 + k] for k in range(count)]


# FRONT END

def frontend_deck(lane_deck_text, table):
    """The lane's operating-point deck with its analysis swapped for .noise at the fan-out output."""
    head, found, _ = lane_deck_text.partition("\n.control")
    if not found or "vdata_p " not in head:
        raise NoiseError("the lane deck has no control block or no data source")
    head = re.sub(r"(?m)^(vdata_p .*)$", r"\1 AC 1", head)
    control = [".control", "option sparse", "set wr_singlescale",
               f"noise v(xlane.fp, xlane.fn) vdata_p dec {POINTS_PER_DECADE} {FREQUENCY_START:g} {FREQUENCY_STOP:g}",
               "setplot noise1", f"wrdata {table} onoise_spectrum", "quit", ".endc", ".end"]
    return head + "\n" + "\n".join(control) + "\n"


def frontend_statistics(frequency, density, lags=CORRELATION_LAGS):
    """rms (V) and correlation against lag of a one-sided noise density (V/sqrt(Hz))."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 10:
        raise NoiseError("frequency and density differ in length or are too short")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("noise density is negative or not finite")
    power = density ** 2
    variance = np.trapezoid(power, frequency)
    if variance <= 0:
        raise NoiseError("the front end shows no noise")
    lags = np.asarray(lags, dtype=float)
    correlation = np.trapezoid(power[None, :] * np.cos(2 * np.pi * frequency[None, :] * lags[:, None]),
                           frequency, axis=1) / variance
    return float(np.sqrt(variance)), correlation


def frontend_noise(lane_deck_text, folder):
    folder = Path(folder)
    spice.run(frontend_deck(lane_deck_text, "frontend_noise.txt"), folder, "frontend_noise")
    frequency, (density,) = read_columns(folder / "frontend_noise.txt", 1)
    rms, correlation = frontend_statistics(frequency, density)
    return rms, CORRELATION_LAGS, correlation


# SLICER

def input_stage_cell(netlist_text):
    """hs_slicer's input stage as its own subcircuit, drains brought out in place of the outputs."""
    match = re.search(r"(?ims)^\.subckt\s+hs_slicer\s+(.*?)^\.ends", netlist_text)
    if not match:
        raise NoiseError("the netlist holds no hs_slicer")
    body = match.group(1).replace("\n+", " ").splitlines()
    ports = body[0].split()
    if [p.upper() for p in ports[3:5]] != ["OUTP", "OUTN"]:
        raise NoiseError(f"hs_slicer ports are not as expected: {' '.join(ports)}")
    ports[3:5] = ["drainp", "drainn"]
    kept, dropped = [], 0
    for line in body[1:]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and MOS_MODEL.fullmatch(words[5]):
            gate, model = words[2].lower(), words[5].lower()
            if gate in DROPPED_GATES or (gate == "ck" and "pmos" in model):
                dropped += 1
                continue
        if words and words[0][0] in "cC":
            words[1:3] = ["VSSA" if node.lower() in QUIET_NODES else node for node in words[1:3]]
            line = " ".join(words)
        kept.append(line)
    if dropped != 16:
        raise NoiseError(f"expected to drop sixteen regeneration, precharge and buffer devices, found {dropped}")
    return "\n".join([".subckt hs_slicer_input " + " ".join(ports), *kept, ".ends"])


def input_stage_deck(header, netlist, common_mode, table):
    cell = input_stage_cell(Path(netlist).read_text())
    zeros = " ".join(["0"] * 7)
    lines = ["* hs_slicer input stage at the start of evaluation, noise",
             spice.header_lines(header, netlist), cell, "",
             "vsupply vdda 0 {vdd}", "venable en 0 {vdd}", "vclock ck 0 {vdd}",
             f"iref vdda iref {slicer_char.IREF:g}",
             *slicer_char.bias_lines(1),
             "rictle ictle 0 1k", "rifan ifan 0 1k",
             f"vinp sourcep 0 {common_mode:.4f} AC 1", f"vinn sourcen 0 {common_mode:.4f}",
             f"rinp sourcep inp {INPUT_RESISTANCE:g} noisy=0", f"rinn sourcen inn {INPUT_RESISTANCE:g} noisy=0",
             f"rsensep vdda drainp {SENSE_RESISTANCE:g} noisy=0", f"rsensen vdda drainn {SENSE_RESISTANCE:g} noisy=0",
             f"xinput inp inn ck drainp drainn {zeros} idac0 en vdda 0 hs_slicer_input",
             ".control", "option sparse", "set wr_singlescale", "op",
             "let drain_current = (v(vdda) - v(drainp)) / " + f"{SENSE_RESISTANCE:g}",
             "print drain_current",
             "noise v(drainp, drainn) vinp dec 20 1e6 1e11",
             "setplot noise1", f"wrdata {table} inoise_spectrum onoise_spectrum",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def integration_deck(header, netlist, common_mode, table):
    """One clocked slicer at balance; the internal nodes show how long the pair integrates."""
    lines = slicer_char.deck_head("* hs_slicer integration time", header, netlist)
    lines += slicer_char.bias_lines(1)
    level = f"{common_mode:.4f}"
    lines += slicer_char.slicer_lines(0, 0, "ck", level, level)
    stop = slicer_char.edge_time(slicer_char.WARM_CYCLES) + slicer_char.PERIOD / 2
    vectors = ["v(vdda)", "v(ck)", "v(xslicer0.drainp)", "v(xslicer0.drainn)",
               "v(xslicer0.latchp)", "v(xslicer0.latchn)"]
    lines += slicer_char.control_lines(stop, vectors, table, step=2e-12)
    return "\n".join(lines) + "\n"


def integration_window(time, clock, drain, latch, supply, edge):
    """Time from the clock's mid-rise to the start of regeneration, and the drain's drop by then."""
    rise = slicer_char.first_crossing_after(time, clock, supply / 2, edge - slicer_char.PERIOD / 4, rising=True)
    end = slicer_char.first_crossing_after(time, latch, supply - REGENERATION_DROP, rise, rising=False)
    drop = supply - slicer_char.value_at(time, drain, end)
    if end - rise <= 0 or drop <= 0:
        raise NoiseError("the slicer shows no integration phase")
    return end - rise, drop


def slicer_sigma(density, transconductance, current, window, drop, temperature):
    """Input-referred rms of a StrongARM: the pair's white noise over the integration window
    and kT/C of the two drain nodes, referred through the integration gain."""
    for name, value in (("density", density), ("transconductance", transconductance), ("current", current),
                        ("window", window), ("drop", drop), ("temperature", temperature)):
        if not np.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} must be positive, got {value}")
    capacitance = current * window / drop
    gain = transconductance * window / capacitance
    integrated = density ** 2 / (2 * window)
    sampled = 2 * BOLTZMANN * temperature / capacitance / gain ** 2
    return float(np.sqrt(integrated + sampled)), float(np.sqrt(integrated)), float(np.sqrt(sampled)), capacitance


def slicer_noise(header, netlist, common_mode, temperature, folder):
    folder = Path(folder)
    log = spice.run(input_stage_deck(header, netlist, common_mode, "input_noise.txt"), folder, "input_noise")
    found = re.findall(r"(?im)^drain_current\s*=\s*([-+0-9.eE]+)", log)
    if len(found) != 1:
        raise NoiseError("the input-stage deck printed no drain current")
    current = float(found[0])
    frequency, (inoise, onoise) = read_columns(folder / "input_noise.txt", 2)
    band = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if band.sum() < 3:
        raise NoiseError("too few noise points in the white band")
    density = float(np.sqrt(np.mean(inoise[band] ** 2)))
    transconductance = float(np.median(onoise[band] / inoise[band])) / SENSE_RESISTANCE

    spice.run(integration_deck(header, netlist, common_mode, "integration.txt"), folder, "integration")
    table = slicer_char.read_table(folder / "integration.txt")
    time = slicer_char.column(table, "time")
    supply = slicer_char.supply_of(table)
    window, drop = integration_window(time, slicer_char.column(table, "v(ck)"),
                                      slicer_char.column(table, "v(xslicer0.drainp)"),
                                      slicer_char.column(table, "v(xslicer0.latchp)"),
                                      supply, slicer_char.edge_time(slicer_char.WARM_CYCLES))
    sigma, integrated, sampled, capacitance = slicer_sigma(density, transconductance, current, window, drop,
                                                           temperature)
    return {"noise_slicer_measured_mv": 1e3 * sigma, "noise_slicer_pair_mv": 1e3 * integrated,
            "noise_slicer_ktc_mv": 1e3 * sampled, "slicer_window_ps": 1e12 * window,
            "slicer_density_nv": 1e9 * density, "slicer_gm_ms": 1e3 * transconductance,
            "slicer_node_ff": 1e15 * capacitance}
