# Threshold error after trim

Bench mismatch trims one slicer behind the front end with the search of hs_calibrate while the bench source drives PRBS7 at the pads, and then measures its thresholds against the reference step of 2.951 mV. In the run of 2026-12-20 at typical (twelve samples, seeds 1 to 12) the row threshold_error, at most 20 mV, is missed by one sample.

| Sample | Trim code | Step (mV) | Error after trim (mV) | Range after trim (mV) |
|---|---|---|---|---|
| 1 | -3 | 3.339 | 17.9 | 198.7 |
| 2 | 7 | 3.215 | 13.7 | 173.2 |
| 3 | -7 | 2.704 | 10.0 | 150.9 |
| 4 | 13 | 2.983 | 3.0 | 149.3 |
| 5 | 1 | 2.513 | 19.5 | 159.5 |
| 6 | 8 | 2.858 | 9.7 | 148.4 |
| 7 | 6 | 2.741 | 11.4 | 153.2 |
| 8 | -2 | 2.529 | 18.0 | 155.0 |
| 9 | 3 | 2.585 | 16.3 | 152.0 |
| 10 | -5 | 3.329 | 20.5 | 201.1 |
| 11 | -7 | 2.530 | 19.9 | 140.0 |
| 12 | 9 | 2.638 | 17.8 | 138.0 |

## Cause

The error is set by the sample's own step, not by the trim. The step ranges from 2.51 to 3.34 mV (sigma 0.31 mV, about 10%), and 41 codes from the trim point a step that is 10% off gives 12 mV. The search also leaves the trimmed zero up to one step below the input, because it keeps the largest code whose threshold lies below it (the trimmed zero lies between -2.6 and -0.2 mV in this run). So a step error of about 2.5 sigma uses the whole 20 mV.

We split the step into the DAC's own step at the auxiliary gates, which the bench reads at every code by a DC sweep, and the transfer from that voltage to the input-referred threshold (a straight-line fit over the measured codes). Over the same twelve samples the DAC step moves by 2.6% (sigma) and the transfer by 10.4%. The spread is therefore in the ratio of the auxiliary pair's transconductance to the main pair's. In the kit's mismatch model each auxiliary device (0.6 um by 0.13 um) has a threshold sigma of 14 mV, against 7.6 mV for a main-pair device, and the auxiliary gates sit 0.13 to 0.22 V above the main pair, so a shift between the pairs moves the share of the tail current that each takes. We did not separate the devices' shares.

## Fix

The slicer's auxiliary pair is now a copy of the main pair, and a small loop holds the auxiliary gates at the inputs' common mode. Over the same twelve samples the step's sigma fell from 10% to 5.1% and the worst threshold error after trim from 20.50 mV to 12.34 mV (the slicer note, section on the threshold error and the crossed corners, has the runs). The bench's reference step and its DAC gain guess were set for the new cell.

## Rounding by a second count

hs_calibrate no longer keeps the counts of its last kept and last cleared trials in registers. When the seven steps of the search have ended on u, it counts the slicer again at u and at high = min(u + 1, 127), both counts into the same bin, and the trim is high when the sum holds more than 64 ones (the decisions of one count), else high - 1. The bench's deck does the same with two more trials of kdec decisions each, the number that its later search steps use, and it sums the ones before scaling them to 64 so that a sum of exactly half stays at u. When counts do not split and fall with the code, this gives the earlier rule, which rounded up when the last kept and last cleared counts added up to more than 64. With noise the two recounts are new measurements. At u = 0 code -64 is counted for the first time, so a slicer whose half-ones point lies nearer -63 now trims there.

We ran the bench at typical with its twelve samples and the nominal run (`signoff sim signoff/hogslice.toml mismatch --corner typical -j 2` on commit 2262010, run folder build/signoff/mismatch). Every run took three decisions a step. Each recount matched the search's own count at that code, and every trim is the code that the earlier rule gives on the same counts. The row figures therefore equal those of the CI run of commit e8c07e3 to the digits that it reported.

| Run | Search ended on | Ones at u and high, of 3 | Trim code | Error after trim (mV) |
|---|---|---|---|---|
| nominal | 1 | 3, 0 | 1 | 5.40 |
| 1 | 5 | 3, 0 | 5 | 6.82 |
| 2 | 5 | 3, 0 | 5 | 11.46 |
| 3 | 13 | 3, 0 | 13 | 4.49 |
| 4 | 3 | 3, 0 | 3 | 11.81 |
| 5 | 1 | 3, 0 | 1 | 9.70 |
| 6 | 0 | 3, 0 | 0 | 6.95 |
| 7 | 3 | 3, 0 | 3 | 9.80 |
| 8 | -4 | 3, 0 | -4 | 15.08 |
| 9 | 2 | 3, 0 | 2 | 12.67 |
| 10 | -3 | 3, 1 | -2 | 16.03 |
| 11 | 3 | 3, 0 | 3 | 11.62 |
| 12 | 2 | 3, 0 | 2 | 12.07 |

Over the twelve samples the error after trim was 16.03 mV at worst (sample 10, limit 20 mV), the trimmed range 160.7 mV at least (sample 3, limit 120 mV) and the error before trim 49.3 mV at worst (sample 3). The nominal step was 3.2250 mV. The thirteen runs used 3,652 CPU s on two cores, about 280 s a run, in 2,143 s of wall time. The recounts add two transients of the later steps' length, 10.6 ns each at three decisions a step and 108.2 ns at 64. Two copies of sample 10's deck, cut after the trim and cut before the recounts and run by ngspice in build/scratch/cpu10, took 145 and 124 CPU s, so the recounts cost about 21 CPU s a run at three decisions a step.

## Run time

The deck's DC sweep of the DAC walks the 128 codes as bench dac's does, and it had the same trouble (slicer notes, section on the DC sweep of bench dac). During the sweep the deck now holds each inverted code input of the slicer at the complement of its code input through a 1 S conductance, which is switched off with the sweep source, so the transients see the cell alone.

Four further changes were tried on the nominal netlist at typical, each alone, with the header and cells of our own `signoff sim` run at typical (run folders build/runs/mA_nom to mE_nom, the header and cells the same as the CI run's). The baseline (mA) is the deck with the held inverted inputs and nothing else.

| Run | Change | Threshold at code -64, mV | At code 63, mV | Error after trim, mV | Range after trim, mV | Step, mV | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| mA | none | -218.6600 | 200.3375 | 5.4004 | 201.26 | 3.22502 | 131.9 |
| mB | longest time step 100 ps in place of 25 ps | -219.2385 | 200.5325 | 5.3349 | 201.426 | 3.2248 | 115.3 |
| mD | longest time step 50 ps | -219.2870 | 200.5040 | 5.4339 | 201.44 | 3.2254 | 157.1 |
| mC | bench clock without breakpoints, as in the staircase decks | -219.2760 | 200.3455 | 5.3939 | 201.262 | 3.2249 | 133.9 |
| mE | one decision a step in place of three | -218.6600 | 200.3375 | 5.4004 | 201.26 | 3.22502 | 146.3 |

The longer steps and the clock each moved the threshold at code -64 by about 0.6 mV, beyond the 0.2 mV that a change is allowed, so none of them is taken. We did not look into why code -64 moves and the other codes do not. Its bracket closes at 1 mV, so a small change of the waveform can move its midpoint by about that much. One decision a step left every threshold where it was, but its saving, two clock periods in each of the eight later counts of the calibration (about 26 ns of some 250 ns), did not show above the load's spread, and it changes the printed decisions_per_step, so it is not taken either; the deck keeps three decisions a step.

The CI run of commit f21e137 has no nominal run of bench mismatch in its folders, so on the nominal netlist we ran the deck of that commit ourselves (build/runs/mm_nom_before) beside the run with the held inputs (mA above), on the same header and cells. Every printed figure agreed within 0.001 mV: the threshold error 5.4014 against 5.4004 mV, the range after trim 201.26 mV in both, the error before trim 8.58892 against 8.58794 mV, the step 3.22501 against 3.22502 mV and the trim code 1 in both, in 210.9 against 131.9 CPU s.

The held inputs were compared with the CI run of commit f21e137 (/tmp/ci/main/build/signoff/hogslice/spec/mismatch) on samples 1 and 2 at typical, each run by `python3 benches/mismatch.py` on copies of that run's header and cells (build/runs/mm_s1_final and mm_s2_final). Every printed figure stayed within 0.0005 mV, the trims and search codes were the same, and so were the counts a step.

| Figure | Sample 1, before | After | Sample 2, before | After |
|---|---|---|---|---|
| threshold at code -64, mV | -223.8245 | -223.8250 | -244.0810 | -244.0815 |
| threshold at code 63, mV | 185.1295 | 185.1295 | 197.7045 | 197.7045 |
| trim code, search code | 5, 5 | 5, 5 | 5, 5 | 5, 5 |
| error after trim, mV | 6.8214 | 6.8214 | 11.4636 | 11.4636 |
| range after trim, mV | 186.102 | 186.102 | 198.626 | 198.626 |
| error before trim, mV | 22.0945 | 22.0945 | 28.9144 | 28.9145 |
| offset, mV | -17.1972 | -17.1972 | -18.2853 | -18.2853 |
| CAL residual, leak, sampled, mV | 2.49123, 0.02808, 0.16840 | the same | 2.53988, 0.05029, 0.15261 | the same |
| step, mV | 3.19472 | 3.19472 | 3.40647 | 3.40646 |
| bench_cpu_s | 193.9 | 155.9 | 191.2 | 172.3 |

## Slow and fast corners

The rows of bench mismatch hold at typical, where CI runs its twelve samples. `make mismatch-corners` runs the same bench, as committed with the held inverted inputs above, at slow and at fast with the same twelve seeds and the nominal netlist (`signoff sim signoff/hogslice.toml mismatch --corner CORNER --samples 12 -j 2`, run folders build/mismatch_corners/slow and build/mismatch_corners/fast, 21 Dec 2026). It took 5,855 CPU s for the 26 runs. Every run finished and trimmed its slicer with three decisions a step, with no inconsistent decision. `make` reported an error at the end, because `signoff sim` judges the rows at the corner it is given and reports their misses: the own row mismatch_reference_step, which holds the typical nominal step, at both corners, and threshold_error at fast (below).

| Slow run | Step, mV | Trim code | Offset, mV | Error after trim, mV | Range after trim, mV | Error before trim, mV | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| nominal | 3.0115 | 1 | -3.29 | 14.23 | 182.5 | 17.2 | 180 |
| 1 | 2.9803 | 6 | -18.77 | 12.50 | 170.7 | 29.8 | 153 |
| 2 | 3.2043 | 5 | -15.13 | 4.67 | 181.9 | 20.7 | 163 |
| 3 | 3.1380 | 14 | -44.64 | 5.69 | 148.9 | 47.2 | 159 |
| 4 | 3.0575 | 3 | -9.87 | 16.07 | 180.1 | 24.5 | 150 |
| 5 | 2.8558 | 1 | -3.15 | 19.29 | 175.4 | 22.1 | 195 |
| 6 | 2.9137 | 0 | 1.30 | 15.75 | 181.0 | 15.8 | 194 |
| 7 | 3.0435 | 3 | -8.50 | 13.46 | 176.1 | 22.0 | 216 |
| 8 | 3.1316 | -5 | 12.63 | 12.15 | 187.3 | 14.6 | 219 |
| 9 | 3.0714 | 2 | -6.52 | 15.04 | 180.5 | 20.3 | 188 |
| 10 | 3.2206 | -3 | 3.44 | 8.81 | 199.3 | 5.2 | 199 |
| 11 | 2.9551 | 3 | -9.80 | 16.01 | 179.3 | 24.4 | 182 |
| 12 | 2.9581 | 2 | -8.22 | 19.49 | 180.5 | 24.9 | 203 |

| Fast run | Step, mV | Trim code | Offset, mV | Error after trim, mV | Range after trim, mV | Error before trim, mV | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| nominal | 3.5155 | 1 | -4.66 | 14.60 | 226.3 | 18.5 | 277 |
| 1 | 3.4603 | 5 | -18.70 | 14.22 | 204.7 | 31.6 | 238 |
| 2 | 3.6448 | 5 | -21.16 | 22.29 | 216.6 | 41.4 | 237 |
| 3 | 3.7135 | 12 | -45.55 | 20.19 | 175.3 | 61.7 | 222 |
| 4 | 3.5620 | 3 | -14.84 | 25.20 | 232.3 | 36.3 | 293 |
| 5 | 3.3340 | 1 | -4.34 | 6.38 | 217.7 | 10.1 | 246 |
| 6 | 3.4417 | 0 | -1.76 | 11.29 | 217.0 | 11.3 | 235 |
| 7 | 3.5935 | 2 | -11.00 | 27.02 | 225.6 | 34.2 | 320 |
| 8 | 3.7359 | -5 | 16.62 | 31.52 | 229.5 | 25.6 | 232 |
| 9 | 3.6185 | 2 | -10.93 | 25.67 | 228.8 | 33.3 | 312 |
| 10 | 3.8708 | -2 | 5.04 | 29.12 | 242.2 | 29.0 | 282 |
| 11 | 3.5345 | 2 | -11.29 | 24.28 | 234.5 | 31.6 | 300 |
| 12 | 3.4231 | 2 | -10.41 | 18.27 | 220.6 | 25.2 | 242 |

The step is the least-squares slope over the trimmed span in this deck, behind the front end. Over the twelve samples it spans 2.856 to 3.221 mV at slow (mean 3.044 mV, sigma 0.115 mV or 3.8%) and 3.334 to 3.871 mV at fast (mean 3.578 mV, sigma 0.152 mV or 4.2%), so every sample stays inside 2.7 to 4.0 mV at both corners. Bench slicer, whose staircases hold the inputs without the front end, gives 3.064 mV at slow and 3.830 mV at fast on the nominal netlist in the CI run of commit f21e137, so this deck reads the fast step about 0.3 mV lower than bench slicer does.

The range after trim, on its smaller side, is least in sample 3 at both corners, 148.9 mV at slow and 175.3 mV at fast, where that sample's offset of -44.6 and -45.6 mV took a trim of 14 and 12 codes. The row's limit is 120 mV.

The error after trim is measured against the reference step of the typical nominal netlist (3.2343 mV). At slow it reaches 19.49 mV (sample 12), under the row's 20 mV. At fast 8 of the 12 samples exceed 20 mV, up to 31.52 mV (sample 8). There the step is 3 to 20% above the reference, and 38 codes from the trim point that alone gives 4 to 24 mV, so the miss follows the corner's step and not the samples' mismatch. The rows are judged at typical alone, so the miss fails no check, and we have not changed the DAC for it.
