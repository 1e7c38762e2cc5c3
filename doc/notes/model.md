# Model: greedy placement, noise split and threshold errors of a sample

The greedy placement follows the iterative algorithm of "Space-time Slicer Architectures for Analog-to-Information Conversion in Channel Equalizers" (Section IV). It adds one threshold at a time from the candidate grid, and each time it takes the candidate that gives the lowest error of our own detector (the per-bit MAP with one bit of feedback).

## Greedy placement on an open eye

The first version placed at the noise the error rate is quoted at (1.5 mV rms). We ran it on a synthetic 60-UI pulse (a skin-effect line with 16 dB of loss at 625 MHz, followed by the plan's CTLE and fan-out gains), whose one-tap conditioned eye is open by 91 mV. The first slicer already brought the error below 1e-200. After that every candidate gave the same error to within rounding, the metric was flat, and the first minimum in the grid was the lowest candidate. The result was a slicer at -5 mV and five more at the edges of the range (-120, -119 and +120 mV). The detector still worked at nominal thresholds. However, a threshold error of a few millivolts would leave a single slicer doing all the work.

The fix:

- Placement adds an assumed threshold error of 5 mV rms to each slicer's own noise (`threshold_sigma` of `place()`). The metric then stays well above the underflow, and it penalises thresholds that sit close to a level. The paper also runs its placement at one fixed SNR (10 dB) and uses the result at every SNR.
- When several candidates tie, the middle one of the tied run is taken.
- The error that `place()` reports still uses the given noise alone, with the quantised tables.

## Two phases counted as two looks

The joint eye used to take noise and jitter as independent between the two phases. The placement puts phase B 25 ps after phase A, where the front end's noise on the shared fan-out node is almost the same voltage, so the model counted two looks where the circuit has one. On a symbol-spaced test channel most of the gain of six slicers over a one-phase bank came from this.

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

| Corner (run, no mismatch) | Front end, mV rms | One slicer, mV rms | Assumed front end / slicer, mV | Correlation at the pair's offset |
|---|---|---|---|---|
| typical (`signoff sim signoff/hogslice.toml model --corner typical --samples 0`) | 0.904 | 1.462 | 0.789 / 1.276 | 0.861 at 25 ps |
| slow (`signoff sim signoff/hogslice.toml model --corner slow --samples 6`, unseeded point) | 0.989 | 1.536 | 0.812 / 1.261 | 0.877 at 25 ps |

Note that the measured total (1.70 mV at typical, 1.83 mV at slow) is above the 1.5 mV that the specification's error-rate rows assume. The slicer's pair dominates it (1.43 mV of the 1.46 mV at typical).

## Threshold errors of a mismatch sample

Each slow sample finds its own threshold errors without a closed-loop transient:

- One deck holds the sample's twelve slicers, each with its SR latch (its Q and QB loaded by 2 fF in place of the demux, which does not act on the threshold). Its devices are the same whatever the codes and levels, so every run at one seed draws the same mismatch. Staircases find each slicer's threshold at codes 31 and -32 to 1 mV (levels 1 mV apart in the last round). The second code is searched around the first result moved by 63 reference steps.
- The calibration search of hs_calibrate is applied to that transfer in the model: offset binary u = code + 64 from u = 0, each bit from 6 down to 0 tried and kept when more than 32 of 64 decisions read 1. The slicer is then counted again at u and at high = min(u + 1, 127), and the trim is high when the two counts hold more than 64 ones together, else high - 1. A decision reads 1 when the residual plus noise (the assumed 1.5 mV, a fixed seed for each slicer) is above the slicer's threshold at the trial code.
- The residual is the front end's offset at the slicer inputs, the settled level of the pulse deck of the same sample. The feedthrough of the line into the isolated CTLE input, which bench frontend reads as 0.019 mV at the termination at typical, is left out.
- The threshold error of a slicer is its threshold at its trimmed code plus the placement's code, less the residual, less the placement's code times the reference step (2.97085 mV, the nominal step at typical). The code sum saturates at -64 and 63, as in the logic.

The sampling delay and the even-odd skew of a sample are measured on the corner's nominal devices. The delay search steps code-0 slicers by 50 mV and reads each probe from a different slicer, and at sample 2 the sample's offsets made its decisions non-monotonic, so the run failed. Sample 1 was run before this change, with its delay on mismatched devices (skew 28 ps against 9 ps without mismatch).

The rows take the worse of the even and odd slicer sets (the odd groups sample later by the measured even-odd skew). The four-slicer row uses the first two slicers of each group. The flash's fifteen thresholds reuse the sample's twelve transfers in turn, at the instant whose noiseless eye is open widest.

## Settled level of a sample's pulse

The first slow sample printed log10 BER of -41 at full speed and -0.35 at half speed, where the unseeded slow run printed -300. The pulse response is half the step from the settled -1 stream, and that level was read at the launch. The lane wakes 2 ns into the deck, and with mismatch its front-end offset (-6.4 mV at the slicers in that sample) settles only over the next tens of nanoseconds. Read at the launch, the level missed the offset, so every cursor of the full-speed pulse carried -3.2 mV, and the half-speed pulse was cut out of the record before it arrived.

The model's pulses now read the settled level as the median over 20 to 10 UI ahead of the peak, and look for the arrival only after that window. Without mismatch the offset is zero and nothing changes. The lane bench's own pulse still reads the level at the launch, which is right only without mismatch.

## Results

At the specified channel every estimate sits at the model's floor (log10 of -300), so the figure that tells the arrangements apart is the noise at which the estimate reaches 1e-12, with the same split ratio and jitter.

| Run | log10 BER six, half speed, four, flash | Noise margin six / four / flash, mV rms | Worst threshold error used, mV | Trimmed codes |
|---|---|---|---|---|
| typical, no mismatch | -300, -300, -300, -300 | 26.2 / 24.3 / 23.1 | 2.97 | -1 to 0 |
| slow, no mismatch | -300, -300, -300, -300 | 28.2 / 26.1 / 25.9 | 4.43 | -1 to 0 |
| slow, sample 1 | -300, -300, -300, -300 | 27.5 / 25.3 / 24.7 | 4.53 | -13 to 8 |
| slow, sample 2 | -300, -300, -300, -300 | 28.5 / 26.7 / 25.6 | 7.45 | -16 to 7 |
| slow, sample 3 | -300, -300, -300, -300 | 27.4 / 25.3 / 24.4 | 4.39 | -22 to 19 |
| slow, sample 4 | -300, -300, -300, -300 | 28.2 / 26.2 / 25.5 | 7.00 | -8 to 15 |

The runs without mismatch are `signoff sim signoff/hogslice.toml model --corner typical --samples 0` and the unseeded point of `signoff sim signoff/hogslice.toml model --corner slow --samples 6`, both before the settled-level fix above, which changes nothing without mismatch. The samples were run by hand with signoff's own header of each sample (`.option seed=N` with the slow corner's mismatch sections) and the bench's environment, `python3 benches/lane_run.py model`, one sample after another.

In every run the six-slicer placement kept its phases 25 ps apart, where the front end's noise is correlated by 0.86 to 0.88. The slicers' own noise is the larger part of the split and is independent between the phases, and under those statistics the scan still found 25 ps best. At half speed the pair lay 50 ps apart at typical and 500 ps apart at slow.

The bathtub in `doc/plots/margin_scan_slow.png` (made by `benches/plot_margin.py` from the samples' run folders) shifts both sampling instants of the six-slicer placement together, at 1.5 mV rms and 8 ps rms with each sample's threshold errors, and takes the worse of the even and odd slicer sets. For samples 1 to 3 the estimate stays below 1e-12 from about 370 ps before (sample 2 beyond the scan's 400 ps) to about 195 to 215 ps after the placed instants. Sample 4 is not in the plot, and samples 5 and 6 of the row's six were not run for this note.

## CPU time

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
