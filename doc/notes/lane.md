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

## Counted bits on thresholds still settling

Until this change the lane deck started from the idle operating point and raised EN 2 ns into the
transient. The counted bits were sampled 148 to 250 ns after EN, while bench wake puts the thresholds
within 2 mV of their trained values only 227, 388 and 172 ns after EN at typical, slow and fast
(design review R53). The lane now starts from the operating point with EN high and the trained codes
applied, the state in which bench wake takes its trained values, so the data and the clocks meet a
settled lane.

The first pair of runs with EN high from the operating point (`signoff sim signoff/hogslice.toml lane
--corner typical`, with and without the shortened line below, on an earlier state of this change whose
run folders were not kept) counted 144 bits with 76 errors each.
Every decision was right (least agreement of a middle slicer 1), but the capture found order bits 6
where the clock path and the logic had 4, and the capture hold fell from 1,348 to 530 ps. With EN high
at the operating point, each flop of the release synchronizer in hs_clkctl holds either level through
its keeper, and the operating point left RSTA released and RSTB held. The A dividers then ran from
the operating point's state, and the odd one started in its other phase. In a wake, EN low clears
those flops and the release comes on the first clock edges. The transient of the lane deck now starts
with an `.ic` of 0 V on the outputs of the three release flops (first_q, second_q and third_q), which
is the state that EN low leaves. A hand run of 2 ns of the lane deck at typical (build/runs/ic_check) showed RSTA and RSTB
low at the start with the `.ic` and RSTA high without it. The operating point of every other node is
that of the lane with EN high.

### Settled thresholds at the first counted bit

The bench saves the auxiliary gates of all twelve slicers and judges each slicer's threshold as bench
wake does. The DAC error is the error of auxn less auxp against the operating point, divided by the
volts per code of a line through the twelve slicers' trained codes and multiplied by the 4.0 mV bound
on the step. The common-mode part is the error of the auxiliary gates' common mode less the inputs'
common mode, multiplied by the sensitivity at the slicer's code. That sensitivity is measured in the
same bench with bench wake's staircase deck, which runs beside the whole-lane transient. The reference
is the transient's first point, which is the operating point with EN high and the codes applied.

Each slicer is read over the clock period (1.6 ns) that ends at the bench clock edge of its first
counted decision, which is its sampling instant less its group's sampling delay. Both parts of the
error are averaged over that period before their magnitudes are added. The twelve slicers kick the
fan-out's shared outputs and their own gates by several millivolts within every period, as they did
when the thresholds were characterised, so the value at an instant shows the kickback and not the
settling. In the first typical run above, read at the sampling instants themselves, the worst slicer
was 6.9 mV from the operating point, 0.3 mV as a mean over the period before. The bench prints the
worst value at the clock edges as threshold_settle_edge_mv. Row lane_threshold_settled holds
threshold_settle_mv within 2 mV, the band of bench wake, at every corner.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| threshold_settle_mv, worst slicer | 0.233 mV (slicer 6) | 0.194 mV (slicer 5) | 0.398 mV (slicer 8) |
| DAC part alone, worst slicer | 0.051 mV | 0.030 mV | 0.063 mV |
| common-mode gap error, worst slicer | 0.600 mV | 0.625 mV | 1.078 mV |
| threshold_settle_edge_mv | 3.324 mV | 2.942 mV | 3.438 mV |
| sensitivity at codes -64 and 63 | -0.851, 0.814 | -0.745, 0.707 | -0.872, 0.835 |
| PRBS7 errors, bits counted | 0, 144 | 0, 144 | 0, 144 |
| sampling margin, transistors / model | 140.560 / 136.289 mV | 155.034 / 145.716 mV | 117.103 / 113.771 mV |
| margin error | 3.04% | 6.01% | 2.85% |
| main cursor | 166.93 mV | 177.93 mV | 152.87 mV |
| capture setup, hold | 934.0, 1348.6 ps | 930.4, 1315.2 ps | 890.9, 1376.3 ps |
| the same with the other order | 920.0, 1360.4 ps | 913.6, 1324.8 ps | 885.5, 1381.3 ps |
| order bits (clock path, logic, capture) | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 |
| CPU time of the bench | 940 s | 870 s | 995 s |

Each column is one `signoff sim signoff/hogslice.toml lane --corner CORNER` on an exported tree of
commit 1a4dabc, whose lane bench is the one committed here (build/runs/lane_typ_full, lane_slow_full
and lane_fast_full of our worktree), on this machine beside other jobs. The sensitivity deck runs
beside the whole-lane transient and adds its own CPU time to the bench.

## The line's delay left in the lane deck

The T line's bulk delay (about 137 UI) is simulated before any data arrives, and the pulse decks
already leave 100 UI of it out. We tried the same cut in the lane deck, with the clocks, the sampling
instants and the stop time moved 100 UI earlier, and ran it in a pair against the whole line, both
with EN high from the operating point. The tolerances were set before the runs. PRBS7 errors, bits
counted, every order bit, undecided samples and the agreement of the middle slicers must not change.
The capture setup and hold may move by 10 ps, because any change of the time steps moves these edges
by 5 to 9 ps of interpolation. The sampling margin may move by 0.5 mV and the margin error by 0.4
points (0.5 mV of the model's margin), and the settled-threshold figures by 0.2 mV. The
characterisation decks do not change, so their figures must come out the same.

Each column is one `signoff sim signoff/hogslice.toml lane --corner CORNER`, the whole line from an
exported tree of commit 1a4dabc and the shortened line from one of commit 8e19b09 (build/runs/lane_typ_full,
lane_typ_short, lane_slow_full and lane_slow_short of our worktree). The four ran two at a time on
this machine (chip, 8-core AMD EPYC) beside other jobs at loads of about 4 to 23.

| Figure | Typical, whole | Typical, cut | Slow, whole | Slow, cut |
|---|---|---|---|---|
| PRBS7 errors, bits counted | 0, 144 | 0, 144 | 0, 144 | 0, 144 |
| order bits (clock path, logic, capture), undecided samples | 4, 4, 4, 0 | 4, 4, 4, 0 | 4, 4, 4, 0 | 4, 4, 4, 0 |
| least agreement of a middle slicer | 0.9878 | 0.9878 | 0.9878 | 0.9878 |
| capture setup, hold | 934.0, 1348.6 ps | 935.5, 1349.7 ps | 930.4, 1315.2 ps | 933.9, 1316.3 ps |
| the same with the other order | 920.0, 1360.4 ps | 927.5, 1362.0 ps | 913.6, 1324.8 ps | 917.2, 1324.8 ps |
| sampling margin, transistors / model | 140.560 / 136.289 mV | 140.206 / 136.289 mV | 155.034 / 145.716 mV | 154.020 / 145.716 mV |
| margin error | 3.039% | 2.794% | 6.011% | 5.392% |
| main cursor | 166.93 mV | 166.93 mV | 177.93 mV | 177.93 mV |
| threshold_settle_mv | 0.233 mV | 0.233 mV | 0.194 mV | 0.193 mV |
| DAC part, common-mode gap | 0.051, 0.600 mV | 0.050, 0.607 mV | 0.030, 0.625 mV | 0.030, 0.623 mV |
| threshold_settle_edge_mv | 3.324 mV | 3.324 mV | 2.942 mV | 2.941 mV |
| time points of the whole-lane transient | 11,564 | 9,285 | 11,462 | 9,180 |
| CPU time of the bench | 940 s | 836 s | 870 s | 834 s |

At typical every figure stayed within its tolerance, and the cut saved 104 CPU s. At slow the margin
moved by 1.01 mV and the margin error by 0.62 points, over their tolerances, so the lane deck keeps
the whole line. Read from the two runs' waveforms, the slicer input at the 256 counted sampling
instants differed by at most 1.12 mV at typical, about evenly over the counted bits. At slow it
differed by at most 0.92 mV over bits 48 to 73 and by up to 2.28 mV from bit 74 on, which is about
where an echo between the ends of the shortened line (twice its 37 UI) would return. We did not look
further into the slow corner's reflection. The cut saved 36 CPU s at slow. A fast run with the cut
(build/runs/lane_fast_short), made before the slow pair had ended, moved the margin from 117.103 to
116.581 mV, also just over its tolerance, and took 962 CPU s against 995 s.
