# Wake

In idle EN is low. hs_bias opens its reference chain and pulls PB and GATE to the supply, so the CTLE and fan-out tails and every DAC source are off. Each slicer's XOFF holds its IDAC node at ground, the clock buffers hold their outputs, and hs_term keeps VCM on so that the DC blocks keep their charge. When EN rises, the DAC reference's sink draws its 10.25 uA share of the bench reference through the PMOS diode, which pulls DACGATE down to its level, and each DAC source then charges its slicer's IDAC node, the common gate of the 128 DAC units, the centring unit, the two units of the common-mode loop and the ten-unit diode. The DAC currents, and with them the thresholds, follow that node.

## Bench wake

Bench wake (`benches/wake.py`) runs bench lane's own deck: the bench source through the channel, the 100 nF DC blocks, the whole lane and IREF from the bench. Every block is therefore loaded by its next stage. We changed three things:

- the ideal delay lines of the channel are taken out, because with the far end static they only postpone reflections of the pad common mode;
- the bench clocks are stopped (see below);
- EN rises at 5 ns through the bench's 1 kohm with a 100 ps edge.

The transient starts from the operating point with EN low, the idle state. The bench fails if any DAC output starts more than one code from zero, so a start from an all-on operating point cannot pass. The trained state is a second operating point of the same deck with EN high.

The twelve slicers hold codes -64, -45, -27, -12, -4, 0, 3, 10, 22, 36, 50 and 63. Every DAC unit is steered to one side or the other at any code, so all units follow the same gate node and the error in codes scales with the code. The extremes therefore settle last, and code -64 was the last at every corner.

### From the DAC current to the input

The DAC output of a slicer is v(auxn) - v(auxp). The two DAC loads are a matched rppd pair, so this difference is the differential DAC current times the load. We divide its error by the volts per code, which a least-squares line through the twelve settled outputs of the same deck gives at the corner, and the load drops out. The error in codes is then taken to the input at 4.0 mV a code. That is the upper limit of the threshold_step row at every corner, so the figure is an upper bound wherever that row is met. A slicer settles at the last instant its error is outside 2 mV, counted from EN crossing half the supply. A wake still outside the band at the end of the 800 ns run is run once more for 1.2 us with 5 ns steps. If it has not settled then either, the bench prints that run's length, a lower bound beyond the limits of both wake rows, with wake_settled = 0, so that a slow wake is a miss and not a crash (the planted fault long_bias_tail is caught that way).

### With the auxiliary common mode

The auxiliary gates' common mode sets how the tail current divides between the main and the auxiliary pair, so it scales the threshold that a DAC voltage gives. Bench wake measures that sensitivity at its corner in one more deck. It is the staircase deck of the threshold benches with four slicers, two at code -64 and two at code 63, on a copy of the cells in which the loop transistor on the auxiliary side takes its gate from a node held a set voltage (the subcircuit parameter aux_shift) below auxmid. The loop then settles the auxiliary gates that much above the inputs' common mode, and nothing else in the slicer changes. One slicer of each code runs 20 mV above and one 20 mV below, at the inputs' common mode of the trained operating point, and the staircases narrow to about 1 mV. The sensitivity is the threshold's change over the 40 mV, and it is taken as linear in the code between the two measured codes, since the auxiliary pair's part of the threshold is the DAC voltage times the transconductance ratio.

Each slicer's threshold error is then the magnitude of its DAC error at the input, as above, plus the magnitude of its sensitivity times its common-mode gap error, and settle_ns is the last instant at which any slicer's error is outside 2 mV. The sum of magnitudes bounds the error whatever the signs of the two parts. The sensitivity is measured at the trained DAC voltage, which is the largest that the wake reaches, and the gap error is a few millivolts where the error crosses the band, so the slope measured over 40 mV applies there. settle_dac_ns keeps the DAC error alone, the figure that the row judged before.

### Clocks

The slicers are not clocked in this bench. The DAC units sink current from the load resistors at the auxiliary gates, and the clock switches only the core's tail, so the DAC currents do not depend on it. With the bench clocks stopped the buffers hold half the slicers in precharge and half in evaluation, as in idle. A clocked lane costs about 6 CPU seconds a nanosecond, against 0.1 for this deck.

We checked this once at typical with a copy of the deck whose bench clocks run from 1 ns (phase B 100 ps after A) and stop at 355 ns. It took 2,725 CPU s. Read at each rising edge of its own clock, the worst slicer (code -64) settled at 208.1 ns, and its mean over each clock period at 206.2 ns, against 205.3 ns in the unclocked deck. Every slicer agreed with the unclocked deck within 8 ns. Kickback moves the DAC output by up to 8.6 mV (input referred) inside a period, but at the clock edges the settled output was within 0.5 mV of the trained operating point.

In the operating points, the six slicers whose clock sits high in evaluation have balanced inputs, and the solver finds their latches at the balanced point, where they draw about 0.8 mA in all. The transient leaves that point within a few nanoseconds of EN. It touches neither the DAC nor the pad common mode, but it makes the operating point's supply current 0.8 mA too high, so the supply current is judged against its own value at the end of the run.

## Results

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| threshold settled to 2 mV, DAC and auxiliary common mode (settle_ns) | 317.6 ns | 222.7 ns | 172.2 ns |
| DAC alone settled to 2 mV, input referred (settle_dac_ns) | 276.4 ns | 205.3 ns | 154.0 ns |
| slicer at code 0, both parts | 109.4 ns | 54.8 ns | 60.4 ns |
| threshold per mV of auxiliary common mode at code -64 and 63 | -0.766, 0.728 | -0.830, 0.814 | -0.915, 0.878 |
| auxiliary common mode to 2 mV of its trained gap (aux_cm_settle_ns) | 316.8 ns | 220.0 ns | 170.7 ns |
| supply current to 1% (supply_settle_ns) | 223.0 ns | 171.1 ns | 128.5 ns |
| supply current, running, clocks stopped | 4.27 mA | 5.00 mA | 5.99 mA |
| DAC output per code at the auxiliary gates | 2.95 mV | 3.24 mV | 3.57 mV |
| pad common mode in idle and after wake | 854.8 mV | 899.3 mV | 943.6 mV |
| largest pad common-mode excursion during wake | 0.72 mV | 1.26 mV | 2.12 mV |
| CPU time of the bench | 188 s | 171 s | 164 s |

Each column is one `signoff sim signoff/hogslice.toml wake --corner CORNER` on commit 4f670b9 (run folders build/runs/wake_slow, wake_typ and wake_fast of our clone). Every other figure came out as in the CI run of commit f21e137, whose settle_ns was the DAC alone (now settle_dac_ns). The worst slicer is still at code -64 at every corner, and the row's limit of 500 ns holds with 182 ns to spare at slow. The line between the measured codes gives the code-0 slicer 0.013 mV per mV at slow, and its gap error was still 346 mV at 50 ns and 153 mV at 110 ns, so that slicer now settles later than its DAC alone. There the line is an estimate far outside the 40 mV over which it was measured, but it does not set the row. The sensitivity deck took about 90 CPU s a corner, so the bench now takes about twice its earlier 80 to 90 s. A copy of the typical deck, run by hand on commit c04d19f with a maximum time step of 0.5 ns in place of 2 ns, gave a DAC settling of 206.7 ns against 205.3 ns.

The pad common mode ends within 2 uV of where it started, so the DC blocks keep their charge through the wake. The excursion is the charge that the CTLE gates take from the pads when the series switches close.

### In the CI run of commit 4970621

The clean-clone `.ci/run` of commit 4970621 ran bench wake on the merged cells, in which the bias
copies one unit finger and the clock receivers are gated by EN:

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| settle_ns | 388.3 ns | 227.5 ns | 172.3 ns |
| settle_dac_ns | 275.2 ns | 206.1 ns | 156.8 ns |
| aux_cm_settle_ns | 394.5 ns | 224.5 ns | 168.0 ns |
| supply_settle_ns | 218.9 ns | 170.6 ns | 124.5 ns |
| sensitivity at code -64 and 63 | -0.745, 0.707 | -0.851, 0.814 | -0.872, 0.835 |
| bench_cpu_s | 153 s | 140 s | 151 s |

At slow the auxiliary common mode settled 78 ns later than on commit 4f670b9 (394.5 against
316.8 ns), while the DAC alone and the supply current settled as before, so the row's figure rose
from 317.6 to 388.3 ns and keeps 112 ns of the 500 ns limit. Both the bias and the clock receivers
changed in between, and which of them moved the common mode at slow was not run apart. Bench model
took 394.5 ns at slow as the time at which the thresholds are ready, inside the logic's 520 ns wait,
so the resume time stayed 654.3 ns at every corner.

## What is slow

We saved the bias and DAC nodes in a copy of the typical deck:

- GATE slewed from the supply to 0.51 V in about 45 ns, because the loop amplifier's 5 uA tail charged the 0.2 pF compensation capacitor and the gates of the twelve DAC sources (that loop has since been replaced by a mirror of the bench reference, see the mismatch note);
- each slicer's IDAC node then rises with its 10 uA into the gates of 140 units of 0.5/4 um, reaching 0.23 V at 50 ns, 0.39 V at 100 ns and 0.435 V at 200 ns, against 0.436 V settled.

The supply current follows the same node. It was 4.40 mA at 100 ns against 5.00 mA settled, and the missing current is the DAC units. This is the rise that design review item R25 saw in bench power. The DAC settling alone meets the plan's 300 ns target at every corner, with 24 ns to spare at slow, so we left the bias unchanged. Judged with the auxiliary common mode, the thresholds settle at 318 ns at slow, over that target and inside the row's 500 ns. A faster wake would need a larger reference current into the IDAC nodes at wake, or shorter unit devices, and the units are long for matching.

The slicer's auxiliary common-mode loop settles later than the DAC current. Its tail is two DAC units, so it starts only as the IDAC node rises, and it then tracks the growing drop across the DAC loads. It is not a DAC current, but the auxiliary gates' level sets the ratio of auxiliary to main transconductance, and so the threshold that a code gives. At 200 ns at typical the gap was still 26 mV from its trained value, which at the measured 0.83 mV per mV puts a threshold at code -64 about 22 mV off. Bench wake now judges the threshold from both (above). Bench model takes the later of the DAC's and the common mode's own settling as the time at which the thresholds are ready. At slow that was 317 ns on commit 4f670b9 and 394.5 ns in the CI run of commit 4970621, beyond the plan's 300 ns target but inside the logic's 520 ns wait.

## Resume time in bench model

Bench model's nominal run prints resume_ns. It runs the two decks of bench wake at its corner and then `tb/tb_hs_wake.sv` in Icarus, which makes the figure the logic's own wake:

- hs_logic keeps the product values of every parameter on the wake path (WAKE_CYCLES of 13, CLOCK_TIMEOUT, START_TIMEOUT, SIGNS_TIMEOUT and DETECTOR_SETTLE), and only its training waits and windows are short;
- it trains once on a scripted lane with one group's outputs swapped, then sleeps and wakes eight times;
- CKL starts 0.5 to 10.7 ns after EN in steps of 1.45 ns, which covers every CKL phase against CKC and stands in for the clock buffers, hs_clkctl's release and the divider;
- every slicer gives random bits from EN until the ready time at the corner;
- a wake counts from the CKC edge that takes the write clearing SLEEP to the first of 17 words in a row that continue PRBS7, and resume_ns is the worst of the eight;
- a wake without such a run, or one that calibrates or trains again, fails the bench.

The delay from EN to CKL is not taken from transistors. Over the range swept, the first word came 614.6 to 617.5 ns after EN. EN rises one CKC cycle after the write, the sequencer waits WAKE_CYCLES (520 ns) and two round trips of its CKL check, and the detector then needs RUN through two synchroniser flops, DETECTOR_SETTLE cycles, the capture and the gearbox. A ready time longer than the 520 ns wait delays the first correct word by the difference, and the bench also prints wake_wait_short = 1 for it.

The logic resumes with its held codes, tables and order bits and has no check of the group order after wake. The plan's 600 ns target includes such a check, and this figure has none, because the RTL has none.

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| resume_ns, from the SLEEP-clear write | 657.5 ns | 657.5 ns | 657.5 ns |
| resume_after_en_ns | 617.5 ns | 617.5 ns | 617.5 ns |
| wake_ready_ns | 316.8 ns | 220.0 ns | 170.7 ns |
| wake_wait_short | 0 | 0 | 0 |
| CPU time of the whole bench | 254 s | 246 s | 259 s |

Each column is one `signoff sim signoff/hogslice.toml model --corner CORNER --samples 0` on commit c04d19f (run folder build/signoff/hogslice.sim.model/spec/model/CORNER). The figure is the same at every corner because the ready time is inside the wait everywhere. The wake adds the two decks of bench wake (70 to 77 CPU s) and the Icarus build and run (about 24 CPU s) to the nominal run. The slow mismatch samples of bench model (SIGNOFF_SEED set) do not print resume_ns.

A test in `tests/test_wake.py` runs the testbench with a ready time of 700 ns and checks that the first correct word then comes 700 to 800 ns after EN.

## The DAC current from the bench reference

The DAC reference no longer divides VDDA into a loop amplifier. The sink xdacsink mirrors 10.25 uA from the bench reference into a PMOS diode of the same two units as each DAC source, and DACGATE is pulled to the supply in idle, so there is no loop to slew and no compensation capacitor. Bench wake at slow on commit 0c83988 gave wake_settle 248.3 ns (DAC settled at 234.4 ns, auxiliary common mode at 233.5 ns) against 388 ns with the loop in the CI run of commit 4970621. Typical and fast were not run on that commit; the CI run of the merged tree gives all three corners.

