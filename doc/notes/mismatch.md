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
