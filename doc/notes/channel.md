# Channel model

The channel is 25 m of 28 AWG twinax with a paddle card at each end and 200 fF per leg at the transmit end. Each leg is modelled as a 50 ohm odd-mode line to ground, so the differential S21 at 100 ohm equals the S21 of one leg at 50 ohm. The cable has R = R0 + Rs sqrt(f) with its internal inductance, and a dielectric with a fixed loss tangent. The paddle cards are short lossless sections off the cable impedance. We fit Rs in scikit-rf so that the whole channel loses 16 dB at 625 MHz.

| Parameter | Value |
|---|---|
| R0 (28 AWG copper) | 0.213 ohm/m |
| Rs (fitted) | 2.627e-4 ohm/m/sqrt(Hz) |
| Loss tangent | 0.0007 |
| Delay | 4.4 ns/m, 110 ns in all |
| Paddle card, transmit end | 43 ohm per leg, 50 ps |
| Paddle card, receive end | 57 ohm per leg, 40 ps |

The loss is 16.00 dB at 625 MHz, 23.3 dB at 1.25 GHz and 34.3 dB at 2.5 GHz (`python3 model/channel.py`, which also writes the plot `doc/plots/channel_loss.png`).

## SPICE view

The subcircuit `hs_channel` in `benches/channel.spice` is generated. Each leg holds the pad capacitor, the two paddle cards as three LC cells each, four ladder cells and an ideal line (`T`, `rel=10`) that carries 109.93 ns of the delay. The ladder holds 100 ps of the line and all of its loss. Eight skin branches (parallel R-L, corners from 1 MHz to 20 GHz) sit in series, and each has its dual as a series R-C shunt, so that each cell stays near 50 ohm although it is electrically short. R0 is in series only, so the ladder has no DC path to ground. The whole subcircuit has 216 elements.

| Check (pytest `tests/test_channel.py`, ngspice 45) | Held to | Measured |
|---|---|---|
| Loss at 625 MHz, model and ladder | 16 dB within 0.2 dB | 16.00 and 16.01 dB |
| Ladder AC S21 against the model, 5 MHz to 1.5 GHz | 0.3 dB | 0.25 dB |
| Ladder AC S21 against the model, 1.5 to 2.5 GHz | 0.5 dB | 0.34 dB |
| Ladder pulse against the FFT of S21, cursors -3 to +40 | 1% of the main cursor | 0.32% |

The pulse response of the model for a 0.8 ns UI with 80 ps edges, from a 100 ohm source into 100 ohm, scaled to a launch of +-400 mV, is given below (`pulse_response()` on a 5 ps grid, cursors taken at the peak, 111.0 ns after the pulse starts).

| Cursor | Value |
|---|---|
| Precursor h-1 | 5.3 mV |
| Main | 129.8 mV |
| h1 | 58.0 mV |
| Sum of h2 to h40 | 146.1 mV |
| Sum of h41 to h200 | 27.9 mV |

## A non-causal dielectric

Our first cable model used G = omega C tan_delta with a constant C. No causal ladder can follow its phase. Fitted the same way and compared in Python (`ladder_s21` against `differential_s21`, and their FFT pulses), the ladder missed the model by 0.72 dB to 1.5 GHz and by 6.4% of the main cursor, which fails both checks. The dielectric now takes the wideband Debye form of Djordjevic and Sarkar between 1 kHz and 1 THz, normalized to C and the loss tangent at 625 MHz. With the same ladder the misses fell to the figures in the table above.

## Transient cost of the delay line

The ideal line keeps a history of its own delay, and its cost per time step grows with the number of steps in that history. A 300 ns transient of `hs_channel` alone, between 50 ohm sources and loads on each leg (ngspice 45, one thread), takes 99 s at a 1 ps maximum step, 37 s at 2 ps and 7 s at 5 ps. With the line removed, the 1 ps run takes 12 s. A lane bench that forces a small maximum step over the whole run should be expected to pay this.
