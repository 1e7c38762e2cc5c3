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

## Slow and fast corners against the typical step

`make mismatch-corners` first ran bench mismatch at slow and at fast with the twelve seeds and the nominal netlist (`signoff sim signoff/hogslice.toml mismatch --corner CORNER --samples 12 -j 2`, 21 Dec 2026, 5,855 CPU s for the 26 runs), with the DAC reference at a quarter of VDDA over an rppd resistor and every error judged against the typical nominal step of 3.2343 mV. At slow the worst error after trim was 19.49 mV (sample 12). At fast 8 of the 12 samples were above 20 mV, up to 31.52 mV (sample 8). The nominal step in this deck was 3.0115 mV at slow and 3.5155 mV at fast, and 38 codes from the trim point a step 3 to 20% above the reference gave 4 to 24 mV alone, so the miss followed the corner's step and not the samples' mismatch.

## What moves the step over the corners

hs_bias set the DAC current to VREF/R, with VREF a quarter of VDDA and R an rppd resistor, and each slicer turns that current into a voltage on its rppd DAC loads. The resistor corner therefore cancels, and the step at the auxiliary gates follows VDDA. The rest of the threshold step is the transfer from the auxiliary gates to the input, the ratio of the two pairs' transconductance.

We moved one factor at a time from typical and measured the step in two reduced decks, each run by hand in build/scratch on this machine.

- The DAC step at the auxiliary gates: a DC operating point of hs_bias and one schematic hs_slicer with CK low and the inputs at 0.8 V, read at codes +63 and -64 (build/scratch/dc/dc.py, about 0.5 CPU s a case).
- The threshold step: the staircase search of bench slicer (its `thresholds` function) at codes -64 and +63, at the fan-out's common mode from the lane's operating point, on the extracted slicer and our own corner headers (build/scratch/step/step.py, 14 to 24 CPU s a case, 499 CPU s for the 30 cases below).

Both decks give typical, slow and fast from the locked corners. The single factors keep the other three at typical (tt, 1.2 V, 27 C, rppd typical). The old bias is that of commit 315c02f, the new one that of commit 41229c2.

| Case | DAC step, old bias, mV | Threshold step, old bias, mV | DAC step, new bias, mV | Threshold step, new bias, mV |
|---|---|---|---|---|
| typical | 3.234 | 3.427 | 3.231 | 3.427 |
| VDDA 1.14 V | 3.032 | 3.185 | 3.154 | 3.299 |
| VDDA 1.26 V | 3.435 | 3.669 | 3.304 | 3.534 |
| -40 C | 3.225 | 3.407 | 3.212 | 3.393 |
| 105 C | 3.246 | 3.440 | 3.267 | 3.460 |
| rppd wcs | 3.230 | 3.427 | 3.526 | 3.716 |
| rppd bcs | 3.240 | 3.413 | 2.935 | 3.118 |
| ss | 3.130 | 3.259 | 3.101 | 3.232 |
| ff | 3.347 | 3.595 | 3.369 | 3.615 |
| slow (ss, 1.14 V, 105 C, wcs) | 2.948 | 3.091 | 3.358 | 3.454 |
| fast (ff, 1.26 V, -40 C, bcs) | 3.561 | 3.857 | 3.135 | 3.407 |
| slow at -40 C | 2.903 | 2.997 | 3.254 | 3.333 |

With the old bias the step rose by 0.766 mV from slow to fast. Taken one at a time, the factors' own swings from their slow to their fast value add up to 0.772 mV, in these shares:

| Factor (slow value to fast value) | Old bias, mV | Share | New bias, mV |
|---|---|---|---|
| VDDA (1.14 to 1.26 V) | +0.484 | 63% | +0.235 |
| process, the transconductance ratio and the DAC mirrors (ss to ff) | +0.336 | 44% | +0.383 |
| temperature (105 to -40 C) | -0.034 | -4% | -0.067 |
| resistor corner (wcs to bcs) | -0.014 | -2% | -0.598 |
| sum | +0.772 | | -0.047 |
| measured, fast less slow | +0.766 | | -0.047 |

The reference's share was the largest. VDDA moved the DAC step itself by 6.2% each way, a little more than the supply, and the fan-out's common mode, which follows VDDA, added about 1% in the transfer. The process moved the DAC step by 3.2 to 3.5% (the slicer's NMOS mirrors and the bias's PMOS copies) and the transfer by 1.4 to 1.7% more. Temperature and the resistor corner did almost nothing, because R cancels.

Note that the process share is nearly as large as the supply's and cannot be removed in hs_bias alone. At the locked corners the process and the resistor corner move together (ss with wcs, ff with bcs), so a DAC current that does not scale with 1/R lets the rppd loads move the step against the process.

## DAC current from the bench reference

The DAC current is now mirrored from the bench's 50 uA reference. xdacsink copies 10.25 uA from xref into a PMOS diode of the same two units as each DAC output, and the twelve outputs copy it. The divider, the loop amplifier, its 0.2 pF capacitor and the reference resistor are removed. The step is then IREF times the rppd load, so it follows VDDA far less (3.1 to 3.7% on the step, of which 2.3 to 2.4% at the auxiliary gates) and it falls with the resistor corner by about 9% each way, against the process's 5.5%.

The sink is 2.5% wider than two fingers of xref so that the typical step stays at bench mismatch's reference step. The DC deck gives 3.231 mV at the auxiliary gates at typical, against 3.234 mV with the old bias. The nominal run at typical (`signoff sim signoff/hogslice.toml mismatch --corner typical --samples 0`, commit 9b2d360, 81 CPU s) gave 3.2538 mV, inside the own row mismatch_reference_step (3.2020 to 3.2666 mV), so the typical reference of 3.2343 mV is kept.

With the new bias the threshold step lies within 3.33 to 3.45 mV at slow, typical, fast and slow at -40 C in the reduced deck above, against 3.00 to 3.86 mV before. Bench slicer itself, on commit 0c83988 (`signoff sim signoff/hogslice.toml slicer --corner CORNER --at temp=T`, each corner at its own temperature), agrees:

| Bench slicer | Step, mV | Steps not rising | Range, smaller side, mV | Offset, mV | bench_cpu_s |
|---|---|---|---|---|---|
| typical | 3.413 | 0 | 208.8 | -5.455 | 129.4 |
| slow | 3.447 | 0 | 211.4 | -4.364 | 119.5 |
| fast | 3.400 | 0 | 208.8 | -5.455 | 153.8 |
| slow at -40 C (row threshold_step_cold) | 3.326 | 0 | 205.4 | -2.182 | 112.9 |

The run at fast also ran fast at -40 C, the same corner, with the same figures in 146.7 CPU s. Bench wake at slow (`signoff sim signoff/hogslice.toml wake --corner slow`, 70 CPU s) gave wake_settle 248.3 ns (limit 500 ns), with the DAC within 2 mV after 234.4 ns and the auxiliary common mode after 233.5 ns, and the DAC at 3.354 mV a code. Bench power at typical (`signoff sim signoff/hogslice.toml power --corner typical`, 174 CPU s) gave 7.878 pJ/bit (limit 20), 0.104 mW in idle (limit 1 mW) and 15.63 pJ/bit at half speed. Bench dac at fast with two samples (`signoff sim signoff/hogslice.toml dac --corner fast --samples 2`, about 4 CPU s a run) found no code step that does not rise in either sample, with 3.098 to 3.108 mV a code at the DAC.

The planted fault of row wake_resume lengthened the loop amplifier's tail, which is gone, so its patch now lengthens the DAC reference's sink at the same width. Bench model with the patch applied to a copy of commit 0c83988 (`signoff sim signoff/hogslice.toml model --corner slow --samples 0`, about 158 CPU s a run) resumed in 897.5 ns at 50 times the length, which meets the row, and the bench refused the run at 100 times, because the idle DAC output lay more than one trained code from zero. At 75 times (150 um) the DACs had not settled 1.2 us after EN and data resumed 1,268.7 ns after the SLEEP-clear write, which misses the 1000 ns of the row, so the patch uses 150 um. With it, typical also missed the row (1,268.7 ns, the auxiliary common mode not settled, 272 CPU s) and fast met it (769.2 ns, 116 CPU s). A 20 pF capacitor on the DAC gate, run the same way, resumed in 1,268.7 ns as well and was not taken. Without the patch, on commit 4f633e4 (fast on 2490c6b, with the same cells), bench model resumed in 654.3 ns at slow, typical and fast (120, 112 and 89 CPU s), with the DACs settled after 234.4, 194.2 and 165.1 ns.

The crossed corners are not as good. On the reduced deck the corner with ff transistors and wcs passives (1.26 V, -40 C) gives 4.052 mV, above the 4.0 mV of the step's limit, where the old bias gave 3.844 mV. The corner with ss transistors and bcs passives (1.14 V, 105 C) gives 2.882 mV against 3.030 mV, and ff at 1.14 V and 105 C with bcs passives 3.225 mV against 3.353 mV. There the process and the resistor corner add. A blend of the two references (about half of the current from IREF) would bring the ff and wcs crossing to about 3.95 mV by the figures above, still close to the limit. We have not designed it, and bench slicer has not been run on the crossed corners with the new bias.

## Reference step of each corner

Bench mismatch judges the error after trim at slow and at fast against that corner's own nominal step, written into the bench, and at typical against 3.2343 mV as before. A run at any other corner fails. The reference also sets the span of codes (the codes whose nominal thresholds cover plus and minus 120 mV), and with it the codes that the deck measures, so the nominal step moves with it. At slow the nominal runs gave:

| Run (nominal netlist at slow, commit 41229c2's cells) | Reference, mV | Span, codes | Step, mV | bench_cpu_s |
|---|---|---|---|---|
| build/runs/nom_slow | 3.2343 | 38 | 3.3675 | 77.9 |
| build/runs/nom3_slow | 3.30 (trial) | 37 | 3.4638 | 62.1 |
| make mismatch-corners, first pass | 3.3675 | 36 | 3.4422 | 58.3 |
| build/runs/nom2_slow | 3.4422 | 35 | 3.3983 | 67.5 |

No single run's step gives back its own span, because the thresholds at the span's ends repeat to about 1.5 mV from one set of measured codes to the next. The slow reference is therefore the mean of the four, 3.4180 mV, which gives a span of 36 codes. At fast the nominal run with the typical span (build/runs/nom_fast, 38 codes, 90.4 CPU s) gave 3.1359 mV, which is the fast reference, and its own span of 39 codes gives 3.1557 mV, 0.63% above it.

## Slow and fast corners

`make mismatch-corners` ran on commit 51ad8b2 (`signoff sim signoff/hogslice.toml mismatch --corner CORNER --samples 12 -j 2`, twelve seeds and the nominal netlist a corner, run folders build/mismatch_corners/slow and fast). The hs_bias comments changed in the next commit, 0c83988, while the fast corner ran, and its netlist did not. Every run finished and trimmed its slicer with three decisions a step, with no inconsistent decision. The 26 runs took 1,994 CPU s (875 s at slow, 1,119 s at fast) in 18.5 minutes of wall time on two of this machine's cores, with others' jobs beside them. `make` exits with an error, because `signoff sim` judges the own row mismatch_reference_step, which holds the typical step, at slow and at fast too and reports it missed there. Every other row that it judged was met.

| Slow run | Step, mV | Trim code | Offset, mV | Error after trim, mV | Range after trim, mV | Error before trim, mV | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| nominal | 3.4422 | 1 | -3.50 | 6.67 | 208.1 | 10.1 | 64 |
| 1 | 3.3928 | 3 | -15.05 | 13.21 | 200.7 | 23.1 | 68 |
| 2 | 3.4069 | 4 | -15.88 | 6.27 | 211.8 | 19.2 | 71 |
| 3 | 3.4177 | -3 | 9.35 | 5.77 | 207.3 | 9.4 | 68 |
| 4 | 3.5307 | -3 | 5.13 | 11.83 | 215.0 | 9.6 | 74 |
| 5 | 3.4550 | -1 | -1.20 | 9.79 | 222.7 | 6.4 | 66 |
| 6 | 3.2691 | 2 | -9.37 | 13.05 | 202.6 | 19.6 | 67 |
| 7 | 3.6553 | 0 | -0.30 | 11.78 | 227.3 | 11.8 | 69 |
| 8 | 3.3548 | 1 | -1.82 | 5.48 | 205.8 | 7.9 | 63 |
| 9 | 3.3656 | 4 | -14.44 | 7.84 | 200.7 | 20.2 | 59 |
| 10 | 3.2923 | 5 | -20.43 | 12.61 | 203.5 | 28.3 | 68 |
| 11 | 3.2789 | 1 | -3.55 | 11.93 | 199.2 | 15.2 | 67 |
| 12 | 3.5043 | -2 | 5.89 | 8.48 | 218.8 | 5.9 | 71 |

| Fast run | Step, mV | Trim code | Offset, mV | Error after trim, mV | Range after trim, mV | Error before trim, mV | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| nominal | 3.1557 | 1 | -5.03 | 6.69 | 201.7 | 10.0 | 100 |
| 1 | 3.1933 | 6 | -22.50 | 9.70 | 182.9 | 28.5 | 91 |
| 2 | 3.2153 | 4 | -15.95 | 10.45 | 194.1 | 23.0 | 90 |
| 3 | 3.2627 | -3 | 10.65 | 5.96 | 196.2 | 12.9 | 79 |
| 4 | 3.3825 | -3 | 6.97 | 15.02 | 207.7 | 16.0 | 86 |
| 5 | 3.2546 | 0 | -0.10 | 6.85 | 206.9 | 6.9 | 82 |
| 6 | 3.0511 | 2 | -6.60 | 7.33 | 193.6 | 12.9 | 83 |
| 7 | 3.3695 | -1 | 0.25 | 16.53 | 211.6 | 13.0 | 99 |
| 8 | 3.0375 | 2 | -8.11 | 5.91 | 191.5 | 12.2 | 89 |
| 9 | 3.2371 | 5 | -16.82 | 8.40 | 184.7 | 25.1 | 83 |
| 10 | 3.2730 | 7 | -24.37 | 8.24 | 184.6 | 31.0 | 83 |
| 11 | 3.0620 | 1 | -2.69 | 4.63 | 190.6 | 7.7 | 80 |
| 12 | 3.2999 | -3 | 8.54 | 10.56 | 201.3 | 11.1 | 74 |

Every one of the twelve samples is within 20 mV at both corners: the worst error after trim is 13.21 mV at slow (sample 1) and 16.53 mV at fast (sample 7). The nominal step printed 3.4422 mV at slow, 0.71% above its reference of 3.4180 mV, and 3.1557 mV at fast, 0.63% above 3.1359 mV. The trimmed range is 199.2 mV at least at slow and 182.9 mV at fast (limit 120 mV). The samples' steps span 3.269 to 3.655 mV at slow and 3.038 to 3.383 mV at fast.

The same seeds draw other offsets than in the run against the typical step, because the new bias holds other devices (sample 3's offset was -44.6 mV then and is 9.4 mV now), so the two runs' samples cannot be compared one for one. A first pass of the make target on commit 9b2d360, with the slow reference at 3.3675 mV, gave the same fast runs to the last digit and at slow a worst error of 13.65 mV, with the nominal step 2.2% above that reference. That pass is why the slow reference is now the mean above.

## Slow and fast corners on the resized slicer

The slicer's latch and stages were resized after the run above (the slicer note, A faster slicer at cold), so `make mismatch-corners` was run again on commit d4623d6, in a fresh clone of it (`signoff sim signoff/hogslice.toml mismatch --corner CORNER --samples 12 -j 2`, twelve seeds and the nominal netlist a corner, run folders build/mismatch_corners/slow and fast of that clone). Every run finished and trimmed its slicer with three decisions a step, with no inconsistent decision. The 26 runs took 2,408 CPU s (1,267 s at slow, 1,142 s at fast) in 30.3 minutes of wall time on two cores, beside a clean-clone `.ci/run` and a bench model run on the same eight cores. `make` exits with an error for the same reason as before: `signoff sim` judges the own row mismatch_reference_step, which holds the typical step, at slow and at fast too. Every other row that it judged was met.

| Slow run | Step, mV | Trim code | Offset, mV | Error after trim, mV | Range after trim, mV | Error before trim, mV | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| nominal | 3.4419 | 1 | -3.55 | 8.16 | 205.1 | 11.6 | 70 |
| 1 | 3.5606 | 12 | -44.38 | 8.11 | 176.6 | 46.0 | 95 |
| 2 | 3.1952 | 7 | -24.65 | 14.03 | 182.6 | 35.2 | 102 |
| 3 | 3.2496 | 6 | -22.45 | 10.62 | 189.4 | 29.7 | 107 |
| 4 | 3.3958 | 4 | -13.02 | 5.10 | 202.4 | 20.2 | 80 |
| 5 | 3.5288 | 6 | -24.69 | 11.38 | 209.8 | 33.8 | 101 |
| 6 | 3.3796 | 2 | -8.03 | 8.12 | 206.1 | 14.5 | 88 |
| 7 | 3.4267 | 8 | -32.63 | 7.50 | 198.5 | 35.5 | 93 |
| 8 | 3.4055 | -2 | -0.93 | 9.41 | 210.8 | 2.6 | 176 |
| 9 | 3.4718 | 2 | -9.12 | 12.15 | 206.3 | 19.0 | 103 |
| 10 | 3.4312 | 3 | -15.72 | 12.49 | 199.0 | 22.6 | 98 |
| 11 | 3.2409 | 1 | -4.65 | 14.66 | 198.6 | 17.8 | 77 |
| 12 | 3.4073 | 4 | -14.02 | 2.44 | 210.9 | 17.2 | 77 |

| Fast run | Step, mV | Trim code | Offset, mV | Error after trim, mV | Range after trim, mV | Error before trim, mV | bench_cpu_s |
|---|---|---|---|---|---|---|---|
| nominal | 3.1644 | 1 | -5.77 | 7.42 | 199.0 | 10.7 | 81 |
| 1 | 3.2486 | 14 | -47.22 | 4.89 | 152.2 | 51.1 | 98 |
| 2 | 3.0604 | 8 | -27.56 | 7.90 | 174.2 | 31.9 | 93 |
| 3 | 3.0641 | 8 | -26.13 | 5.58 | 177.4 | 29.8 | 85 |
| 4 | 3.1896 | 5 | -19.67 | 10.52 | 189.1 | 27.2 | 87 |
| 5 | 3.3391 | 6 | -24.42 | 14.85 | 196.1 | 34.8 | 97 |
| 6 | 3.0938 | 2 | -9.40 | 5.70 | 201.2 | 11.8 | 100 |
| 7 | 3.3409 | 10 | -34.53 | 13.06 | 170.5 | 37.1 | 93 |
| 8 | 3.1073 | -1 | 0.13 | 7.93 | 192.6 | 4.8 | 95 |
| 9 | 3.2103 | 1 | -7.25 | 12.58 | 214.4 | 16.0 | 82 |
| 10 | 3.2778 | 4 | -16.24 | 14.67 | 190.7 | 27.4 | 77 |
| 11 | 3.0414 | 3 | -10.00 | 7.83 | 181.7 | 16.8 | 76 |
| 12 | 3.1495 | 4 | -14.26 | 6.59 | 188.2 | 19.3 | 78 |

Every one of the twelve samples is within 20 mV at both corners: the worst error after trim is 14.66 mV at slow (sample 11) and 14.85 mV at fast (sample 5). The nominal step printed 3.4419 mV at slow, 0.70% above its reference of 3.4180 mV, and 3.1644 mV at fast, 0.91% above 3.1359 mV, so both references still hold within 1% and are kept. The trimmed range is 176.6 mV at least at slow and 152.2 mV at fast (limit 120 mV). The samples' steps span 3.195 to 3.561 mV at slow and 3.041 to 3.341 mV at fast.

The resized latch holds other devices, so the same seeds draw other offsets than on commit 51ad8b2: up to -44.4 mV at slow and -47.2 mV at fast (trim codes 12 and 14), against -20.4 and -24.4 mV there. The worst error after trim is no larger than there (13.21 and 16.53 mV).
