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
