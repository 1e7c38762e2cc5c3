# Logic through OpenROAD

The logic (hs_logic and everything under it in `rtl/`) is taken from RTL to GDS by the stock OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2. `flow/run.sh` first synthesises the RTL with `flow/synth.tcl` and then calls the flow's own Makefile with our `flow/config.mk`, from a folder under `build/`, so that every log, report and result lands there and the flow's tree is never written. The bench `flow` (`benches/flow.py`) empties its folder, runs the whole flow, and then times the routed layout once for each Liberty corner with `flow/sta.tcl`. It prints the five rows (route_violations and the setup and hold slack at slow and fast), the cells and flip-flops after synthesis, and its CPU time.

On the smaller logic every row is met, and the bench runs in every CI run (`signoff/hogslice.toml`; `make flow` runs it alone). The runs below that chose the settings took 1,659 CPU s at the cheapest, over the 25 CPU minutes (1,500 s) that the plan gives the flow, and we put the bench in CI all the same, because its five rows are the specification's. In the CI run of commit f9165e3 the bench took 1,190 CPU s, within its share, because detailed routing there converged in four iterations (2,012, 95, 41 and 0 violations, 883 CPU s) where run G2 needed six. The whole sign-off is still over its CPU budget (`signoff/pending`, cpu_budget).

## Flow settings

- Synthesis is yosys with the built-in `read_slang` on all of `rtl/*.sv` at once, run by `flow/run.sh` with `flow/synth.tcl`, and the flow takes its netlist (`SYNTH_NETLIST_FILES`). It maps flip-flops, ties constants and buffers ports as the flow's own synthesis does, and ABC maps with its own script for the CKL period against the slow library (the flow's step would use its speed script and a Kogge-Stone map for carries). The flow's speed script gave 11,473 cells and this gives 9,330, with the same 1,685 flip-flops. The floorplan removes ABC's buffers (`REMOVE_ABC_BUFFERS`).
- The core is placed at 40% utilisation with a placement density of 0.50, with one site of padding on each side of every cell in global and detailed placement. Global placement is neither timing-driven nor routability-driven.
- `CORNERS = slow fast` with the kit's 1.08 V 125 C and 1.32 V -40 C libraries, so every repair sees both corners. Hold is repaired with a margin of 50 ps and setup with 20 ps. There is no repair after global routing (`SKIP_INCREMENTAL_REPAIR`).
- The clock tree uses clusters of 8 sinks at most, because Liberty limits every pin to a fanout of 8, and a buffer distance of 100 um. Timing is not repaired inside the tree step (`SKIP_CTS_REPAIR_TIMING`). `flow/post_cts.tcl` reads the SDC again with `::clock_tree_built` set, repairs and legalises. The SDC path is passed as `HS_LOGIC_SDC`, because the flow unsets `SDC_FILE` by then.
- Routing tracks follow the cell grid (0.48 um across, 0.42 um up, Metal1 to Metal5). Global routing keeps 90% of Metal2, 60% of Metal3 and 10% of Metal4 and Metal5 free (`flow/fastroute.tcl`), and `flow/global_route_wire.tcl` prints the wire on each layer after it.
- The flow's reports after each step (`SKIP_REPORT_METRICS`) and its IR drop analysis (`PWR_NETS_VOLTAGES` and `GND_NETS_VOLTAGES` left empty) are left out, because the bench times the layout itself and no row reads them.
- Fill uses `sg13g2_fill_1` and `sg13g2_fill_2` only, with no decap cells.
- The flow runs on one thread unless `FLOW_CORES` is set, because more threads gave the same layout for more CPU time.
- Nothing in the run calls the flow's `make lvs`.

## Constraints

`flow/constraint.sdc` is the one SDC. It names ports and leaf registers only, as the netlist is flat.

| Item | Setting |
|---|---|
| CKL | 3.2 ns on port CKL |
| CKC | 40 ns on port CKC |
| Clock groups | CKL and CKC asynchronous |
| Uncertainty | 50 ps setup, 20 ps hold, both clocks |
| Derate | 0.95 early, 1.05 late, cells and nets, both corners |
| Drivers and loads | `sg13g2_buf_4` on every input, 10 fF on every output |
| Q[23:0] | -max 2.433 ns, -min 1.462 ns, from both edges of CKL |
| ADDR, WDATA, WRITE, RSTN | -max 10 ns, -min 0 on CKC |
| WORD, WORD_VALID | -max 1.0 ns, -min 0 on CKL |
| D, EN, CAL, HALF, BSEL, RDATA, LOCKED, CAL_FLAG, ERRORS | -max 10 ns, -min 0 on CKC |
| `registers.ORDER`, `sign_table.SIGNS`, `registers.HALF` to CKL | false path |
| Rising edge of CKL to `datapath.even_capture`, falling edge to `datapath.odd_capture` | false path |

### Demux outputs

The bench lane (`benches/capture.py`, `benches/lane_run.py`) samples the demux outputs at the CKL pin plus an estimated tree delay of 150 ps, and prints the least setup and hold of every output at the edge that captures it. In the CI run of commit 866c9c4 these were 956 / 1350 ps at typical, 979 / 1312 ps at slow and 917 / 1377 ps at fast. We take the least setup (917 ps) and the least hold (1312 ps) over the corners. Each output is then stable from 0.150 - 0.917 ns to 0.150 + 1.312 ns about the CKL pin edge that captures it. Counted from the edge at or before the capture, the latest change is at 3.2 + 0.150 - 0.917 = 2.433 ns and the earliest at 0.150 + 1.312 = 1.462 ns. With propagated clocks the flow then checks that the capture registers, at their real tree delay, sample inside the window that the lane measured. The lane runs with BSEL high. It also prints the windows that every group would have with its divider in the other phase and its order bit flipped, which is what BSEL low can leave, and those are held positive by own rows of the configuration; the input delays above were not yet taken from them.

The ORDER swap sits ahead of the capture registers, so every Q pin reaches both the falling-edge register (`datapath.even_capture`) and the rising-edge one (`datapath.odd_capture`). A group's order bit is set exactly when its divider started in the other phase, so a pin that reaches the other register also changes in step with the other edge. Every Q pin therefore gets the window from both edges, and two false paths drop the rising-edge window at `even_capture` and the falling-edge window at `odd_capture`.

### Held registers

`registers.ORDER` and `sign_table.SIGNS` change only while RUN is low, and the detector takes no data until `DETECTOR_SETTLE` CKL cycles after it sees RUN through its synchroniser. HALF and BSEL are taken only while EN is low, when CKL is stopped and the CKL domain is held in reset. HALF reaches the gearbox and the count bank without a synchroniser, and BSEL goes to the lane alone. A false path from ORDER, SIGNS and HALF to CKL says so in the SDC, beside the clock groups that also cut them. Codes (`registers.TRIM` and `registers.THRESHOLD`, summed without a register to D) and tables (`registers.TABLE` to `sign_table`) stay on CKC and are timed in one CKC cycle.

### Count port

The sixteen bins of hs_measure are CKL registers, read by CKC through a multiplexer addressed by a CKC register (`measure_address`, from the trainer or calibration). CKC reads a bin only while the synchronised ACKNOWLEDGE holds the bank static. The path from the bins to the CKC registers is cut by the clock groups, and the path from the address through the multiplexer to the same CKC registers is CKC to CKC and is timed in one CKC cycle. The command fields (MODE, CLEAR, GROUP, LEVELS, CYCLES and BEST) are CKC registers set before REQUEST rises and held until ACKNOWLEDGE falls, so the clock groups cut them too.

### Outputs

WORD and WORD_VALID go to a CKL register beside the lane, and 1.0 ns leaves about a third of the period to that wire and its setup. The CKC outputs drive static controls of the lane (codes, enables, mode) or the host, which read them many CKC cycles after a change, so a quarter of the CKC period is given away.

## Crossings

The clock groups hide every path between CKL and CKC, so we listed those paths. `flow/crossings.tcl` defines the two clocks with no groups and no exceptions, and reports up to 400 paths to each endpoint from one clock to the other at the slow library. It was run on the netlist that `flow/synth.tcl` made of the RTL at commit 82f1580 (main at 4e5d8c7 merged, `build/crossings/flow`), which gave 19,748 paths from CKC to CKL and 53,900 back. We read the start and end registers of every path, with bit indices merged.

| To | From | Why it is safe |
|---|---|---|
| first stage of hs_sync (ping, RUN, counters request, ACKNOWLEDGE, RUNNING, echo, counters acknowledge) | one register each | synchroniser |
| `measure.request_synchroniser.meta` | `measure_request` | synchroniser, fed by a CKC register of its own |
| `datapath.reset_meta`, `datapath.reset_n` (clear) | `sequencer.CKL_HOLD`, RSTN | reset synchroniser, released on CKL |
| `ping_synchroniser` (clear) | RSTN | released while its input is still at its reset value |
| `datapath.even_capture`, `datapath.odd_capture` | `registers.ORDER` | written while the detector is held, before a count is requested, and flushed by the count engine |
| `datapath.detector.hypothesis` | `sign_table.SIGNS` | written only while the detector is held |
| `datapath.gearbox` (WORD, WORD_VALID, collected, slot), `measure.jumping` | `registers.HALF` | taken only while EN is low, with CKL stopped and its domain in reset |
| `measure.cycle_count`, `low_zero`, `last_cycle`, `even_state`, `odd_state`, `increments`, `jumping`, `clearing`, `first_bits`, `second_bits`, `first_condition`, `second_condition` | `trainer.MODE`, `CYCLES`, `LEVELS`, `GROUP`, `CLEAR`, `after_count`, `calibration.pass`, `sequencer.STATE` | command fields and the port's owner, set before REQUEST rises and held until ACKNOWLEDGE falls |
| `measure.history`, `agreed`, `even_state`, `odd_state` | `registers.CAL_FLAG` | BEST is formed from the flags, which calibration writes before training, and calibration's own counts of ones do not use these registers |
| `registers.ERRORS`, `registers.BITS` | `errors_snapshot`, `bits_snapshot` | loaded after the acknowledge synchroniser |
| `registers.TRIM`, `registers.CAL_FLAG`, `trainer.*` | `measure.low`, `measure.high` | bins read after the acknowledge synchroniser, held until REQUEST falls |

Every listed path ends at a synchroniser or at a register whose source is held by a handshake or by the detector's hold. An earlier listing, on the netlist of run F1 (commit a4e183d), had `measure.request_synchroniser` fed by `training ? train_request : cal_request` in hs_logic, where `training` is a decode of the 4-bit `sequencer.STATE`, so a change of owner could put a short pulse ahead of the synchroniser. Since commit e9064af the selected request leaves a CKC register of its own, and the listing above shows that register alone. The runs in this note were all made on RTL from before that commit. Startpoints beyond the first 400 paths to one endpoint were not listed.

## Timing of the routed layout

The bench reads `6_final.odb` and the SPEF that the flow's own extraction wrote (`6_final.spef`), with one Liberty corner a session, and fails when any driver on a net has no parasitics.

The second run on the earlier logic stopped with "timing at slow left drivers without parasitics". We reproduced it on the stock gcd design run flat, as our flow is (`build/gcd_flat`), and on hs_prbs alone with our settings (`build/slice`). In both, the unannotated drivers were exactly the clock tree's dummy loads, 5 in gcd (`clkload0/Y` to `clkload4/Y`, CTS-0207 "Dummy loads inserted 5") and 3 in hs_prbs, and run F1 of the smaller logic later had 211 (54 and 157 on the two clocks). A dummy load is an inverter or buffer whose output has no net, so extraction has nothing to write for it, while OpenSTA still counts every output pin as a driver. Every driver on a net was annotated in these runs. The stock gcd configuration runs hierarchical (`build/gcd`), and there 51 drivers more were left unannotated, whose names the SPEF reader did not match to the hierarchical netlist, so that run was not used.

`flow/sta.tcl` therefore prints the list of unannotated drivers (`report_parasitic_annotation -report_unannotated`) and a line for every output pin without a net. The bench accepts an unannotated driver only when the same log names its pin as an output without a net. It fails on any other unannotated driver, on any partially annotated one, and on a summary whose count and list disagree. `sta.tcl` also lists every endpoint that fails setup or hold (`report_checks -slack_max 0`), since a worst slack names only one.

## Routing settings

`flow/measure.py LOGS` reads one run's log folder (`logs/ihp-sg13g2/hs_logic/base`) and prints the CPU time of every step (user plus system, from the time line that the flow appends to each step's log), the pin access of both routing steps, the violations and CPU time of every detailed-routing iteration, and the wire on each layer after global routing and after detailed routing. It exits non-zero when a step did not finish or a figure could not be read.

The review of the earlier logic found the router short of Metal2 where the pins are, with 86% of the wire on Metal2 and Metal3. Global routing alone on that logic's placement (`build/probe`, without pin access) put 84% there with 30% of every layer kept free, and moved the share of Metal4 and Metal5 from 14% to 35% when Metal2 and Metal3 kept 60% and 50% free and the layers above 10%. We then tried the settings on hs_prbs alone (991 cells, flow settings of commit 8c8f7e4 with the changes named, `build/slice`, three threads), whose first detailed-routing pass showed the same Metal2 shorts and spacing violations.

| Run | Change from the flow of commit 8c8f7e4 | First pass | Final | Global wire M2/M3/M4/M5 % | Detailed wire M2/M3/M4/M5 % | Pin access, both steps (CPU s) | Detailed iterations (CPU s) | All steps (CPU s) |
|---|---|---|---|---|---|---|---|---|
| s0 | none (65%, density 0.72, 0.3 on every layer) | 341 | 0 | 52/48/0/0 | 51/46/3/0 | 147 | 268 | 515 |
| s1 | 0.6, 0.5, 0.1, 0.1 | 176 | 0 | 42/48/9/1 | 46/45/8/1 | 143 | 159 | 398 |
| s2 | one site of padding | 312 | 0 | 46/48/3/3 | 45/48/4/3 | 64 | 266 | 412 |
| s3 | s1 and padding | 243 | 0 | 35/46/13/6 | 38/45/11/6 | 71 | 186 | 367 |
| s4 | 0.9, 0.6, 0.1, 0.1 | 154 | 0 | 14/47/36/3 | 34/45/19/2 | 152 | 127 | 374 |
| s5 | s4 at 45%, density 0.55 | 87 | 0 | 15/50/32/2 | 33/48/17/2 | 143 | 99 | 332 |
| s6 | s4 and padding | 166 | 0 | 10/42/37/11 | 23/41/25/11 | 67 | 115 | 267 |
| s7 | s6 at 50%, density 0.60 | 153 | 0 | 16/50/33/1 | 33/48/18/1 | 70 | 111 | 274 |
| s8 | s7 without routability-driven placement | | | | | | | stopped in global routing when the smaller logic landed |

Detailed routing alone from the global routing of s1 gave the same 176 and 0 violations with `DISABLE_VIA_GEN` (d1, 260 CPU s on three threads) and on one thread (d3, 250 CPU s). With the via-in-pin layers set to Metal1 (d2) it stopped at once with DRT-0073, no access point for `sg13g2_nand4_1` pin A. Padding halved pin access, and the router's log shows why. It formed 995 access groups in s6, one a cell, against 443 groups of abutting cells in s4.

On the smaller logic (main at 891f43d, merged at 3295140) each run is the bench itself (`python3 benches/flow.py`, `SIGNOFF_DIR=build/runs/NAME`), run from a copy of the commit named, with three threads unless noted. The global-routing layer split is 0.9, 0.6, 0.1 and 0.1 from Metal2 to Metal5 in every run, and padding is one site.

| Run | Commit | Settings | First pass | Final | Global wire M2/M3/M4/M5 % (mm) | Detailed wire M2/M3/M4/M5 % (mm) | Bench CPU s | Wall s | Rows |
|---|---|---|---|---|---|---|---|---|---|
| F1 | a4e183d | 50%, density 0.60, timing- and routability-driven placement, reports after every step, IR drop | 1,975 | 0 | 10/42/39/9 (457) | 20/41/30/8 (463) | 2,369 | 1,399 | all met |
| F2 | 2f4dd9c | 40%, density 0.50, no routability-driven placement, no reports after each step, no IR drop | 1,947 | 0 | 11/44/38/8 (492) | 19/43/30/7 (497) | 1,940 | 1,059 | all met |
| F3a | 97f1971 | F2 without timing-driven placement or repair after global routing, two threads | 1,993 | 0 | 10/43/38/9 (518) | 18/41/32/9 (524) | 1,742 | 1,169 | all met |
| F3b | fe9426b | F3a with ABC mapping for area, one thread | | | | | | | stopped at detailed routing, since it had 13,166 cells after synthesis against 11,473 |
| F4 | 4f41d3c | F3a routed on Metal2 to Metal4 alone, with 40% of Metal3 kept free | 2,141 | | 10/52/38/0 (520) | | | | stopped after the first detailed-routing iteration, which cost 491 CPU s as in F3a |
| F5 | bea8e7e | F3a's settings on one thread | 1,993 | 0 | 10/43/38/9 (518) | 18/41/32/9 (524) | 1,662 | 1,857 | all met |
| G1 | b7970f1 | F3a's settings with synthesis by `flow/synth.tcl` (9,330 cells), two threads | 1,728 | 0 | 10/43/38/9 (465) | 19/42/31/9 (470) | 1,716 | 1,090 | all met |
| G2 | adcaf36 | G1's settings on one thread | 1,728 | 0 | 10/43/38/9 (465) | 19/42/31/9 (470) | 1,659 | 1,704 | all met |
| M | a222224 | F3a's settings through `make flow` (`signoff sim` on a copy of the configuration, folder `build/signoff/flow.sim.flow`), three threads | 1,993 | 0 | 10/43/38/9 (518) | 18/41/32/9 (524) | 1,832 | 1,366 | all met |

| Step (CPU s) | F1 | F2 | F3a | M | F5 | G1 | G2 |
|---|---|---|---|---|---|---|---|
| Synthesis | 65 | 64 | 63 | 71 | 67 | 32 | 32 |
| Floorplan | 32 | 9 | 9 | 10 | 7 | 9 | 7 |
| Placement | 304 | 182 | 70 | 123 | 50 | 67 | 46 |
| Clock tree and repair after it | 91 | 41 | 49 | 47 | 30 | 51 | 31 |
| Global routing (pin access included) | 220 | 179 | 153 | 155 | 146 | 154 | 141 |
| Detailed routing, pin access | 47 | 51 | 55 | 57 | 55 | 53 | 50 |
| Detailed routing, iterations | 1,321 | 1,197 | 1,125 | 1,140 | 1,100 | 1,140 | 1,156 |
| Detailed routing, rest of the step | 80 | 77 | 83 | 81 | 76 | 77 | 72 |
| Fill, merge and final report (extraction) | 119 | 51 | 48 | 51 | 43 | 46 | 40 |
| All steps, from the logs | 2,280 | 1,852 | 1,656 | 1,735 | 1,575 | 1,629 | 1,575 |
| Bench (flow, timing at both corners, every process) | 2,369 | 1,940 | 1,742 | 1,832 | 1,662 | 1,716 | 1,659 |

| Iteration (violations, CPU s) | F1 | F2 | F3a | G1 |
|---|---|---|---|---|
| 0 | 1,975, 497 | 1,947, 440 | 1,993, 485 | 1,728, 433 |
| 1 | 169, 513 | 146, 439 | 121, 460 | 150, 442 |
| 2 | 76, 239 | 72, 163 | 44, 170 | 73, 208 |
| 3 | 1, 5 | 3, 4 | 0, 10 | 2, 6 |
| 4 | 1, 0 | 3, 0 | | 2, 0 |
| 5 | 0, 67 | 0, 151 | | 0, 51 |

Utilisation and density barely moved the first pass on the whole logic (1,975 at 50%, 1,947 at 40%), unlike on hs_prbs alone. The first three iterations each cost about as much as a whole pass, however many violations are left, so detailed routing costs about 1,100 to 1,300 CPU s at 9,330 or 11,473 cells whatever the settings tried. The savings came from the steps around it. Threads add CPU time without changing the result. Runs F5, F3a and M are the same settings on one, two and three threads, with the same violations and slacks, and took 1,662, 1,742 and 1,832 CPU s. Synthesis with ABC's own mapping (G1) left 19% fewer cells and a first pass with 13% fewer violations, but its third iteration and a final one cost more, so the whole run saved only 26 CPU s against F3a on two threads. The settings kept are those of G1 on one thread, run G2, which took 1,659 CPU s against 1,662 for F5. It is the cheapest run that routes clean with no negative slack, and still 159 CPU s over the 1,500 s that CI gives the flow. G2's detailed routing used the same iterations as G1 (1,728, 150, 73, 2, 2 and 0 violations).

## Results

Run G2 (commit adcaf36, `build/runs/g2`), with the settings kept, on one thread:

| Figure | Value |
|---|---|
| Cells after synthesis | 9,330 (1,685 flip-flops) |
| Route violations | 0 |
| Setup slack, slow | +0.109 ns |
| Hold slack, slow | +0.267 ns |
| Setup slack, fast | +0.869 ns |
| Hold slack, fast | +0.040 ns |
| Failing endpoints, slow and fast, setup and hold | none |
| Dummy loads without a net, each corner | 82, every unannotated driver |
| Bench CPU time | 1,659 s (27.7 minutes), 1,704 s of wall time |

Run G1 gave the same five figures on two threads in 1,716 CPU s.

The CI run of commit f9165e3 (bench flow inside `signoff run`, one thread) synthesised 9,272 cells with 1,685 flip-flops and gave 0 violations, +0.139 and +0.268 ns at slow and +0.840 and +0.071 ns at fast (setup, then hold), with no failing endpoint, in 1,190 CPU s for the bench and 1,116 s in the flow's steps (29 s synthesis, 6 s floorplan, 42 s placement, 27 s clock tree, 96 s global routing, 883 s detailed routing, 33 s fill, merge and report).

With the flow's own synthesis (11,473 cells, 1,685 flip-flops), runs F3a, F5 and M gave 0 violations, +0.126 and +0.199 ns at slow and +0.856 and +0.070 ns at fast (setup, then hold), with no failing endpoint. Run M took them through `make flow` (commit a222224), and `signoff sim` judged all five rows met at typical.

In runs F1 and F2 the worst slack at both corners was positive as well, so no endpoint failed there either, although their timing script did not yet list failing endpoints. F1 gave +0.268 and +0.254 ns at slow and +0.833 and +0.095 ns at fast, and F2 gave +0.359 and +0.264 ns at slow and +0.886 and +0.095 ns at fast.

## Earlier logic

The first version of the logic (18,603 cells after synthesis, 2,257 flip-flops) was routed twice. The first run placed the core at 45% and kept ABC's buffers, and it was stopped when detailed routing had used 25 CPU minutes at 40% of its first iteration. The second (`make flow` with `FLOW_CORES=8` on commit a11f972, 65% and a density of 0.72, 0.3 on every layer) routed clean in 15,104 CPU s, 13,316 of them in detailed routing (9,641 violations after the first iteration, then 5,035, 4,795, 277 and none). Its pin access took 710 CPU s in detailed routing alone, against 47 to 55 s with padding on the smaller logic. The flow's own final report gave a worst setup slack of -0.16 ns at `measure.zero_smaller` at the slow library, and the bench stopped in its timing step on the dummy loads described above. That logic through the tree step took 927 CPU s at commit 664778a (`build/cur`), 398 s of it in global placement, whose routability mode ran 15 iterations, reverted after 14 of them and ended without reaching its target.
