# CPU time of benches lane, model and slicer

## How it was measured

Every figure below is the user and system time of one process, taken by running each ngspice,
Verilator, Icarus and vvp call of a bench under `/usr/bin/time` (a wrapper placed ahead of the tools
on the path of our own clones, never committed). A bench's total is the same measure for its
`signoff sim` process and all its children. All runs are `signoff sim signoff/hogslice.toml BENCH
--corner CORNER` on the tree of commit fe0dcab, from clones under /tmp/cpu, with at most three ngspice
runs at once. Other jobs shared the eight cores, with a load of 2 to 10, and the same deck took up to
25% more CPU on a busier machine (the typical pulse deck took 107, 112 and 118 s in three runs).
Bench lane also ran once before and once after the changes side by side, so that both saw the same load.

## Where the time went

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

## What was changed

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

## Results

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

## Not met

- Bench lane stays near 22 CPU minutes a corner against 12. The whole-lane transient alone is about
  1,000 CPU s, and none of the settings tried on it gave a saving worth its change of figures.
- A slow sample of bench model stays near 14 CPU minutes against 6. Its twelve slicers' staircases
  (about 440 s) and the two pulse decks (about 160 s) are the bulk, and neither was cut here.
- Bench slicer stays about 2 minutes a run above its target of 4.
