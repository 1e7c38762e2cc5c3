# Model: placement, detector, noise split and threshold errors of a sample

The greedy placement follows the iterative algorithm of "Space-time Slicer Architectures for Analog-to-Information Conversion in Channel Equalizers" (Section IV). It adds one threshold at a time from the candidate grid, and each time it takes the candidate that gives the lowest error of our own detector (the per-bit MAP with one bit of feedback, which sums one table entry per slicer). An exchange pass follows, in which each slicer is placed again with the others held.

## One noise model in placement and estimate

The error rate counts each slicer's own noise as independent of every other slicer's, so two slicers can disagree in either order. Placement used to score candidates with thermometer regions, in which the slicers of one phase shared their own noise. The two models disagreed most where the slicers' own noise matters. In findings R35 and R51 of the design review findings, on channels with long post-cursor ISI, the estimate rose with SNR and with the slicer count, the phase pair jumped from one SNR to the next, and two slicers of one phase a few millivolts apart were chosen although the summed detector counts them as two looks.

Placement now scores every candidate, and every phase pair of the scan, by the summed detector's own error under the estimate's statistics:

- The front end's noise and the jitter are in the joint eye's grid, and each slicer's own noise stays analytic and independent (`_Greedy.candidate_errors` in `model/placement.py`).
- The candidates' entries are quantised at the scale that the tables will have. Two saturated entries of opposite sign cancel to zero, and a zero sum decides 0, as in the logic. The metric therefore sees the ties that the quantised detector makes. A placement scored with unquantised tables at 3.3 mV, tried by hand on the stored slow pulse with 9.4 m more cable, put two phase-B slicers 2 mV apart beside the feedback pair at phase A, and the quantised detector then erred at about 1e-4 at 1.5 mV.
- Both tails of the other phase's sum are summed from their own ends, so that an error near 1e-30 is not lost in a difference of numbers near 1.

The joint-count detector decides by MAP on the joint pattern of every slicer's output and the previous bit, with exact probabilities and correct feedback (`pattern_error_rate` in `model/detector.py`). No detector of the same slicer bits can do better, so bench model prints its error and noise margin beside the summed detector's as a bound.

## Noise at which placement is made

The first version placed at the noise the error rate is quoted at (1.5 mV rms). On an open eye the first slicer already brought the error below 1e-200, every later candidate scored alike, and the first minimum in the grid was the lowest candidate. The second version added 5 mV rms of assumed threshold error to each slicer's own noise. That made the slicers' own part dominate the split, so stacked thresholds looked like independent votes, and it moved the placement far from the noise at which the rows judge it.

Placement is now made at a split with the given split's ratio and correlation (`design_noise`):

- Where the best one-tap feedback sample of the UI errs more often than 1e-40 at the given noise, the given noise is kept. The 9.4 m case below is placed at 1.5 mV.
- On an eye more open than that, the split is scaled up to the noise at which that feedback sample reaches 1e-12. The placement then serves the noise margin, which is the figure that tells arrangements apart at the specified channel. On the stored typical pulse (`tests/cases/corner_typical.json`) that noise is 19.8 mV rms.

When several candidates tie, the middle one of the tied run is taken. The error that `place()` reports uses the given noise with the quantised tables.

## Exchange pass

Greedy placement cannot undo its first pick. In finding R49 of the design review findings, four slicers on a channel with 6 dB more loss were placed at 0 and +33 mV on both phases and did worse than the two thresholds of a one-tap feedback sample (plus and minus h1 at one phase).

After the greedy search each slicer is removed in turn and placed again with the others held, and it moves only for a lower error. The pass repeats up to four times. The fine placement of a phase pair also starts a second search from the feedback pair at each phase that takes two slicers or more, fills the other slicers greedily, exchanges, and keeps the lower error of the two starts. Without that second start the exchange left four slicers at 1e-33.83 against the feedback pair's 1e-33.92 on the 9.4 m pulse (an earlier run of `test_four_slicers_are_no_worse_than_the_feedback_pair`), because the move to the pair takes two slicers at once.

## Table scale

The quantiser used to map the largest entry to 127. The probability floor (1e-30) lets an entry reach 69 nats, which left about two counts a nat for the entries that decide. The full scale is now the largest entry up to 20 nats (6.35 counts a nat), and larger entries saturate. Saturation makes exact ties more likely, which the placement metric above counts. Bench model prints the six slicers' noise margin with unquantised tables (`noise_margin_six_unquantised_mv`) beside the quantised one. In the run below the two differ by 0.002 and 0.11 mV. The cap is not free further from the margin. Tried by hand on the stored typical pulse with slow sample 1's thresholds rounded to the millivolt, at a phase pair 50 ps apart, the capped tables gave 1e-16.5 at 22 mV rms against 1e-17.4 with unquantised or uncapped tables, and the three agreed at 26 and 30 mV.

## Noise margin with held tables

The noise margin is the smallest total noise, with the split's ratio and correlation kept, at which the estimate reaches 1e-12. The estimate used to form its tables at the noise it judged. Their scale then changed where the largest entry fell below the 20 nat cap, and there the estimate fell as the noise rose. In finding R57 of the design review, on slow sample 1's inputs with all the noise in the front end, the six-slicer estimate was 1e-11.33 at 21.50 mV and 1e-11.94 at 21.75 mV, and the search printed 21.73 or 20.65 mV depending on where it started. On the stored placements in `tests/cases` the same fall is 0.28 to 0.85 decades, at 22.75 mV (typical) and 24.25 mV (slow).

The tables are now formed once at the design point, the specified 1.5 mV rms and 8 ps rms, from the single-phase eye at each slicer's actual threshold, as the logic's training forms them. They are held while the judged noise varies (`table_noise` and `table_jitter` of `estimated_ber`). The error-rate rows are judged at the design point, so their figures are unchanged. `place_at` still reports its error with tables formed at the noise it is given, which is the design point in bench model.

The search scans up from 0.5 mV in steps of a factor of two to the first point above 1e-12, and only that step is narrowed, to 1%, by false position in 1/noise². With held tables the estimate rises with the noise. Tests check this in 0.25 mV steps from 22 to 25 mV on both stored placements, with the default split and with all the noise in the front end, and check that a scan started at 1.5 mV gives the margin of one started at 0.5 mV.

Held tables cost margin, because tables formed at 1.5 mV are far from those that would fit 20 to 30 mV. The joint-count bound uses no tables, and it moved by at most 0.03 mV, inside the search's tolerance. The summed detector now lies 2.2 to 2.6 mV below the bound with six slicers and 2.9 to 3.3 mV below it with four, where it lay within 0.04 mV before. The unquantised and quantised six-slicer margins are now equal to the printed digits at both samples.

## Phase scan on the placement's grid

The phase scan used to place each pair with candidates 2 mV apart, while the fine placement of the best pairs used 1 mV. In finding R58 of the design review the placements stacked thresholds 1 mV apart, which the scan could not form, so it ranked pairs by arrangements that were never built. The scan now takes the placement's own candidate grid (1 mV). Its joint eye keeps its coarser grid (1 mV, or a 25th of the design noise).

A test places one, two and three slicers a phase on the stored slow pulse with 16 mV rms in the slicers alone and 8 ps of jitter. The estimate falls from 1e-21.97 to 1e-33.31 and 1e-43.09, and the three slicers of phase A stack 1 mV apart. The earlier 2 mV scan gave the same three figures on this pulse (run on a copy of commit 315c02f), so this test does not tell the two grids apart.

The estimate still rises with the slicer count in one case. On the stored slow pulse with 9.4 m more cable, with 1.5 mV rms in the slicers alone and 8 ps, one slicer a phase gives 1e-34.46 at 4.880 and 4.905 ns, and two slicers a phase give 1e-34.43 at 4.905 and 5.080 ns, with either scan grid. At 4.880 and 4.905 ns two slicers a phase reach 1e-39.33 (`place_at`). The coarse scan offsets the phases by 100 to 400 ps, and the halving around its best pair never reaches that pair. A scan on a 0.3 mV joint grid, tried on a copy (281 CPU s), ended at 4.880 and 5.055 ns with 1e-34.83. The case stays in `tests/test_stored_pulses.py` as an expected failure.

## Joint eye reuse

Each joint eye is built once within a process and kept in memory under its exact inputs (pulse, instants, UI, split, start state and grid step), so a later search that meets the same eye reuses it (`JointEyeCache` in `model/eye.py`). The cache holds at most 512 MiB of grids in one process and drops the least recently used eye first. An eye larger than the bound is not kept. Nothing is written to disk, and a returned eye must not be changed.

The bound leaves little to reuse. A fine eye at 1.5 mV takes 115 MB at the stored slow placement and 205 MB at one pair on slow sample 1's pulse, and a phase scan meets up to 48 eyes of about 22 MB in turn, so the six-slicer scan's eyes are gone before the four-slicer scan asks for them. In a replay of slow sample 1's model from its `model.npz` (commit 961c6af, one process, this machine), 5 of 290 eyes were reused, and the Python took 134.8 CPU s against 154.9 s with the cache off. A 64 MiB bound reused none and took 129.2 s, so the difference lies within the spread of a loaded machine. A cache that keeps its first eyes and takes no more once full reused 20 and took 128.3 s. A 2 GiB bound reused 92 and took 113.7 s.

The same replay of commit 592dabc, whose margin searches scan the same noise points for every arrangement, took 229.7 CPU s with the cache off, 239.1 s at 512 MiB (1 eye reused) and 194.4 s at 2 GiB (80 reused, 1,957 MiB held at the end). Neither the keep-first policy nor the 2 GiB bound was run in bench model. Every replay printed the same figures as the bench run of its commit, and the sample's `model.npz` was the same file in the runs before and after.

## Figures before and after

All runs were made on this machine (`chip`, 8-core AMD EPYC) with `signoff sim signoff/hogslice.toml model --corner slow --samples 2 -j 2`, which runs the nominal slow corner and slow samples 1 and 2, and with `signoff sim signoff/hogslice.toml model --corner typical --samples 0 -j 1`. The runs before are of commit 315c02f, and the runs after are of commit 592dabc, which holds the tables, the scan up and the scan grid. CPU figures are `bench_cpu_s`, with other work sharing the machine.

Noise margins in mV rms:

| Figure | Sample 1 before | Sample 1 after | Sample 2 before | Sample 2 after |
|---|---|---|---|---|
| six | 28.24 | 26.08 | 29.43 | 26.79 |
| four | 25.65 | 22.79 | 26.54 | 23.30 |
| flash | 26.64 | 25.17 | 27.88 | 26.27 |
| clipped flash | 20.91 | 20.50 | 21.72 | 21.06 |
| six, unquantised tables | 28.24 | 26.08 | 29.40 | 26.79 |
| bound, six | 28.24 | 28.24 | 29.40 | 29.37 |
| bound, four | 25.68 | 25.68 | 26.56 | 26.57 |
| six, all noise in the front end | 21.73 | 20.65 | 22.44 | 20.96 |
| four, all noise in the front end | 22.36 | 20.18 | 23.02 | 20.48 |
| flash, all noise in the front end | 19.70 | 19.64 | 20.84 | 20.12 |

Six slicers still lead four and the flash at both samples with the default split, by 3.3 and 0.9 mV at sample 1 and 3.5 and 0.5 mV at sample 2. With all the noise in the front end six slicers now lead four as well, by 0.47 and 0.48 mV. At sample 1 that margin is 20.65 mV, the lower of the two roots of finding R57.

Every other figure of the two samples was unchanged. Rows ber, ber_half_speed and ber_four_slicers were met, at -300, -280.6 and -300 at sample 1 and at -300 for all three at sample 2, and ber_flash printed -300 at both. The phase offsets stayed at 125 ps (six), 125 ps (four) and 450 ps (half speed).

| Run | Phase offset before, ps | Phase offset after, ps | log10_ber_model | wake_resume, ns | bench_cpu_s before | bench_cpu_s after |
|---|---|---|---|---|---|---|
| slow, no sample | 75 | 100 | -300 | 654.3 | 124.9 | 136.9 |
| slow sample 1 | 125 | 125 | -300 | | 444.0 | 542.0 |
| slow sample 2 | 125 | 125 | -300 | | 444.6 | 519.2 |
| typical, no sample | 50 | 75 | -300 | 654.3 | 128.1 | 138.4 |

The nominal phase pair moved by 25 ps at slow and at typical, and of the three changes only the scan grid acts on the placement. The samples took 98 and 75 CPU s more, and the replays above put 75 to 104 CPU s of Python between the two commits (cache off or at 512 MiB). The finer scan and the longer margin search were not timed apart.

The joint eye reuse alone (commit 961c6af) was run with the same slow command against the runs before. Every printed figure of all three runs was the same. `bench_cpu_s` was 123.2, 440.6 and 470.0 against 124.9, 444.0 and 444.6, and the whole command took 1,037 against 1,018 CPU s (user and system, from `/usr/bin/time`). So the lever, at this bound, saved nothing that these runs can show.

## Flash

The 4-bit flash spreads its fifteen thresholds evenly over the smaller of its noiseless reach and the DAC's range (+-120 mV), at the instant whose noiseless one-tap conditioned eye is open widest. On the stored typical pulse the reach is about 248 mV, so the flash sits at -105 to +105 mV, 15 mV apart. The flash that spreads over its whole reach and clips to the DAC's range stacks eight thresholds on the limits (nine distinct, 31 mV apart). Bench model prints both, the clipped one as `noise_margin_flash_clipped_mv`, and row ber_flash is the spread one.

## Two phases counted as two looks

The joint eye used to take noise and jitter as independent between the two phases. The placement then put phase B 25 ps after phase A, where the front end's noise on the shared fan-out node is almost the same voltage, so the model counted two looks where the circuit has one. On a symbol-spaced test channel most of the gain of six slicers over a one-phase bank came from this.

The model now keeps three parts apart (`model/noise_split.py`):

- The front end's noise (termination, CTLE, fan-out) is one voltage on the fan-out node. Every slicer sampling at one instant sees the same value, and the two phases see values correlated by the front end's autocorrelation at their offset.
- Jitter is common to both phases. It enters through each cursor's slope, exactly for b0 and b1 and as an rms over the other bits.
- Each slicer's own noise is independent of every other slicer's.

The first two are convolved into the joint eye's grid as one Gaussian of their joint covariance for each condition (b0, b1). The third stays analytic, and the error rate counts every pattern of the slicers' outputs, because two slicers with their own noise can disagree in either order. The placement chooses the phase pair under the same statistics. A test checks that two phases at one instant never score better than one phase holding the same six thresholds.

## Where the split comes from

Bench model measures both parts at its corner with `.noise` (sparse solver, since KLU breaks `.noise`):

- Front end: the lane's operating point with the slicer clocks stopped, output noise between the fan-out outputs from 10 kHz to 30 GHz. The bench source's 50 ohm and the cable are in the deck. The rms is the integral of the density, and the correlation against lag is its cosine transform.
- Slicer: a StrongARM is clocked, so we estimate its noise at the start of evaluation. The input stage of hs_slicer (main pair, auxiliary pair, DAC and its loads, with regeneration, precharge and buffers left out) is biased with the clock high and the drains held at the supply by noiseless 1 ohm resistors, and its input-referred density is read between 200 MHz and 2 GHz. A short transient of one clocked slicer gives the integration window (clock mid-rise to the latch node leaving the supply by 50 mV) and the drains' drop over it, hence the node capacitance. The slicer's noise is the pair's density over that window plus kT/C of the two drain nodes referred through the integration gain.

The error-rate rows assume 1.5 mV rms in total, which is split in the measured ratio. Every estimate prints the split and jitter it assumes.

| Run | Front end, measured, mV rms | One slicer, measured, mV rms | Assumed front end / slicer, mV | Correlation at the six slicers' offset |
|---|---|---|---|---|
| slow sample 1 | 0.740 | 0.975 | 0.907 / 1.195 | 0.424 at 150 ps |
| slow sample 2 | 0.785 | 1.036 | 0.906 / 1.196 | 0.518 at 125 ps |

Both rows are from `signoff sim signoff/hogslice.toml model --corner slow --samples 2 -j 2` on commit 0423db7 (run folder `build/signoff/hogslice.sim.model/spec/model/`). The measured total is 1.22 and 1.30 mV, below the 1.5 mV that the specification's error-rate rows assume, and the slicers' own part holds 63% of the assumed noise power. Earlier versions of this note quoted 0.812 and 1.261 mV with a correlation of 0.877 at 25 ps, from a slow run on older cells. The default split in `model/eye.py`, which the lane bench's placement uses, still holds the older typical figures (0.904 and 1.462 mV).

## Threshold errors of a mismatch sample

Each slow sample finds its own threshold errors without a closed-loop transient:

- One deck holds the sample's twelve slicers, each with its SR latch (its Q and QB loaded by 2 fF in place of the demux, which does not act on the threshold). Its devices are the same whatever the codes and levels, so every run at one seed draws the same mismatch. Staircases find each slicer's threshold at codes 31 and -32, narrowing until their levels are 3 mV apart or less (1.6 mV in the last round). The second code is searched around the first result moved by 63 reference steps.
- The calibration search of hs_calibrate is applied to that transfer in the model: offset binary u = code + 64 from u = 0, each bit from 6 down to 0 tried and kept when more than 32 of 64 decisions read 1. The slicer is then counted again at u and at high = min(u + 1, 127), and the trim is high when the two counts hold more than 64 ones together, else high - 1. A decision reads 1 when the residual plus noise (the assumed 1.5 mV, a fixed seed for each slicer) is above the slicer's threshold at the trial code.
- The residual is the front end's offset at the slicer inputs, the settled level of the pulse deck of the same sample. The feedthrough of the line into the isolated CTLE input, which bench frontend reads as 0.019 mV at the termination at typical, is left out.
- The threshold error of a slicer is its threshold at its trimmed code plus the placement's code, less the residual, less the placement's code times the reference step of the sample's corner (bench mismatch's nominal step of that corner, 3.4180 mV at slow, where CI runs the samples). The code sum saturates at -64 and 63, as in the logic.

The sampling delay and the even-odd skew of a sample are measured on the corner's nominal devices. The delay search steps code-0 slicers by 50 mV and reads each probe from a different slicer, and at sample 2 the sample's offsets made its decisions non-monotonic, so the run failed. Sample 1 was run before this change, with its delay on mismatched devices (skew 28 ps against 9 ps without mismatch).

The rows take the worse of the even and odd slicer sets (the odd groups sample later by the measured even-odd skew). The four-slicer row uses the first two slicers of each group. The flash's fifteen thresholds reuse the sample's twelve transfers in turn.

## Reference step of a sample's corner

Until this change a sample's threshold errors were taken against the typical nominal step (3.2343 mV) at every corner, so at slow, whose nominal step is 3.4180 mV, a slicer 38 codes from its trim carried about 7 mV of the corner's own scale as if it were the sample's error. A sample is now judged against its corner's nominal step (`sample_reference_step` in `benches/lane_run.py`), as bench mismatch judges it, so that the model knows the corner's scale and only the sample's error counts. A corner without a measured reference fails. A nominal run of bench model, which places on the pulse alone, keeps the typical step as the first centre of its staircase and takes no threshold error from it, so `make crossed` runs at slow_cold as before.

Slow samples 1 and 2 of `signoff sim signoff/hogslice.toml model --corner slow --samples 2 -j 2` on commit f5b96a1 (run folder build/runs/s12_corner_ref of a clone, on this machine beside a CI run), against sample 1 of the clean-clone CI run of commit d4623d6, which used the typical step (its sample 2 failed in the search below):

| Figure | Sample 1, typical step | Sample 1, slow step | Sample 2, slow step |
|---|---|---|---|
| log10 BER, six slicers, full and half speed | -300, -273.9 | -300, -264.7 | -300, -300 |
| noise for 1e-12: six, four, flash within the DAC's range | 26.27, 22.70, 25.08 mV | 26.13, 22.66, 25.34 mV | 26.59, 23.09, 26.09 mV |
| the same, flash clipped to the DAC's range | 19.54 mV | 20.35 mV | 20.43 mV |
| six, four and flash with all noise in the front end | 20.58, 20.04, 19.63 mV | 20.51, 20.03, 19.64 mV | 20.88, 20.38, 20.15 mV |
| bench_cpu_s | 537 | 489 | 477 |

The margins moved by less than 0.3 mV, and by 0.8 mV for the clipped flash, whose outer thresholds sit farthest from the trim.

## Threshold search between windows of opposite decisions

In the clean-clone CI run of commit d4623d6, slow samples 2, 4 and 5 of bench model failed with "the search did not reach 3 mV in 6 rounds", and so did sample 1 of the run above before the fix. In each, read back from the run's staircase tables (code 31), one or two slicers gave all ones in the third round over six levels 1.58 mV apart, whose lowest level x was the first after the warm cycle. The window then moved below, and the fourth round's ten levels, rising to x as their last, gave all zeros. The search moved the window back and forth between the two until the rounds ran out: the level x decided 1 as the first level of a window and 0 as the last of a window that rose to it. The resized slicer's larger latch came in with these failures, and the earlier CI runs of the same samples never met them.

The search (`narrowing_search` in `benches/slicer_char.py`, which the slicer, lane, wake and sample staircases share) now takes a window of one decision that follows a window of the other as a bracket: the threshold lies between the two windows' facing levels, and it is their mean when they are within one spacing of each other at a spacing within the resolution, or else it is searched again over the gap. A slicer so placed repeats its last sweep in later rounds and is not read again. Replayed from the tables of the failed samples of the CI run, every slicer of code 31 then ended in the fourth round, the stuck ones at the shared level (120.02 mV for sample 2's slicer 8, 110.53 and 96.31 mV for sample 4's slicers 5 and 11, 110.53 mV for sample 5's slicer 9). `tests/test_samples.py` holds the search on a synthetic slicer with 2 mV of memory at 401 thresholds, where the old search failed at some. The other searches take the new branch only where a window of one decision follows a window of the other, where the old search moved the window back. In the clean-clone CI run of commit a419a49, which carries the change, benches slicer, lane, wake, clocks, demux, power, mismatch, logic and flow printed every figure as in the run of commit d4623d6, which does not, bench_cpu_s apart, and every row of the configuration outside benches model and dac came out the same.

### Cause: one warm cycle

The sample staircases warmed up for one clock cycle before their first level, where bench slicer's staircases warm up for three (the CPU note records that one warm cycle gave a wrong first decision at code 63 there). We ran the third-round deck of slow sample 1 of the clean-clone CI run of commit a419a49 again by hand, with the same levels and the sample's own header and cells: with one warm cycle it gave the run's decisions exactly (slicer 3 all ones from 120.97 to 128.87 mV), and with three warm cycles slicer 3 decided 0 at 120.97 mV and 1 above, where the fourth round had put its threshold, and 5 of the 12 slicers decided otherwise at some level. So the first decision of a window carried the deck's start. The sample staircases now warm up for bench slicer's three cycles (`WARM` in `benches/samples.py`). The search's new branch stays, for a slicer whose decisions still differ between windows.

The pair below is `signoff sim signoff/hogslice.toml model --corner CORNER --samples 2 -j 2`: at slow, the CI run of commit a419a49 against commit ad96a38 (run folder build/runs/warm3_slow of a clone); at typical, commit 51ee3ce against commit ad96a38 (build/runs/warm1_typ and warm3_typ of two clones), run side by side on this machine. We took as the tolerance the search's own resolution, one last level spacing (1.58 mV) for a threshold; it was stated after the runs. Every threshold of the twelve slicers at codes 31 and -32 stayed within it.

| Figure | Slow 1 | Slow 2 | Typical 1 | Typical 2 |
|---|---|---|---|---|
| thresholds moved, largest / mean magnitude | 1.58 / 0.56 mV | 1.58 / 0.57 mV | 1.58 / 0.13 mV | 1.58 / 0.14 mV |
| staircase decks run | 7 to 6 | 6 to 6 | 6 to 6 | 6 to 6 |
| log10 BER, six slicers, full / half speed | -300 / -264.7 to -260.8 | -300 / -300 | -300 / -300 | -300 / -300 |
| noise for 1e-12, six slicers | 26.13 to 26.30 mV | 26.59 to 26.66 mV | 23.96 to 23.98 mV | 23.90 to 24.12 mV |
| the same, four slicers | 22.66 to 22.70 mV | 23.09 to 23.01 mV | 21.15 to 21.17 mV | 21.17 to 21.48 mV |
| the same, flash within the DAC's range | 25.34 to 25.33 mV | 26.09 to 26.01 mV | 23.29 to 23.31 mV | 23.31 to 23.32 mV |
| the same, flash clipped | 20.35 to 20.28 mV | 20.43 to 20.14 mV | 17.89 to 17.90 mV | 16.84 to 16.84 mV |
| bench_cpu_s | 483 to 572 | 474 to 563 | 502 to 533 | 504 to 535 |

The noise margins moved by 0.31 mV at most. Slow sample 1 no longer needed a fourth round at code 31. The two extra cycles cost a slow sample about 90 CPU s.

## Settled level of a sample's pulse

The first slow sample printed log10 BER of -41 at full speed and -0.35 at half speed, where the unseeded slow run printed -300. The pulse response is half the step from the settled -1 stream, and that level was read at the launch. The lane wakes 2 ns into the deck, and with mismatch its front-end offset (-6.4 mV at the slicers in that sample) settles only over the next tens of nanoseconds. Read at the launch, the level missed the offset, so every cursor of the full-speed pulse carried -3.2 mV, and the half-speed pulse was cut out of the record before it arrived.

The model's pulses now read the settled level as the median over 20 to 10 UI ahead of the peak, and look for the arrival only after that window. Without mismatch the offset is zero and nothing changes. The lane bench's own pulse still reads the level at the launch, which is right only without mismatch.

## Results

At the specified channel every estimate sits at the model's floor (log10 of -300), so the figure that tells the arrangements apart is the noise at which the estimate reaches 1e-12, with the same split ratio and jitter. All figures below are from `signoff sim signoff/hogslice.toml model --corner slow --samples 2 -j 2` on commit 0423db7, whose run folders are under `build/signoff/hogslice.sim.model/spec/model/`. Rows ber, ber_half_speed and ber_four_slicers were met at both samples, and ber_flash printed -300 at both.

| Run | log10 BER six, half speed, four, flash | Worst threshold error used, mV | Trimmed codes | Phase offset six / four / half speed, ps |
|---|---|---|---|---|
| slow, sample 1 | -300, -300, -300, -300 | 1.64 | -10 to 4 | 150 / 100 / 500 |
| slow, sample 2 | -300, -235.7, -300, -300 | 1.25 | -9 to 12 | 125 / 125 / 400 |

Noise margins in mV rms, with the default split and with all the noise on the fan-out node:

| Run | Six | Four | Flash | Clipped flash | Six, unquantised tables | Bound, six | Bound, four | Six, four, flash with all noise in the front end |
|---|---|---|---|---|---|---|---|---|
| slow, sample 1 | 25.93 | 24.62 | 25.67 | 20.36 | 25.93 | 25.94 | 24.59 | 18.99, 18.74, 18.62 |
| slow, sample 2 | 28.81 | 26.01 | 27.20 | 21.04 | 28.92 | 28.92 | 26.05 | 21.54, 22.39, 20.30 |

With the default split, six slicers win at the specified channel in both samples. Their lead over the flash spread within the DAC's range is 0.26 mV at sample 1 and 1.61 mV at sample 2, and over four slicers 1.31 and 2.80 mV. The clipped flash is 4.3 to 7.8 mV behind every other arrangement, so the earlier claim that six slicers beat the flash rested mostly on the clipping.

Most of that lead comes from averaging the slicers' own noise, which the split puts at 63% of the power. With all the noise on the fan-out node the three arrangements lie within 0.4 mV of each other at sample 1, and four slicers lead at sample 2. Note that the placements were made for the default split, so these margins are not each arrangement's best with all the noise in the front end.

The joint-count bound lies within 0.11 mV of the summed detector at both samples (the four-slicer margin at sample 1 sits 0.03 mV above its bound, inside the margin search's tolerance of 1%). At these placements the summed tables lose nothing that can be measured, and the capped quantiser loses at most 0.11 mV.

The six-slicer placements put their thresholds near the middle of the eye, 125 and 150 ps apart, where the front end's noise is correlated by 0.52 and 0.42. At sample 1 phase A reads codes -2, 4 and 4 (-13.2, +4.8 and +4.8 mV realised), so two slicers share a threshold and act as two looks through their own noise, and phase B reads -1, 1 and 7 (-10.2, -4.2 and +13.8 mV). The nominal slow run of the same command placed its phases 100 ps apart.

The clean-clone `.ci/run` of commit f21e137, the main branch before these changes, ran the same two samples with the same cells, so it measured the same noise split and trims. Its figures, against ours:

| Run | log10 BER six | Margin six, mV | Margin four, mV | Margin flash, mV | Worst threshold error used, mV | Phase offset six / four / half speed, ps | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| sample 1, f21e137 | -97.8 | 23.05 | 22.01 | 20.61 (clipped) | 10.28 | 200 / 25 / 50 | 932 |
| sample 1, this branch | -300 | 25.93 | 24.62 | 25.67 (20.36 clipped) | 1.64 | 150 / 100 / 500 | 1187 |
| sample 2, f21e137 | -300 | 25.15 | 23.29 | 21.61 (clipped) | 3.21 | 25 / 25 / 350 | 823 |
| sample 2, this branch | -300 | 28.81 | 26.01 | 27.20 (21.04 clipped) | 1.25 | 125 / 125 / 400 | 1209 |

The six-slicer margin rose by 2.9 and 3.7 mV and the four-slicer margin by 2.6 and 2.7 mV. The clipped flash has the same instant, thresholds and errors in both runs, so the capped table scale, the only change in its estimate, cost it 0.25 and 0.57 mV. The nominal slow run of f21e137 placed its phases 25 ps apart (274 CPU s), where ours placed them 100 ps apart (257 CPU s).

The bathtub in `doc/plots/margin_scan_slow.png` shifts both sampling instants of the six-slicer placement together. It was redrawn by `benches/plot_margin.py` from slow samples 1 to 3 of bench model in the clean-clone CI run of commit 7caafda, with the present placement, each sample's threshold errors against the slow step and staircases with three warm cycles. The estimate stays at the plot's floor of 1e-40 from -160 to +120 ps and crosses 1e-12 near -330 and +300 ps.

## Beyond the specified channel

The tests in `tests/test_stored_pulses.py` run the placement at fixed instants (`place_at`) on the stored typical pulse and on the stored slow pulse convolved with 9.4 m more of our fitted cable (`channel.longer`, 6.0 dB more loss at 625 MHz, bulk delay taken out). The longer pulse has a main cursor of 110 mV, h1 of 24 mV and 4.7 to 6.8 mV a UI over the next six UI, so ISI remains. The tests check that the estimate does not rise as the noise falls, or as the slicer count goes from one to three per phase, on both pulses, and that four slicers on the longer pulse are no worse than the feedback pair at its best instant.

Run by hand with `place_at` at the tests' instants on the longer pulse and the default split at 1.5 mV, one, two and three slicers per phase gave 1e-34.5, 1e-38.5 and 1e-41.7. Two slicers per phase went to about plus and minus h1 at both phases (-33, +33 and -30, +30 mV). At the feedback pair's best instant (h1 of 27.8 mV there) the pair gave 1e-33.9, and four slicers with phase A at that instant and B 25 ps later gave 1e-36.6.

## Training in the logic

The placement rule that the RTL mirrors (`model/training_rule.py`: one group at a time, thermometer regions of the group's own sample, joint counts, the tie rule) is unchanged, and the logic bench still compares the trained codes with it. The new scoring serves the model's rows, and the phase pair that `place()` gives to the lane bench's clock plan. That pair lay 25 ps apart in the earlier slow runs of this note and 100 ps apart in the nominal slow run above. At typical, `signoff sim signoff/hogslice.toml lane --corner typical -j 1` on commit 78833dd chose the same pair as the CI run of the main branch's commit f21e137 (phase A at 110965 ps and B 50 ps later), and the logic's training on it gave the same codes, order bits and tables as that run, so the transient would repeat that run's. We stopped it there, and bench lane was not run at slow or fast.

## CPU time

The slow samples of the run in Results took 1187 and 1209 CPU s and the nominal slow run 257 CPU s, as printed by `bench_cpu_s`, against 932, 823 and 274 CPU s for the same runs of f21e137 in its CI run. The machine was loaded differently in the two runs. The command used 2659 CPU s in 24 minutes with four ngspice processes at a time on a shared machine. The new placement and the seven noise margins added to the printed figures cost more Python time than before. Timed by hand on the stored typical pulse with one slicer's transfer for all twelve (on a loaded machine), the six- and four-slicer placements took 97 CPU s, `samples.error_rate_rows` 42 CPU s, and the added figures (`comparison_rows` in `benches/lane_run.py`) 118 CPU s.

In the six slow samples of a clean-clone CI run these changes brought each sample to about 1,500 CPU s, and most of the Python time was the joint eyes' smear. The smear now shifts flattened grids, which gave the same figures to the last digit with a third less Python time ("CPU time of the sign-off benches", Third attempt, the model's slow samples).

The rest of this section was measured before those changes.

A slow sample took 1056, 993, 1114 and 1058 CPU s (samples 1 to 4), against a target of 6 minutes. Roughly, in CPU minutes:

| Part | CPU min |
|---|---|
| twelve slicers' staircases, two codes, five runs | 6.7 |
| pulse response, full speed | 3.0 |
| pulse response, half speed | 3.3 |
| sampling delay and even-odd skew | 2.3 |
| noise runs and operating point | 0.8 |
| placements, estimates and noise margins (Python) | 1.8 |

Without mismatch the twelve slicers are alike, so one slicer stands for them, and a nominal run took 657 CPU s at typical and 727 CPU s at slow, on a machine loaded well beyond its cores.

Two cuts followed.

- With the clocks stopped, only the front end and the slicers' inputs take part in a pulse. The pulse deck (`pulse_deck` in `benches/lane_run.py`) keeps the lane deck's source, channel, DC blocks and controls, and in place of the lane it holds the lane top's term, CTLE, fan-out and bias with their wire loads and the twelve slicers with their clock wires. Each slicer clock is tied through the 50 ohm bench clock source to the level a stopped bench clock leaves it at in the lane (CK_a0 and CK_b0 low, CKB_a1 and CKB_b1 high, read from the lane's operating point). The lane bench's pulse and both of bench model's pulses use it.
- A narrowing round of the staircases simulates only the middle six of its ten levels. The previous round's bracket puts the threshold within 1.5 of the new spacings of the centre, so the outer four levels only repeated known decisions, and the kept levels are the same grid.

Both decks were run by hand on the same headers and cells (typical and slow without mismatch, the cells of the first lane, and typical again on the present cells). The pulse hardly moves:

| Pulse | Corner | Main cursor, lane / pulse deck, mV | h one UI after the lane deck's peak, mV | Largest difference over h, mV | CPU s, lane / pulse deck |
|---|---|---|---|---|---|
| full speed | typical | 171.32 / 171.25 | 2.95 / 3.04 | 0.37 | 168 / 86 |
| full speed | slow | 176.53 / 176.30 | 4.42 / 4.54 | 0.47 | 160 / 88 |
| full speed, present cells | typical | 168.58 / 168.36 | 4.13 / 4.23 | 0.37 | 195 / 101 |
| half speed | typical | 153.70 / 153.71 | 40.18 / 40.19 | 0.04 | 166 / 84 |

At slow sample 1 (signoff's header at seed 1, against the pulse of that sample's run above) the settled level was -6.395 mV in both decks, so the front end's devices, which come first in either deck, drew the same mismatch. There h differed by at most 0.43 mV, and the pulse deck took 100 CPU s.

The differences sit on the edges of the full-speed pulse and come from where ngspice puts its 50 ps steps. At typical and a 10 ps step the two decks agree to 0.015 mV over the whole of h (main cursor 171.34 mV in both, 786 and 467 CPU s), while either 50 ps run differs from them by up to 3.1 mV on those edges. Note that `pulse_h1_mv` reads h one UI after the sample nearest the peak, and that sample moved by 10 ps at typical and 25 ps at slow on the flat top, so that printed figure changed by 0.8 and 2.0 mV although h did not.

The staircases of slow sample 1 (signoff's header at seed 1, the cells of the sample runs above, `samples.slicer_transfers` called directly) gave the same 24 thresholds to the last digit with the trimmed rounds, in 311 CPU s against 370 CPU s. Two rounds of ten levels for the first code, replayed from the same run's decisions, moved 11 of its 12 thresholds by 1.58 mV, so we did not take that cut. From these figures a slow sample should take about 200 CPU s less, and a lane corner or a nominal model run about 75 CPU s less. The CPU figures were taken with three runs side by side on the shared machine. Of the whole benches only bench model at typical without samples was rerun (`signoff sim signoff/hogslice.toml model --corner typical --samples 0`), which took 368 CPU s and printed the pulse deck's main cursor of the table (168.36 mV). Slow sample 1 on the present cells, run by hand as the samples above, took 842 CPU s against 1056 CPU s before these cuts, though the slicer has changed in between.

## Limits of the model

- The Gaussians of the front end and jitter are spread on the joint eye's grid out to 9 sigma. The grid step is 0.1 mV, or a 25th of the total noise where that is coarser. Bin splitting widens every distribution a little, so the estimate errs on the pessimistic side (about 2% on a noise margin).
- Below about 1e-20 the cut at 9 sigma makes the estimate optimistic, which does not touch a judgement at 1e-12.
- The error rate assumes correct feedback, so a wrong previous decision can add at most about as much again.
- Staircase thresholds move by one or two 1.2 mV levels when ngspice's largest step is raised from 10 ps to 40 ps, so the staircases keep 10 ps.
- The joint-count bound, like the estimate, takes the feedback as correct. It bounds detectors that read the same slicers, not other placements.
