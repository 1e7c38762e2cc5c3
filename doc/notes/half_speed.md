# Half speed

At 625 MBd the lane keeps its 625 MHz half-rate clocks and CKL at 312.5 MHz, and HALF lowers the
CTLE peaking. A symbol then lasts two UIs of 800 ps. The even groups (A even and B even, on the
rising edges) see each symbol once at the instants that the model chose inside the 1.6 ns symbol,
and the odd groups see it again 800 ps later, where the sample may fall on a symbol edge. The logic
therefore takes its decisions from the even groups alone, which makes it the six-slicer detector of
the full-speed lane with one UI of 1.6 ns, and it leaves the odd groups idle.

We kept the word 16 bits wide and halved the word rate, which is what a SerDes user expects of a
rate mode. WORD carries 16 symbols, first in WORD[0], and WORD_VALID is high one CKL cycle in eight
(39.0625 MHz). Words half filled with repeated bits would have left every user to drop the copies.
The PRBS7 checker is unchanged, because it works on whole words.

Bench power first measured its energy per bit at 625 MBd with the bench clocks halved to
312.5 MHz, a mode that the lane does not have. It now runs 625 MBd with the 625 MHz clocks and each
symbol two UIs, and gave 15.54 pJ/bit (9.71 mW) at typical in the CI run of commit e8c07e3, against
the stretch limit of 28 pJ/bit. The clocks and all twelve slicers run as at full speed, so the power
stays near the full-speed 9.79 mW.

## What HALF changes in the logic

Every change is a select on HALF, and with HALF low the full-speed behaviour is the same as before.

| Module | With HALF high |
|---|---|
| hs_signs | entries of the odd UI pair decide the previous decision, so UI 1 repeats UI 0 and UI 3 repeats UI 2, and UI 2 and the next UI 0 feed back from the symbol before them |
| hs_gearbox | keeps UIs 0 and 2 of each cycle, eight cycles a word |
| hs_measure | the odd UIs expect the symbol of the even UI before them, so the second PRBS7 state is not jumped ahead after a seed |
| hs_train | the order check and the order bits use groups 0 and 2 alone (the odd bits stay 0), and placement and tables skip groups 1 and 3, whose codes stay at their trims and whose tables are left as they were |
| hs_lane_model (testbench) | reads a 254-UI pattern file, and stops when HALF does not match the file once calibration has run |

The detector's data path is untouched, because the forced entries live in the decision table that
hs_signs forms while the detector is held. A change of HALF alone marks that table out of date, so
the sequencer waits for it before RUN rises. HALF is taken only in idle, with its own enable bit in
CONTROL, and a change clears the trained state, because the tables of one speed do not serve the
other. A host brings the lane up at half speed by writing SLEEP at once after reset, setting HALF in
idle and waking into calibration (`doc/notes/rtl.md`, HALF and BSEL).

The unit benches cover the gearbox at half speed (words through input gaps, one strobe in eight) and
the detector with its decision table (UIs 1 and 3 repeat, feedback from the previous symbol, and a
rebuild on a change of HALF alone). The logic bench in CI brings the lane up at half speed, trains
with HALF set on a lane model of symbols of two UIs through the typical corner's stored full-speed
pulse, runs data, then clears HALF in idle and trains again at full speed. The closed-loop training
of `make lane-half` uses the half-speed pulse of the lane itself.

## The run

`make lane-half` copies the configuration to `build/lane_half/half.toml`, adds a bench `lane_half`
there and runs `signoff sim build/lane_half/half.toml lane_half --corner typical`. The bench entry is
kept out of `signoff/`, because CI runs every bench of the configurations there, and this run takes
far more CPU time than the CI budget allows.

`benches/lane_half.py` takes the operating point, the half-speed pulse response, the sampling delay
and the DAC scale at the corner with HALF high, places the phase pair and the thresholds on the
half-speed pulse (UI of 1.6 ns), and reads the group order bits from one wake of the clock path. The
real logic then calibrates and trains with HALF set, in Verilator, on the lane model built from that
pulse. The whole transistor lane runs 262 PRBS7 symbols (419 ns) with HALF high and the logic's
codes, its outputs are sampled at the logic's capture edges and played into the RTL with HALF set,
and the sampling margin of A even and B even over the 128 counted symbols is compared with the
model's superposition of the same symbols. The fill is 24 symbols, the same 38 ns as at full speed.

## Results

The figures come from `make lane-half` on commit d8fd45c at the typical corner, run folder
`build/signoff/half.sim.lane_half/spec/lane_half/typical` of the clone under `/tmp/half/repo`, which
ran to the end from 22:29 to 23:40 on 20 Dec 2026. All figures are transistor-level unless marked.

| Figure | Value |
|---|---|
| PRBS7 errors, pad to word, 625 MBd with HALF set | 0 |
| PRBS7 bits counted after the fill (9 words) | 144 |
| Sampling margin at A and B even, transistors | 105.1 mV |
| Sampling margin, model (superposed half-speed pulse) | 103.8 mV |
| Sampling margin, model against transistors | 1.3% |
| Main cursor and first post-cursor (1.6 ns later) of the half-speed pulse at the slicers | 151.0 mV, 27.9 mV |
| Phase B after phase A, model placement | 50 ps |
| Order bits from the clock path, the logic's training and the capture | 4, 4, 4 |
| Least capture setup / hold at the logic's edges | 938 / 1354 ps |
| Trims of the twelve slicers (*logic*) | 1 |
| Trained codes, A even and B even, low, middle, high (*logic*) | -22, 2, 24 and -22, 1, 24 |
| Thresholds that the codes give on the corner's DAC scale, A even and B even | -80.6, 1.2, 76.1 and -80.6, -2.3, 76.1 mV |
| Thresholds that the model placed, A and B | -84, 0, 108 and -45, 0, 43 mV |
| Data check after training on the model (*logic*) | 0 errors in 16,537 bits |
| Estimated BER on the logic's codes and tables, 1.5 mV rms and 8 ps rms (*model*) | 1e-247.8 |
| CPU time of the bench, ngspice, Verilator, Icarus and Python (`bench_cpu_s`) | 3,173 s |
| CPU time of the lane transient alone | between 2,571 and 2,750 s |

The transient's own CPU time is bounded from the process table (2,571 s at 23:37, finished by 23:40),
on a machine with a load of 6 to 18 on eight cores. The bench counts 144 bits, so it shows that the
lane carries data at 625 MBd, not a low error rate. The post-cursor is read from the run's pulse
response by a separate Python run, since the bench prints the main cursor alone.

## Failures on the way

- The first run stopped in training with "HALF is 0 with a lane file of 254 UIs". The lane model
  checked HALF against its pattern from the first decision, but CKL starts while the bias settles,
  before the testbench has written HALF. The check now starts once CAL has been high.
- A unit test of the half-speed lane file found the last odd-group sample of the pattern at zero.
  The superposed symbols ended one symbol short of an odd group whose instant falls in the next
  symbol. One more period is superposed now.
- Setting HALF and writing a table in the detector bench took two passes of the decision table (512
  CKC cycles), longer than the bench's 300. The bench now waits for the table after HALF changes,
  which also tests a rebuild on HALF alone.
- The second run (commit 36e7ea6) finished its lane transient and then stopped in the playback with
  "decision table not ready after 300 cycles", for the same reason. The playback now allows 600.
  A separate Python run of the capture, playback and margin of commit d8fd45c on its saved
  transient gave the same figures as the run above.

## Not done

- The lane at 625 MBd ran at typical only. Slow and fast were not run.
- `make lane-half` has not been run again since HALF became a write taken only in idle. Its training
  step alone (`lane_half.train` called from Python on the typical corner's stored full-speed pulse,
  commit 33a66c0) brought the lane up through idle, locked with order bits 4 and ran 16,553 bits
  without error.
- A change of HALF followed by RETRAIN was not simulated. A change of HALF in idle followed by a wake,
  which calibrates and trains, is a case of the logic bench.
- The changed logic was synthesised by Yosys in `make rtl` (15,763 cells for hs_logic), but no
  timing run was made, so the slack of the gearbox's new select is not known.
