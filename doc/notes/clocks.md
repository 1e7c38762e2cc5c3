# Clock path: where the B release samples

hs_clkctl releases RSTA through two flops on CKA and an RC delay, and RSTB through a third flop on the CKB edge that BSEL selects. The third flop takes the phase-A release from inside that chain, and the point it takes it from decides where its sampling race falls.

## The first cut

In the first cut the third flop sampled the second flop's output, which rises about 0.15 ns after CKA. The race of the third flop then sat inside, or just outside, the range of phase offsets that the bench clocks use:

- With BSEL low, B was released on the next CKB rising edge below an offset of 0.15 ns at typical, 0.2 ns at slow and 0.1 ns at fast, and on the same edge above it. At an offset of 0.2 ns the B-even divider therefore started 1.6 ns later at slow than at typical and fast, which is the corner dependence that the group-order check has to absorb.
- With BSEL high the race sat at an offset of 0.85 to 0.9 ns at every corner, only 0.05 to 0.1 ns beyond the top of the range.

Every wake still repeated the phase of the one before, and the wake bench (clocks) found no order error at any corner. The race positions come from a sweep of the offset in 25 ps steps on hs_clkctl alone, loaded by four dividers, at each corner.

## The fix

The third flop now samples the phase-A release after the RC, so its race moves about 0.3 ns later. With BSEL high its race falls at an offset of -0.3 to -0.4 ns and 1.2 to 1.3 ns at typical, -0.2 to -0.3 ns and 1.3 to 1.4 ns at slow, and -0.4 to -0.5 ns and 1.1 to 1.2 ns at fast. Every offset from 0 to 0.8 ns is then at least 0.2 ns from the race, so BSEL high gives the same B phase at all three corners, and B is released the offset plus 0.8 ns after A. At an offset of 0 that is 0.797 ns at typical, 0.803 ns at slow and 0.799 ns at fast.

With BSEL low the race now lies inside the range, between offsets of 0.45 and 0.5 ns at typical, 0.6 and 0.8 ns at slow and 0.2 and 0.4 ns at fast. Between 0.2 and 0.8 ns BSEL low therefore gives a B phase that depends on the corner. It releases B 0.8 ns or more after A only below its race, and at fast that holds only below somewhere between 0.2 and 0.4 ns. BSEL high is the setting for the whole range.

The wake bench (clocks), run at all three corners after the fix with offsets from 0 to 0.8 ns in 0.2 ns steps, both BSEL settings and eight wakes each, found no order error. The largest move of a divider phase from one wake to the next was 2.7 ps.

The release into the dividers is unchanged, because RSTB still leaves through its own RC and driver.

## Clock receivers in idle

hs_clkctl took CKA and CKB at the pins through plain inverters, and its B edge select passed CKB itself, so in idle its two receivers, the select and the pass gates of its three flops kept toggling at 625 MHz while bias and the other clocks were off. In a transient of the cell alone at typical, run by hand with both bench clocks running and 20 fF on each release wire, it drew 42 uA with EN low and BSEL low and 52 uA with BSEL high. EN now stops it:

- CKA and CKB each enter a NAND with EN in place of the inverter, with the clock device on top of the stack as in hs_clkbuf, so in idle both local clocks rest at a fixed level.
- The rising-edge gate of the B select passes CKB only while EN is high and BSEL low (a NOR of BSEL and the inverse of EN drives it), and two small NMOS hold the select low in idle with BSEL low. With BSEL high the select passes the gated receiver, which rests high.

The same transient now draws 38 nA with EN low at either BSEL. Every flop is still cleared by EN low, and RSTA and RSTB are still asserted by EN at once.

The first gated version put an EN pass gate in series with the select's rising-edge gate. Bench clocks found no order error with it at typical, slow and fast (commit a1b2b9e), but the BSEL-low release moved 48 ps later at typical and 64 ps later at slow, which brings the BSEL-low race, between offsets of 0.45 and 0.5 ns at typical, close to the 0.4 ns that the bench runs. Folding EN into the gate's own control, as above, leaves one pass gate on that path, as before.

### Release after wake

With gated clocks, the first flop sees a clock edge when EN rises while CKA is high, and takes its input at once. If EN rises just before CKA falls, that edge is a short pulse and the first flop can be late or metastable, which the second flop absorbs with a whole CKA period, as it did for an asynchronous EN before. RSTA still leaves on a CKA rising edge and RSTB on the selected CKB edge, so the release phase against the clocks is unchanged. The release now follows EN by two or three CKA periods in place of three. In the wake trials of bench clocks, RSTA rose 1.8 to 3.1 ns after EN at typical and 2.0 to 3.3 ns at slow, against 2.2 to 3.5 ns and 2.4 to 3.7 ns before. The wake whose EN rises while CKA is high is the one that moved, by one period.

The logic's rule for entering idle (the CKL domain in reset a CKC cycle before EN falls) is unchanged, because CKL comes from the phase-A divider through its own EN-gated buffer and neither passes through hs_clkctl's receivers. RSTA's assertion by EN is the same circuit as before. The RTL was not changed, and tb_hs_sequence passes its check that the CKL domain is in reset a CKC cycle before EN falls (`make all` at commit f21e137, which holds the same RTL).

### Runs

Bench clocks at commit 3f33b13, each from its own copy of `signoff/hogslice.toml` so that runs side by side kept their own folders (`signoff sim build/cfg/clk_C.toml clocks --corner C -j 1`), against the CI run of commit f21e137:

| Corner | Order errors | Phase spread | Start spread | B after A, offset 0, BSEL high | B after A, offset 0, BSEL low | bench_cpu_s |
|---|---|---|---|---|---|---|
| typical, before | 0 of 24 | 1.9 ps | 0.0 ps | 0.797 ns | 1.590 ns | 197 |
| typical, after | 0 of 24 | 0.8 ps | 0.0 ps | 0.805 ns | 1.594 ns | 213 |
| slow, before | 0 of 24 | 1.3 ps | 0.1 ps | 0.803 ns | 1.589 ns | 165 |
| slow, after | 0 of 24 | 1.2 ps | 1.5 ps | 0.814 ns | 1.599 ns | 177 |
| fast, before | 0 of 24 | 0.3 ps | 2.1 ps | 0.800 ns | 1.593 ns | 214 |
| fast, after | 0 of 24 | 0.0 ps | 0.0 ps | 0.802 ns | 1.594 ns | 252 |

Over all six offset and BSEL settings, the release gaps moved by 4 to 8 ps at typical, 8 to 16 ps at slow and 1 to 11 ps at fast, and every divider phase by less than 8 ps.

### Idle power

Bench power measures the lane's supply in idle with EN low, codes held and the bench clocks running. Runs at commit 3f33b13 (`signoff sim signoff/hogslice.toml power --corner C -j 1`) against the CI runs of commits e8c07e3 (typical, the same cells as f21e137) and f21e137 (slow and fast):

| Corner | Before | After | bench_cpu_s after |
|---|---|---|---|
| typical | 0.165 mW | 0.104 mW | 398 |
| slow | 0.148 mW | 0.102 mW | 46 |
| fast | 0.196 mW | 0.128 mW | 32 |

What is left is mostly the VCM divider of hs_term, which stays on so that the DC blocks keep their charge. At typical the same run gave 7.89 pJ/bit (9.86 mW) at 1.25 GBd and 15.65 pJ/bit at 625 MBd, against 7.83 pJ/bit (9.79 mW) and 15.54 pJ/bit in the CI run of commit e8c07e3. The 0.07 mW added at full speed is about what the front end's larger tails draw at typical (frontend note).

## Loads in the wake bench

The wake bench (clocks) first loaded each buffer with capacitors for three slicers at 15 fF and each
divider with 70 fF for its demuxes, because it was written before the slicer and the demux existed. An
extracted slicer takes about 44 fF at its clock pin, so the slicer side carried about half its real
load. Every node of the bench now carries what the lane hangs on its net:

- the wire that `lane/hs_lane.spice` puts on that net (its cw_ capacitors), read at run time;
- one slicer clock pin for each slicer whose CK the lane puts there, and one demux clock pin for each
  demux whose CKD it puts there;
- the logic's own clock buffer on the phase-A even divider, as an hs_clkbuf instance with the wire of
  CKL and CKLB.

Both pin capacitances are measured at the start of each run, on the extracted slicer and the demux of
`$SIGNOFF_NETLIST`, each clocked from an ideal source. The slicer sits at the lane's input common mode
with code 0 and its DAC biased by hs_bias. The charge of each edge over half a period is divided by the
supply, and the larger edge is taken. The model's order bits in bench lane and bench model come from
one wake of the same deck (`benches/clock_order.py`), so they now see the same loads.

| Load | Typical | Slow | Fast |
|---|---|---|---|
| slicer clock pin, measured | 44.70 fF | 43.69 fF | 45.86 fF |
| demux clock pin, measured | 8.44 fF | 8.08 fF | 8.84 fF |
| each slicer clock, 3 pins and 40 fF of wire (was 95 fF) | 174.1 fF | 171.1 fF | 177.6 fF |
| each divider clock, 40 fF of wire (was 10 fF) | 40 fF | 40 fF | 40 fF |
| each divider output, 3 pins and 30 fF of wire (was 70 fF) | 55.3 fF | 54.2 fF | 56.5 fF |

The divider outputs now carry less than before and the divider clocks more, as the lane top has them.

The runs below are `signoff sim signoff/hogslice.toml clocks --corner C` on this machine (chip,
8-core AMD EPYC), shared with other jobs, one at a time. The runs before are of commit 315c02f and the
runs after of the commit that brought the loads.

| Corner | Order errors | Phase spread | Start spread | B after A, offset 0, BSEL high | B after A, offset 0, BSEL low | bench_cpu_s |
|---|---|---|---|---|---|---|
| typical, before | 0 of 24 | 0.8 ps | 0.0 ps | 0.805 ns | 1.594 ns | 88.2 |
| typical, after | 0 of 24 | 1.5 ps | 1.8 ps | 0.810 ns | 1.598 ns | 117.7 |
| slow, before | 0 of 24 | 1.2 ps | 1.5 ps | 0.814 ns | 1.599 ns | 79.0 |
| slow, after | 0 of 24 | 0.7 ps | 0.2 ps | 0.810 to 0.811 ns | 1.596 ns | 85.1 |
| fast, before | 0 of 24 | 0.0 ps | 0.0 ps | 0.801 to 0.802 ns | 1.594 ns | 101.6 |
| fast, after | 0 of 24 | 0.0 ps | 0.3 ps | 0.805 ns | 1.590 ns | 114.4 |

Over all six offset and BSEL settings, the release gaps moved by at most 5 ps at typical, 7 ps at slow
and 5 ps at fast, and the divider phases of the first wake by at most 10, 18 and 7 ps. Every wake
still repeats the phase of the one before. At fast with BSEL low and an offset of 0.4 ns, B is
released 0.358 ns after A, before and after, because the BSEL-low race lies below 0.4 ns there (see
"The fix" above). The pin measurement adds one short deck to each run, and the bench took 8% to 33%
more CPU.

One wake of `benches/clock_order.py` with the new loads, run by hand on the header and netlist of
each run after, gave order bits 4 at typical with B 50 ps after A and at slow and fast with 75 ps. These are
the offsets that the model chose in the CI run of commit 4970621, whose clock path gave the same
bits. Bench lane and bench model were not run.

## Run time of the wake bench

The wake bench took 751 CPU seconds at typical with eight wakes at each of five phase offsets and
both BSEL settings, against a target of 4 CPU minutes a corner. It now runs four wakes, whose EN
edges step through one CKA period in 0.4 ns steps, at offsets of 0, 0.4 and 0.8 ns with both BSEL
settings. That keeps both ends of the offset range and the 0.4 ns offset at which the first plan
failed, and every offset it drops lies at least 0.2 ns from a race with BSEL high at every corner.
With BSEL low the race lies inside the range, and neither the old nor the new offsets sample it.
At typical it took 218 CPU seconds (`signoff sim` of bench clocks, 20 Dec 2026), with no order
error, and the release gaps and divider phases of its first wakes equal those of the earlier run
within 2 ps. Gear integration at a relative tolerance of 2e-3 saved only 7% a wake and moved the
release gaps by up to 22 ps, so the bench keeps ngspice's defaults.

## Bench clocks without breakpoints

ngspice cuts its step to a tenth at every corner of a PULSE source, so we tried the wake trials with
the bench clocks as B sources with tanh edges (the lane deck's own clock source, whose edges cross
half the supply where the PULSE's did and rise as steeply in their middle). The pair of runs below is
`signoff sim signoff/hogslice.toml clocks` at typical and slow. The runs before are the CI run of
commit f21e137, and the runs after are on commits 6b76f79 (typical) and 622b2b3 (slow), whose clock
decks are the same (run folders build/runs/clocks_typ and build/runs/clocks_slow of our clone).

| Figure | Typical, before | Typical, after | Slow, before | Slow, after |
|---|---|---|---|---|
| order errors over 24 wakes | 0 | 0 | 0 | 0 |
| phase spread | 1.9 ps | 7.0 ps | 1.3 ps | 8.2 ps |
| start spread | 0.0 ps | 5.9 ps | 0.1 ps | 9.2 ps |
| B release after A, BSEL high, offset 0 | 0.797 to 0.797 ns | 0.789 to 0.803 ns | 0.803 to 0.803 ns | 0.796 to 0.800 ns |
| B release after A, BSEL low, offset 0.8 ns | 0.737 to 0.737 ns | 0.738 to 0.751 ns | 0.723 to 0.723 ns | 0.720 to 0.727 ns |
| time points of the six decks | 13,382 | 9,255 | 11,831 | 8,455 |
| CPU time of the bench | 197 s | 122 s | 165 s | 98 s |

The spreads moved by 5 to 9 ps against the 2 ps that a deck change may move a figure, so the
bench keeps its PULSE clocks, and so does the one wake of the clock path in bench lane, which
shares its deck. With the breakpoints every clock edge is simulated on the same dense steps, and
the releases of the four wakes of a trial agree to a picosecond. Without them the steps around an
edge differ from wake to wake, and the releases and divider phases scatter by several picoseconds.
The CPU times were taken on a shared machine, the CI run's at a load of about 20 and ours at 13 to
20, so only the time points compare exactly.
