# Demux

The demux is a pair of static master-slave flops behind one local clock inverter. The even flop captures D on CKD rising and drives QE, the odd flop captures on CKD falling and drives QO. Each latch is a transmission gate into an inverter, and a weak inverter from that inverter's output holds the node, so every storage node is held by feedback while its gate is shut and the outputs stay valid with CKD stopped. The cell has 26 MOSFETs.

| Port | Function |
|---|---|
| D | decision from hs_srlatch |
| CKD | half-rate clock from hs_div2 |
| QE | D captured on CKD rising |
| QO | D captured on CKD falling |

## Sizing

The slicer evaluates on its clock's rising edge, and the divider on the other edge of the same buffer toggles CKD about 1.18 ns later at slow. A decision resolved in the specification's 700 ps leaves about 480 ps for the demux's setup, and the target margin of 150 ps leaves 330 ps. The first cut had minimum pass gates and keepers of 0.15/0.3 um, and at slow a rising QE took 445 ps, because a rising slave node crosses the NMOS threshold of its pass gate and then waits for ckdb to open the PMOS half against the keeper. We took these steps:

- the PMOS of the slave pass gate is 1 um and the master inverter 1.5/0.75 um, so the slave node is driven hard once both halves are open;
- the local clock inverter is 1.5/0.75 um, so ckdb follows CKD closely;
- the keepers are 0.15/0.5 um, weak enough that a pass gate overdrives them at slow and light on the nodes they hold.

Clock-to-output at slow then fell to 204 to 294 ps, against 214 to 260 ps for the TSPC cell that this one replaces. The CKD input is 9.5 fF on a rising and 8.9 fF on a falling edge at typical, no more than the TSPC cell's 9.5 and 10.2 fF measured the same way, so each divider still carries about 28 fF of demuxes and 30 fF of wire. D is 9.5 to 10.9 fF, twice the TSPC cell's 5.4 fF, because D charges one master node through its open gate. Input capacitance is the charge drawn over a full swing divided by the supply, from one transient of the cell with 25 fF on each output.

## Timing

Bench demux (`benches/demux.py`) measures the cell in the lane's surroundings, those of the slicer group on CK_b0. A bench clock through 50 ohm drives hs_clkbuf, whose rising output carries the load of that group's three slicer clocks and its other output clocks hs_div2. CKD carries three demuxes and the wire of CKD_b0. Each demux takes D from hs_srlatch, driven by a copy of the slicer's two output inverter pairs from a source with 30 ps edges, and each output carries the wire of its lane output. Where these loads come from is given under "Clock load from the lane" below. One demux tries setup on the even flop, one on the odd flop, and the third changes D just after both edges to try hold. Every offset is tried with D rising and with D falling, in a coarse and a fine run, and a figure is the worse direction.

Setup is the least time from D to the CKD edge at which the output is correct and its clock-to-output at most 10% longer than with 600 ps of setup. Hold is the least time from the CKD edge to a change of D that leaves the captured value and the output undisturbed, so a negative hold lets D change before the edge. The margin is the time from the slicer clock's rising edge to the CKD edge, less 700 ps and the setup. All times are between 50% points at the cell's pins.

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| setup, even flop | 201 ps | 148 ps | 104 ps |
| setup, odd flop | 142 ps | 112 ps | 80 ps |
| hold, even flop | -47 ps | -26 ps | -13 ps |
| hold, odd flop | -91 ps | -66 ps | -53 ps |
| clock-to-output | 204 to 294 ps | 146 to 214 ps | 106 to 156 ps |
| slicer clock to CKD edge | 1178 ps | 1070 ps | 996 ps |
| setup margin after a 700 ps decision | 291 ps | 232 ps | 197 ps |

Each column comes from one `signoff sim` run of bench demux at its corner on 20 Dec 2026, with the configuration's bench entry as proposed for the project, and with the earlier loads (85 fF on the slicer clock, the slicer's old output inverters and 25 fF on each output). The search tries about 9 ps apart in its fine run, and an earlier version of the bench with narrower windows gave 181 ps of even setup at slow, so a figure carries about 20 ps of spread from its grid. The margin at slow holds the 150 ps target with 140 ps to spare. The margin is smaller at typical and fast only because the clock path is faster there, and the row that guards it holds at slow, where a decision may take the whole 700 ps. In the lane, D next changes a whole half-rate period after the capture edge, so hold is never close. A run of the bench takes 65 to 95 CPU seconds.

## Cost in the lane

We ran twelve demuxes on four dividers and four clock buffers, each demux behind its own latch and output inverters, with PRBS7 decisions, for 100 ns at typical with the lane's solver settings (Gear, reltol 2e-3, 50 ps maximum step). Each cell was run once, at the same time as other simulations on the machine.

| Cell | CPU time | Newton iterations | Time points |
|---|---|---|---|
| TSPC, 22 MOSFETs | 179 s | 22,770 | 5,536 |
| static, 26 MOSFETs | 198 s | 22,528 | 5,583 |

The iterations and time points are within 1%, so the static cell costs only its extra devices, about 11% on this deck. The lane has about 1,630 transistors, of which the twelve demuxes now hold 312 instead of 264, so we expect the lane's transient to take about 3% longer.

## Bench clocks without breakpoints

We ran bench demux once with its bench clock as a B source with tanh edges in place of the PULSE
(the lane deck's clock source, same mid-edge times and mid-edge slope), to drop the breakpoints
that ngspice sets at every PULSE corner. The slow run before is the CI run of commit f21e137, whose
figures our own run of that commit repeated to the last digit. The demux row is judged at slow alone,
so CI has no typical run, and the typical run before is `signoff sim` of an exported tree of commit
f21e137 (build/runs/demux_typ_before of our clone). The runs after are on commit 622b2b3
(build/runs/demux_typ and demux_slow).

| Figure, ps | Typical, before | Typical, after | Slow, before | Slow, after |
|---|---|---|---|---|
| setup even, odd | 147.6, 111.9 | 147.9, 111.8 | 201.1, 142.2 | 198.6, 142.7 |
| hold even, odd | -26.0, -65.5 | -26.1, -64.9 | -47.4, -90.7 | -45.3, -92.2 |
| clock span even, odd | 1080.0, 1070.4 | 1081.8, 1072.7 | 1191.8, 1178.4 | 1195.3, 1180.4 |
| clock to output, least and most | 145.5, 214.2 | 145.4, 214.2 | 203.7, 293.9 | 205.3, 294.2 |
| setup margin | 232.4 | 233.9 | 290.8 | 296.7 |
| time points of the three decks | 12,277 | 10,730 | 11,584 | 10,329 |
| CPU time of the bench, s | 76 | 50 | 105 | 47 |

The odd clock span at typical moved by 2.3 ps, and at slow the setup margin by 5.9 ps and four more
figures by 2.1 to 3.5 ps, over the 2 ps that a deck change may move a figure, so the bench keeps
its PULSE clock. The spans are read from crossings between the simulator's own points, and without
breakpoints there are fewer of them around each edge. The CPU times come from a shared machine at
loads of 13 to 20 and compare only roughly.

## Clock load from the lane

An extracted slicer takes about 44 fF at its clock pin, three times the 15 fF that the first loads
assumed, and the copy of its output inverters still had the sizes from before the slicer was drawn.
The bench now takes every load from the design at run time:

- The slicer clock carries the wire that `lane/hs_lane.spice` puts on CK_b0 (its cw_ capacitors) and
  one pin capacitance for each slicer whose CK the lane puts on that net.
- The pin capacitance is measured in the same run, on the extracted slicer of `$SIGNOFF_NETLIST`. A
  short transient clocks one slicer from an ideal source, with its inputs at the lane's common mode,
  code 0 and its DAC biased by hs_bias, and the charge of each edge over half a period is divided by
  the supply. The larger of the two edges is taken.
- The divider clock, CKD, the latch outputs and the demux outputs carry the wire of CKB_b0, CKD_b0, L6
  to L8 and Q12 to Q17. The bench fails if the lane does not hang exactly three demuxes on CKD_b0.
- The two output inverters in front of each latch input are copied from the extracted slicer, with
  their devices and the drawn wire on their two nets. Wire from those nets to other slicer nets is
  put to ground.

Group b0 is the one taken because its divider drives no logic clock buffer. The extra load on CKD_a0
delays the CKD edge and so lengthens the span from the slicer clock, which would flatter the setup
margin.

The bench's cell list now holds hs_slicer, whose extracted netlist is used, and hs_bias. The pair of
runs below is `signoff sim signoff/hogslice.toml demux --corner slow` on this machine (chip, 8-core
AMD EPYC), shared with other jobs, before the change (on commit 315c02f) and after it.

| Figure at slow | Before | After |
|---|---|---|
| slicer clock pin, measured | | 43.69 fF |
| slicer clock load | 85 fF | 171.1 fF |
| setup, even and odd flop | 201.1, 142.2 ps | 199.0, 135.2 ps |
| hold, even and odd flop | -47.4, -90.7 ps | -49.4, -91.9 ps |
| slicer clock to CKD edge, even and odd | 1191.8, 1178.4 ps | 1167.4, 1153.1 ps |
| clock-to-output, least and most | 203.7, 293.9 ps | 188.7, 274.4 ps |
| setup margin after a 700 ps decision | 290.8 ps | 268.3 ps |
| bench_cpu_s | 35.6 | 43.0 |

The heavier slicer clock makes its rising edge later, so the span to the CKD edge is 24 to 25 ps
shorter, and the margin falls by 22.5 ps. It still holds the 150 ps target with 118 ps to spare. The
outputs now carry the lane's 20 fF in place of 25 fF, so clock-to-output is shorter. The bench was not
run at typical or fast after the change, because its row is judged at slow alone.
