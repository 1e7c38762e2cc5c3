# hogslice receive lane datasheet

hogslice receives 1.25 GBd NRZ data from 25 m of 28 AWG twinax and delivers 16-bit words at
78.125 MHz. The lane equalises the line with one CTLE stage, fans the signal out to twelve half-rate
StrongARM slicers, and lets a decision-feedback per-bit MAP detector in the logic combine six slicer
bits per UI, taken at two sampling phases and three thresholds each. Each slicer's threshold is set
by its own 7-bit signed current DAC on an auxiliary input pair, which also trims the slicer's offset.
The logic calibrates every offset with the line isolated, trains the thresholds and the detector's
tables on PRBS7 from the far end, and finds each group's order bit. A half-speed mode at 625 MBd and
an idle state that keeps the trained codes complete the lane.

## Design

| Block | Function | Built as |
|---|---|---|
| hs_term | pads with ESD (148 fF estimate, 200 fF with the diodes), 100 ohm rppd termination to VCM, series switches opened by CAL | schematic |
| hs_ctle | NMOS pair with rppd loads and source degeneration, lower peaking with HALF | schematic |
| hs_fanout | resistively loaded buffer that drives the twelve slicer inputs | schematic |
| hs_slicer | StrongARM with auxiliary pair and 7-bit signed current DAC | drawn, extracted |
| hs_srlatch | NAND SR latch that holds each decision for a half-rate period | schematic |
| hs_demux | two static flops, 1:2 on the divided clock | schematic |
| hs_clkbuf, hs_clkctl, hs_div2 | clock receivers gated by EN, divider release sequencing with BSEL, dividers by two | schematic |
| hs_bias | IREF mirrors for the CTLE, the fan-out and the twelve DAC references | schematic |
| hs_logic | sequencer, calibration, training, detector, gearbox, PRBS7, registers | RTL, placed and routed by the stock OpenROAD flow (see Logic) |

Slicer k belongs to group k / 3 (0: phase A even, 1: phase A odd, 2: phase B even, 3: phase B odd)
at level k mod 3 (low, middle, high threshold). Each phase's two groups take alternate UIs from the
625 MHz half-rate clocks, and phase B follows phase A by the offset that the model chooses.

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

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.2 V +-5% |
| Temperature | -40 to 105 C |
| Line | 25 m of 28 AWG twinax with two paddle cards, 16 dB at 625 MHz (our channel model) |
| Source | 100 ohm differential, 800 mVppd into the line, 80 ps edges |
| Input common mode | 0.75 of VDDA from the termination's centre tap |
| Corners simulated | typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 105 C, wcs passives), fast (ff, 1.26 V, -40 C, bcs passives), and slow at -40 C for the slicer's step and resolve time |

## Normal operation

After reset the sequencer powers the lane up, calibrates, trains and runs without a register write.
Calibration isolates the line (CAL) and searches each slicer's code for half ones over 64 decisions.
It then counts the search's code and the one above it again into the same bins and ends on the
upper code when the two counts hold more than 64 ones, else on the one below. A slicer whose trim
leaves fewer codes than +-120 mV needs on either side is flagged in CAL_FLAG. Training aligns a
local PRBS7 on each group's best unflagged slicer, finds the order bits, places the thresholds group
by group by the least error of the slicers' joint pattern, and writes the tables from hit counts
floored at one. Every wait ends in a status code on a time-out.

Every count of the loops goes into one bank of 16 signed bins on CKL, next to the captured slicer
bits, and the loops on CKC read it one bin at a time through one port while the bank is held static.
For the placement, a bin per previous bit and pattern of a group's placed slicers and the candidate
counts +1 for a sent 1 and -1 for a sent 0, and the error is 2 CYCLES less the sum of |bin|. The
tables count each slicer's ones per sent and previous bit over 2,032 CKL cycles, a whole number of
PRBS7 periods, with the number of UIs of each condition counted in bins of its own.

The logic captures the even demux outputs on the falling edge of CKL and the odd ones on the rising
edge, after a per-group order bit has swapped QE and QO where that group's divider started in the
other phase. The detector holds only selects in its data path: a decision table for every pattern
of the six slicer bits and both previous decisions is formed from the log-likelihood tables while
the detector is held.

![Training trace](plots/training_trace.png)

### Results at 1.25 GBd

Figures come from the `signoff run` of `.ci/run` on a clean clone of commit 7caafda, each from the
bench named in the last column; the threshold errors at slow and fast come from `make
mismatch-corners` on commit d4623d6. The Source column says what was simulated: the extracted layout
of the slicer with the other blocks as schematics (*extracted*), schematics alone (*schematic*), the
statistical model (*model*), or the RTL (*logic*). The lane runs on the codes, tables and order bits
of the logic's own training on the corner's model, from the operating point with EN high and those
codes applied.

| Parameter | Typical | Slow | Fast | Limit | Source | Run |
|---|---|---|---|---|---|---|
| PRBS7 through the channel, pad to word | 0 errors in 144 bits | 0 in 144 | 0 in 144 | 0 in 127 or more | extracted | bench lane |
| Sampling margin at the slicers | 141.4 mV | 152.1 mV | 115.7 mV | | extracted | bench lane |
| Model against transistors on that margin | 5.4% | 6.7% | 2.3% | 20% at most | model, extracted | bench lane |
| Main cursor at the slicers, +-400 mV launch | 166.9 mV | 178.2 mV | 152.9 mV | | extracted | bench lane |
| Clock pin to sampling instant, even and odd groups | 283, 302 ps | 386, 405 ps | 208, 217 ps | | extracted | bench lane |
| Phase B after phase A, chosen by the model | 75 ps | 100 ps | 100 ps | | model | bench lane |
| Least capture setup / hold at the logic's edges | 904 / 1354 ps | 906 / 1318 ps | 865 / 1380 ps | positive | extracted | bench lane |
| The same with every divider in its other phase (BSEL low) | 892 / 1361 ps | 889 / 1326 ps | 858 / 1384 ps | positive | extracted | bench lane |
| Thresholds at the first counted bit, largest distance from settled | 0.26 mV | 0.30 mV | 0.32 mV | 2 mV at most | extracted | bench lane |
| Threshold step | 3.40 mV | 3.45 mV | 3.39 mV | 2.7 to 4.0 mV | extracted | bench slicer |
| Threshold step at slow and -40 C | | 3.32 mV | | 2.7 to 4.0 mV | extracted | bench slicer |
| Threshold range, smaller side | 207.1 mV | 212.2 mV | 207.1 mV | 120 mV or more | extracted | bench slicer |
| Resolve time, 20 mV overdrive, demux load, lane input level, worst of codes -64, 0, +63 | 398 ps | 574 ps | 283 ps | 700 ps at slow | extracted | bench slicer |
| The same at slow and -40 C | | 626 ps | | 700 ps | extracted | bench slicer |
| Demux setup margin after a 700 ps decision, the lane's clock load | | 256 ps | | positive | extracted slicer pins, schematic demux | bench demux |
| Threshold error after trim, worst of 12 mismatch samples, against the corner's nominal step | 14.6 mV | 14.7 mV | 14.8 mV | 20 mV at most | extracted | bench mismatch |
| DAC code steps that do not rise, 12 samples | 0 | 0 | 0 | 0 | extracted, one transistor a finger | bench dac |
| Differential return loss, 10 to 625 MHz, pad and ESD at 200 fF | 31.6 dB | 26.0 dB | 25.8 dB | 14 dB or better | schematic | bench frontend |
| Energy per bit, clock buffers and bias included, logic excluded, from VDDA, IREF not counted | 7.95 pJ/bit (9.93 mW) | | | 20 pJ/bit at most | extracted | bench power |
| Estimated BER, six slicers, 1.5 mV rms, 8 ps rms, 6 mismatch samples | | below 1e-300 | | 1e-12 at most | model | bench model |
| Noise for an estimated BER of 1e-12, least of 6 samples: six slicers, four, 4-bit flash within the DAC's range | | 26.3, 22.7, 25.3 mV rms | | | model | bench model |

The lane bench counts 144 bits a corner, so it shows that the lane carries data, not a low error
rate. The error rate is the model's estimate, with 1.5 mV rms of noise split between the front end
and each slicer as `.noise` gives it and 8 ps rms of jitter common to both phases.

![Channel loss](plots/channel_loss.png)

![Eye at the slicers, typical](plots/lane_eye_typical.png)

![Margin scan at slow](plots/margin_scan_slow.png)

The channel loss comes from our channel model (`make channel`). The eye is bench lane's transient at
typical in the same CI run, with the even groups' sampling instants and placed thresholds
(`benches/plot_eye.py`; slow and fast are in `doc/plots/`). The margin scan is the model's estimate at
slow against a shift of both sampling instants, for slow samples 1 to 3 of bench model in the same
run, each with its own threshold errors (`benches/plot_margin.py`). The training trace shows
each slicer's code against the training step in bench logic of the same run (`benches/plot_training.py`).

### Logic

The logic is taken through the kit's stock OpenROAD flow by `flow/run.sh` with `flow/config.mk` and
one SDC (`flow/constraint.sdc`): CKL at 3.2 ns and CKC at 40 ns as asynchronous clocks, a 5% derate
at the slow and fast libraries, and the demux outputs constrained to the capture windows that bench
lane measured. Synthesis is the project's own script (`flow/synth.tcl`, ABC's own mapping), and the
core is placed at 40% with a density of 0.50, one site of padding a cell and less global-routing
capacity on Metal2 and Metal3 than above them (`doc/notes/flow.md`). Bench flow runs it on one thread
and times the routed design at the slow and fast libraries, one library a session, with the flow's
own parasitics.

| Figure | Value | Limit |
|---|---|---|
| Cells after synthesis, flip-flops | 9,272, 1,685 | |
| Routing violations, flow's DRC report | 0 | 0 |
| Setup / hold slack at the slow library | +0.139 / +0.268 ns | 0 ns or more |
| Setup / hold slack at the fast library | +0.840 / +0.071 ns | 0 ns or more |
| CPU time of the bench, flow and timing | 1,300 s (1,282 s in the flow) | |

These come from bench flow in the same CI run.

## Slicer layout

The slicer is drawn by `layout/hs_slicer.py` from the kit's PCells. Devices sit in rows, each in its
own guard ring. The main and auxiliary pairs are interdigitated about the centre with dummies, the
140 DAC units form a common-centroid array of ten rows, and the latch, buffers and every differential
pair's wiring are mirrored about the cell's axis. Every lane bench simulates signoff's extraction of
this layout (capacitance only) for all twelve instances.

| Parameter | Value | Limit |
|---|---|---|
| DRC (kit's KLayout deck) and LVS | clean, 78 devices and 16 ports match | clean |
| Area | 19,661 um2, 74.5 by 263.9 um | |
| Extracted wiring capacitance | 916.2 fF | |
| Resolve time, 20 mV, slow, extracted slicer alone | 500.9 ps | 700 ps |
| Offset of the extracted slicer at code 0, slow | -6.5 mV (wiring; trimmed by the calibration) | |

These come from `signoff run signoff/hs_slicer.toml` in the same CI run.

![Slicer layout](plots/slicer_layout.png)

## Half-speed mode

The half-speed mode carries 625 MBd with the same 625 MHz clocks, so every symbol lasts two UIs
of 800 ps. HALF lowers the CTLE peaking, and the logic decides from the even groups alone (A even
and B even), which is the six-slicer detector with a symbol of 1.6 ns. The odd groups sample 800 ps
later, where a sample can fall on a symbol edge, and are not used. WORD carries 16 symbols, the first
in WORD[0], and WORD_VALID is high one CKL cycle in eight (39.0625 MHz). HALF and BSEL are taken
only in idle, each with its own write enable in CONTROL, and a change of either clears the trained
state, so the next wake calibrates and trains. To come up at half speed from reset, a host writes
0x0001 (SLEEP) at once, while the sequencer is still powering up, then 0x0015 (HALF with its enable,
SLEEP kept) in idle, then 0x0000.

| Parameter | Value | Limit | Source | Run |
|---|---|---|---|---|
| PRBS7 through the channel at 625 MBd, pad to word, HALF set, typical | 0 errors in 144 symbols | | extracted | `make lane-half`, commit d8fd45c |
| Sampling margin at the even groups, transistors and model | 105.1 mV and 103.8 mV (1.3%) | | extracted, model | `make lane-half`, commit d8fd45c |
| Least capture setup / hold | 938 / 1354 ps | positive | extracted | `make lane-half`, commit d8fd45c |
| Energy per bit at 625 MBd, 625 MHz clocks, from VDDA, IREF not counted | 15.76 pJ/bit (9.85 mW) | 28 pJ/bit (stretch) | extracted | bench power, CI run |
| Estimated BER at slow, 6 mismatch samples | 1e-254.1 worst | 1e-12 at most | model | bench model, CI run |

The lane at 625 MBd is `make lane-half` (about 53 CPU minutes), which runs outside CI for its CPU
time. It ran at typical only, on commit d8fd45c, before the bank of bins and the CONTROL rule, and
has not been run since; it still raises EN 2 ns into its transient. In CI, bench logic brings the logic up at half speed from reset as above and
trains it with HALF set on a 625 MBd lane model (case `half`, 0 errors in 16,537 bits in the CI run
of commit a419a49), then clears HALF in idle and checks that the wake calibrates and trains again
(case `half_change`) (`doc/notes/half_speed.md`).

## Idle and wake

Writing CONTROL.SLEEP moves the sequencer to idle. It asserts the CKL-domain reset one CKC cycle
before EN falls, then EN low turns the bias, VCM of the CTLE and every DAC source off, gates the
clocks and holds the dividers in reset. The reference input still sinks IREF (50 uA) in idle.
The trims, codes, tables and order bits stay in their CKC registers. The VCM divider of the
termination stays on, so the external DC blocks keep their charge.
Clearing SLEEP raises EN one CKC cycle later. The sequencer then waits WAKE_CYCLES (13 CKC cycles,
520 ns) for the DAC currents, checks CKL by two round trips and that the decision table follows the
tables, and releases the detector with the held codes, tables and order bits. The group order is not checked again after a wake, because hs_clkctl
starts every divider in the same phase after every wake (row group_order).

| Parameter | Typical | Slow | Fast | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Idle power from VDDA, EN low, codes held, bench clocks running (IREF not counted) | 0.104 mW | 0.133 mW | 0.128 mW | 1 mW at most | extracted | bench power |
| Thresholds within 2 mV of their trained values after EN, input referred, DAC and auxiliary common mode together | 216 ns | 248 ns | 188 ns | 500 ns | extracted | bench wake |
| The DAC's differential voltage alone | 194 ns | 234 ns | 165 ns | | extracted | bench wake |
| Auxiliary common mode within 2 mV of its trained level after EN | 213 ns | 233 ns | 187 ns | | extracted | bench wake |
| Supply current within 1% after EN | 159 ns | 191 ns | 134 ns | | extracted | bench wake |
| Pad common mode in idle and after wake | 899.3 mV | 854.8 mV | 943.6 mV | | extracted | bench wake |
| Largest pad common-mode excursion during the wake | 1.3 mV | 0.8 mV | 2.1 mV | | extracted | bench wake |
| Data resumes after the SLEEP-clear write, worst of 8 wakes | 654.3 ns | 654.3 ns | 654.3 ns | 1000 ns | model, logic | bench model |

In idle the clock receivers are gated by EN, so nothing in hs_clkctl toggles with the bench clocks. The resume time is the same at
every corner because the DACs are ready inside the logic's 520 ns wait everywhere. The figures are
from the same CI run.

Wake settling is measured on bench lane's own deck with its channel and DC blocks, from the
operating point with EN low. The threshold error is the DAC's differential error, taken to the
input at 4.0 mV a code (the upper limit of the threshold step), plus the auxiliary common mode's
error times its sensitivity, which the bench measures from staircases at codes -64 and 63 with the
loop gate shifted (0.71 to 0.94 mV a mV in this run). The slow part is each slicer's DAC gate
node, which charges with 10 uA into the 140 unit gates (`doc/notes/wake.md`). The resume time comes
from the logic's own wake in Icarus (`tb/tb_hs_wake.sv`) with the slicers giving random bits until
the later of the DAC and the auxiliary common mode has settled at that corner.

## Registers

| Address | Register | Access | Contents |
|---|---|---|---|
| 0x00 | CONTROL | rw | SLEEP (bit 0), RETRAIN (1), HALF (2), BSEL (3), HALF_WRITE (4), BSEL_WRITE (5); HALF and BSEL are taken only in idle and only with their enable bit |
| 0x01 | STATUS | ro | state, status code, LOCKED |
| 0x02 | ORDER | ro | order bit of each group |
| 0x03 | CAL_FLAG | ro | flagged slicers |
| 0x04, 0x05 | ERRORS, BITS | ro | PRBS7 checker counts |
| 0x10 + k | TRIM | ro | trimmed code of slicer k |
| 0x20 + k | THRESHOLD | rw | threshold of slicer k in codes from its trim |
| 0x30 + k | CODE | ro | code to the lane, trim plus threshold, saturated |
| 0x40 + 4k + 2 prev + out | TABLE | rw | log-likelihood entry of slicer k |

The states, status codes and parameters are in `doc/notes/rtl.md`.

## Open items

Every row of the specification is met at the three locked corners in the CI run of commit 7caafda,
whose sign-off runs used 10,511 CPU s (175 minutes) against the budget of 200 minutes. These items of this version are open:

- The threshold errors at slow and fast are judged by `make mismatch-corners`, outside CI, against
  each corner's own nominal step: all 12 samples within 20 mV at both (14.7 and 14.8 mV at most, on
  commit d4623d6). `make` exits with an error there, because `signoff sim` also judges the own row
  mismatch_reference_step, which holds the typical step, at slow and fast.
- At the crossing of ff transistors with wcs passives (1.26 V, -40 C), which the locked corners
  leave out, bench slicer gives a threshold step of 4.025 mV, above the 4.0 mV limit (commit
  1899fa3, the corners note); `signoff/pending` lists it. At the opposite crossing the step is
  2.876 mV, within its limit.
- Every bench but bench dac simulates the extracted slicer with its parallel fingers merged, which
  shares the kit's width error among a merged device's fingers, so the offsets and threshold errors of
  benches mismatch and model spread wider than the drawn fingers would; by how much was not measured.
- With 9.4 m more cable than specified, two slicers a phase estimate 1e-34.43 against 1e-34.46 for
  one on the stored slow pulse under slicer noise alone, because the phase scan's coarse offsets miss
  the better pair; the case stays in the tests as an expected failure.
- `make lane-half` has not been run since the lane deck starts with EN high, and it still raises EN
  2 ns into its transient.
- hs_ctle and hs_fanout are not drawn; their locked limits are copied and included by no
  configuration, and `signoff/pending` lists both.
