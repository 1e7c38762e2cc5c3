from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares, nnls
from skrf.media import DefinedGammaZ0

ROOT = Path(__file__).resolve().parent.parent
DECK_PATH = ROOT / "benches" / "channel.spice"
PLOT_PATH = ROOT / "doc" / "plots" / "channel_loss.png"

Z_LEG = 50.0  # odd-mode impedance of each leg, 100 ohm differential
NYQUIST = 625e6
TARGET_LOSS_DB = 16.0

# Skin branch corners run from 1 MHz to 20 GHz, a factor of 4.1 apart, so that the
# branch sum can follow the sqrt(f) skin loss and the dielectric over 10 MHz to 5 GHz.
SKIN_CORNERS = np.geomspace(1e6, 20e9, 8)
LADDER_CELLS = 4
LOW_BRANCHES = 4  # branches below 100 MHz, one whole branch a cell
CELL_DELAY = 25e-12
PADDLE_CELLS = 3


@dataclass(frozen=True)
class Section:
    impedance: float  # per leg, ohm
    delay: float  # s


@dataclass(frozen=True)
class ChannelParameters:
    length: float = 25.0  # m
    delay_per_metre: float = 4.4e-9  # s/m, foamed dielectric
    r_dc: float = 0.213  # ohm/m, 28 AWG copper
    r_skin: float = 2.3e-4  # ohm/m/sqrt(Hz), set by fit_parameters
    tan_delta: float = 7e-4
    pad_cap: float = 200e-15  # F per leg, transmit end
    paddle_transmit: Section = Section(impedance=43.0, delay=50e-12)
    paddle_receive: Section = Section(impedance=57.0, delay=40e-12)

    @property
    def inductance(self):
        return Z_LEG * self.delay_per_metre

    @property
    def capacitance(self):
        return self.delay_per_metre / Z_LEG

    @property
    def bulk_delay(self):
        return (self.length * self.delay_per_metre + self.paddle_transmit.delay
                + self.paddle_receive.delay)


# MODEL

def _frequency(frequencies):
    frequencies = np.maximum(np.atleast_1d(np.asarray(frequencies, dtype=float)), 1.0)
    return skrf.Frequency.from_f(frequencies, unit="Hz")


def cable_gamma_impedance(frequencies, params):
    """Propagation constant and characteristic impedance of one leg of the cable."""
    f = np.asarray(frequencies, dtype=float)
    s = 2j * np.pi * f
    series = params.r_dc + params.r_skin * np.sqrt(2j * f) + s * params.inductance
    shunt = dielectric_admittance(f, params)
    return np.sqrt(series * shunt), np.sqrt(series / shunt)


# The dielectric takes the wideband Debye form (Djordjevic and Sarkar) between 1 kHz and
# 1 THz, so that G stays proportional to f at a fixed loss tangent while the model stays
# causal. A plain G = omega C tan_delta has no matching phase, and no ladder could follow it.
DEBYE_LOW = 2 * np.pi * 1e3
DEBYE_HIGH = 2 * np.pi * 1e12


def dielectric_admittance(frequencies, params):
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    spread = np.log((DEBYE_HIGH + 1j * omega) / (DEBYE_LOW + 1j * omega))
    reference = np.log(DEBYE_HIGH / (2 * np.pi * NYQUIST))
    weight = (2 * params.tan_delta / np.pi) / (1 - 2 * params.tan_delta * reference / np.pi)
    high_capacitance = params.capacitance / (1 + weight * reference)
    return 1j * omega * high_capacitance * (1 + weight * spread)


def cable_network(frequencies, params):
    frequency = _frequency(frequencies)
    gamma, impedance = cable_gamma_impedance(frequency.f, params)
    media = DefinedGammaZ0(frequency, z0_port=Z_LEG, z0=impedance, gamma=gamma)
    return media.line(params.length, unit="m")


def _paddle_network(frequency, section):
    beta = 2j * np.pi * frequency.f * section.delay
    media = DefinedGammaZ0(frequency, z0_port=Z_LEG, z0=section.impedance, gamma=beta)
    return media.line(1.0, unit="m")


def channel_network(frequencies, params=None):
    """One leg with 50 ohm ports, which equals the differential channel at 100 ohm
    because the two legs are identical and uncoupled."""
    params = params or fitted_parameters()
    frequency = _frequency(frequencies)
    port_media = DefinedGammaZ0(frequency, z0_port=Z_LEG, z0=Z_LEG)
    pad = port_media.shunt_capacitor(params.pad_cap)
    return (pad ** _paddle_network(frequency, params.paddle_transmit)
            ** cable_network(frequency.f, params)
            ** _paddle_network(frequency, params.paddle_receive))


def differential_s21(frequencies, params=None):
    return channel_network(frequencies, params).s[:, 1, 0]


def loss_db(frequency, params=None):
    return -20 * np.log10(abs(differential_s21([frequency], params)[0]))


def fit_parameters(base=ChannelParameters()):
    def excess(r_skin):
        return loss_db(NYQUIST, replace(base, r_skin=r_skin)) - TARGET_LOSS_DB

    return replace(base, r_skin=brentq(excess, 1e-6, 1e-3, xtol=1e-12))


_FITTED = None


def fitted_parameters():
    global _FITTED
    if _FITTED is None:
        _FITTED = fit_parameters()
    return _FITTED


# PULSE RESPONSE

def pulse_spectrum(frequencies, ui, edge):
    """Spectrum of a unit pulse 1 UI wide at half height with linear edges of
    0 to 100 percent, starting at t = 0."""
    f = np.asarray(frequencies, dtype=float)
    return ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-1j * np.pi * f * (ui + edge))


def pulse_response(ui=0.8e-9, edge=80e-12, dt=5e-12, window=409.6e-9, transfer=None):
    """Received waveform for a 1 V launched pulse, by inverse FFT of S21.

    `transfer` maps frequencies to S21 and defaults to the fitted model."""
    transfer = transfer or differential_s21
    count = int(round(window / dt))
    frequencies = np.fft.rfftfreq(count, dt)
    spectrum = transfer(frequencies) * pulse_spectrum(frequencies, ui, edge)
    spectrum[0] = spectrum[0].real
    time = np.arange(count) * dt
    return time, np.fft.irfft(spectrum, count) / dt


def longer(h, dt, length, params=None):
    """A pulse h (V, grid dt) after `length` metres more of the fitted cable, its bulk delay taken out."""
    h = np.asarray(h, dtype=float)
    if h.ndim != 1 or h.size < 2 or not np.all(np.isfinite(h)):
        raise ValueError("the pulse must be a finite vector")
    if not np.isfinite(length) or length <= 0 or not np.isfinite(dt) or dt <= 0:
        raise ValueError(f"length {length} m and dt {dt} s must be positive")
    params = replace(params or fitted_parameters(), length=float(length))

    # Padded to four times the pulse, so that the cable's slow tail does not wrap onto its start
    count = 4 * h.size
    frequencies = np.fft.rfftfreq(count, dt)
    transfer = cable_network(np.maximum(frequencies, 1.0), params).s[:, 1, 0]
    transfer *= np.exp(2j * np.pi * frequencies * params.length * params.delay_per_metre)
    transfer[0] = transfer[0].real
    return np.fft.irfft(np.fft.rfft(h, count) * transfer, count)[:h.size]


# LADDER

def _series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def _shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def _cascade(*matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("ijf,jkf->ikf", total, matrix)
    return total


def _s21(abcd):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / Z_LEG + c * Z_LEG + d)


def branch_share():
    """Share of each skin branch held by each cell, cells by branches."""
    share = np.zeros((LADDER_CELLS, len(SKIN_CORNERS)))
    for branch in range(LOW_BRANCHES):
        share[branch % LADDER_CELLS, branch] = 1.0
    share[:, LOW_BRANCHES:] = 1.0 / LADDER_CELLS
    return share


# Every skin branch (R parallel L) also appears in its cell as its dual, a shunt of
# Z0^2/R in series with L/Z0^2, and the two carry half the loss each. This keeps each
# cell near 50 ohm although the ladder holds only 100 ps of the line, where a series-only
# ladder would look like a lumped resistor. R0 stays in series only, so no DC path to
# ground loads the receiver's common mode.
@dataclass(frozen=True)
class Ladder:
    resistance: tuple  # skin branch resistances of the whole ladder, ohm
    r_dc: float  # whole ladder, ohm
    line_delay: float  # delay of the ideal line, s

    def cells(self):
        """Series branches of each cell as (resistance, inductance) pairs."""
        resistance = np.asarray(self.resistance)
        inductance = resistance / (2 * np.pi * SKIN_CORNERS)
        return [[(share * resistance[k], share * inductance[k])
                 for k, share in enumerate(row) if share > 0] for row in branch_share()]

    def abcd(self, frequencies):
        f = np.asarray(frequencies, dtype=float)
        s = 2j * np.pi * f
        matrices = []
        for branches in self.cells():
            skin = sum(r * s * l / (r + s * l) for r, l in branches)
            series = self.r_dc / LADDER_CELLS + skin + s * Z_LEG * CELL_DELAY
            shunt = skin / Z_LEG**2 + s * CELL_DELAY / Z_LEG
            matrices += [_series(series), _shunt(shunt)]
        theta = 2 * np.pi * f * self.line_delay
        matrices.append(np.array([[np.cos(theta), 1j * Z_LEG * np.sin(theta)],
                                  [1j * np.sin(theta) / Z_LEG, np.cos(theta)]]))
        return _cascade(*matrices)


def _paddle_abcd(frequencies, section):
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    inductance, capacitance = _paddle_elements(section)
    matrices = [_series(s * inductance / 2)]
    for cell in range(PADDLE_CELLS):
        last = cell == PADDLE_CELLS - 1
        matrices += [_shunt(s * capacitance), _series(s * inductance * (0.5 if last else 1.0))]
    return _cascade(*matrices)


def _paddle_elements(section):
    return (section.impedance * section.delay / PADDLE_CELLS,
            section.delay / section.impedance / PADDLE_CELLS)


def ladder_s21(frequencies, ladder=None, params=None):
    """S21 of the SPICE view (pad, paddle cards, ladder and line) with 50 ohm ports."""
    params = params or fitted_parameters()
    ladder = ladder or fitted_ladder()
    f = np.maximum(np.asarray(frequencies, dtype=float), 1.0)
    pad = _shunt(2j * np.pi * f * params.pad_cap)
    return _s21(_cascade(pad, _paddle_abcd(f, params.paddle_transmit), ladder.abcd(f),
                         _paddle_abcd(f, params.paddle_receive)))


def _unwrapped_log(values):
    return np.log(np.abs(values)) + 1j * np.unwrap(np.angle(values))


def fit_ladder(params):
    """Fit the skin branches and the line delay to the whole channel's S21."""
    f = np.concatenate([np.geomspace(1e6, 200e6, 60), np.linspace(200e6, 5e9, 200)[1:]])
    target = differential_s21(f, params)
    r_dc = params.r_dc * params.length
    start_delay = params.bulk_delay - LADDER_CELLS * CELL_DELAY

    # Linear start, with every branch counted twice (series and shunt)
    s = 2j * np.pi * f
    excess = -_unwrapped_log(target * np.exp(s * start_delay)) * 2 * Z_LEG - r_dc
    basis = 2 * s[:, None] / (s[:, None] + 2 * np.pi * SKIN_CORNERS[None, :])
    delay_column = 2 * Z_LEG * s[:, None] * 1e-12
    basis = np.hstack([basis, delay_column, -delay_column])
    start, _ = nnls(np.vstack([basis.real, basis.imag]), np.concatenate([excess.real, excess.imag]))
    resistance = np.maximum(start[:-2], 1e-2)
    delay_ps = start_delay * 1e12 + start[-2] - start[-1]

    def ladder_of(x):
        return Ladder(tuple(np.exp(x[:-1])), r_dc, x[-1] * 1e-12)

    def residual(x):
        ratio = _unwrapped_log(ladder_s21(f, ladder_of(x), params) / target)
        return np.concatenate([ratio.real, ratio.imag])

    x0 = np.concatenate([np.log(resistance), [delay_ps]])
    solution = least_squares(residual, x0, x_scale="jac", xtol=1e-12, ftol=1e-12, max_nfev=4000)
    return ladder_of(solution.x)


_LADDER = None


def fitted_ladder():
    global _LADDER
    if _LADDER is None:
        _LADDER = fit_ladder(fitted_parameters())
    return _LADDER


# SPICE VIEW

def _value(number):
    return f"{number:.6g}"


def _leg_netlist(leg, ladder, params):
    lines = []
    transmit, receive = f"TX{leg}", f"RX{leg}"
    lines += ["", f"* LEG {leg}", f"cpad_{leg} {transmit} 0 {_value(params.pad_cap)}"]

    def paddle(name, section, start, end):
        inductance, capacitance = _paddle_elements(section)
        nodes = [start] + [f"{name}_{leg}_{k}" for k in range(PADDLE_CELLS)] + [end]
        out = []
        for k in range(PADDLE_CELLS + 1):
            scale = 0.5 if k in (0, PADDLE_CELLS) else 1.0
            out.append(f"l{name}_{leg}_{k} {nodes[k]} {nodes[k + 1]} {_value(scale * inductance)}")
            if k < PADDLE_CELLS:
                out.append(f"c{name}_{leg}_{k} {nodes[k + 1]} 0 {_value(capacitance)}")
        return out

    lines += paddle("paddle_transmit", params.paddle_transmit, transmit, f"ladder_{leg}_0_in")
    for cell, branches in enumerate(ladder.cells()):
        node = f"ladder_{leg}_{cell}_in"
        chain = [node] + [f"ladder_{leg}_{cell}_s{k}" for k in range(len(branches) + 1)]
        lines.append(f"rdc_{leg}_{cell} {chain[0]} {chain[1]} {_value(ladder.r_dc / LADDER_CELLS)}")
        for k, (resistance, inductance) in enumerate(branches):
            lines.append(f"rskin_{leg}_{cell}_{k} {chain[k + 1]} {chain[k + 2]} {_value(resistance)}")
            lines.append(f"lskin_{leg}_{cell}_{k} {chain[k + 1]} {chain[k + 2]} {_value(inductance)}")
        shunt_node = (f"ladder_{leg}_{cell + 1}_in" if cell < LADDER_CELLS - 1
                      else f"line_{leg}")
        lines.append(f"lcell_{leg}_{cell} {chain[-1]} {shunt_node} {_value(Z_LEG * CELL_DELAY)}")
        lines.append(f"ccell_{leg}_{cell} {shunt_node} 0 {_value(CELL_DELAY / Z_LEG)}")
        for k, (resistance, inductance) in enumerate(branches):
            middle = f"ladder_{leg}_{cell}_g{k}"
            lines.append(f"rloss_{leg}_{cell}_{k} {shunt_node} {middle} {_value(Z_LEG**2 / resistance)}")
            lines.append(f"closs_{leg}_{cell}_{k} {middle} 0 {_value(inductance / Z_LEG**2)}")
    lines.append(f"tline_{leg} line_{leg} 0 line_{leg}_end 0 z0={_value(Z_LEG)} "
                 f"td={_value(ladder.line_delay)} rel=10")
    lines += paddle("paddle_receive", params.paddle_receive, f"line_{leg}_end", receive)
    return lines


def spice_netlist(ladder=None, params=None):
    params = params or fitted_parameters()
    ladder = ladder or fitted_ladder()
    lines = [
        "* Generated by model/channel.py; do not edit.",
        ".subckt hs_channel TXP TXN RXP RXN",
    ]
    for leg in ("P", "N"):
        lines += _leg_netlist(leg, ladder, params)
    lines += [".ends hs_channel", ""]
    return "\n".join(lines)


# LOSS PLOT

def plot_loss(path, ladder=None, params=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(1e6, 2.5e9, 500)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(f / 1e9, 20 * np.log10(np.abs(differential_s21(f, params))), label="RLGC model")
    axis.plot(f / 1e9, 20 * np.log10(np.abs(ladder_s21(f, ladder, params))), "--", label="RLGC ladder")
    axis.axvline(NYQUIST / 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("differential S21 (dB)")
    axis.set_xlim(0, 2.5)
    axis.grid(True, linewidth=0.4)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    params = fitted_parameters()
    ladder = fitted_ladder()
    DECK_PATH.parent.mkdir(parents=True, exist_ok=True)
    DECK_PATH.write_text(spice_netlist(ladder, params))
    PLOT_PATH.parent.mkdir(parents=True, exist_ok=True)
    plot_loss(PLOT_PATH, ladder, params)
    print(f"r_skin = {params.r_skin:.4e} ohm/m/sqrt(Hz)")
    print(f"loss_625MHz = {loss_db(NYQUIST, params):.3f} dB")
    print(f"line_delay = {ladder.line_delay * 1e9:.4f} ns")


if __name__ == "__main__":
    main()
