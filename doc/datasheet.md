# hogslice receive lane datasheet

hogslice receives 1.25 GBd NRZ data from 25 m of 28 AWG twinax and delivers 16-bit words at
78.125 MHz. The lane equalises the line with one CTLE stage, fans the signal out to twelve half-rate
StrongARM slicers, and lets a decision-feedback per-bit MAP detector in the logic combine six slicer
bits per UI, taken at two sampling phases and three thresholds each. The logic calibrates every
slicer's offset with the line isolated, trains the thresholds and the detector's tables on PRBS7 from
the far end, and finds each group's order bit. Every block of the data path is a transistor schematic,
run at the typical, slow and fast corners. Nothing is drawn yet.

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

## Performance

Transistor-level ngspice runs of the schematics with junction areas and estimated wire loads, from
the `signoff run` of `.ci/run` on a clean clone of commit cb64caf, each named by its bench. Figures
marked *model* are estimates of the statistical model. The lane runs on the codes, tables and order
bits of the logic's own training on the corner's model.

| Parameter | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 through the channel, pad to word | 0 errors in 144 bits | 0 in 144 | 0 in 144 | 0 in 127 or more | bench lane |
| Sampling margin at the slicers | 141.5 mV | 150.2 mV | 123.3 mV | | bench lane |
| Model against transistors on that margin | 2.4% | 2.9% | 1.9% | 20% at most | bench lane |
| Main cursor at the slicers, +-400 mV launch | 168.4 mV | 173.4 mV | 161.1 mV | | bench lane |
| Clock pin to sampling instant, even and odd groups | 227, 245 ps | 320, 330 ps | 170, 180 ps | | bench lane |
| Phase B after phase A, chosen by the model | 25 ps | 25 ps | 25 ps | | bench lane |
| Threshold step | 3.40 mV | 3.06 mV | 3.81 mV | 2.7 to 4.0 mV | bench slicer |
| Threshold range after trim, smaller side | 214.7 mV | 192.8 mV | 239.9 mV | 120 mV or more | bench slicer |
| Resolve time, 20 mV overdrive, demux load | 307 ps | 435 ps | 223 ps | 700 ps at slow | bench slicer |
| Threshold error after trim, worst of 12 mismatch samples | 12.4 mV | | | 20 mV at most | bench mismatch |
| Differential return loss, 10 to 625 MHz | 33.3 dB | 26.4 dB | 26.1 dB | 14 dB or better | bench frontend |
| Residual at the CTLE inputs in CAL, PRBS7 at the pads | 0.019 mV | 0.020 mV | 0.016 mV | | bench frontend |
| Estimated BER, six slicers, 1.5 mV rms, 8 ps rms, 6 mismatch samples (*model*) | | below 1e-300 | | 1e-12 at most | bench model |
| Noise for an estimated BER of 1e-12, least of 6 samples (*model*) | | 27.3 mV rms | | | bench model |

Energy per bit, idle power and wake settling wait for benches power and wake.

## Logic interface

The logic captures the even demux outputs on the falling edge of CKL and the odd ones on the rising
edge, after a per-group order bit has swapped QE and QO where that group's divider started in the
other phase. With BSEL high the B-even divider starts reversed at every corner, and training sets its
order bit. The detector holds only selects in its data path: a decision table for every pattern of
the six slicer bits and both previous decisions is formed from the log-likelihood tables while the
detector is held.

After reset the sequencer powers the lane up, calibrates, trains and runs without a register write.
Calibration isolates the line (CAL) and searches each slicer's code for half ones over 64 decisions.
A slicer whose trim leaves fewer codes than +-120 mV needs on either side is flagged in CAL_FLAG.
Training aligns a local PRBS7 on each group's best unflagged slicer, finds the order bits, places the
thresholds group by group by the least error of the slicers' joint counts, and writes the tables from
hit counts floored at one. In idle (CONTROL.SLEEP) the codes, tables and order bits are held, and a
wake resumes data without retraining (616.7 ns from EN rising to data in the logic bench, DAC
settling not included). Every wait ends in a status code on a time-out.

| Address | Register | Access | Contents |
|---|---|---|---|
| 0x00 | CONTROL | rw | SLEEP, RETRAIN, HALF, BSEL |
| 0x01 | STATUS | ro | state, status code, LOCKED |
| 0x02 | ORDER | ro | order bit of each group |
| 0x03 | CAL_FLAG | ro | flagged slicers |
| 0x04, 0x05 | ERRORS, BITS | ro | PRBS7 checker counts |
| 0x10 + k | TRIM | ro | trimmed code of slicer k |
| 0x20 + k | THRESHOLD | rw | threshold of slicer k in codes from its trim |
| 0x30 + k | CODE | ro | code to the lane, trim plus threshold, saturated |
| 0x40 + 4k + 2 prev + out | TABLE | rw | log-likelihood entry of slicer k |

The states, status codes and parameters are in `doc/notes/rtl.md`.

## Not characterised yet

Energy per bit, idle power, wake settling on transistors, the half-speed mode on the lane, the
capture windows with BSEL low and the drawn slicer are not measured yet. `signoff/pending` lists each
with its reason.
