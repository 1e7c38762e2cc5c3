# hogslice receive lane datasheet

hogslice receives 1.25 GBd NRZ data from 25 m of 28 AWG twinax and delivers 16-bit words at
78.125 MHz. The lane equalises the line with one CTLE stage, fans the signal out to twelve half-rate
StrongARM slicers, and lets a decision-feedback per-bit MAP detector in the logic combine six slicer
bits per UI, taken at two sampling phases and three thresholds each. This is the first lane: every
block of the data path is a first-cut transistor schematic, run at the typical, slow and fast
corners. Nothing is drawn yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| RXP, RXN | in | pads, AC-coupled from the line by external DC blocks |
| CKA, CKB | in | 625 MHz CMOS clocks, phase A and phase B |
| IREF | in | 50 uA reference current, sunk by the lane |
| EN | in | wake; low holds the dividers in reset, gates the clocks and turns the bias off |
| CAL | in | opens the series switches of the termination and ties the CTLE inputs to VCM |
| HALF | in | lower CTLE peaking for 625 MBd |
| BSEL | in | CKB edge that releases the B dividers (1: falling) |
| D0..D11[6:0] | in | two's-complement threshold code of each slicer |
| Q[23:0] | out | demux outputs, Q[2k] even and Q[2k+1] odd decision of slicer k |
| CKL | out | 312.5 MHz logic clock from the phase-A even divider |
| VDDA, VSSA | supply | 1.2 V lane supply |

Slicer k belongs to group k / 3 (0: phase A even, 1: phase A odd, 2: phase B even, 3: phase B odd)
at level k mod 3 (low, middle, high threshold).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.2 V +-5% |
| Temperature | -40 to 105 C |
| Line | 25 m of 28 AWG twinax with two paddle cards, 16 dB at 625 MHz (our channel model) |
| Source | 100 ohm differential, 800 mVppd into the line, 80 ps edges |
| Input common mode | 0.75 of VDDA from the termination's centre tap |

## Performance at the typical corner

Transistor-level ngspice runs of the schematics with junction areas and estimated wire loads, at
typical (tt, 1.2 V, 27 C), from the `signoff run` of `.ci/run` on a clean clone of commit 26c3ea7,
each named by its bench.

| Parameter | Value | Limit | Run |
|---|---|---|---|
| PRBS7 through the channel, pad to word | 0 errors in 144 bits | 0 in 127 or more | bench lane |
| Sampling margin at the slicers (half the one-tap conditioned opening) | 143.9 mV | | bench lane |
| Model against transistors on that margin | 1.9% | 20% at most | bench lane |
| Main cursor and h1 at the slicers, +-400 mV launch | 171.3 mV, 2.9 mV | | bench lane |
| Slicer input common mode | 0.83 V | | bench lane |
| Clock pin to sampling instant, even and odd groups | 227 ps, 245 ps | | bench lane |
| Phase B after phase A, chosen by the model | 25 ps | | bench lane |
| Threshold step, mean over -64 to 63 | 3.17 mV | 2.7 to 4.0 mV | bench slicer |
| Threshold range, smaller side | 199.9 mV | 120 mV or more | bench slicer |
| Resolve time, 20 mV overdrive, demux load | 302 ps (424 ps at slow) | 700 ps at slow | bench slicer |
| Differential return loss, 10 to 625 MHz | 33.3 dB | 14 dB or better | bench frontend |
| Residual at the CTLE inputs in CAL, +-400 mV at the pads | 0.02 mV | | bench frontend |
| Divider phase after wake, 80 wakes | repeatable (0 order errors) | 0 | bench clocks |

In the same run the lane counted 0 errors in 144 bits at the slow corner (ss, 1.14 V, 105 C) and at
the fast corner (ff, 1.26 V, -40 C) too, with 150.6 and 122.8 mV of margin and 3.2% and 0.9% between
model and transistors. Energy per bit and idle power wait for bench power.

## Logic interface

The logic captures the even demux outputs on the falling edge of CKL and the odd ones on the rising
edge, after a static per-group order bit has swapped QE and QO where that group's divider started in
the other phase. With BSEL high the B dividers always start reversed, and their two order bits are
set. The detector sums the six slicers' log-likelihoods for both values of the previous decision,
then selects with the previous decision, four UIs per CKL cycle.

## Not characterised yet

The mismatch run and its trimmed threshold error, the half-speed mode,
idle power and wake settling, return loss in CAL and HALF, energy per bit, and the error-rate
estimates with mismatch are not yet measured. `signoff/pending` lists each with its reason.
