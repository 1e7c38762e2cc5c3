# Crossed corners

The locked corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 105 C, wcs passives) and fast (ff, 1.26 V, -40 C, bcs passives). They leave out crossings that the specification's range of 1.2 V +-5% and -40 to 105 C allows, and the passives against the transistors. We ran each block's shortest bench once at four of them:

| Corner | Process | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 C | wcs |
| fast_hot_low | ff | 1.14 V | 105 C | bcs |
| slow_fast_passives | ss | 1.14 V | 105 C | bcs |
| fast_slow_passives | ff | 1.26 V | -40 C | wcs |

The corners and benches are in `benches/crossed.toml`, outside signoff/, so CI never runs them. A run is `signoff sim benches/crossed.toml BENCH --corner CORNER`. The runs below were made on 20 Dec 2026, each from its own copy of `benches/crossed.toml` so that runs side by side kept their own folders, with the cells and benches of this commit.

## Results

| Bench | Corner | Figures | Limits | Met | CPU |
|---|---|---|---|---|---|
| frontend | slow_cold | return loss 26.8 dB, CAL residual 0.021 mV, idle VCM shift 8.7e-06 mV | return loss 14 dB or more, idle shift 10 mV at most | yes | 11 s |
| frontend | fast_hot_low | return loss 26.1 dB, CAL residual 0.017 mV, idle VCM shift 9.3e-05 mV | return loss 14 dB or more, idle shift 10 mV at most | yes | 8 s |
| frontend | slow_fast_passives | return loss 26.1 dB, CAL residual 0.019 mV, idle VCM shift 7.1e-06 mV | return loss 14 dB or more, idle shift 10 mV at most | yes | 10 s |
| frontend | fast_slow_passives | return loss 26.7 dB, CAL residual 0.017 mV, idle VCM shift 1.0e-04 mV | return loss 14 dB or more, idle shift 10 mV at most | yes | 9 s |
| slicer | slow_cold | step 2.32 mV, 0 steps not rising, range 146.5 mV, resolved in 478 ps | step 2.7 to 4.0 mV, 0 steps, range 120 mV or more, 700 ps at most | **no** | 395 s |
| slicer | fast_hot_low | step 3.17 mV, 0 steps not rising, range 200.4 mV, resolved in 270 ps | step 2.7 to 4.0 mV, 0 steps, range 120 mV or more, 700 ps at most | yes | 386 s |
| slicer | slow_fast_passives | step 2.32 mV, 0 steps not rising, range 146.5 mV, resolved in 431 ps | step 2.7 to 4.0 mV, 0 steps, range 120 mV or more, 700 ps at most | **no** | 389 s |
| slicer | fast_slow_passives | step 3.96 mV, 0 steps not rising, range 250.4 mV, resolved in 224 ps | step 2.7 to 4.0 mV, 0 steps, range 120 mV or more, 700 ps at most | yes | 453 s |
| clocks | slow_cold | 0 order errors, of 24 wakes | 0 order errors | yes | 211 s |
| clocks | fast_hot_low | 0 order errors, of 24 wakes | 0 order errors | yes | 224 s |
| clocks | slow_fast_passives | 0 order errors, of 24 wakes | 0 order errors | yes | 180 s |
| clocks | fast_slow_passives | 0 order errors, of 24 wakes | 0 order errors | yes | 226 s |
| demux | slow_cold | setup margin 256 ps, setup 225 ps, hold -29 ps, clock-to-output up to 304 ps | margin positive | yes | 74 s |
| demux | fast_hot_low | setup margin 230 ps, setup 121 ps, hold -25 ps, clock-to-output up to 186 ps | margin positive | yes | 73 s |
| demux | slow_fast_passives | setup margin 291 ps, setup 201 ps, hold -47 ps, clock-to-output up to 294 ps | margin positive | yes | 64 s |
| demux | fast_slow_passives | setup margin 197 ps, setup 104 ps, hold -13 ps, clock-to-output up to 156 ps | margin positive | yes | 106 s |

CPU is user and system time of the `signoff sim` process and its children. The demux figures at a crossing of the passives equal those at the locked corner with the same transistors, supply and temperature, because the cells of bench demux hold no resistor or capacitor of the kit. The first demux runs at slow_cold and slow_fast_passives stopped, because their hold lay outside the bench's search window, so the window was widened and the demux bench run again at all four crossings; the table holds the second runs.

## What missed, and the fix

The threshold step missed its lower limit of 2.7 mV at both slow crossings, with 2.32 mV. The step followed the gap between the auxiliary gates, which sat a fixed drop below the supply, and the fan-out's output level, which rises with bcs resistors and at -40 C. The changes to hs_slicer tried first did not narrow the spread (slicer note).

The slicer now holds the middle of its auxiliary gates at the middle of its inputs with a small loop, and its auxiliary pair is a copy of the main pair. The slicer bench then gave 2.94 mV at slow_cold, 2.92 mV at slow_fast_passives, 3.37 mV at fast_hot_low and 3.86 mV at fast_slow_passives (runs and folders in the slicer note, section on the threshold error and the crossed corners). The cold crossing is kept as the project's own row threshold_step_cold (bench slicer at the slow corner with `at = {temp = -40}`); the crossing of the passives has no such key, so it stays with `make crossed`. The table above holds the runs made before the fix.

Every other figure met its limit at every crossing.

## Bias and pad changes at the crossings

The bias copy in hs_bias and the pad estimate in hs_term changed after the runs above (frontend note). Bench frontend, which now also prints each tail's current, was run again at the four crossings at commit e5f5a02 with `signoff sim benches/crossed.toml frontend --corner CORNER -j 1`:

| Corner | Return loss | CAL residual | Idle VCM shift | CTLE tail | Fan-out tail | Met | CPU |
|---|---|---|---|---|---|---|---|
| slow_cold | 26.3 dB | 0.019 mV | 1.0e-05 mV | 317 uA | 991 uA | yes | 13 s |
| fast_hot_low | 25.7 dB | 0.016 mV | 8.4e-05 mV | 408 uA | 1255 uA | yes | 10 s |
| slow_fast_passives | 25.7 dB | 0.018 mV | 7.7e-06 mV | 351 uA | 1100 uA | yes | 10 s |
| fast_slow_passives | 26.2 dB | 0.015 mV | 9.6e-05 mV | 411 uA | 1253 uA | yes | 10 s |

Benches slicer, clocks and demux were not run again at the crossings.

## Lane pulse at slow and cold

The lane had never run at slow_cold, where the front end had the least bias. `make crossed` now also runs a nominal bench model there, which takes the lane's pulse response at the slicers through the channel, places the six slicers on it and runs the wake. The crossed configuration now simulates the drawn slicer's extraction, as the sign-off configuration does. The runs of bench slicer and demux in the first table used the slicer's schematic.

We ran it once on the cells of commit f21e137 and once at commit 3f33b13, with `signoff sim benches/crossed.toml model --corner slow_cold -j 1`:

| Figure | f21e137 | 3f33b13 |
|---|---|---|
| main cursor at the slicers | 177.5 mV | 203.0 mV |
| h1 | 9.28 mV | 9.63 mV |
| model error rate, log10 | -300 | -300 |
| phase offset of B | 25 ps | 25 ps |
| DAC settle after wake | 216.7 ns | 217.2 ns |
| DAC and auxiliary common mode settled | 245.6 ns | 283.2 ns |
| data resumes after the wake command | 654.3 ns | 654.3 ns |
| CPU (bench_cpu_s) | 187 s | 240 s |

The bias change gave the main cursor 14% more at slow_cold. The auxiliary common mode now settles 38 ns later, still inside the logic's own wait of 520 ns, so the resume time is unchanged. The error rate sits at the model's floor either way, so it cannot tell the two apart. A run at commit ef2fc75, before the B select in hs_clkctl was reworked (clock note), printed the same figures within 0.01 ns.


## Bench slicer at the crossings with the DAC current from IREF

The slicer was resized and its DAC current is now mirrored from IREF (the slicer and mismatch notes), so bench slicer was run again at the four crossings on commit 1899fa3, each corner alone with `signoff sim benches/crossed.toml slicer --corner CORNER -j 1` (run folders build/runs/crossed_slicer_CORNER of a clone), four side by side on this machine with nothing else running:

| Corner | Step | Range, smaller side | Resolve at codes -64 / 0 / +63 | Offset | Input level | CPU |
|---|---|---|---|---|---|---|
| slow_cold | 3.319 mV | 204.5 mV | 626.5 / 613.7 / 621.5 ps | -3.3 mV | 0.793 V | 161 s |
| fast_hot_low | 3.205 mV | 194.2 mV | 345.4 / 344.2 / 345.3 ps | -6.5 mV | 0.770 V | 164 s |
| slow_fast_passives | 2.876 mV | 176.3 mV | 561.3 / 553.4 / 557.8 ps | -4.4 mV | 0.816 V | 170 s |
| fast_slow_passives | 4.025 mV | 247.3 mV | 292.2 / 290.2 / 292.3 ps | -5.5 mV | 0.821 V | 170 s |

Every code step rose at every crossing. slow_cold is the corner of row resolve_time_cold and gives its figures. At fast_slow_passives (ff, 1.26 V, -40 C, wcs passives) the step is 4.025 mV, above the specification's 4.0 mV, where the reduced deck of the mismatch note gave 4.052 mV. With the DAC current taken from IREF, the step is that current times the rppd load, so the high resistor corner and the fast transistors' transfer add there, and at slow_fast_passives they cancel the other way (2.876 mV, 0.18 mV above 2.7 mV). The typical step of bench slicer (3.40 mV) lies above the geometric middle of the 2.7 to 4.0 mV window (3.29 mV), so the two crossings are not equally far from their limits. This is not mended: the row stands in `signoff/pending` (threshold_step_crossed) with this figure. Lowering the DAC current by about 3%, or taking part of it from a reference over an rppd resistor as before, would centre the crossings; either moves the typical reference step of bench mismatch and the corner references with it, and neither has been tried.
