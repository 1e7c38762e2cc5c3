import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

import channel
import waveform

UI = 0.8e-9
EDGE = 80e-12
DT = 5e-12
SOURCE_DELAY = 1e-9

# The fitted ladder stays within 0.25 dB of the model to 1.5 GHz and 0.34 dB to
# 2.5 GHz. Beyond 1.5 GHz the channel already loses 26 dB, so the looser band costs
# the pulse little.
AC_TOLERANCE_DB = ((1.5e9, 0.3), (2.5e9, 0.5))

# 1% of the main cursor is 1.3 mV at a 400 mV launch, half the smallest threshold step.
CURSOR_TOLERANCE = 0.01
PRE_CURSORS = 3
POST_CURSORS = 40

BENCH = """channel {analysis} check
.include {deck}
vp sp 0 {source_p}
vn sn 0 {source_n}
rsp sp txp 50
rsn sn txn 50
xchannel txp txn rxp rxn hs_channel
rlp rxp 0 50
rln rxn 0 50
.control
set num_threads=1
{commands}
.endc
.end
"""


def run_ngspice(folder, analysis, source_p, source_n, commands):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    deck = folder / f"{analysis}.cir"
    deck.write_text(BENCH.format(analysis=analysis, deck=channel.DECK_PATH, source_p=source_p,
                                 source_n=source_n, commands=commands))
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=170)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def ladder_ac(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_ac")
    output = folder / "ac.txt"
    run_ngspice(folder, "ac", "dc 0 ac 1", "dc 0 ac -1",
                f"ac lin 500 5meg 2.5g\nlet s21 = v(rxp) - v(rxn)\n"
                f"wrdata {output} real(s21) imag(s21)")
    frequency, values = waveform.read_wrdata(output, ["real", "imag"])
    return frequency, values["real"] + 1j * values["imag"]


@pytest.fixture(scope="module")
def ladder_pulse(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel_pulse")
    output = folder / "pulse.txt"
    width = UI - EDGE
    run_ngspice(folder, "pulse",
                f"pulse(0 1 {SOURCE_DELAY} {EDGE} {EDGE} {width} 1)",
                f"pulse(0 -1 {SOURCE_DELAY} {EDGE} {EDGE} {width} 1)",
                f"tran {DT} 150n\nlet out = v(rxp) - v(rxn)\nwrdata {output} out")
    time, values = waveform.read_wrdata(output, ["out"])
    return time, values["out"]


# GENERATED NETLIST

def test_netlist_matches_generator():
    assert channel.DECK_PATH.read_text() == channel.spice_netlist()


def test_netlist_first_line_names_generator():
    first = channel.DECK_PATH.read_text().splitlines()[0]
    assert first.startswith("*") and "model/channel.py" in first and "do not edit" in first


def test_ladder_is_small():
    elements = [line for line in channel.DECK_PATH.read_text().splitlines()
                if line[:1].lower() in "rlct"]
    assert 100 < len(elements) <= 250


# MODEL

def test_loss_at_nyquist():
    assert abs(channel.loss_db(625e6) - 16.0) <= 0.2


def test_dc_gain_is_series_resistance():
    params = channel.fitted_parameters()
    resistance = params.r_dc * params.length
    expected = 2 * 50 / (100 + resistance)
    assert channel.differential_s21([0.0])[0].real == pytest.approx(expected, rel=3e-4)


def test_bulk_delay():
    time, response = channel.pulse_response(dt=DT)
    peak = waveform.peak_time(response, DT)
    assert 108e-9 < peak < 112e-9


def test_pulse_of_flat_channel_is_the_pulse():
    time, response = channel.pulse_response(dt=DT, transfer=lambda f: np.ones_like(f))
    assert response.sum() * DT == pytest.approx(UI, rel=1e-3)
    assert response[int(round(0.4e-9 / DT))] == pytest.approx(1.0, abs=0.01)
    assert abs(response[int(round(0.84e-9 / DT))] - 0.5) < 0.02
    assert abs(response[int(round(1.0e-9 / DT))]) < 0.01


def test_pulse_follows_pure_delay():
    delay = 3.2e-9

    def transfer(f):
        return 0.5 * np.exp(-2j * np.pi * f * delay)

    time, response = channel.pulse_response(dt=DT, transfer=transfer)
    assert waveform.crossings(time, response, 0.25, "rising")[0] == pytest.approx(delay + EDGE / 2, abs=2e-12)
    assert response.max() == pytest.approx(0.5, abs=0.005)


# LADDER AGAINST MODEL

def test_ladder_loss_at_nyquist(ladder_ac):
    frequency, s21 = ladder_ac
    index = int(np.argmin(abs(frequency - 625e6)))
    assert frequency[index] == pytest.approx(625e6)
    assert abs(-20 * np.log10(abs(s21[index])) - 16.0) <= 0.2


def test_ladder_ac_matches_model(ladder_ac):
    frequency, s21 = ladder_ac
    error = 20 * np.log10(np.abs(s21 / channel.differential_s21(frequency)))
    lower = 0.0
    for upper, tolerance in AC_TOLERANCE_DB:
        band = (frequency > lower) & (frequency <= upper)
        assert band.sum() > 100
        assert np.max(np.abs(error[band])) <= tolerance, f"band to {upper:g} Hz"
        lower = upper


def test_ladder_pulse_matches_fft(ladder_pulse):
    time, response = ladder_pulse
    _, ladder = waveform.resample(time, response, DT, SOURCE_DELAY, 149e-9)
    _, model = channel.pulse_response(ui=UI, edge=EDGE, dt=DT)
    t_main = waveform.peak_time(model, DT)
    expected = waveform.cursors(model, DT, t_main, UI, PRE_CURSORS, POST_CURSORS)
    measured = waveform.cursors(ladder, DT, t_main, UI, PRE_CURSORS, POST_CURSORS)
    main = expected[PRE_CURSORS]
    assert main > 0.3
    assert np.max(np.abs(measured - expected)) <= CURSOR_TOLERANCE * main


def test_longer_cable_loses_its_loss_at_nyquist_and_keeps_its_timing():
    # an impulse through 9.4 m more of the cable: 6.0 dB at 625 MHz, bulk delay taken out
    impulse = np.zeros(4000)
    impulse[100] = 1.0
    response = channel.longer(impulse, DT, 9.4)
    time = DT * np.arange(response.size)
    gain = abs(np.sum(response * np.exp(-2j * np.pi * channel.NYQUIST * time)))
    assert 20 * np.log10(gain) == pytest.approx(-6.01, abs=0.1)
    assert abs(np.argmax(response) - 100) * DT < 0.2e-9
    # 9.4 m pass 98% at DC, and the skin effect's slow tail keeps a few percent beyond 20 ns
    assert 0.9 < response.sum() < 0.98


def test_longer_cable_refuses_a_bad_pulse():
    with pytest.raises(ValueError):
        channel.longer([0.0, np.nan, 1.0], DT, 9.4)
    with pytest.raises(ValueError):
        channel.longer([0.0, 1.0, 0.0], DT, 0.0)
