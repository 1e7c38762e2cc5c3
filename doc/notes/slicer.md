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

With the common mode held at 0.8 V at every corner, the step misses the specification's lower limit of 2.7 mV at slow and its upper limit of 4.0 mV at fast. With a common mode that follows the supply as a resistively loaded fan-out does, the three corners fall within 3.2 to 3.4 mV. The threshold measurement therefore takes the common mode as a parameter, and the lane should characterise at the fan-out's own output level at each corner. A design with less sensitivity (auxiliary gates biased near the input common mode) has not been tried yet.
