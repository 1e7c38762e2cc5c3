import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import waveform

GROUP_UI = {0: (0, 2), 1: (1, 3), 2: (0, 2), 3: (1, 3)}   # UIs of (QE, QO) in a CKL cycle
MIDDLE = 1


@dataclass
class Cycles:
    even: np.ndarray       # 24 lane outputs at each even-capture instant, one row a cycle
    odd: np.ndarray        # the same at the odd-capture instant that closes the cycle
    undecided: int         # samples within 10% of VDDA around mid-rail
    first_even: float      # time of the first even capture


def cycles(time, outputs, rising, falling, vdd):
    """Sample the lane outputs at the logic's capture instants: a cycle is an even capture
    (CKL falling) and the odd capture at the next CKL rising edge."""
    outputs = _outputs(time, outputs)
    pairs = _pairs(rising, falling)
    even_values = np.array([np.interp(pairs[:, 0], time, wave) for wave in outputs]).T
    odd_values = np.array([np.interp(pairs[:, 1], time, wave) for wave in outputs]).T
    undecided = int(np.sum(np.abs(even_values - vdd / 2) < 0.1 * vdd)
                    + np.sum(np.abs(odd_values - vdd / 2) < 0.1 * vdd))
    return Cycles((even_values > vdd / 2).astype(np.int8), (odd_values > vdd / 2).astype(np.int8),
                  undecided, float(pairs[0, 0]))


def windows(time, outputs, rising, falling, order, vdd):
    """Least setup and hold of each output at the edge that captures it: QE on CKL falling and QO
    on CKL rising, the other way round in a group whose order bit is set. Returns (setup, hold)."""
    outputs = _outputs(time, outputs)
    pairs = _pairs(rising, falling)
    setup, hold = np.inf, np.inf
    for index, wave in enumerate(outputs):
        group = index // 6
        odd_output = index % 2
        instants = pairs[:, 1] if odd_output != ((order >> group) & 1) else pairs[:, 0]
        changes = waveform.crossings(time, wave, vdd / 2, "both")
        if changes.size == 0:
            continue
        place = np.searchsorted(changes, instants)
        before, after = place > 0, place < changes.size
        if before.any():
            setup = min(setup, float(np.min(instants[before] - changes[place[before] - 1])))
        if after.any():
            hold = min(hold, float(np.min(changes[place[after]] - instants[after])))
    return setup, hold


def windows_other_order(time, outputs, rising, falling, order, vdd, period):
    """Least setup and hold if every group's divider had started in its other phase, as another BSEL
    or release can leave it: each output then changes one bench clock period later and its order
    bit is flipped, so it is taken on the other CKL edge. Returns (setup, hold)."""
    rising, falling = np.asarray(rising) - period, np.asarray(falling) - period
    return windows(time, outputs, rising, falling, order ^ 0xF, vdd)


def _outputs(time, outputs):
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 2 or outputs.shape[0] != 24 or outputs.shape[1] != len(time):
        raise ValueError("need 24 output waveforms on the time grid")
    return outputs


def _pairs(rising, falling):
    rising, falling = np.sort(np.asarray(rising)), np.sort(np.asarray(falling))
    pairs = [(instant, rising[rising > instant][0]) for instant in falling if (rising > instant).any()]
    if len(pairs) < 8:
        raise ValueError(f"only {len(pairs)} logic clock cycles in the run")
    return np.array(pairs)


def logic_view(even, odd, group, order):
    """What the logic takes for one group's middle slicer, as {UI in cycle: bits by cycle},
    with the group's order bit swapping QE and QO ahead of the capture flops."""
    k = 3 * group + MIDDLE
    first, second = GROUP_UI[group]
    qe, qo = (2 * k + 1, 2 * k) if order else (2 * k, 2 * k + 1)
    return {first: even[:, qe], second: odd[:, qo]}


def agreement(view, bits, start):
    """Share of a view's bits that equal the sent bits, when UI u of cycle c is sent bit start + 4c + u."""
    matched, total = 0, 0
    for ui, received in view.items():
        index = start + 4 * np.arange(len(received)) + ui
        valid = (index >= 8) & (index < len(bits))
        matched += int(np.sum(received[valid] == bits[index[valid]]))
        total += int(np.sum(valid))
    if total == 0:
        raise ValueError("no received bit overlaps the sent pattern")
    return matched / total


@dataclass
class Alignment:
    start: int             # sent bit index of UI 0 of cycle 0
    order: int             # ORDER[3:0]
    agreements: list       # middle slicer's agreement of each group with the sent bits


def align(even, odd, bits, estimate, window=8):
    """Latency and order bits from each group's middle slicer against the known pattern at its own UIs.
    Phase A even sets the reference, since the logic clock comes from its divider. The pattern
    repeats every 127 bits, so the latency is searched within a window around an estimate
    taken from the timing."""
    bits = np.asarray(bits)
    reference = logic_view(even, odd, 0, 0)
    span = [start for start in range(estimate - window, estimate + window + 1)
            if _overlaps(start, len(even), len(bits))]
    if not span:
        raise ValueError(f"no latency near {estimate} overlaps the sent pattern")
    scores = [agreement(reference, bits, start) for start in span]
    start = span[int(np.argmax(scores))]
    order, agreements = 0, [max(scores)]
    for group in (1, 2, 3):
        plain = agreement(logic_view(even, odd, group, 0), bits, start)
        swapped = agreement(logic_view(even, odd, group, 1), bits, start)
        order |= int(swapped > plain) << group
        agreements.append(max(plain, swapped))
    return Alignment(start, order, agreements)


def _overlaps(start, cycles, count):
    first, last = start, start + 4 * cycles - 1
    return last >= 8 + 32 and first < count - 32


def first_counted_word(alignment, fill):
    """First whole word whose bits all come after the fill, with word w made of cycles 4w to 4w+3."""
    return max(0, int(np.ceil((fill - alignment.start) / 16)))


def write_cycles(path, cycles):
    def hexed(row):
        return f"{int(sum(int(bit) << i for i, bit in enumerate(row))):06x}"
    Path(path).write_text("".join(f"{hexed(e)} {hexed(o)}\n" for e, o in zip(cycles.even, cycles.odd)))


def write_tables(path, tables):
    tables = np.asarray(tables, dtype=int)
    if tables.shape != (12, 2, 2) or np.abs(tables).max() > 127 or tables.min() < -128:
        raise ValueError("tables must be 12 x 2 x 2 signed 8-bit entries")
    Path(path).write_text("".join(f"{int(v) & 0xFF:02x}\n" for v in tables.reshape(-1)))


FIGURE = re.compile(r"^(prbs_errors|prbs_bits|words) = (\d+)$", re.M)


def run_playback(folder, cycles, tables, order, first_word, root):
    """Play the captured cycles into the logic in Icarus; returns its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_cycles(folder / "cycles.txt", cycles)
    write_tables(folder / "llr.hex", tables)
    sources = sorted(str(p) for p in (Path(root) / "rtl").glob("*.sv")) + [str(Path(root) / "tb" / "hs_playback.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "playback.vvp"), "-s", "hs_playback", *sources],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(folder / "playback.vvp"), f"+cycles={folder / 'cycles.txt'}",
                           f"+llr={folder / 'llr.hex'}", f"+order={order:x}", f"+count_from={first_word}"],
                          capture_output=True, text=True)
    (folder / "playback.log").write_text(done.stdout + done.stderr)
    figures = {name: int(value) for name, value in FIGURE.findall(done.stdout)}
    if done.returncode != 0 or set(figures) != {"prbs_errors", "prbs_bits", "words"}:
        raise RuntimeError(f"playback failed (exit {done.returncode}): {done.stdout[-400:]}{done.stderr[-400:]}")
    return figures
