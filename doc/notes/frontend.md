# Front end

## Tail headroom at the slow corner

### Cause

The first cut set VCM at 0.71 of VDDA (0.855 V at typical) and gave both tails of hs_ctle and hs_fanout a W/L of 64 and 200. In the operating point of hs_term, hs_ctle, hs_fanout and hs_bias together at the slow corner (ss, rppd and MIM at wcs, 1.14 V, 105 C), VCM fell to 0.81 V and the CTLE sources sat at 0.23 V. The CTLE tail then had 7 mV less Vds than its saturation voltage, and the fan-out tail only 21 mV more. The mirrors also lost current against their diodes, which sit near 0.48 V.

### Fix

- VCM is now 0.75 of VDDA (3.5 and 10.5 kohm of rppd, 14 kohm in all, still about 0.1 mW). The pads stay below VDDA at the top of a +-200 mV swing at every corner, so the ESD diodes remain off.
- Both diodes and tails were made twice as wide at the same length and ratio (8 to 1 in the CTLE and 25 to 1 in the fan-out), which lowers their saturation voltage.

### Result

The same operating point at slow now leaves 65 mV of margin (Vds minus its saturation voltage) on the CTLE tail and 49 mV on the fan-out tail, and 138 and 130 mV at typical. The DC transfer of hs_ctle and hs_fanout stays within 2.6% of linear for +-300 mV at the fan-out output at typical, slow and fast. The fan-out margin is the smallest in the chain, so the CTLE output common mode (0.89 V at slow) should not be lowered further.

## Bias current at slow and cold

### Cause

hs_bias copied the 50 uA reference into the 5 uA PMOS diode with xsink, one finger 0.42 um wide, against a reference of two 2 um fingers. The narrow finger carried less than a tenth at the slow end of the process, so both tails of hs_ctle and hs_fanout lost current with it. At slow_cold (ss, 1.14 V, -40 C, wcs passives) the CTLE tail carried 256 uA against its nominal 400 and the fan-out tail 827 uA against 1.25 mA, and the fan-out output rose to 0.85 V.

### Fix

The reference xref is now ten fingers of 1 um and xsink one of them, both at a length of 2 um, so the copy no longer depends on the finger width and depends little on the two drain levels (0.43 to 0.53 V at the reference, 0.40 to 0.61 V at the sink). Bench frontend now prints the current of each tail, taken as half of each stage's supply current, because each stage's mirror diode draws from the bias and not from its own supply.

### Result

Bench frontend, each tail's current in uA:

| Corner | CTLE before | CTLE after | Fan-out before | Fan-out after |
|---|---|---|---|---|
| typical | 369.9 | 377.1 | 1150 | 1169 |
| slow | 322.6 | 350.2 | 997 | 1067 |
| fast | 440.7 | 411.5 | 1369 | 1291 |
| slow_cold | 255.5 | 317.1 | 827 | 991 |
| fast_hot_low | 451.9 | 408.0 | 1370 | 1255 |
| slow_fast_passives | 323.1 | 350.7 | 1024 | 1100 |
| fast_slow_passives | 440.2 | 411.0 | 1326 | 1253 |

The "after" figures come from `signoff sim signoff/hogslice.toml frontend --corner C -j 1` at commit e5f5a02 for the locked corners and from `signoff sim benches/crossed.toml frontend --corner C -j 1` for the crossings, about 7 to 12 CPU s each. The "before" figures are the same deck run on the cells of commit f21e137 (the old deck printed no tail current). The spread of each tail over the seven corners fell from 256 to 452 uA to 317 to 411 uA in the CTLE and from 827 to 1370 uA to 991 to 1291 uA in the fan-out.

The tails still sit below their nominal ratio to the diode (8 and 25), at 7.5 and 23.2 at typical and 6.6 and 20.5 at slow_cold. That loss is in the tails' own drain level: at slow_cold they sit at 0.20 V against 0.49 V on their diodes. Tails and diodes twice as long at twice the width gained only 16 uA and 42 uA at slow_cold in an operating point, so they were left as they are.

In an operating point of the same four blocks (bias, termination, CTLE and fan-out, run by hand), the fan-out output common mode at slow_cold fell from 0.85 to 0.79 V, while at fast it rose from 0.86 to 0.89 V, because the fast tails now carry less. Bench slicer, whose threshold step follows that level, was not rerun on this change.

The larger currents take some of the tails' headroom at slow. In the same operating point the CTLE tail's drain sits 52 mV above its saturation voltage and the fan-out tail's 19 mV (65 and 49 mV before), and 63 and 64 mV at slow_cold. A DC sweep of the same blocks from the pads, to +-300 mV at the fan-out output, stays within 2.9% of linear at every corner we ran (2.2% at typical, -1.8% at slow, 2.9% at fast and -2.7% at slow_cold, where a negative figure is expansion), against 2.4, -0.6, 2.6 and 1.4% before and the 5% that the model's superposition allows.

### The planted fault on the bias loop

The planted fault of row wake_resume lengthens the bias loop's tail xotatail to 10 um, which once starved the DAC loop so that the slicers' auxiliary common mode had not settled 1.2 us after EN at slow. With the corrected copy, the loop's 5 uA diode current no longer falls at slow, and the patched lane recovers in time. Bench model with the patch applied to a copy of commit 266b6a1 (`signoff sim signoff/hogslice.toml model --corner C --samples 0 -j 1`) gave a resume of 654.3 ns at typical, slow and fast, the same as without the patch, with the DAC and auxiliary common mode settled at 289.7, 472.3 and 190.0 ns, inside the logic's wait of 520 ns. Row wake_resume (1000 ns at most) is met at every corner with the patch, so the fault is no longer caught. The design is kept, and the planted bug must be made stronger. On copies with the same cells at slow, a tail of 20 um still resumed in 692.7 ns (settled at 622.6 ns), and a tail of 50 um resumed in 1268.7 ns with the auxiliary common mode not settled 1.2 us after EN, which misses the row.

The loop has since been removed (the mismatch note gives why), so the patch now lengthens the DAC reference's sink xdacsink and the fault is named long_dac_sink. Bench model at slow on copies of commit 0c83988 with the patch gave a resume of 897.5 ns at 50 times the length, which meets the row, and 1,268.7 ns at slow and typical at 75 times (150 um), with the DACs not settled 1.2 us after EN; fast met the row at 769.2 ns. The patch uses 75 times. A 20 pF capacitor on the DAC gate was also caught at slow and was not used.

## Pad capacitance

The specification gives 200 fF of pad and ESD at each end, and the channel model holds its own 200 fF at the transmit end. hs_term had a pad estimate of 100 fF beside the kit's ESD diodes, which add 27.0 fF (diodevdd_2kv) and 25.5 fF (diodevss_2kv) at the pad bias of 0.9 V at typical, so each pad carried about 153 fF. The diodes' capacitance comes from an AC run of the two diodes alone, biased at VCM, at typical, slow and fast. The estimate is now 148 fF, so pad and diodes make 200.5 fF at typical, 203.2 fF at slow and 197.6 fF at fast.

Row return_loss (worst over 10 to 625 MHz, at least 14 dB), from the same bench frontend runs as the tail currents, in dB:

| Corner | Before | After |
|---|---|---|
| typical | 33.3 | 31.6 |
| slow | 26.4 | 26.0 |
| fast | 26.1 | 25.8 |
| slow_cold | 26.8 | 26.3 |
| fast_hot_low | 26.1 | 25.7 |
| slow_fast_passives | 26.1 | 25.7 |
| fast_slow_passives | 26.7 | 26.2 |

## Lane at slow

The bias change moves the front end's gain and levels at every corner, so bench lane ran once at slow on the final cells (commit 3f33b13, `signoff sim signoff/hogslice.toml lane --corner slow -j 1`, 1,889 CPU s on a machine at a load of about 17). The CI run of commit f21e137 gives no figures to set beside it, because its whole-lane transient stopped at the bench's one-hour time-out at all three corners on that loaded machine. The last lane figures at slow are the datasheet's, from the CI run of commit e8c07e3, whose cells are those of f21e137:

| Figure | e8c07e3 | 3f33b13 | Row |
|---|---|---|---|
| PRBS7 errors | 0 | 0 | prbs_errors, 0 at most |
| bits counted | 144 | 144 | prbs_bits, 127 or more |
| model against transistors on the sampling margin | 3.9% | 4.4% | margin_agreement, 20% at most |
| sampling margin at the slicers | 145.8 mV | 152.4 mV | |
| main cursor at the slicers | 169.1 mV | 177.9 mV | |
| least capture setup and hold | 980, 1312 ps | 979, 1312 ps | capture_setup, capture_hold |
| the same with every divider in its other phase | 966, 1323 ps | 965, 1323 ps | capture_setup_other_order, capture_hold_other_order |

An earlier run at commit ef2fc75, before the B select was reworked (clock note), gave the same decisions, 152.4 mV and 4.37% at 1,234 CPU s. Bench lane was not run at typical or fast on these changes.

