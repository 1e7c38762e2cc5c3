# Lane bench: faults met on the way

## Baseline wander from an idle at one level

The first lane deck held the bench source at the -1 level until the data started. The DC blocks
(100 nF into the 50 ohm legs of the termination, about 10 us) had settled to that level, so once PRBS7
began, the receiver saw every symbol shifted by the sum of the pulse response, about +0.27 V at the
slicers for a whole run of a few hundred nanoseconds. The model placed its thresholds for a balanced
signal, and the two would never agree. The source now idles at zero differential, as a transmitter
in electrical idle does, so the DC blocks sit at the pattern's mean, and the model superposes the
same run from a start settled at zero. The pulse response itself is still taken as a lone +1 in a
settled -1 stream, which is the same linear response.

## Run time

The first whole-lane run at typical took 23 minutes of a loaded machine, with characterisation on
top, against 15 minutes for the whole bench. A profile of 13 ns of the clocked lane showed the cost
in the number of PSP evaluations: about 1,630 transistors, four Newton iterations per time point and
one time point every 13 ps while the clocks run. We took these steps:

- a relative tolerance of 2e-3 in the lane decks, 22% fewer iterations on the same 13 ns profile;
- a maximum step of 50 ps, which keeps the pulse response within 0.6 mV of a 20 ps run, where 200 ps
  moved h1 by 4.6 mV;
- the bench clocks start 16 UI after the first arrival, inside the fill;
- hs_demux became a pair of TSPC flops, 22 transistors in place of 36;
- the lane's operating point first, then the pulse response, the sampling delay and the threshold
  scale side by side, one ngspice thread each, and the delay search with three probes a phase over
  four rounds.

## The release flops on buffered clocks

The first lane top fed hs_clkctl from the buffered phase-A and phase-B clocks, while the clock path
was designed and its wake trials run with hs_clkctl on the bench pins. The buffers add about 0.2 ns,
which moves the B release towards its sampling race. hs_clkctl now takes CKA and CKB at the pins,
as in bench clocks, and the lane runs with BSEL high, which the wake trials show releases the B
dividers 0.8 ns or more after A for every phase offset up to 0.8 ns.

## Latency found in the wrong pattern period

PRBS7 repeats every 127 bits, so matching each group's middle slicer against the sent pattern finds
the latency only modulo 127, and the first search returned a latency a whole period early. The fill
and the counted words then fell in the wrong place. The search now runs within 8 UI of an estimate
taken from the timing of the first capture.

## Trapezoidal integration at the fast corner

Trapezoidal integration took 16% fewer iterations than Gear on the 13 ns profile, and the lane ran
with it at typical and slow. At fast (ff, 1.26 V, -40 C) the same deck stopped at 270 ns with a
time step too small at an ESD diode of the pad, although the pad stays well inside the rails. The
same deck with Gear integration at the same tolerance ran to the end in 15.5 minutes, and so did
trapezoidal integration at 1e-3 in 17.7 minutes; the Gear run decoded 144 bits with no error. The
lane decks now use Gear integration at 2e-3 at every corner.

## Two figures for the threshold step

The lane bench converts thresholds to codes with the step it measures itself, on three slicers
(codes -32, 0 and 31) on one clock buffer, as in the lane: 2.97 mV at typical in the CI run of
commit 26c3ea7. Bench slicer, with twelve slicers on one buffer and codes from -64 to 63, gave
3.17 mV in the same run. The difference was the clock load on the buffer, not the code span or the
common mode (doc/notes/slicer.md), and bench slicer now hangs three slicers on each buffer as the
lane does.
