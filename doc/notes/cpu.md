# CPU time of the sign-off benches

## Second attempt: how it was measured

Every figure below is the user and system time of one process, taken by running each ngspice,
Verilator, Icarus and vvp call of a bench under `/usr/bin/time` (a wrapper placed ahead of the tools
on the path of our own clones, never committed). A bench's total is the same measure for its
`signoff sim` process and all its children. All runs are `signoff sim signoff/hogslice.toml BENCH
--corner CORNER` on the tree of commit fe0dcab, from clones under /tmp/cpu, with at most three ngspice
runs at once. Other jobs shared the eight cores, with a load of 2 to 10, and the same deck took up to
25% more CPU on a busier machine (the typical pulse deck took 107, 112 and 118 s in three runs).
Bench lane also ran once before and once after the changes side by side, so that both saw the same load.

## Second attempt: where the time went

Bench lane at typical took 1,484 CPU s (/tmp/cpu/clone1, 15:56):

| Part | Runs | CPU s |
|---|---|---|
| whole-lane transient, 273 ns | 1 | 1,027 |
| sampling delay and even-odd skew | 4 | 133 |
| pulse response | 1 | 107 |
| threshold staircases, codes -32, 0, 31 | 3 | 100 |
| Verilator build of the training bench | 1 | 54 |
| operating point of the whole lane | 1 | 14 |
| clock order, one wake | 1 | 11 |
| Python, training run, playback | | 39 |

The transient wrote 12,310 time points, 3,566 of them before the clocks start at 124.5 ns. A 35 ns
copy of the deck with the clocks started at 5 ns took 197 CPU s, so the clocked part costs about
6 CPU s a nanosecond and the 124 ns ahead of the clocks about 140 s.

Bench model without a sample at typical took 380 CPU s (/tmp/cpu/clone2, 15:36) (13 op, 135 delay, 106 pulse, 107 staircases,
20 Python), the same characterisation as bench lane. A slow sample (`--corner slow --samples 2`,
/tmp/cpu/clone3, 15:53) took 864 and 862 CPU s. In sample 1, the twelve slicers' staircases took 445 s, the
two pulse decks 161 s, the sampling delay 103 s, the noise runs 29 s, the operating point 18 s, and
Python about 108 s. Profiled again from that sample's model.npz of the CI run of commit cb64caf,
68 s of the Python were the noise margins of the error-rate rows and 34 s the three placements.

Bench slicer at typical took 930 CPU s for its two runs (typical and typical at -40 C, /tmp/cpu/clone4, 15:37),
465 s a run: 426 s in the three staircase decks of twelve slicers, 27 s resolve and 13 s operating point.

## Second attempt: what was changed

- A run of bench model without a mismatch sample serves no row, because the error-rate rows are judged
  on the slow samples and wake_resume is not printed yet. It now takes the pulse response and places
  on it, and leaves the clock path and the DAC scale to bench lane, which measures them at every corner
  for its own run.
- The slicer common mode comes from the operating point of the pulse deck with EN high (front end, bias
  and twelve slicers, clocks held as in the lane) in place of the whole lane's. It gave 0.8295984 V
  against 0.829598 V at typical and 0.7844343 V against 0.784434 V at slow, in 5.4 s against 13.7 s.
- The sampling-delay deck warms up for one clock cycle in place of three, stops 0.1 ns after its last
  read in place of 1.7 ns, and loads each latch with the demux's 10 fF in place of a demux. The four
  rounds gave the same brackets as before at typical (226.562 and 245.312 ps) and at the slow corner's
  nominal devices (320.312 and 329.687 ps), in 52 s against 133 s.
- The staircases of bench slicer and of bench lane's DAC scale narrow as the sample staircases do. A
  first round of 12 levels covers the old coarse window, and each later round lays 16 levels over 1.5
  of the last spacings each side of the estimate and simulates the middle 8, until the spacing is
  1.1 mV or less. A threshold outside the levels moves the window, and the search fails beyond
  +-300 mV of input. That is 37 clock periods in three decks, where the old stages took 49, and the
  last spacing at code 63 is 0.86 mV against 0.51 mV. One warm cycle in place of three was tried and
  dropped, because the first decision at code 63 came out wrong.
- The detector's sum distribution carries only the reachable sums in place of the whole span of
  sums, which for the flash's fifteen slicers is thousands wide. On the bench's model.npz of slow
  sample 1 in the CI run of commit cb64caf, the placements and error-rate rows gave the same figures
  to the last digit in 72 s against 103 s.
- In the whole-lane deck the clocks start 32 UI after the first arrival in place of 16. The first
  capture then comes one word later, so the checker's seed word and the counted words are the same
  bits, and 12.8 ns fewer are clocked.

Three settings of the whole-lane deck were tried on the 35 ns copy and not taken. A truncation
tolerance of 14 in place of ngspice's 7 took 157 against 197 CPU s there (1,605 against 1,870 time
points), but on the whole lane, together with the later clock start, it gave 10,552 time points
against 12,310 and only 9% less CPU, and it moved the sampling margin by 0.5 mV and the capture hold
by 6 ps. KLU took 183 s and trapezoidal integration 197 s on the copy.

A wider narrowing (16 levels, the middle 8) for the slow samples' staircases was tried and dropped:
it left the samples' CPU time unchanged within the load's spread and coarsened the search from
1.6 to 2.8 mV, which moved the worst threshold error of sample 1 from 4.32 to 3.84 mV.

## Second attempt: results

Bench lane at typical before the changes ran twice, alone (/tmp/cpu/clone1, 15:56) and side by side
with a changed copy (/tmp/cpu/clone5, 16:49), and printed the same figures both times. The run with
the changes as committed is /tmp/cpu/clone6 (17:05).

| Bench lane, typical | Before | After |
|---|---|---|
| PRBS7 errors, bits counted | 0, 144 | 0, 144 |
| sampling margin, transistors / model | 141.465 / 138.005 mV | 141.475 / 138.005 mV |
| margin error | 2.44573% | 2.45292% |
| capture setup, hold | 954.2, 1346.4 ps | 956.9, 1347.9 ps |
| order bits, undecided samples | 4, 0 | 4, 0 |
| sampling delay even, odd | 226.562, 245.312 ps | same |
| DAC step, offset | 3.40473, 0.033 mV | 3.41411, -0.009 mV |
| time points of the transient | 12,310 | 11,976 |

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| model, slow sample 1 | noise margin six / four / flash | 27.8851 / 25.2961 / 24.2435 mV | same |
| model, slow sample 1 | worst threshold error, trims | 4.32076 mV, -10 to 19 | same |
| model, slow sample 2 | noise margin six / four / flash | 28.2452 / 26.0921 / 25.9976 mV | same |
| model, typical | main cursor, h1, phase offset, log10 BER | 168.362 mV, 2.53038 mV, 25 ps, -300 | same |
| slicer, typical | step, range, steps not rising, resolve | 3.403 mV, 214.7 mV, 0, 306.5 ps | 3.414 mV, 214.8 mV, 0, 306.3 ps |
| slicer, typical at -40 C | step, steps not rising | 3.375 mV, 0 | 3.387 mV, 0 |

The slicer thresholds moved by 0.3 mV or less except at codes -64 (1.25 mV), -32 (0.70 mV) and 62
(0.84 mV). A staircase reads each threshold at a different time after the start, and at the extreme
codes the threshold still drifts by about a millivolt over the first tens of nanoseconds, so the old
and the new search read it at different points of that drift.

The runs after the changes are bench model at typical in /tmp/cpu/clone2 (16:08), at slow with two
samples in /tmp/cpu/clone3 (16:29) and bench slicer at typical in /tmp/cpu/clone4 (16:27).

| Bench, corner | Before, CPU s | After, CPU s | Target |
|---|---|---|---|
| model without a sample, typical | 380 | 111 | 240 |
| model, slow sample | 864, 862 | 825, 868 | 360 |
| slicer, typical, a run | 465 | 361 | 240 |
| lane, typical | 1,484 alone, 1,600 side by side | 1,298 | 720 |

The slow samples ran with a load of 6 to 10 against about 4 before, and their pulse decks took 82 to
113 s against 80 to 104 s. The parts that changed took about 66 s less in each sample (delay and
operating point) and the Python about 30 s less. The slicer runs were timed at a load of 6 to 10 as
well. In the lane run as committed, the characterisation took 234 s against 378 s in the run side by
side, and the transient 1,004 s against 1,027 s alone and 1,128 s side by side.

## Second attempt: not met

- Bench lane stays near 22 CPU minutes a corner against 12. The whole-lane transient alone is about
  1,000 CPU s, and none of the settings tried on it gave a saving worth its change of figures.
- A slow sample of bench model stays near 14 CPU minutes against 6. Its twelve slicers' staircases
  (about 440 s) and the two pulse decks (about 160 s) are the bulk, and neither was cut here.
- Bench slicer stays about 2 minutes a run above its target of 4.

## Third attempt: how it was measured

Each bench ran alone with `signoff sim signoff/hogslice.toml BENCH --corner CORNER -j 1 --out
/tmp/cpu9/runs/TAG` under `/usr/bin/time`, which gives the user and system time of the sign-off
process and all it waited for. A wrapper placed ahead of ngspice on the path (never committed)
timed each deck on its own. The runs before the changes are on the tree of commit d58517d, in the
clones /tmp/cpu9/base and /tmp/cpu9/repo. Other jobs shared the eight cores with a load of 7 to 12
during the runs before the changes and 18 to 22 during most runs after them, and the same deck
took up to twice the CPU time under the heavier load (the slow pulse deck took 80 to 104 s in the
second attempt and 151 to 202 s here). The number of time points that a deck writes does not
depend on the load, so it is given beside the CPU time where a deck changed. Rows with `samples`
can only be run with two samples or more, so samples 1 and 2 ran each time.

## Third attempt: every bench before the changes

| Bench | Run | CPU s | Runs in CI | CI estimate, CPU s | Folder under /tmp/cpu9/runs |
|---|---|---|---|---|---|
| lane | typical | 1,905 | 3 corners | 5,715 | lane_typ |
| model | without a sample, typical and slow | 159, 165 | 3 corners | 490 | model_typ, model_slow_before |
| model | slow samples 1 and 2 | 1,050, 1,098 | 6 samples | 6,444 | model_slow_before |
| slicer | typical, typical at -40 C | 876 for the two | 4 | 1,752 | slicer_typ |
| mismatch | without a sample, samples 1 and 2 | 1,720 for the three (542 for sample 2) | 13 | 7,450 | mismatch2 |
| dac | samples 1 and 2, typical | 93 for the two | 36 | 1,670 | dac2 |
| clocks | typical | 190 | 3 | 570 | clocks_typ |
| frontend | typical | 13 | 3 | 40 | frontend_typ |
| demux | slow | 72 | 1 | 72 | demux_slow |
| logic | | 105 | 2, with the fault's rerun | 210 | logic |
| power | every corner | 464 | 1 | 464 | power_all |
| resolve (hs_slicer.toml) | slow, after the changes | 161 | 1 | 161 | resolve_slow |

The lane at slow and fast and the slicer at slow and fast were not run here, so the typical run
stands for each. The extraction, DRC and LVS of `signoff/hs_slicer.toml` and its layout fault
were not run, because they belong to a whole `signoff run`. The mismatch samples and the lane
were the largest items, ahead of the slow samples of bench model.

In a slow sample of bench model, the ngspice decks of sample 1 took 987 s: 533 s the twelve
slicers' staircases, 339 s the two pulse decks, 64 s the sampling delay, 42 s the noise runs and
9 s the operating point. A mismatch sample spends most of its transient in the calibration, whose
six later trials each ran 64 decisions.

## Third attempt: what was changed

- The pulse decks start awake, with EN high from the operating point on, and their channel has
  100 UI taken off the delay of each leg's T line. The line only delays the pulse, so the cut is
  added back to the start of h. The deck is 97 ns long in place of 177 ns, and it writes 1,996
  time points in place of 3,602. The echo of the pulse between the line's ends now comes back 75 UI
  after the arrival, after the 65 UI of h that are kept. A deck woken 2 ns in, on the shortened
  line, gave a 2% smaller main cursor at typical (161.78 against 165.18 mV), because the front end
  had not settled by the arrival, so the awake start is what makes the cut possible.
- The staircases of bench slicer, of bench lane's DAC scale and of the mismatch samples of bench
  model step at up to 25 ps in place of 10 ps (the mismatch bench already used 25 ps). The
  sampling-delay and resolve decks keep 10 ps. The staircases of slow sample 1 wrote 4,324 time
  points in place of 9,222.
- Bench mismatch sets its decisions a step from the largest deviation of the fan-out signal from
  its CAL offset at the sampling instants of the first trial, in place of the signal's peak. The
  peak, about 2.5 mV, is the slicer's own kickback while it regenerates, after the instant that it
  decided on. The deviation at the instants holds the leak of PRBS7 and what is left of the
  kickback at the next edge, which an opposite decision would mirror, so it bounds what a decision
  sees. Sample 2 gave 0.153 mV, under a quarter of the reference step (0.809 mV), so it now runs
  three decisions a step. In the run with 64 decisions every count of its six later trials was
  0 or 64.

Looked at and not taken:

- A deck woken 2 ns in on the shortened line (above).
- Four kept levels in place of six in the narrowing rounds of the sample staircases, read from
  the decisions already simulated and not run. In every narrowing round of the slow staircases
  at seed 3 (/tmp/cpu9/exp/slow) the threshold lay between the inner four levels, but the
  staircases of bench slicer at typical put thresholds on the outer levels of their rounds, so
  the outer levels are kept as margin.
- A whole-lane deck awake on the shortened line was not tried. Its latches, demultiplexers and
  clock control would start from an operating point with EN high, where a flip-flop can settle
  anywhere, and the check would take a whole lane run at each setting.

## Third attempt: results

The pulse deck at typical, on bench lane's header and cells (/tmp/cpu9/exp/typ/awake100), gave an
h that agrees with the full-line deck of lane_typ within 0.016 mV at every point, in 89 CPU s.
Read as bench model reads it, the main cursor is 165.087 against 165.176 mV, and the settled
level 0.000 against 0.032 mV.

Staircases of slow sample 1 alone (header of our own with seed 3, common mode 0.7318 V), the
search of bench model at 10 and 25 ps (/tmp/cpu9/exp/slow/t10 and t25):

| Step | CPU s | Time points | Thresholds that moved |
|---|---|---|---|
| 10 ps | 477 | 9,222 | |
| 25 ps | 300 | 4,324 | 1 of 24, by one grid spacing (1.08 mV) |

The threshold that moved (slicer 7 at code -32) was read again with a staircase of twelve 0.2 mV
levels around every slicer's threshold, at both steps. All twelve came out at the same level, or
one level apart (0.2 mV) for two slicers, and slicer 7 at -113.70 mV at both steps. The search had
put it on either side of a grid level at -113.44 mV because the level sequence before it differed.

Bench model, slow samples 1 and 2 (before: model_slow_before, load 8; after: model_slow_after,
load 18 to 20):

| Figure | Sample 1 before | Sample 1 after | Sample 2 before | Sample 2 after |
|---|---|---|---|---|
| CPU s | 1,050 | 769 | 1,098 | 822 |
| main cursor, mV | 163.318 | 163.325 | 174.839 | 174.566 |
| front-end offset (residual), mV | -6.283 | -6.322 | 6.050 | 6.012 |
| step, offset, mV | 2.9957, -7.2195 | 2.9999, -7.2207 | 3.1300, -0.9802 | 3.1286, -1.0676 |
| trims | -10 to 4 | same codes | -9 to 11 | same codes |
| log10 BER six, half, four, flash | -300 each | -97.8, -300, -300, -300 | -300 each | -300 each |
| noise margin six / four / flash, mV | 23.868 / 21.890 / 20.943 | 23.435 / 21.914 / 20.674 | 25.228 / 23.421 / 21.654 | 25.000 / 23.221 / 21.783 |
| worst threshold error, mV | 6.525 | 10.327 | 3.179 | 3.142 |
| phase offset, ps | 25 | 200 | 25 | 25 |

Every ber row stays far below its limit of -12. The staircases moved 3 and 2 of the 24
thresholds by one grid spacing, and the trims are the same codes. The full-rate pulse of sample 1
agrees within 0.045 mV. That of sample 2 starts one 5 ps sample later and agrees within 0.31 mV
once aligned, its main cursor 0.16% lower. The half-speed pulse has a 0.7% lower peak in both
samples (145.93 against 146.97 mV and 156.93 against 158.01 mV). Woken 2 ns in, the front end
with HALF high had not settled in the 110 ns before the arrival, and the awake deck gives the
settled response.

The six-slicer placement of sample 1 moved from 25 to 200 ps, and with it the codes whose errors
make the worst threshold error. Placed on the two pulses, the pair at 25 ps scores -79.35 before and
-78.77 after on the coarse scan, but the pair at (4,635, 4,835) ps went from -60.39 to -71.75,
because a greedy threshold choice on the coarse threshold grid flipped. The local search then
started from that pair and never came back to 25 ps. The placement jumps on a change of h of
0.045 mV, so this is the placement's own spread, and scaling h by 1.0003 or shifting it by
0.02 mV did not move it.

Bench mismatch at typical (before: mismatch2, after: mismatch_after):

| Figure | Without a sample, before / after | Sample 1, before / after | Sample 2, before / after |
|---|---|---|---|
| decisions a step | 64 / 3 | 64 / 3 | 64 / 3 |
| deviation at the sampling instants, mV | not printed / 0.118 | not printed / 0.168 | not printed / 0.153 |
| trim code | 1 / 1 | 5 / 5 | 5 / 5 |
| threshold error, mV | 5.4014 / same | 6.8214 / same | 11.4636 / same |
| range after trim, untrimmed error, mV | 201.26, 8.589 / same | 186.102, 22.095 / same | 198.626, 28.914 / same |
| nominal step, mV | 3.22501 / same | | |
| ngspice CPU s | 602 / 237 | 568 / 279 | 542 / 272 |

Before the change, all 18 later trials of the three runs counted 0 or 64 ones. Samples 3 to 12
were not run here, sample 10 among them, whose trim is two codes off in the CI run (a row of
the pending list).

Bench slicer at typical (before: slicer_typ, load 8 to 9; after: slicer_after, load 7 to 15):

| Figure | Typical, before / after | Typical at -40 C, before / after |
|---|---|---|
| step, mV | 3.413 / 3.413 | 3.400 / 3.393 |
| range, mV | 208.8 / 208.8 | 208.8 / 207.9 |
| steps not rising | 0 / 0 | 0 / 0 |
| offset (code 0), mV | -5.455 / -5.455 | -4.364 / -5.455 |
| resolve, ps | 456.4 / 456.4 | 474.4 / 471.2 |
| staircase time points | 6,705 / 3,153 | |
| staircase decks, CPU s | 370 / 268 | 425 / 298 |
| the run, CPU s | 876 / 676 for the two runs | |

At typical all twelve thresholds came out the same to 0.01 mV. At -40 C two of them moved by one
grid spacing, code 0 by 1.09 mV and code 63 by 0.86 mV, and the resolve bench centres its 20 mV
overdrive on the code-0 threshold, which moved its figure by 3 ps. The resolve deck itself is
unchanged, and it took 24 s before and 42 s after at typical, which shows how much of the
difference in CPU time the load hides.

Bench lane at typical (before: lane_typ, load 8 to 12; after: lane_after, load 5 to 20):

| Figure | Before | After |
|---|---|---|
| PRBS7 errors, bits counted | 0, 144 | 0, 144 |
| main cursor of the pulse, mV | 165.192 | 165.087 |
| DAC step, offset, mV | 3.40539, -5.66063 | same |
| phase offset of the placement, ps | 25 | 50 |
| trained codes of group a0 | -22, 2, 24 | -21, 3, 25 |
| sampling margin, transistors / model, mV | 138.074 / 135.217 | 125.322 / 134.883 |
| margin error | 2.069% | 7.629% |
| capture setup, hold, ps | 956.4, 1350.1 | 934.3, 1348.0 |
| order bits, undecided samples | 4, 0 | 4, 0 |
| time points of the whole-lane transient | 12,151 | 12,586 |
| characterisation decks, CPU s | not timed alone | 270 |
| whole-lane transient, CPU s | not timed alone | 1,838 |
| the bench, CPU s | 1,905 | 2,212 |

The staircases gave the same DAC scale to the last digit. The placement on the new pulse put
phase B 50 ps after A in place of 25 ps. Placed again with 0.01 mV added to or taken off the
pulse, or the pulse scaled by 1.0001 and 0.9999, the old pulse gave 25 ps every time and the new
one 25, 50 and 75 ps, so the new pulse sits where the placement's choice of phase is a tie. At
50 ps the group a0 codes moved by one and the transistor lane's margin came out 7.6% below the
model's, against 2.1% at 25 ps and the limit of 20%. The lane's CPU time did not come down here:
the changed decks save about a minute of its characterisation, which the load hides.

## Third attempt: where it stands

The estimate of a whole CI run counts each bench's runs as in the first table, at the CPU time of
its run before and after the changes. Flow (15 minutes), bench wake (2 minutes at each of three
corners) and two circuit faults (15 minutes in all) are not built yet and are added at their
targets. The lane and the slicer at slow and fast are taken at their typical figure.

| Bench | Runs | Before, CPU s | After, CPU s | Target, CPU s |
|---|---|---|---|---|
| lane | 3 | 5,715 | 6,636 | 2,160 |
| model without a sample | 3 | 490 | 361 | 720 |
| model, slow samples | 6 | 6,444 | 4,773 | 2,160 |
| slicer | 4 | 1,752 | 1,352 | 960 |
| mismatch | 13 | 7,450 | 3,460 | 2,160 |
| dac | 36 | 1,670 | 1,670 | 650 |
| clocks | 3 | 570 | 570 | 720 |
| frontend | 3 | 40 | 40 | |
| demux | 1 | 72 | 72 | |
| power | 1 | 464 | 464 | 240 |
| logic, and its fault's rerun | 2 | 210 | 210 | 300 |
| resolve, run after the changes only | 1 | 161 | 161 | |
| flow, wake, two circuit faults | | 2,160 | 2,160 | 2,160 |
| total | | 27,198 | 21,929 | 12,000 |

Most runs of the after column ran at a load about twice that of the before column, so it
overstates the after figures against the before ones. Without the items added at their targets,
the runs before the changes add up to 25,038 CPU s, 17% more than the 21,478 CPU s of the last CI
run.

Still over, with the reason:

- Bench lane, about 32 to 37 CPU minutes a corner against 12. The whole-lane transient is 1,838 CPU s
  of it, and the clocked part of the lane costs about 6 CPU s a nanosecond. The 110 ns ahead of the
  data's arrival could go the way of the pulse decks, but only with the lane awake from its
  operating point, which was not tried (above).
- A slow sample of bench model, about 13 CPU minutes against 6. The staircases (300 to 370 s)
  and the two pulse decks (about 200 s) are still the bulk.
- Bench mismatch, about 4.5 CPU minutes a sample against 3. After the change the threshold
  search that follows the trim is the larger part of its transient (about 160 of 245 ns).
- Bench dac, 46 CPU s a sample against 18, at a load of 22. It was not looked into.
- Bench slicer, about 5.6 CPU minutes a run against 4.


## Whole run after the third attempt

The `.ci/run` of commit e8c07e3 on a clean clone, with the wake bench, the resume time in bench model
and the two circuit faults added and the flow left out of CI, used 17,175 CPU s (286 minutes) in its
sign-off runs and took 2,752 s on eight cores, against 21,478 CPU s for commit 866c9c4. The estimate
above overstated the run because of the load it was measured at. In that run bench model took 231
to 248 CPU s a nominal run and 649 to 848 s a slow sample, bench power 384 s at typical and bench wake
92 to 100 s a corner, and the three planted faults of the lane's configuration took 322 s of wall
time in all. The budget of 200 minutes is not met after three attempts. Meeting it would take a
shorter whole-lane transient (the lane awake from its operating point ahead of the data's arrival)
and cheaper slow samples, and stays listed in `signoff/pending`.

## A CI run that failed for load

The `.ci/run` of commit f21e137 shared its eight cores with four other jobs (a load of up to 26). The whole-lane transient then ran past the one-hour wall-clock limit that `benches/spice.py` put on every ngspice run, at all three corners, and bench power at typical ran past the configuration's 15 minutes (45 with signoff's patience), so those rows gave no value. The CPU work was the same; only the wall time grew. Commit f9165e3 takes every wall-clock limit out of the project's own bench code, so each run ends by its own simulated time or cycle count and only the configuration's minutes bound a bench, and gives power 40 minutes and wake 30. The clean-clone run of f9165e3 passed with 20,351 CPU s in its sign-off runs.

## Third attempt, lane-family decks: what was tried

Two levers of design review item R43 were tried on the decks of benches lane, power, clocks, demux
and model, and bench wake gained a deck for R40. A deck's time step or clock edges change only after
a pair of runs, at typical and slow, in which every figure that the deck prints stays within 2 ps,
0.2 mV or 1% of an energy. Each pair is recorded in the note of its bench: the lane bench notes
(sections Bench clocks without breakpoints, Bench power and Pulse decks on the forward wave), the
clock path notes and the demux notes (each in a section Bench clocks without breakpoints), and the
wake notes (section With the auxiliary common mode). Neither lever was taken anywhere.

- Bench clocks as B sources with tanh edges, which cross half the supply where the PULSE edges did
  and rise as steeply in their middle, so ngspice sets no breakpoints at their corners. Release
  spreads, clock spans and capture windows moved by 2.3 to 9 ps, the lane's sampling margin by
  0.3 mV and idle power by 2.8%, while the decks took 11% to 42% fewer time points.
- Pulse decks of bench model on the forward wave, without the line. The cursors moved by up to
  0.9 mV, and the placement at typical moved its phase.
- The deck code that lane_run, power and wake shared moved to one module that they import, and the
  logic bench's testbench plumbing to another, so no bench imports another. Every deck of benches
  lane, model, power, wake, clocks and demux was written out before and after the move from the
  same inputs and came out the same text, and bench logic printed the same figures as before.

Each run is `signoff sim signoff/hogslice.toml BENCH --corner CORNER -j 1` in our clone, with at
most two ngspice runs of ours at once, while the CI run of commit f21e137 and other work shared the
eight cores at a load of 13 to 20. The runs before are that CI run's folders, except where it had
no figures: bench demux at typical, which CI does not run, bench power at typical, which stopped
at the bench's time limit in that CI run, and bench lane, whose whole-lane transient stopped at
ngspice's 3,600 s limit at all three corners. Those ran from an exported
tree of commit f21e137 in our clone.

## Third attempt, lane-family decks: CPU time

| Bench, corner | Before, CPU s | With the lever, CPU s | Time points of the changed decks, before and with the lever |
|---|---|---|---|
| lane, typical | 2,089 | 1,443 | 11,954 and 10,037 (whole-lane transient) |
| lane, slow | 1,713 | 1,475 | 11,478 and 8,758 |
| power, typical | 369 | 286 | 1,805 and 1,202 (full, half and idle decks) |
| power, slow (idle alone) | 71 | 59 | 213 and 125 |
| clocks, typical | 197 | 122 | 13,382 and 9,255 |
| clocks, slow | 165 | 98 | 11,831 and 8,455 |
| demux, typical | 76 | 50 | 12,277 and 10,730 |
| demux, slow | 105 | 47 | 11,584 and 10,329 |
| model without a sample, typical | 254 | 139 | 1,999 and 1,541 (pulse deck) |
| model without a sample, slow | 274 | 172 | 2,017 and 1,529 (pulse deck) |

The CPU times of runs on a shared machine moved by up to a factor of two with the load in earlier
attempts, so the time points are the figures that compare exactly. No lever was taken, so every
bench above runs its decks as before. Bench wake, changed for R40 and not for time, took 171, 188
and 164 CPU s at typical, slow and fast, against 80, 90 and 86 s in the CI run, and about 90 s a
corner of that is the new sensitivity deck.

## Third attempt, the model's slow samples

The fair flash, the placement scored by the summed detector's own estimate and the figures printed
beside the error-rate rows (model note) doubled the cost of a slow sample of bench model: in the
clean-clone `.ci/run` of commit dcd7309, with the branches of this work merged, the six
slow samples took 1,447 to 1,541 CPU s each, against 649 to 848 s in the CI run of commit f9165e3.
Their decks had not changed, and the Python after the last deck took about 14 minutes of wall time
in sample 5. That run was stopped while bench flow routed, and gave no verdict.

That Python was run again alone from sample 5's `model.npz` of that run, calling the bench's own
`model_rows` under Python's profiler on an idle machine: 641 s, of which 457 s were the 296 joint
eyes (`model/eye.py`), and of those 415 s the smearing of the joint intersymbol interference by each
condition's common Gaussian. That smear added each of the kernel's shifted copies to a strided
2-D slice through a new temporary array. It now adds each copy as one shift of the flattened grids
into one reused buffer: an entry carried past the end of its row lands in the next row's first
columns, where the source holds zeros, because the u kernel reaches only half_u of the pad_u
columns and the pad exceeds half_u by the largest move. The same run then took 448 s, the smears
266 s, and every one of the 32 figures that `model_rows` returns came out the same to the last
digit. `tests/test_eye.py` holds the smear to a plain sum of 2-D shifts for four covariances.

Of the 296 joint eyes, 72 repeat an earlier one (same instants, noise and grid): the coarse phase
scans of the six- and four-slicer placements, and the two ends of the noise-margin searches that
share their slicers. They were not cached, because one joint eye of this grid holds about 30 MB and
the repeats lie far apart in the run.

In the clean-clone `.ci/run` of commit 4970621, which carries that smear, the six slow samples took
1,172 to 1,290 CPU s each (7,477 s in all, against 9,012 s in the run of commit dcd7309), and the
sign-off runs 22,780 CPU s in all, with the bench-by-bench table in the README. The budget stays
open in `signoff/pending`.

Every figure that bench model printed in its nine runs (three nominal, six slow samples) came out the
same in the CI run of commit 4970621 as in that of commit dcd7309, which still smeared through 2-D
slices, line by line apart from `bench_cpu_s`; bench logic's lane files and figures were the same as
well. The smear now refuses pads too small for its kernels, where a shift would carry entries
through a row's end into the next row; the joint eyes it builds are the same to the bit as before
that check, at 1.5 and 28 mV of noise on slow sample 5's pulse.

The clean-clone `.ci/run` of commit 4cee71f, which carries that check, passed with every bench's
figures the same as in the run of commit 4970621, and used 22,528 CPU s in its sign-off runs.

## Fourth attempt: where the CPU line was taken

`.ci/run` now prints, beside its CPU line, the machine's name, its core count, its processor and the
first core's clock and bogomips, so two runs are compared only on one machine. The second machine's run of commit e84de03 used
9,084 CPU s in its sign-off runs, where the run of the same tree here (commit 4cee71f, which adds only a
check) used 22,528 s, with every figure the same. Hosts of one name and processor string can
differ that much, so the name alone did not say where a figure was taken.

The three levers that the fourth review proposed were measured, each with a recorded pair:

- Each joint eye built once within a process and kept, bounded to 512 MiB (the model note, Joint
  eye reuse). Every figure came out the same; at that bound 5 of 290 eyes of a slow sample were
  reused, and the saving lay within the spread of a loaded machine. Taken, because it changes no
  figure and bounds its memory.
- The line delay cut from the lane deck by 100 UI (the lane note, The line's delay left in the lane
  deck). At typical every figure stayed within its tolerance and the bench took 104 CPU s less; at
  slow the margin moved by 1.01 mV against 0.5 mV. Not taken.
- Smooth clocks in the staircases of a mismatch sample (the slicer note, Bench clocks of the
  staircase decks): at slow every threshold came out the same with 15% fewer time points, and at
  typical one threshold moved by a spacing of the search's grid. Not taken.

The fourth review's changes added CPU: bench slicer's two resolve decks at other codes (about 30 to
45 s a corner), the measured pin capacitances of benches demux and clocks (8% to 33% of those
benches), and the sensitivity deck beside the whole-lane transient.

## Fourth attempt: the clean-clone run

The clean-clone `.ci/run` of commit a419a49 (empty HOME, shared beside, no other job on the machine)
passed both configurations and used 9,155 CPU s in its sign-off runs and 1,951 s of wall time, on
`vm, 8 cores, AMD EPYC` with its first core at 2445.4 MHz and bogomips 4890.81 (read on the same
host after the run). That meets the budget of 12,000 s, so the pending row cpu_budget is gone. The
README's table gives each bench. The runs of earlier sessions (22,528 s for commit 4cee71f) were
taken on another host of the same name and processor string, and are not compared with it.

An earlier clean-clone run of commit d4623d6 on this host, beside `make mismatch-corners` and a bench
model run on two cores each, used 10,363 CPU s; three of its six slow samples of bench model failed
early in their staircase search (the model note), so it is not a measure of the whole sign-off.


A second clean-clone `.ci/run`, of commit b4970d9 (which adds the crossings' record and the pending
row threshold_step_crossed), passed both configurations with every row's value and every bench's
figures the same as in the run of commit a419a49, bench_cpu_s apart. It shared the host with a fresh
clone's `make lane` (1,131 CPU s) and another's `make test` (185 CPU s), and used 11,580 CPU s in its
sign-off runs and 2,398 s of wall time, so on this host a loaded machine adds about a quarter to the
CPU seconds of the same runs.

The sample staircases then took three warm cycles in place of one (the model note, Cause: one warm
cycle). The clean-clone `.ci/run` of commit 7caafda, with nothing else on the machine, passed both
configurations and used 10,511 CPU s in its sign-off runs and 2,130 s of wall time. Every figure
outside bench model came out as in the run of commit a419a49; the six slow samples took 3,453 CPU s
against 2,832 s, and bench lane 2,957 s against 2,523 s for the same decks, so the benches' CPU
seconds move by about a sixth between two unloaded runs on this host.
