# Logic through OpenROAD

The logic (hs_logic and everything under it in `rtl/`) is taken from RTL to GDS by the stock OpenROAD-flow-scripts in `$FLOW_HOME`, platform ihp-sg13g2. `flow/run.sh` calls the flow's own Makefile with our `flow/config.mk`, from a folder under `build/`, so that every log, report and result lands there and the flow's tree is never written. The bench `flow` (`benches/flow.py`) empties its folder, runs the whole flow and then times the routed layout once for each Liberty corner. Because a run takes far longer than the CI budget allows, the bench is not in `signoff/hogslice.toml`: `make flow` adds it to a copy of the configuration under `build/` and runs it there, and the five flow rows stay in `signoff/pending`.

## Flow settings

- Synthesis is the flow's own yosys with `SYNTH_HDL_FRONTEND = slang`, which calls the built-in `read_slang` on all of `rtl/*.sv` at once. It needs no plugin and reads the SystemVerilog as written.
- ABC maps against the slow library (`LIB_FILES`), and the floorplan removes ABC's buffers (`REMOVE_ABC_BUFFERS`) before the resizer buffers again where it needs to.
- The core is placed at 65% utilization with a placement density of 0.72.
- `CORNERS = slow fast` with the kit's 1.08 V 125 C and 1.32 V -40 C libraries, so every repair sees both corners. Hold is repaired with a margin of 50 ps and setup with 20 ps.
- The clock tree uses clusters of 8 sinks at most, because Liberty limits every pin to a fanout of 8, and a buffer distance of 100 um.
- Timing is not repaired inside the tree step (`SKIP_CTS_REPAIR_TIMING`). `flow/post_cts.tcl` reads the SDC again with `::clock_tree_built` set, repairs, and legalises. The SDC path is passed as `HS_LOGIC_SDC`, because the flow unsets `SDC_FILE` by then.
- Routing tracks follow the cell grid (0.48 um across, 0.42 um up, Metal1 to Metal5) and global routing keeps 30% of every layer free.
- Fill uses `sg13g2_fill_1` and `sg13g2_fill_2` only, with no decap cells.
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

### Demux outputs

The bench lane (`benches/capture.py`, `benches/lane_run.py`) samples the demux outputs at the CKL pin plus an estimated tree delay of 150 ps, and prints the least setup and hold of every output at the edge that captures it. In the CI run of commit 866c9c4 these were 956 / 1350 ps at typical, 979 / 1312 ps at slow and 917 / 1377 ps at fast. We take the least setup (917 ps) and the least hold (1312 ps) over the corners. Each output is then stable from 0.150 - 0.917 ns to 0.150 + 1.312 ns about the CKL pin edge that captures it. Counted from the edge at or before the capture, the latest change is at 3.2 + 0.150 - 0.917 = 2.433 ns and the earliest at 0.150 + 1.312 = 1.462 ns. With propagated clocks the flow then checks that the capture registers, at their real tree delay, sample inside the window that the lane measured. The lane runs with BSEL high. It also prints the windows that every group would have with its divider in the other phase and its order bit flipped, which is what BSEL low can leave, and those are held positive by own rows of the configuration; the input delays above were not yet taken from them.

The ORDER swap sits ahead of the capture registers, so every Q pin reaches both the falling-edge register (`datapath.even_capture`) and the rising-edge one (`datapath.odd_capture`). A group's order bit is set exactly when its divider started in the other phase, so a pin that reaches the other register also changes in step with the other edge. Every Q pin therefore gets the window from both edges, and two false paths drop the rising-edge window at `even_capture` and the falling-edge window at `odd_capture`.

### Held registers

`registers.ORDER` and `sign_table.SIGNS` change only while RUN is low, and the detector takes no data until `DETECTOR_SETTLE` CKL cycles after it sees RUN through its synchroniser. A false path from them to CKL says so in the SDC, beside the clock groups that also cut it. Codes (`registers.CODE` to D) and tables (`registers.TABLE` to `sign_table`) stay on CKC and are timed in one CKC cycle.

### Outputs

WORD and WORD_VALID go to a CKL register beside the lane, and 1.0 ns leaves about a third of the period to that wire and its setup. The CKC outputs drive static controls of the lane (codes, enables, mode) or the host, which read them many CKC cycles after a change, so a quarter of the CKC period is given away.

## Crossings

The clock groups hide every path between CKL and CKC, so we listed those paths. `flow/crossings.tcl` defines the two clocks with no groups and no exceptions, and reports up to 400 paths to each endpoint from one clock to the other at the slow library. It was run on the synthesised netlist of the first run below (12,823 paths from CKC to CKL, 30,136 back), and not repeated on the last one, whose registers come from the same RTL. We read the start and end registers of every path, with bit indices merged.

| To | From | Why it is safe |
|---|---|---|
| first stage of hs_sync (ping, RUN, counters request, ACKNOWLEDGE, RUNNING, echo, counters acknowledge) | one register each | synchroniser |
| `datapath.reset_meta`, `datapath.RESET_N` (clear) | `sequencer.CKL_HOLD`, RSTN | reset synchroniser, released on CKL |
| `ping_synchroniser` (clear) | RSTN | released while its input is still at its reset value |
| `datapath.even_capture`, `datapath.odd_capture` | `registers.ORDER` | written while the detector is held, before a count is requested, and flushed by the count engine |
| `datapath.detector.hypothesis` | `sign_table.SIGNS` | written only while the detector is held |
| `measure.cycle_count`, `even_state`, `odd_state`, `increments`, `jumping`, `history` | `trainer.CYCLES`, `MODE`, `GROUP`, `LEVELS`, `sequencer.STATE`, `registers.CAL_FLAG` | command fields, set a CKC cycle before REQUEST rises and used after the request synchroniser |
| `registers.ERRORS`, `registers.BITS` | `errors_snapshot`, `bits_snapshot` | loaded after the acknowledge synchroniser |
| `registers.TRIM`, `registers.ORDER`, `trainer.*` | `measure.COUNTS`, `measure.error_sum`, `measure.error_carry` | read after the acknowledge synchroniser, held until REQUEST falls |

Every listed path ends at a synchroniser or at a register whose source is held by a handshake or by the detector's hold. Note that `measure.request_synchroniser.meta` is fed through a multiplexer selected by `sequencer.STATE` (calibration or training request), which is logic ahead of a synchroniser. We read that calibration drops its request on done and on time-out before training begins, but we did not follow every exit from TRAIN, so whether the multiplexer can pass a short pulse there is still open. Startpoints beyond the first 400 paths to one endpoint were not listed.

## Failures met

**Routing far over its CPU budget.** The first run placed the core at 45% and kept ABC's buffers. Global routing took 714 CPU s, 313 s of it (wall) in pin access, and the detailed router had used 25 CPU minutes when its first iteration was 40% done, so we stopped it. Global routing had used only 22% of the routing resources, so the core is now at 65% and the floorplan removes ABC's 2,712 buffers. This did not shorten routing much, because the wire length after global routing only fell from 1.15 m to 1.11 m. Routing is still the larger part of the CPU time (see below) and is not fixed.

**Setup at slow.** Two CKL paths miss 3.2 ns at the slow library once wires are estimated:

- the PRBS checker's saturating error counter (`datapath.prbs.ERRORS`, 16 bits plus a 5-bit word count, then saturation, in one cycle);
- the count engine's comparison `zero_smaller <= zero_count < one_count` in hs_measure (13 bits).

In the first run (ABC at typical) the resizer left a worst slack of -0.416 ns after global routing at `measure.zero_smaller`. ABC now maps against the slow library, and the worst slack after global routing became -0.484 ns, at the same register, with 15 endpoints failing. Parallel-prefix adders (`SWAP_ARITH_OPERATORS`) were tried and stopped after ten minutes of synthesis, which was mapping every adder of the design in four architectures. Repair cannot close these paths, and the fix belongs in the RTL:

- hs_prbs can register the sum in the cycle after `word_errors_valid` and saturate it in the next, because the gearbox delivers a word at most once in four CKL cycles;
- hs_measure can compare the registered `zero_compared` and `one_compared` one cycle later, at the cost of one more stage in its SUM loop.

Neither change has been made or simulated. The report after global routing of the bench run
(`5_global_route.rpt`) shows why the comparison is slow: it was mapped as a ripple chain of 22
gates from `measure.one_count[0]` to `measure.zero_smaller`, 3.11 ns of logic at the slow library
after a clock-to-output of 0.30 ns, where 2.62 ns were left. A comparison split into two halves
whose results are registered, or a carry-lookahead form, would each take about half the levels.

**Detailed routing does not finish.** In the run of the bench at commit 30ddf16 (`signoff sim signoff/hogslice.toml flow` with the bench then in the configuration, folder `build/signoff/hogslice.sim.flow`), pin access took 11.8 CPU minutes and the first iteration of the detailed router took 65 CPU minutes and left 9,220 violations. Most of them were on Metal2 (3,772 shorts and 2,457 spacing violations, against 503 shorts on Metal3). The second iteration took 42 CPU minutes and brought them down to 4,429. The run was stopped early in the third iteration, so it printed no figures. The cause of the violations has not been established. The candidates are the denser core (65% and a placement density of 0.72 against 30% of every layer held back) and the tracks, which differ from the platform's own on Metal1, Metal2 and Metal5.

## Second run, with eight threads

`make flow` with `FLOW_CORES=8` on commit a11f972 (the RTL with the calibration's rounding and the
half-speed mode; clone /tmp/lead/fl, folder build/signoff/flow.sim.flow) ran the whole flow in 47
minutes of wall time and 15,104 CPU s by the flow's own logs, 13,316 s of them in detailed routing.
The settings were those above. Detailed routing converged this time: 9,641 violations after the first
iteration, 5,035, 4,795, then 277 after the fourth, and none after the last, so the flow's DRC report
(`5_route_drc.rpt`) is empty. The flow's own final report (`6_finish.rpt`, both corners loaded in
one session) gives a worst setup slack of -0.16 ns and a total of -0.45 ns, at
`measure.zero_smaller` at the slow library, and every hold path met. It also reports two pins over
the fanout limit of 8, one of them `registers.ORDER[0]`.

The bench then failed in its own timing step, one corner a session on `6_final.odb` with its
parasitics, with "timing at slow left drivers without parasitics". So it printed no figure, and the
five rows stay open. Why drivers were left without parasitics has not been established. The run is
the second attempt at these rows. It shows that routing closes given the threads, and that the
comparison in hs_measure is still the worst path. The total of -0.45 ns means that other endpoints
fail as well, and the report does not list them.

## Results

The bench has not yet completed a run, so none of its rows has a figure. What the flow's own logs of the run above give, up to global routing, is listed here (the resizer's session, both corners loaded at once).

| Figure | Value |
|---|---|
| Cells after synthesis | 17,252 (2,060 flip-flops) |
| Cells after global routing | 17,639 |
| Core area | 0.419 mm2 |
| Wire length after global routing | 1.11 m |
| Worst setup slack after global routing | -0.484 ns (`measure.zero_smaller`), 15 endpoints failing |
| Worst hold slack after global routing | +0.092 ns |
| Violations after the first and second detailed-routing iterations | 9,220 and 4,429 |

## CPU time

The CPU time of each step of the same run, from the flow's logs, is given below. The flow is to take 15 CPU minutes in all, and it is well past that before detailed routing is done.

| Step | CPU s |
|---|---|
| Synthesis (yosys, read_slang and ABC) | 94 |
| Floorplan, tracks and grid | 25 |
| Placement (global, resizing, detailed) | 386 |
| Clock tree and repair after it | 128 |
| Global routing (pin access included) | 968 |
| Detailed routing, pin access | 710 |
| Detailed routing, first iteration | 3,899 |
| Detailed routing, second iteration | 2,535 |
