# Logic data path: faults met on the way

## A dead lane read as error-free

The first checker loaded its seven history bits straight from the received word. A lane stuck at 0 seeds the all-zero state, which PRBS7 never visits and which predicts zeros forever, so the checker counted bits with no errors. The checker now replaces an all-zero seed by all ones, and tb_hs_prbs has a stream stuck at 0 and one stuck at 1, both of which must count errors.

## Icarus arithmetic traps

Two constructs gave wrong results in Icarus 13 while yosys read them correctly:

- Adding a signed 8-bit table entry into an element of an unpacked signed array with `+=` dropped the sign, so every negative entry counted as positive. The detector now sums in a scalar and then assigns the element.
- `$countones` of a part-select indexed by a loop variable returned wrong counts. The nibble counts in hs_prbs are written as sums of single bits.

## Setup at the slow library

A first synthesis of hs_datapath, timed in OpenSTA at the kit's slow library (1.08 V, 125 C) after OpenROAD buffering, had three paths near or past 3.2 ns: the three-entry table sums behind the slicer bits, the word-count increment gated by the strobe, and a 16-bit error count in one cycle. We moved the table sums ahead of the data (the slicer bits now select one of eight precomputed group sums), stepped the checker counters a cycle after the strobe with their compares registered, and split the error count into nibbles and their sum. The worst register-to-register slack then became +0.20 ns, without placement, wires, clock tree or derate.
