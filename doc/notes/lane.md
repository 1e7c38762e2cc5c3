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

## Pulse decks on the forward wave

Until an echo returns, twice the line's delay after the first arrival, the far end of a matched line
sees the wave that its near end launched, behind the line's impedance. We tried pulse decks of bench
model without the line: each leg's T line was split into a 50 ohm termination at its near end, to
the leg's DC level, and a source of twice the near end's voltage less that level behind 50 ohm at
its far end. The DC blocks pass no DC current, so each leg's DC level is its own source's level
(0.2 and 1.0 V for a -1 stream), and the operating point is the full line's. The pulse then arrives
without the line's delay, which was added back to the start of h, and the deck kept 25 UI of the
settled stream ahead of the launch, 91 symbols in place of 120.

On the channel alone, into 50 ohm to 0.9 V at each pad, with a 5 ps maximum step, the differential
pulse agreed with the full line's within 2.5 uV over the 65 UI that h keeps. With the decks' own
50 ps maximum step, both the full line and the forward wave were about 1.9 mV from the 5 ps result
at the pads, and 1.2 mV apart from each other, because each takes its own time steps. The pair of
runs was `signoff sim signoff/hogslice.toml model --corner CORNER --samples 0`, before in the CI run
of commit f21e137 and after on commit 622b2b3 (build/runs/model_typ and model_slow of our clone).

| Figure | Typical, before | Typical, after | Slow, before | Slow, after |
|---|---|---|---|---|
| main cursor | 165.087 mV | 165.572 mV | 169.087 mV | 169.639 mV |
| h1 | 6.111 mV | 6.790 mV | 9.633 mV | 8.734 mV |
| front-end offset | 0.000 mV | 0.000 mV | 0.000 mV | 0.000 mV |
| phase offset of the placement | 50 ps | 25 ps | 25 ps | 25 ps |
| log10 BER of the model | -300 | -300 | -300 | -300 |
| resume time and every wake figure | | same | | same |
| time points of the pulse deck | 1,999 | 1,541 | 2,017 | 1,529 |
| CPU time of the bench | 254 s | 139 s | 274 s | 172 s |

The main cursor moved by about 0.5 mV and h1 by up to 0.9 mV, over the 0.2 mV that a deck change
may move a figure, and the placement at typical moved its phase B from 50 to 25 ps after A. The
pulse decks keep the shortened line. The lane's own pulse deck, run once on the forward wave with
bench lane's header and cells at typical (build/runs/forward_h_typ), gave an h within 1.2 mV of the
shortened line's at every point and a main cursor 0.49 mV higher, so it was not tried in a pair.
The CPU times were taken at loads of 13 to 20, the CI run's at about 20.

## Bench clocks without breakpoints

ngspice cuts its step to a tenth at every corner of a PULSE source, which gives the whole-lane
transient eight breakpoints a clock cycle. We tried the bench clocks as B sources with tanh edges
(a sine through tanh, gated to 0 until a quarter period before the first edge), which cross half
the supply at the PULSE's mid-edge times and rise as steeply in their middle. Behind 50 ohm into
100 fF the two sources crossed half the supply within a picosecond of each other in one deck, and
the B source alone took 10% fewer time points than the PULSE alone. The source is in the history of
the lane deck module (commit c0a50d2), and it was taken out when no deck kept it.

The pair of runs is `signoff sim signoff/hogslice.toml lane --corner CORNER`. The CI run of commit
f21e137 gives no lane figures, because its whole-lane transients stopped at ngspice's 3,600 s limit
at all three corners, so the runs before are `signoff sim` of an exported tree of that commit in our
clone (build/runs/lane_typ_before and lane_slow_before). The runs after are on commits 6b76f79
(typical) and c0a50d2 (slow), whose lane decks are the same (build/runs/lane_typ and lane_slow). The
characterisation decks did not change, and their figures, the trained codes and the 24 thresholds
of the logic and the model came out the same to the last digit at both corners.

| Figure | Typical, before | Typical, after | Slow, before | Slow, after |
|---|---|---|---|---|
| PRBS7 errors, bits counted | 0, 144 | 0, 144 | 0, 144 | 0, 144 |
| order bits, undecided samples | 4, 0 | 4, 0 | 4, 0 | 4, 0 |
| capture setup, hold | 933.7, 1348.2 ps | 930.8, 1347.8 ps | 979.8, 1312.5 ps | 977.7, 1313.9 ps |
| the same with the other order | 920.2, 1361.1 ps | 924.0, 1360.5 ps | 966.2, 1323.5 ps | 957.5, 1328.4 ps |
| sampling margin, transistors / model | 126.020 / 134.883 mV | 126.318 / 134.883 mV | 145.768 / 140.047 mV | 145.574 / 140.047 mV |
| margin error | 7.033% | 6.780% | 3.925% | 3.797% |
| least agreement of a middle slicer | 0.9878 | 0.9878 | 0.9878 | 0.9878 |
| time points of the whole-lane transient | 11,954 | 10,037 | 11,478 | 8,758 |
| CPU time of the bench | 2,089 s | 1,443 s | 1,713 s | 1,475 s |

At typical the capture setups moved by 2.9 and 3.8 ps and the sampling margin by 0.3 mV, and at
slow the setup and hold with the other order by 8.7 and 4.9 ps and the setup by 2.1 ps, over the
2 ps and 0.2 mV that a deck change may move a figure, so the lane keeps its PULSE clocks. The capture
windows are read from crossings of the demux outputs between the simulator's own points, and
without breakpoints the steps around each edge need not repeat from cycle to cycle. The transient
took 16% and 24% fewer time points at typical and slow. Both runs shared the machine at loads of 13 to 20, so their CPU times
compare only roughly.

## Bench power

Bench power runs the lane deck without its line, with EN static, and starts its own bench clocks,
so it took the breakpoint-free clock source by itself. The slow run before is the CI run of commit
f21e137. In that CI run bench power stopped at its time limit at typical, so the typical run before
is `signoff sim` of an exported tree of that commit in our clone (build/runs/power_typ_before).
The runs after are on commits 4f670b9 (typical) and 622b2b3 (slow), whose power decks are the same
(build/runs/power_typ and power_slow). At slow the bench runs idle alone.

| Figure | Typical, before | Typical, after | Slow, before | Slow, after |
|---|---|---|---|---|
| power, energy at 1.25 GBd | 9.79225 mW, 7.8338 pJ/bit | 9.79229 mW, 7.83383 pJ/bit | | |
| energy spread over the window | 1.025% | 0.986% | | |
| power, energy at 625 MBd | 9.71211 mW, 15.5394 pJ/bit | 9.71056 mW, 15.5369 pJ/bit | | |
| energy spread over the window | 2.284% | 2.213% | | |
| idle power, clocks running | 0.164714 mW | 0.169381 mW | 0.147949 mW | 0.148834 mW |
| time points, full, half and idle decks | 806, 783, 216 | 549, 528, 125 | idle 213 | idle 125 |
| CPU time of the bench | 369 s | 286 s | 71 s | 59 s |

The energies agree within 0.02%, but idle power moved by 2.8% at typical, over the 1% that a deck
change may move it, so bench power keeps its PULSE clocks. The idle deck integrates the supply
current over the simulator's own points, 125 of them without the breakpoints against 216 with
them, and we did not look further into the cause. The full-speed
and half-speed decks run at typical alone, so they have no pair of their own.
