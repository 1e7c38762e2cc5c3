# Slicer layout

The slicer is drawn by `layout/hs_slicer.py` from the kit's SG13_dev PCells (nmos, pmos, rppd, rhigh,
cmim). Devices sit in rows, each row in its own guard ring (p+ tie to VSSA around n devices, n+ tie
to VDDA in the well around p devices). Every diffusion leaves upwards and every gate and resistor foot
downwards on a Metal2 stub into a channel of Metal3 tracks, one track a net, and a Metal4 trunk near
the net's pins joins its tracks in different channels. Pins on a row's own supply run straight to
its ring on Metal1. The three MIM capacitors sit at the bottom, so that no trunk runs under their
plates, and the StrongARM core at the top, so that no trunk of another net crosses its channels.

Matching as drawn:

- main and auxiliary pairs in one row of eight fingers on shared drains, INP, AUXP, INN, AUXN mirrored
  about the centre, with a dummy at each end;
- the 140 DAC units in ten rows of fourteen fingers, a dummy at each row end; pair sites go to the
  binary weights in couples reflected through the array's centre, nearest the centre first;
- latch, buffers and drivers mirrored about the block's axis, and the two nets of every differential
  pair on trunks mirrored about the same axis.

`make layout` builds `build/layout/hs_slicer.gds`, and `make plots` renders
`doc/plots/slicer_layout.png` from it. `make extract` has signoff extract the cell (capacitance only)
and merges the parallel fingers of that netlist into one device with m (`layout/merge_fingers.py`),
keeping every capacitor; the lane benches simulate the merged netlist, which runs as fast as the
schematic where the 242 separate fingers took 2.6 times as long.

The rows are stacked in one column, so the block is 74.5 um wide for the DAC array and about
260 um tall, and the space beside the narrow core rows is empty. A second column for the core would
take about a third off the area.

## First extraction: the slicer stopped deciding

The first layout passed DRC and LVS at once, but the extracted slicer at slow gave the same decision
for every input within 30 mV, so bench resolve could not find its threshold.

- Cause: each latch and drain node carried 15 to 22 fF of wire, against a few fF of device
  capacitance in the schematic. Regeneration took over 500 ps, the 0.6 um precharge devices no longer
  reset the nodes before the next edge, and the threshold moved by more than 15 mV towards the last
  decision. On top of that the clock trunk ran beside the p side of the latch only (4.6 fF against
  1.6 fF), which set an offset of over 50 mV.
- Fix, layout: trunks of the core nets keep a free slot either side; the two nets of a pair take
  mirrored trunks and neighbouring tracks with a free track either side, in an order that alternates
  between channels so that both sides get the same stub length; the clock has two trunks mirrored
  outside the core, with its track farthest from each row; supplies go straight to the rings.
- Fix, schematic: precharge devices 1.5 um (latch) and 1.2 um (drains), latch devices 3 um, pairs
  3 um and tail 6.75 um, first buffers 2 um and 1.2 um, drivers 2.4 um and 1.2 um.

Each step was checked on the extracted netlist at slow with a rising and a falling staircase of
2 mV steps, built from the functions of `benches/slicer_char.py` and run by hand, and some steps with
bench resolve (`signoff sim signoff/hs_slicer.toml resolve --corner slow`):

| Layout and sizes | Threshold, rising | Threshold, falling | Bench resolve at slow |
|---|---|---|---|
| first layout, schematic sizes | no change of decision within 30 mV | | threshold not found |
| clock trunk beside the core, core trunks spaced, latch 2 um, first buffers doubled | -9 mV | below -24 mV | 694 ps, offset -17 mV |
| the same with precharge 1.5 and 1.2 um, edited into the extracted netlist | -13 mV | -15 mV | not run |
| clock on mirrored trunks, pair tracks balanced, supplies to the rings, precharge drawn | -5 mV | -7 mV | 750 ps, offset -5.8 mV |
| latch 3 um, tail 4.5 um, buffers and drivers doubled | -7 mV | -9 mV | 614 ps, offset -6.8 mV |
| the same at slow and -40 C | -1 mV | -9 mV | |
| pairs 3 um and tail 6.75 um (1.5 times), latch 3 um | -5 mV | -7 mV | 615 ps, offset -5.5 mV |
| the same at slow and -40 C | -3 mV | -5 mV | |

The last two rows are the design as committed; the 2 mV between rising and falling is the
staircase's own step. At -40 C the 4.5 um tail and 2 um pairs left an 8 mV band in which a decision
was not made before the next edge, so the SR latch kept the last one; wider pairs integrate a small
input into the drawn drain wiring faster, which closed it. Latch devices of 5 um in two fingers were
tried and dropped: the two latch nodes then coupled by 11.9 fF and the band opened to 20 mV.

The remaining offset of about -5 mV at slow comes from
wiring that is still not mirrored exactly (the latch nodes differ by about 0.5 fF), and the
calibration trims it with the random offset. Making every p-n coupling of the extracted netlist
equal to the mean of the pair, by hand, on an earlier layout brought its threshold from below -24 mV
to +1 mV, so such offsets are the wiring's.

## Threshold error after trim

In the CI run of bench mismatch with the drawn slicer, sample 10 (offset +4.5 mV, step 3.48 mV)
trimmed to code -3 and its error after trim, 20.5 mV, was above the specification's 20 mV. The
schematic slicer left 12.4 mV worst of 12. We first looked at the slicer:

- the drawn slicer shows no decision band at typical: a rising and a falling staircase of 0.5 mV
  steps, run by hand on the extracted netlist, both change at -5.25 mV;
- the peak of the slicer's own kickback at the fan-out, which the bench then took as the CAL
  residual, is now 2.2 to 2.6 mV, so the bench ran the hardware's 64 decisions a step where it had
  run three. The bench now reads the residual at the sampling instants (0.12 to 0.17 mV) and runs
  three again (CPU note, third attempt).

Sample 10 rerun by hand (seed 10, the bench's own deck, in a scratch folder outside the repository) gave the same 20.54 mV and
showed the cause in its trim steps. The count at code -2 was 25 of 64, so the half-ones point lay
just below -2, and the search, which keeps a bit only on more than 32 ones, ended on -3. At -3 the
threshold in data sat at -4.0 mV. The search truncates to the last code with more than half ones,
so it leaves every slicer up to one step low, and a sample with a large step and gain error (this
one is 7.7% above the reference) crosses the limit at the end of its span.

The fix is in the calibration, not the slicer. The last kept trial of the search counted the trim
u and its last cleared trial counted u + 1, so hs_calibrate now rounds to u + 1 when the two counts
add up to more than 64, which puts the half-ones point nearer to u + 1. No decision is added. The
bench's deck and the model's calibration follow the same rule. Sample 10 rerun with the fix
(commit 4c0abd0, a scratch folder outside the repository) trimmed to -2, left -0.09 mV at its trim and 16.0 mV worst over
+-120 mV. In a noiseless run a count that does not split gives the old result, so only slicers
whose input falls within the residual of a threshold move.

Bench mismatch with the fix, all 12 samples (`signoff sim signoff/hogslice.toml mismatch --corner
typical --samples 12` on commit 4c0abd0), left 4.5 to 16.0 mV after
trim, worst at sample 10, so the row is met. The trimmed range was 160.7 mV or more, the error
before trim 6.9 to 49.3 mV, and the reference step of the nominal netlist 3.2250 mV.

With three decisions a step, sample 10 rerun by hand on the tree after that change
counted 1 of 3 ones at code -2, rounded to -2 and left the same 16.0 mV.

The calibration later dropped its copies of the two counts. It now counts u and min(u + 1, 127)
again after the search and rounds on their sum, which adds two counts a slicer. Sample 10 counted 1
of 3 at code -2 again and kept its trim and its 16.0 mV (the mismatch note, section on rounding by a
second count).

## Redraw for the resolve time at slow and -40 C

The latch, buffer and driver rows were redrawn with the sizes of the slicer note's section on the resolve time at slow and -40 C (latch NMOS 4.5 um, latch PMOS 2 um, first inverters 3 um over 0.6 um, drivers 3 um NMOS over 1.2 um PMOS). The rows keep their order and their mirror about the block's axis, and every other row is as before. The planted fault's patch touches only the input row, so it still applies.

`signoff run signoff/hs_slicer.toml` on the redrawn cell passed with no DRC violation, 78 devices and 16 ports matched by LVS, and the planted swap of two input-row gates caught by LVS. Its extraction and bench resolve gave:

| Figure | Before | After |
|---|---|---|
| Area | 19,549 um2 (74.5 by 262 um) | 19,661 um2 (74.5 by 263.9 um) |
| Extracted wiring capacitance | 914 fF | 916.2 fF |
| 20 mV resolved at slow, bench resolve | 554.4 ps | 501.1 ps |
| Offset at code 0, bench resolve | -6.545 mV | -6.545 mV |

The before column is the CI run of commit 4970621. The latch nodes carry 0.3 fF more of wire and device capacitance in the merged netlist (latchp 16.36 fF, latchn 17.05 fF), and the drains and buffer nodes about as much.
