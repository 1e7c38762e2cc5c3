# Slicer notes

## State-dependent load of the SR latch

In the first cut of hs_slicer the cross-coupled core drove OUTP and OUTN directly, and those nodes went straight to the NAND inputs of hs_srlatch. At typical, with code 0 and the input held at +30 mV, the slicer still decided low on every cycle, and the coarse staircase of the threshold characterisation (-30 to +30 mV) never flipped the latch. With hs_srlatch taken out of the same deck, the core decided correctly.

The two NAND gates do not load their inputs equally. In each gate the input device sits on top of an NMOS stack whose lower device is driven by the other output. While Q is low, the stack under SP conducts and SP sees the full gate capacitance, while the stack under SN is cut off and SN sees less. The more heavily loaded core output regenerates more slowly and loses, so the latch keeps its old state. This acts as hysteresis of more than 30 mV towards the last decision.

The core now drives a pair of small matched inverters (latchp and latchn to bufferp and buffern), and a second pair of inverters drives OUTP and OUTN into the latch. Both first-stage inverters see the same state at the start of every evaluation, because both core outputs are precharged high, so the load on the core no longer depends on the held decision. The ports keep their meaning. In the threshold characterisation at typical with the present cell (eight codes, input common mode 0.8 V), code 0 sits at -0.42 mV and every staircase flips once.

## Threshold step against input common mode

The step depends strongly on the input common mode, because the auxiliary gates sit near 0.93 to 1.02 V while the main pair sits at the fan-out level, and the share of the tail current that each pair takes moves with the difference. The threshold characterisation (codes -64, 0 and 63, mean step over the span) gave:

| Corner | Common mode | Step |
|---|---|---|
| slow | 0.80 V | 2.69 mV |
| slow | 0.75 V | 3.19 mV |
| typical | 0.80 V | 3.35 mV |
| fast | 0.80 V | 4.05 mV |
| fast | 0.85 V | 3.28 mV |

With the common mode held at 0.8 V at every corner, the step misses the specification's lower limit of 2.7 mV at slow and its upper limit of 4.0 mV at fast. With a common mode that follows the supply as a resistively loaded fan-out does, the three corners fall within 3.2 to 3.4 mV. The threshold measurement therefore takes the common mode as a parameter, and the lane should characterise at the fan-out's own output level at each corner.

## Threshold step against clock load

The lane bench measured 2.97 mV at typical on three slicers (codes -32, 0 and 31), while bench slicer measured 3.17 mV on twelve slicers (codes -64 to 63). Both hold the inputs at the fan-out's output level from the lane's operating point (0.8296 V at typical), so common mode is not the difference. That left the code span, through the DAC's integral nonlinearity, and the clock, because bench slicer hung all twelve slicers on one hs_clkbuf where the lane hangs three. We separated the two at typical on 20 Dec 2026, each with the staircase search of benches/slicer_char.py:

| Deck | Codes | Step |
|---|---|---|
| twelve slicers on one buffer (`signoff sim signoff/hogslice.toml slicer --corner typical`) | -64 to 63 | 3.168 mV |
| same run | -32 to 31 | 3.176 mV |
| three slicers on one buffer (slicer_char.thresholds, as the lane bench calls it) | -32 to 31 | 2.971 mV |
| twelve slicers, three on each of four buffers (same search) | -64 to 63 | 2.950 mV |
| same run | -32 to 31 | 2.981 mV |

The code span moves the step by less than 0.03 mV, and the load on the clock buffer moves it by 0.2 mV (7%). Four times the lane's load slows the clock edge at the tails, and the step is larger under the slower edge. We did not measure the edges themselves.

Bench slicer and every staircase deck of slicer_char now give each clock buffer three slicers, as in the lane, so the two benches agree. The step of bench slicer falls to 2.95 mV at typical and 2.83 mV at slow, closer to the 2.7 mV limit than the figures of the single-buffer deck (3.17 and 3.05 mV).


## Run time of bench slicer

Bench slicer took 603 CPU seconds at typical with one clock buffer, and 692 with the lane's three slicers on each of four buffers, against a target of 4 CPU minutes a corner. Almost all of it is the three staircase decks of twelve slicers. We took these steps:

- each stage narrows to one level spacing either side of its estimate, where it took one and a half, so stages of 14, 12 and 14 levels come close to the resolution that 24, 16 and 16 levels gave (0.5 against 0.4 mV at code 63, 0.13 against 0.10 mV at code 0);
- the staircase decks load each latch with a 10 fF capacitor, the demux's D input, in place of the demux, because the slicer's output inverters keep the latch load out of the decision; the resolve deck keeps the demux;
- the resolve deck hangs three slicers on its buffer, as in the lane, and times the first.

At typical the bench then took 412 CPU seconds (`signoff sim` of bench slicer, 20 Dec 2026). The step stayed at 2.95 mV and every threshold within 0.3 mV of the run with the old stages, and the resolve time moved from 304 to 307 ps with the heavier clock. A maximum time step of 50 ps in place of 10 ps halved the time of a deck, but at code -64 the first decisions after start-up were wrong by more than 13 mV of input, and 20 ps took 264 against 415 CPU seconds for the whole bench but moved the step from 2.954 to 2.997 mV and the thresholds at codes beyond +-31 by 2 to 3 mV, so the decks keep 10 ps. The bench stays above its 4 minute target.

## Threshold step at the crossed corners

At the crossings of the supply and temperature range and of the passives against the transistors (doc/notes/corners.md), the step leaves the specification's range at both slow crossings:

| Corner | Fan-out level | Step |
|---|---|---|
| slow, ss 1.14 V 105 C, wcs passives | 0.784 V | 2.83 mV |
| ss 1.14 V -40 C, wcs passives | 0.850 V | 2.32 mV |
| ss 1.14 V 105 C, bcs passives | 0.838 V | 2.32 mV |
| typical | 0.830 V | 2.95 mV |
| fast, ff 1.26 V -40 C, bcs passives | 0.863 V | 3.20 mV |
| ff 1.14 V 105 C, bcs passives | 0.736 V | 3.17 mV |
| ff 1.26 V -40 C, wcs passives | 0.796 V | 3.96 mV |

The step follows the gap between the auxiliary gates and the fan-out's output level. The auxiliary gates sit about 0.22 V below the supply whatever the resistor corner, because the DAC reference tracks the DAC loads, while the fan-out's level moves by about 55 mV between the resistor corners and by about 65 mV between the ends of the temperature range. At one process and supply, a 55 mV rise of the fan-out's level lowers the step by about 20%. The spread from 2.32 to 3.96 mV is a ratio of 1.71, wider than the 1.48 between the limits, so no single scaling of the auxiliary pair or the DAC loads can bring every corner inside.

We tried three changes to hs_slicer, each on three slicers of one buffer with codes -64, 0 and 63 (slicer_char.thresholds at the corner's fan-out level, 20 Dec 2026):

| Change | ss -40 C wcs | ss 105 C bcs | typical | ff -40 C wcs |
|---|---|---|---|---|
| none | 2.31 mV | | | |
| auxiliary pair 0.4 um, DAC loads 10.5 um long, so the auxiliary gates sit near the main pair's level | 1.55 mV | 1.61 mV | 2.06 mV | |
| auxiliary pair 0.8 um, DAC loads 4.2 um long, gates further above | 2.82 mV | | | outside the search |
| auxiliary pair on its own clocked tail of 0.6 um | outside the search | | | 1.59 mV |

Biasing the auxiliary gates near the main pair's level lowers the step at every corner and widens the spread (1.55 against 2.06 mV, a ratio of 0.75 where the present cell gives 0.78), so it is not the fix. Where the search ended outside its window, code -64 lay beyond the coarse window of -300 to -66 mV, so the step was above 4.7 or below 1.0 mV; the other corners of the same change point to above 4.7 mV for the wider pair and below 1.0 mV for the separate tail. Neither change narrows the spread. What the step needs is an auxiliary level that follows the fan-out's output level, for example DAC loads returned to a replica of the fan-out's load resistor carrying a current from IREF in hs_bias. That changes hs_bias, the slicer's ports and the lane top, and it has not been designed yet, so the threshold step at the two slow crossings stays open.

## Threshold error and the crossed corners: auxiliary gates held at the input common mode

Both misses came from the same gain ratio. The step is the DAC voltage at the auxiliary gates times gm_aux/gm_main, and with the auxiliary gates 0.1 to 0.2 V above the main pair that ratio moved with the gap between the two levels at the corners and with the threshold difference between the pairs in each sample. We now make the two pairs alike and hold them at the same level:

- the auxiliary pair is a copy of the main pair (2 um by 0.13 um, two fingers), so the ratio is close to 1 and a threshold shift between the pairs moves it little;
- the DAC loads are 2.8 um long (about 1.6 kohm, 3.2 mV a code at the gates), so the step stays near 3.3 mV with the larger pair;
- the loads return to a node (cmtop) fed from VDDA by a 2.5 kohm rppd (XCMR) and shunted by a PMOS (XCMTOP), whose gate a small amplifier drives so that the middle of the auxiliary gates equals the middle of INP and INN;
- both middles are taken from pairs of rhigh resistors of about 300 kohm (XSIP, XSIN across the inputs, XSAP, XSAN across the auxiliary gates), and the amplifier (XCMI, XCMA, XCMDIODE, XCMLOAD) runs on two DAC units, 2 uA;
- each auxiliary gate carries 0.1 pF of MIM to VSSA against the tail's kickback.

The DAC sinks take 128 units whatever the code, so cmtop carries a fixed current and the loop only trims the drop across XCMR. The ports of hs_slicer and hs_bias are unchanged, and hs_bias is untouched.

### Attempts

Each step below is from three slicers on one buffer with codes -64, 0 and 63 (`slicer_char.thresholds` at the corner's fan-out level, run folders /tmp/slicer/exp/TAG_CORNER, 20 Dec 2026).

| Run | Change | typical | slow_cold | slow_fast_passives | fast | fast_slow_passives |
|---|---|---|---|---|---|---|
| v2 | pair copied, loads 3.15 um, loop sensing with two gates in parallel on each side | search failed | 1.60 mV | 2.07 mV | | |
| v3 | v2 with 0.1 pF on each auxiliary gate | search failed | search failed | search failed | | |
| v4 | v3 with both middles taken from resistors | 3.77 mV | 3.26 mV | 3.21 mV | | |
| v5 | v4 with loads 2.8 um (the cell as committed) | 3.40 mV | | | 3.81 mV | 3.86 mV |

In v2 the common mode of the auxiliary gates dipped by up to 90 mV at each evaluation, because 2 um devices couple the falling tail onto gates held only by the loads, where the main pair's gates dip by 25 mV. The 0.1 pF capacitors cut that dip to 13 mV. The searches of v2 and v3 still failed because two gates in parallel read close to the larger of their inputs once the differential input reaches the threshold range, so the loop moved the auxiliary level with the input under test. With the middles taken from resistors, v4 holds the auxiliary gates within 2 to 10 mV of the input common mode at every corner (operating point, code 0), and the step is nearly the DAC voltage.

### Results of the committed cell

Bench slicer, run with private copies of the project's configuration (`signoff sim CONFIG slicer --corner CORNER`, run folders build/signoff/s_*.sim.slicer, 20 Dec 2026). CPU is user and system time of the `signoff sim` process and its children. We did not time the typical and slow runs.

| Corner | Fan-out level | Step | Range | Steps not rising | Resolve | CPU | Step before |
|---|---|---|---|---|---|---|---|
| typical | 0.830 V | 3.403 mV | 214.7 mV | 0 | 306.5 ps | | 2.95 mV |
| slow | 0.784 V | 3.061 mV | 192.8 mV | 0 | 434.7 ps | | 2.83 mV |
| fast | 0.863 V | 3.811 mV | 239.9 mV | 0 | 223.3 ps | 387 s | 3.20 mV |
| slow_cold | 0.850 V | 2.942 mV | 185.5 mV | 0 | 476.6 ps | 421 s | 2.32 mV |
| slow_fast_passives | 0.838 V | 2.924 mV | 184.0 mV | 0 | 434.7 ps | 485 s | 2.32 mV |
| fast_slow_passives | 0.796 V | 3.859 mV | 243.2 mV | 0 | 223.2 ps | 469 s | 3.96 mV |
| fast_hot_low | 0.736 V | 3.367 mV | 211.9 mV | 0 | 274.0 ps | 427 s | 3.17 mV |

The step now spans 2.92 to 3.86 mV over the seven corners, a ratio of 1.32 where the cell before gave 1.71, and it lies inside 2.7 to 4.0 mV at each of them. What is left of the spread follows the DAC voltage, a fixed fraction of VDDA, and the transistors' corner.

Bench mismatch at typical with twelve samples (run folder build/signoff/s_mm.sim.mismatch, 20 Dec 2026, 2564 CPU seconds for the twelve samples and the nominal run side by side on three processes) met both rows. It ran from a copy of the bench that differs in two constants: the reference step of 3.2331 mV from a first nominal run, and the guess of threshold over DAC voltage, 1.05 in place of 0.42. With the old guess the first bracket lies at less than half the threshold and the search did not close within its 14 rounds (nominal run, build/signoff/s_nom.sim.mismatch).

| Sample | Trim code | Step (mV) | Error after trim (mV) | Range after trim (mV) | Error before trim (mV) |
|---|---|---|---|---|---|
| 1 | -3 | 3.098 | 6.5 | 187.2 | 13.9 |
| 2 | 8 | 3.309 | 3.7 | 185.7 | 30.2 |
| 3 | -6 | 3.214 | 4.8 | 177.2 | 23.8 |
| 4 | 14 | 3.456 | 8.6 | 170.7 | 58.8 |
| 5 | 1 | 3.083 | 10.4 | 190.3 | 13.5 |
| 6 | 11 | 2.964 | 11.2 | 155.2 | 44.2 |
| 7 | 6 | 2.956 | 12.3 | 166.5 | 30.0 |
| 8 | 0 | 3.127 | 7.0 | 198.6 | 7.0 |
| 9 | 4 | 3.049 | 6.0 | 181.6 | 18.5 |
| 10 | -5 | 3.384 | 7.4 | 204.6 | 21.6 |
| 11 | -8 | 3.292 | 2.9 | 186.1 | 29.2 |
| 12 | 10 | 3.091 | 10.8 | 161.8 | 40.9 |

The step's sigma over the samples fell from 10% to 5.1% (mean 3.169 mV), and the worst error after trim from 20.5 to 12.3 mV. The offset sigma is 24.6 mV, against 19.5 mV before, because the auxiliary pair now adds the offset of a second pair of main-pair size. The worst trim code is 14, well inside the DAC's range. The nominal run of the same bench gave 3.2343 mV with the reference of 3.2331 mV, and that figure is now the bench's reference step. The difference changes a threshold error by 0.05 mV at the end of the span.

The twelve slicers with their DAC units, output latches and clock load take 2.53 mW at typical, against 2.47 mW before (three slicers on one buffer at code 0 with a toggling input, against the same deck without slicers, /tmp/slicer/exp/power_*). The loop's amplifier adds 2 uA a slicer, and cmtop carries the DAC current that the loads carried before. With EN low every slicer current stops and the auxiliary gates rise to VDDA.

Bench dac at typical with twelve samples (build/signoff/s_dac.sim.dac, 344 CPU seconds) found no step that does not rise in any sample. The LSB at the gates ranges from 3.04 to 3.39 mV (sigma 2.7%), and the worst DNL is 0.89 LSB.

The loop settles a 20 mV step of the input common mode to 1% in 45 to 67 ns, with 16 to 20% overshoot, at slow_cold and fast_slow_passives (one slicer, clock stopped, /tmp/slicer/exp/loopstep_*). We did not run an AC analysis of it. Its range is narrow at the ends. At slow_cold, 20 mV above the fan-out's level, XCMTOP is fully on and the auxiliary gates stay 11 mV below the inputs, and at fast_slow_passives, 20 mV below, XCMR alone leaves them 8 mV above. A longer XCMR with a wider XCMTOP would widen the range, but we have not rerun the benches with it.

### Open

- With the present guess of threshold over DAC voltage (0.42), the search of bench mismatch does not close on this cell, so the bench needs a guess of 1.05 before its rows can be judged on the project's own copy.
- The sense resistors hang 600 kohm and the rhigh's capacitance, a few fF by the kit's area and perimeter terms, on each slicer's inputs. The lane and front-end benches have not been run with the new cell, and the eleven slicers that bench mismatch stands in by capacitors still carry the old input capacitance.
- The comment of bench dac that the inputs do not reach the auxiliary gates no longer holds, because the loop sets their common mode from the inputs. The DAC voltage it reads is unchanged.

## DC sweep of bench dac

Bench dac walks the 128 codes in one `dc` sweep. On the nominal typical deck (bench dac's own deck, run again by ngspice alone in build/scratch/dac) the sweep took 23,591 Newton iterations, 184 a code, and ngspice fell back to gmin stepping 42 times. We found the cause by changing one thing at a time on that deck:

- With every code input held and only the sweep source moving, a point took 2 iterations. A code input that falls in one step took about 16, and one that rises took 90 to 136.
- Raised in 0.1 V steps, a code input cost 2 to 6 iterations a step, except for the step from 0.6 to 0.7 V, which fell back to gmin stepping and cost 296. That is where the cell's code inverter switches.
- On the schematic netlist, with the cell's inverter replaced by an ideal one or with the two steering switches of that bit removed, a toggle of the bit cost about 7 to 10 iterations, against about 80 on average with both in place.
- Raised in 24 mV steps, the inverted input fell from 1.19 to 0.02 V between 0.48 and 0.72 V of the code input, while the unit's sink node fell from 0.61 to 0.21 V and came back to 0.61 V only at 1.2 V.

So the inverter turns the low-side switch of a steering pair off before the code input has turned the high-side switch on. In DC the sink node then falls until the high-side switch carries the unit with its small gate drive. Linearised at the last code, both switches are off, so a Newton step leaves the unit's current with no path and throws the sink node far from its solution, and the kit's PSP models carry no voltage limiting to stop that. We did not trace the failing iterations themselves. ngspice spends its 50 iterations on the point and then solves it again from scratch, which for this circuit takes gmin stepping (its first operating point does too, with NaN in the first iterations). Every step of the ascending sweep but one (code -1 to 0) raises a code input.

The bench now also holds each inverted code input of the slicer (d0b to d6b) at the complement of its code input, so both switches of a pair move together between two codes. The inverters' outputs sit at the same rails at each code, so each code's solution is the same. On the same deck the sweep took 4,776 iterations, 37 a code, with 8 gmin steppings, and its outputs agreed with the old sweep's within 1 uV at every code. Sweeping in descending order instead gave 18,300 iterations, in Gray code 18,815, and walking each code change through 12 to 32 intermediate points gave 11,447 to 31,404, depending on where the points fell. ngspice's `itl2`, `noopiter` and KLU left the count above 22,000. Bench mismatch sweeps the same DAC with the same code sources, so it holds the inverted inputs in the same way during its sweep, through a conductance that is removed for its transients.

The pair below compares the CI run of commit f21e137 (/tmp/ci/main/build/signoff/hogslice/spec/dac) with `signoff sim signoff/hogslice.toml dac --corner CORNER -j 1` with bench dac as committed here (run folders build/runs/dac_typical_after and build/runs/dac_slow_after), twelve samples at each corner. A cell with two values gives them before and after. No step is non-monotonic in any run, every sample kept its worst-DNL code, no figure moved by more than 0.001 mV, and step_min_lsb moved by at most 0.00034 LSB (sample 5 at both corners). CPU is the bench's own bench_cpu_s, and the CI run shared the machine with its other benches, so part of that difference is load. The iteration counts above come from single runs of one deck and do not depend on load.

| Typical sample | Worst DNL, LSB | At code | Smallest step, mV | LSB, mV | Span, mV | CPU s |
|---|---|---|---|---|---|---|
| 1 | 0.26401 | -56 | 2.37800 | 3.23101 | 410.338 | 42.9 / 5.2 |
| 2 | 0.20457 | 32 | 2.67679 / 2.67680 | 3.17376 | 403.067 | 39.9 / 5.6 |
| 3 | 0.34517 | 48 | 2.24500 | 3.42839 | 435.405 | 25.9 / 4.6 |
| 4 | 0.36891 | 0 | 2.60830 | 3.13761 | 398.476 | 30.2 / 5.8 |
| 5 | 1.27065 / 1.27066 | 0 | 2.45600 / 2.45700 | 3.18894 | 404.995 | 24.2 / 3.7 |
| 6 | 0.71779 / 0.71780 | 0 | 2.37570 | 3.14420 | 399.313 | 9.7 / 5.6 |
| 7 | 0.39070 | 32 | 2.01657 / 2.01659 | 3.24708 | 412.379 | 21.7 / 6.4 |
| 8 | 0.78707 | 0 | 0.70665 / 0.70666 | 3.31872 | 421.478 | 17.7 / 6.8 |
| 9 | 0.57827 / 0.57828 | 0 | 1.89800 | 3.15969 | 401.280 | 23.8 / 3.5 |
| 10 | 0.34829 | -32 | 2.13700 | 3.27908 | 416.443 | 26.9 / 4.1 |
| 11 | 0.74940 | 0 | 0.83944 / 0.83945 | 3.34969 | 425.411 | 19.9 / 4.0 |
| 12 | 0.60623 | 0 | 2.13680 / 2.13690 | 3.10963 | 394.923 | 14.6 / 4.7 |
| all twelve | | | | | | 297 / 60 |

| Slow sample | Worst DNL, LSB | At code | Smallest step, mV | LSB, mV | Span, mV | CPU s |
|---|---|---|---|---|---|---|
| 1 | 0.24560 | -56 | 2.22200 | 2.94540 | 374.066 | 6.5 / 1.8 |
| 2 | 0.27427 | 32 | 2.58600 | 2.89515 | 367.684 | 6.8 / 2.1 |
| 3 | 0.31569 / 0.31566 | 32 | 2.15200 | 3.13128 | 397.672 | 8.2 / 1.9 |
| 4 | 0.39316 / 0.39312 | 0 | 2.44800 | 2.85460 | 362.534 | 5.8 / 1.8 |
| 5 | 1.41550 / 1.41548 | 0 | 2.13200 / 2.13100 | 2.91529 | 370.242 | 9.6 / 2.0 |
| 6 | 0.83238 | 0 | 2.10950 | 2.87670 | 365.341 | 10.2 / 2.1 |
| 7 | 0.40857 / 0.40854 | 32 | 1.88809 / 1.88800 | 2.96066 | 376.004 | 7.3 / 1.8 |
| 8 | 0.73072 / 0.73075 | 0 | 0.81752 / 0.81743 | 3.03596 | 385.567 | 7.1 / 2.1 |
| 9 | 0.64426 / 0.64423 | 0 | 1.82700 / 1.82690 | 2.88976 | 366.999 | 7.3 / 2.2 |
| 10 | 0.34881 | 32 | 1.94560 | 2.98775 | 379.444 | 11.0 / 2.1 |
| 11 | 0.77935 / 0.77937 | 0 | 0.67445 / 0.67438 | 3.05663 | 388.192 | 8.9 / 2.0 |
| 12 | 0.74378 / 0.74379 | 0 | 2.18810 | 2.84657 | 361.515 | 9.1 / 1.9 |
| all twelve | | | | | | 98 / 24 |

The fast corner was not run with the change. Typical sample 1 run again before and after the change on the same header and cells (build/runs/sbs_dac_before and sbs_dac_after, at a load near 4) printed the same figures in 35.6 and 9.9 CPU s.

## Bench clocks of the staircase decks

A PULSE source puts four breakpoints in every clock period, and ngspice takes small time steps around each corner whether or not anything happens there. The staircase decks of benches/slicer_char.py (bench slicer's thresholds, bench lane's DAC scale and bench resolve's search for the code-0 threshold) now drive the bench clock and the divided clock from a tanh of a sine. Its mid-swing instants are those of the PULSE, and its slope at mid-swing is that of a 50 ps edge, so its 10-90% time is 55 ps where the PULSE's is 40 ps. It is held at zero until a quarter period before its first rise, as the PULSE is. The sampling-delay, resolve and integration decks keep the PULSE, and so do the staircases of the slow model samples in benches/samples.py.

Each pair runs the changed bench on the header and cells of the CI run of commit f21e137 and compares its figures with that run's (/tmp/ci/main/build/signoff/hogslice/spec). Bench slicer ran as `python3 benches/slicer.py` with the SIGNOFF variables set to copies of those files (run folders build/runs/v_clock_typ and v_clock_slow). Bench lane's DAC scale and sampling delay ran through lane_run.slicer_common_mode, lane_run.thresholds_at_corner and slicer_char.sampling_delay on the lane's own header and cells (build/runs/lane_clock_typ and lane_clock_slow), and are compared with the scale and delays in that run's corner.json. Time points are the rows that the staircase decks wrote, which do not depend on the machine's load. In bench slicer every printed figure, the twelve thresholds among them, came out the same as in the CI run to the last digit at both corners; the table gives a few.

| Bench slicer | Typical, before | After | Slow, before | After |
|---|---|---|---|---|
| step, mV | 3.413 | 3.413 | 3.064 | 3.064 |
| range, mV | 208.8 | 208.8 | 187.4 | 187.4 |
| offset, mV | -5.455 | -5.455 | -5.455 | -5.455 |
| threshold at code 63, mV | 208.797 | 208.797 | 187.388 | 187.388 |
| threshold at code -64, mV | -224.695 | -224.695 | -201.720 | -201.720 |
| steps not rising | 0 | 0 | 0 | 0 |
| resolve, ps | 456.4 | 456.4 | 614.5 | 614.5 |
| staircase time points | 3,150 | 2,688 | 3,224 | 2,654 |
| bench_cpu_s | 267.1 | 191.0 | 276.6 | 187.2 |

| Bench lane, DAC scale | Typical, before | After | Slow, before | After |
|---|---|---|---|---|
| thresholds at codes -32, 0, 31, mV | -114.7345, -5.4545, 99.8018 | the same | -103.7964, -5.4545, 89.7655 | the same |
| staircase time points | 3,150 | 2,694 | 3,113 | 2,654 |
| staircase CPU s | not timed alone | 38.0 | not timed alone | 30.5 |

Bench resolve (signoff/hs_slicer.toml) finds the code-0 threshold with the same staircases before it times the slicer. At slow, on the header and cells of the CI run's resolve folder (build/runs/resolve_slow_after), it printed offset_mv = -6.545 and resolve_ps = 554.4, as the CI run did. CI does not run it at typical, so there we ran the bench before and after the change ourselves on the CI run's typical header and the same cells (build/runs/resolve_typ_before and resolve_typ_after), and both printed offset_mv = -5.455 and resolve_ps = 407.1.

The CI run and ours both shared the machine with other jobs (we saw loads of 15 to 25), so the CPU figures are not a measurement of the change on their own. The time points fell by 15 to 18%. Run side by side at typical on the same header and cells, the bench before the change and after it (build/runs/sbs_slicer_before and sbs_slicer_after) printed the same figures in 246.9 and 234.3 CPU s, so the clock saves about 5% of the bench.

Three changes were tried and not taken:

- The sampling-delay deck with the same clock (lane_clock_typ, 10 ps step) gave 282.8125 ps for the even phase, as before, and 301.5625 ps for the odd phase against 292.1875 ps. That is one bracket of the search, 9.4 ps, where the pair allows 2 ps, so the deck keeps the PULSE. The slow half was not run.
- The staircases of a slow model sample (benches/samples.py, its own deck) with the same clock. On the header and cells of the CI run's slow sample 1 and the common mode that the run computed (0.792055 V), all 24 thresholds of the twelve slicers came out the same as in that run's model.npz, with 3,688 time points against 4,318 (build/runs/samples_s1_after). CI runs this deck at slow alone, so for the typical half we ran it before and after the change ourselves on the header and cells of the CI run's typical mismatch sample 1 at 0.8296 V (build/runs/samples_typ_s1_before and samples_typ_s1_after). Slicer 8 (counting from 0) moved from 112.9053 to 114.4855 mV at code 31 and from -113.5419 to -113.0420 mV at code -32, one spacing of this search's coarser grid, so the deck keeps the PULSE.
- A staircase step of 100 ps in place of 25 ps (with the PULSE clock, build/runs/v_step100_typ) moved four of bench slicer's twelve thresholds at typical by 0.23 to 0.86 mV: code -64 from -224.695 to -225.545 mV, -32 from -114.735 to -115.418 mV, -1 from -9.085 to -9.318 mV and 62 from 204.769 to 205.631 mV. Its staircases wrote 2,051 time points. The staircases keep 25 ps. The slow half was not run, and neither was a 100 ps step in the sample staircases of benches/samples.py. With both changes together the typical run (build/runs/slicer_typ_after, `signoff sim`) moved nine thresholds by up to 1.72 mV and the step from 3.413 to 3.427 mV.

## Resolve time at slow and -40 C

Bench slicer now times the decision at three codes, -64, 0 and 63, each 20 mV either side of that code's own threshold from the same run, with the inputs at the lane's input common mode at the corner (the level it prints as `common_mode_v`). The two slicers that share the measured slicer's clock buffer sit at the same code and input. It prints `resolve_m64_ps`, `resolve_0_ps` and `resolve_p63_ps`, and `resolve_ps` is the worst of the three. The resolve decks keep their 10 ps step and the PULSE clock. Rows resolve_time (slow) and resolve_time_cold (slow at -40 C) both judge `resolve_ps`.

### Where the time went

We ran the bench's resolve deck for code -64 at slow and -40 C by hand on the extracted cell, with the internal nodes of the measured slicer saved, and timed each stage of the slowest of its seven decisions from the clock pin's mid-swing:

| Stage | Time after the clock, ps |
|---|---|
| tail below 0.1 V | 52 |
| falling drain node 0.4 V below VDDA | 77 |
| latch nodes 100 mV apart | 253 |
| first inverter output at mid-swing | 521 |
| driver output at mid-swing | 606 |
| SR latch output at mid-swing (the bench's figure) | 698 |

The drains are integrated and at ground about 200 ps after the clock, and the start of the clock edge costs little. Both latch nodes then fall together to about 0.65 V and stall there for close to 300 ps. At 1.14 V and -40 C in ss the NMOS and PMOS thresholds nearly add up to the supply, so at that level both cross-coupled pairs carry little current and the regeneration is slow. The latch node must then fall well below 0.65 V before the first inverter (2 um over 1.2 um) trips, and the inverters and the SR latch take another 180 ps.

### Sizing

Each trial below edited the widths (and the junction areas with them) of the extracted netlist of the present layout, with its wiring unchanged, and ran the same deck at code -64, slow and -40 C, at the threshold of the run before the change. Factors are of the widths.

| Trial | Resolve, ps |
|---|---|
| present cell | 698.1 |
| latch NMOS and PMOS 1.5 times | 684.3 |
| latch NMOS 1.5 times (4.5 um) | 673.3 |
| latch NMOS 2 times (6 um) | 672.4 |
| latch PMOS 1.5 times (4.5 um) | 715.3 |
| latch PMOS 2 um | 692.5 |
| latch precharge 1 um | 718.1 |
| latch precharge 2.25 um | 695.3 |
| drain precharge 0.6 um | 704.9 |
| tail 1.3 times | 692.8 |
| first inverter NMOS 0.6 um, driver NMOS 2.4 um and PMOS 1.2 um | 665.1 |
| latch NMOS 4.5 um, PMOS 2 um and the same inverters | 642.1 |
| the same with latch NMOS 6 um | 645.7 |
| latch NMOS 4.5 um, PMOS 2 um, first inverter 3 um over 0.48 um, driver 3 um NMOS and 1.2 um PMOS | 629.3 |
| the same with latch NMOS 6 um | 633.0 |
| the same with first inverter NMOS 0.6 um (taken) | 621.1 |

The taken set gave 615.1 ps at code 0 and 621.5 ps at code 63 in the same deck. The changes:

- The latch NMOS goes from 3 to 4.5 um, which raises the gm at the stall more than its gate and junction add to the wired latch nodes. 6 um gained nothing more.
- The latch PMOS goes from 3 to 2 um. A stronger pull-up held the stall higher and slowed it, and 2 um still holds the high side.
- The decision is always a falling latch node, so the buffers are skewed for it. The first inverter is 3 um over 0.6 um, so it trips earlier and loads the latch node less than before. The driver is 3 um NMOS over 1.2 um PMOS, so it pulls the SR latch input down as soon as its input rises. Their other edges come in the precharge half, which has 800 ps.
- The tail, the pairs, the precharge devices, the DAC, its loads and the common-mode loop are unchanged, so the threshold step and the clock load stay where they were.

The skewed inverters must not let both outputs fall together while the latch nodes stall. In the same decks at every code, the larger of OUTP and OUTN never fell below 1.088 V, and the smaller of bufferp and buffern never rose above 0.030 V (0.019 V in the present cell).

The redrawn cell, in the same deck, gave 627.7 ps at code -64 and 628.7 ps at code 63. The clock pin takes 45.8 fF on the rising edge and 45.0 fF on the falling one, against 45.5 and 44.8 fF before, from the charge drawn by a 50 ps ramp on the pin of the extracted cell alone at typical, its supplies on, code 0 and the inputs at 0.82 V (same deck for both cells, run by hand).

### Results

Each figure below comes from `signoff sim signoff/hogslice.toml slicer --corner CORNER --at temp=T -j 1` with the bench as changed here, on the extracted cell of the tree before the change (commit 2d79aaf, run folders build/runs/before_*) and on the redrawn cell (build/runs/after_*). Each corner was given its own temperature with `--at`, because without it `signoff sim` also runs the -40 C point of row resolve_time_cold at the asked corner. A cell with two values gives them before and after.

| Figure | Typical | Slow | Fast | Slow at -40 C |
|---|---|---|---|---|
| resolve at code -64, ps | 456.1 / 398.6 | 637.5 / 575.8 | 325.6 / 282.2 | 698.1 / 621.8 |
| resolve at code 0, ps | 450.7 / 395.7 | 633.5 / 566.9 | 322.8 / 279.8 | 688.8 / 613.9 |
| resolve at code 63, ps | 455.1 / 396.5 | 635.4 / 569.6 | 328.4 / 283.9 | 694.0 / 622.6 |
| resolve, worst of the three, ps | 456.1 / 398.6 | 637.5 / 575.8 | 328.4 / 283.9 | 698.1 / 622.6 |
| input common mode, V | 0.8234 | 0.7597 | 0.8855 | 0.7926 |
| threshold step, mV | 3.413 / 3.400 | 3.091 / 3.077 | 3.850 / 3.830 | 2.990 / 2.990 |
| threshold range, smaller side, mV | 208.8 / 207.1 | 189.1 / 189.1 | 237.1 / 234.5 | 184.8 / 184.0 |
| offset at code 0, mV | -5.455 / -5.455 | -4.364 / -4.364 | -4.364 / -5.455 | -2.182 / -3.273 |
| code steps that do not rise | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| bench_cpu_s | 155.0 / 142.2 | 159.9 / 139.9 | 137.9 / 151.6 | 138.8 / 137.9 |

The worst resolve at slow and -40 C fell by 75.5 ps, to 622.6 ps, and at slow by 61.7 ps. The step and range moved by less than the staircase's resolution of 1.1 mV at each end of the span. Bench power at typical on the redrawn cell (`signoff sim signoff/hogslice.toml power --corner typical --at temp=27 -j 1`, build/runs/after_power_typical) gave 7.956 pJ/bit (9.945 mW), 15.78 pJ/bit at 625 MBd and 0.104 mW idle, in 163.3 CPU s.

The nominal run of bench mismatch on the redrawn cell (`signoff sim signoff/hogslice.toml mismatch --corner typical --at temp=27 --samples 0 -j 1`, build/runs/after_mismatch_nominal) gave a step of 3.2415 mV against its reference of 3.2343 mV, an offset of -4.37 mV and 6.06 mV of threshold error after trim, in 76.2 CPU s. We did not run its twelve samples.

The drawn slicer's own bench, `signoff sim signoff/hs_slicer.toml resolve --corner slow --at temp=-40` on the redrawn cell, gave 547.9 ps (offset -4.364 mV). We did not run it on the cell before the change.

Bench resolve's decks at code 0, slow and -40 C, run again by hand with 4, 2 and 1 mV either side of the threshold, show the band in which the slicer makes no decision before the next edge unchanged in size. Both cells made every decision at 4 mV (worst 1013.8 ps before and 922.7 ps after), and both missed a decision at 2 and 1 mV.

The two added resolve decks cost bench slicer about 30 to 45 CPU seconds a corner. The bench of commit 315c02f, run by hand as `python3 benches/slicer.py` with the SIGNOFF variables set to the header and cells of the before runs at slow and -40 C and at typical, printed 684.3 and 456.4 ps at code 0 and 0.8 V, with every threshold as in the new bench's runs, and took 110.5 CPU s at each. The new bench took 138.8 and 155.0 CPU s on the same cells. All these runs shared this machine (8-core AMD EPYC) with other jobs, so their CPU times differ by a few tens of seconds from run to run.

## DAC steps of merged fingers

The clean-clone CI run of commit d4623d6 failed row threshold_monotonic_mismatch: bench dac found one step that does not rise in sample 3 at typical, slow and fast and in sample 1 at fast, each at code 0, the sign bit's step (worst DNL 1.23, 1.14, 1.31 and 1.07 LSB). Every earlier CI run had found none. The resized slicer lists its devices in another order, so the same seeds draw other mismatch.

The cause lies in the netlist, not in the drawn DAC. For each instance the kit draws a width error of 4 nm and a length error of 2 nm that do not shrink with m, besides threshold and mobility errors that shrink with the square root of m times the area. The lane benches simulate the extraction with its parallel fingers merged (`layout/merge_fingers.py`), so the sign bit's 64 unit fingers become one instance of m=64 and share one width error: 0.8% of a 0.5 um unit times 64, about 0.5 LSB of sigma on that step, where 64 drawn fingers with their own errors give sqrt(64) times less. The schematic's XU6 (m=64) has the same fault.

Bench dac now writes the slicer of `$SIGNOFF_NETLIST` with every transistor of m=N as N transistors of m=1 (`separate_fingers` in `benches/dac.py`, 14 instances split), so each finger of the layout is its own transistor again, and prints merged_devices_split. The failing decks, rerun by hand with signoff's unmerged extraction in place of the merged one (typical sample 3, typical sample 1 and fast sample 3 of the CI run's folders), gave a worst DNL of 0.28, 0.13 and 0.38 LSB at code 0 and no step that does not rise, in 7 to 12 CPU s against 3 to 4 s. With the bench as changed, `signoff sim signoff/hogslice.toml dac --corner CORNER --samples 12 -j 2` on commit 259b237 (run folders build/runs/dac_fingers_typical, slow and fast of a clone, on this machine beside a CI run) gave:

| Corner | Steps that do not rise, 12 samples | Worst DNL | Least step | LSB at the gates | CPU s, 12 samples |
|---|---|---|---|---|---|
| typical | 0 | 0.79 LSB | 0.40 LSB (sample 7) | 3.15 to 3.41 mV | 71 |
| slow | 0 | 0.68 LSB | 0.51 LSB (sample 7) | 3.29 to 3.52 mV | 26 |
| fast | 0 | 0.91 LSB | 0.28 LSB (sample 7) | 3.04 to 3.33 mV | 114 |

The same seeds draw other values with the split netlist, because it holds more instances, so these samples are not the samples of the failing run. Benches mismatch, model, lane, slicer and wake still simulate the merged netlist, which costs 2.6 times less time: there the sign bit's step, and every other step of the DAC and each merged pair's offset, carry more width error than the drawn fingers would, so their offsets and threshold errors spread wider over the samples than the layout's would. We have not corrected them, and have not measured by how much they would narrow.
