# hogslice receive lane datasheet

hogslice receives 1.25 GBd NRZ data from 25 m of 28 AWG twinax and delivers 16-bit words at
78.125 MHz. The lane equalises the line with one CTLE stage, fans the signal out to twelve half-rate
StrongARM slicers, and lets a decision-feedback per-bit MAP detector in the logic combine six slicer
bits per UI, taken at two sampling phases and three thresholds each. The logic calibrates every
slicer's offset with the line isolated, trains the thresholds and the detector's tables on PRBS7 from
the far end, and finds each group's order bit. The slicer, with its auxiliary pair and DAC, is drawn
and every figure below that involves a slicer comes from its extracted layout; the other blocks are
transistor schematics. Everything runs at the typical, slow and fast corners.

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

Transistor-level ngspice runs from the `signoff run` of `.ci/run` on a clean clone of commit 866c9c4,
each named by its bench. The slicer is simulated from its extracted layout (capacitance only), the
other blocks as schematics with junction areas and estimated wire loads between blocks. Figures
marked *model* are estimates of the statistical model. The lane runs on the codes, tables and order
bits of the logic's own training on the corner's model.

| Parameter | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 through the channel, pad to word | 0 errors in 144 bits | 0 in 144 | 0 in 144 | 0 in 127 or more | bench lane |
| Sampling margin at the slicers | 138.1 mV | 145.2 mV | 121.5 mV | | bench lane |
| Model against transistors on that margin | 2.1% | 4.2% | 3.3% | 20% at most | bench lane |
| Main cursor at the slicers, +-400 mV launch | 165.2 mV | 168.9 mV | 158.6 mV | | bench lane |
| Clock pin to sampling instant, even and odd groups | 283, 292 ps | 386, 405 ps | 208, 217 ps | | bench lane |
| Phase B after phase A, chosen by the model | 25 ps | 25 ps | 25 ps | | bench lane |
| Threshold step | 3.41 mV | 3.06 mV | 3.83 mV | 2.7 to 4.0 mV | bench slicer |
| Threshold range, smaller side | 208.8 mV | 187.4 mV | 235.3 mV | 120 mV or more | bench slicer |
| Resolve time, 20 mV overdrive, demux load | 456 ps | 619 ps | 335 ps | 700 ps at slow | bench slicer |
| Threshold error after trim, worst of 12 mismatch samples | 20.5 mV | | | 20 mV at most, **not met** | bench mismatch |
| Differential return loss, 10 to 625 MHz | 33.3 dB | 26.4 dB | 26.1 dB | 14 dB or better | bench frontend |
| Estimated BER, six slicers, 1.5 mV rms, 8 ps rms, 6 mismatch samples (*model*) | | below 1e-300 | | 1e-12 at most | bench model |
| Noise for an estimated BER of 1e-12, least of 6 samples (*model*) | | 23.7 mV rms | | | bench model |
| Energy per bit, 1.25 GBd, clock buffers and bias included, logic excluded | 7.83 pJ/bit (9.79 mW) | | | 20 pJ/bit at most | bench power |

## Slicer layout

The slicer is drawn by `layout/hs_slicer.py` from the kit's PCells. Devices sit in rows, each in its
own guard ring; the main and auxiliary pairs are interdigitated about the centre with dummies, the
140 DAC units form a common-centroid array of ten rows, and the latch, buffers and every differential
pair's wiring are mirrored about the cell's axis. `doc/plots/slicer_layout.png` shows the built
cell. From `signoff run signoff/hs_slicer.toml` in the same CI run:

| Parameter | Value | Limit |
|---|---|---|
| DRC (kit's KLayout deck) and LVS | clean, 78 devices and 16 ports match | clean |
| Area | 19,549 um2, 74.5 by 262 um | |
| Extracted wiring capacitance | 914 fF, of it 16 to 17 fF on each latch node | |
| Resolve time, 20 mV, slow, extracted slicer alone | 556.7 ps | 700 ps |
| Offset of the extracted slicer at code 0, slow | -5.5 mV (wiring; trimmed by the calibration) | |

## Half-speed mode and idle

| Parameter | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| Energy per bit at 625 MBd, HALF set | 12.59 pJ/bit | | | 28 pJ/bit (stretch) | bench power |
| Idle power, EN low, codes held, bench clocks running | 0.165 mW | 0.148 mW | 0.196 mW | 1 mW at most | bench power |

In idle the VCM divider stays on, so the DC blocks keep their charge, and the clock pin inverters
still toggle with the bench clocks. The half-speed mode has not run on the transistor lane yet.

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

Wake settling on transistors, the half-speed mode on the lane and the capture windows with BSEL low
are not measured yet, and the threshold error after trim is not met with the drawn slicer.
`signoff/pending` lists each with its reason.
