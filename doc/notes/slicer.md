# Slicer: state-dependent load of the SR latch

## What failed

In the first cut of hs_slicer the cross-coupled core drove OUTP and OUTN directly, and those nodes went straight to the NAND inputs of hs_srlatch. At typical, with code 0 and the input held at +30 mV, the slicer still decided low on every cycle, and a staircase from -30 to +30 mV never flipped the latch. With hs_srlatch taken out of the same deck, the core decided correctly.

## Cause

The two NAND gates of the latch do not load their inputs equally. In each gate the input device sits on top of an NMOS stack whose lower device is driven by the other output. While Q is low, the stack under SP conducts and SP sees the full gate capacitance, while the stack under SN is cut off and SN sees less. The core output that carries more load regenerates more slowly, so it loses, and the latch keeps its old state. This acts as hysteresis of more than 30 mV towards the last decision, which is larger than the whole trim range of several codes.

## Fix

The core now drives a pair of small matched inverters (latchp and latchn to bufferp and buffern), and a second pair of inverters drives OUTP and OUTN into the latch. Both first-stage inverters see the same state at the start of every evaluation, because both core outputs are precharged high, so the load on the core no longer depends on the held decision. The ports keep their meaning (precharged high, the side above threshold falls). With the buffers, the threshold at code 0 is within 1 mV of zero at typical, and the staircase sweeps of the characterisation flip cleanly once.
