import numpy as np
import pytest

import noise


def test_white_noise_through_one_pole():
    # rms of white noise through one pole is density * sqrt(pi f / 2), its correlation exp(-2 pi f t)
    bandwidth = 1e9
    frequency = np.concatenate((np.linspace(0, 1e9, 20001)[1:], np.linspace(1e9, 2e12, 400000)[1:]))
    density = 10e-9 / np.sqrt(1 + (frequency / bandwidth) ** 2)
    rms, correlation = noise.frontend_statistics(frequency, density, lags=[0.0, 25e-12, 100e-12])
    assert rms == pytest.approx(10e-9 * np.sqrt(np.pi * bandwidth / 2), rel=2e-3)
    assert correlation[0] == pytest.approx(1.0)
    assert correlation[1] == pytest.approx(np.exp(-2 * np.pi * bandwidth * 25e-12), abs=5e-3)
    assert correlation[2] == pytest.approx(np.exp(-2 * np.pi * bandwidth * 100e-12), abs=5e-3)


def test_frontend_statistics_rejects_bad_spectra():
    frequency = np.linspace(1e6, 1e9, 50)
    with pytest.raises(noise.NoiseError):
        noise.frontend_statistics(frequency, np.zeros(50))
    with pytest.raises(noise.NoiseError):
        noise.frontend_statistics(frequency, np.full(49, 1e-9))
    with pytest.raises(noise.NoiseError):
        noise.frontend_statistics(frequency, np.full(50, np.nan))


def test_read_columns(tmp_path):
    path = tmp_path / "noise.txt"
    rows = [f"{f:.6e} {1e-9:.6e} {2e-9:.6e}" for f in np.logspace(6, 9, 12)]
    path.write_text("frequency inoise onoise\n" + "\n".join(rows) + "\n")
    frequency, (first, second) = noise.read_columns(path, 2)
    assert frequency.size == 12 and first[0] == pytest.approx(1e-9) and second[-1] == pytest.approx(2e-9)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path, 1)
    path.write_text("\n".join(rows[:5]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_columns(path, 2)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(tmp_path / "missing.txt", 2)


def test_slicer_sigma_known_answer():
    # 10 nV/rtHz over 50 ps, 100 uA into 10 fF dropping 0.5 V, gm 1 mS
    sigma, integrated, sampled, capacitance = noise.slicer_sigma(10e-9, 1e-3, 100e-6, 50e-12, 0.5, 300.0)
    assert capacitance == pytest.approx(10e-15)
    assert integrated == pytest.approx(10e-9 / np.sqrt(100e-12))
    gain = 1e-3 * 50e-12 / 10e-15
    assert sampled == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300 / 10e-15) / gain)
    assert sigma == pytest.approx(np.hypot(integrated, sampled))
    with pytest.raises(noise.NoiseError):
        noise.slicer_sigma(10e-9, 0.0, 100e-6, 50e-12, 0.5, 300.0)


def test_integration_window_from_waveforms():
    time = np.arange(0, 3e-9, 1e-12)
    edge = noise.slicer_char.edge_time(1)
    clock = np.where(time > edge, 1.2, 0.0)
    drain = 1.2 - np.clip(time - edge, 0, None) * 1e10          # 10 mV/ps
    latch = 1.2 - np.clip(time - edge - 40e-12, 0, None) * 1e10  # leaves the supply 40 ps later
    window, drop = noise.integration_window(time, clock, drain, latch, 1.2, edge)
    assert window == pytest.approx(45e-12, abs=2e-12)
    assert drop == pytest.approx(0.45, abs=0.02)
    with pytest.raises(noise.NoiseError):
        noise.integration_window(time, clock, np.full_like(time, 1.2), latch, 1.2, edge)


SLICER = """.subckt hs_slicer INP INN CK OUTP OUTN D6 D5 D4 D3 D2 D1 D0 IDAC EN VDDA VSSA
XTAIL tail CK VSSA VSSA sg13_lv_nmos w=3u l=0.13u
XINP drainp INP tail VSSA sg13_lv_nmos w=2u l=0.13u
XLNP latchp latchn drainp VSSA sg13_lv_nmos w=1u l=0.13u
XLNN latchn latchp drainn VSSA sg13_lv_nmos w=1u l=0.13u
XLPP latchp latchn VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XLPN latchn latchp VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XPOP latchp CK VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XPON latchn CK VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u
XPDP drainp CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XPDN drainn CK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XBPP bufferp latchp VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XBNP bufferp latchp VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XBPN buffern latchn VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u
XBNN buffern latchn VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u
XDPP OUTP bufferp VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XDNP OUTP bufferp VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
XDPN OUTN buffern VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u
XDNN OUTN buffern VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u
XDIODE IDAC IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=10
.ends
"""


def test_input_stage_keeps_the_pair_and_the_dac():
    cell = noise.input_stage_cell(SLICER)
    names = [line.split()[0] for line in cell.splitlines()[1:-1]]
    assert names == ["XTAIL", "XINP", "XDIODE"]
    assert cell.splitlines()[0].split()[1:6] == ["hs_slicer_input", "INP", "INN", "CK", "drainp"]


def test_input_stage_finds_numbered_devices_of_an_extraction():
    lines = SLICER.splitlines()
    numbered = [f"X{k} " + line.split(None, 1)[1] if line.startswith("X") else line
                for k, line in enumerate(lines)]
    numbered.insert(-1, "C9 latchp drainp 4f")
    cell = noise.input_stage_cell("\n".join(numbered) + "\n")
    assert "C9 VSSA drainp 4f" in cell
    assert not any(" latchn " in line for line in cell.splitlines() if line.startswith("X"))


def test_input_stage_rejects_another_slicer():
    without_latch = "\n".join(line for line in SLICER.splitlines() if not line.startswith("XLNN"))
    with pytest.raises(noise.NoiseError):
        noise.input_stage_cell(without_latch + "\n")
    with pytest.raises(noise.NoiseError):
        noise.input_stage_cell("* nothing here\n")


def test_frontend_deck_swaps_the_analysis():
    deck = "* lane\nvdata_p a 0 PWL(0 0.2)\nvdata_n b 0 PWL(0 1.0)\n.options method=gear\n.control\nop\nquit\n.endc\n.end\n"
    swapped = noise.frontend_deck(deck, "out.txt")
    assert "vdata_p a 0 PWL(0 0.2) AC 1" in swapped
    assert "noise v(xlane.fp, xlane.fn) vdata_p" in swapped and "\nop\n" not in swapped
    assert "option sparse" in swapped
    with pytest.raises(noise.NoiseError):
        noise.frontend_deck("* no control\n", "out.txt")


def test_integration_deck_keeps_the_pulse_clock():
    deck = noise.integration_deck("header.spice", "cells.spice", 0.8, "t.txt")
    assert "Vclock clocksource 0 PULSE(" in deck and "Bclock" not in deck
