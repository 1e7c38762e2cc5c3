# Logic

The logic has two clock domains. On CKC (25 MHz, always running) sit the sequencer, the calibration and training loops, the register block and the builder of the detector's decision table. On CKL (312.5 MHz, the lane's phase-A divider) sit the capture flops with their order swap, the detector, the gearbox, the PRBS7 checker and a bank of count bins beside the captured slicer bits. The two clocks are asynchronous, and every path between them is either a synchroniser input or a value that a protocol holds static while the other side uses it.

## Where the loops run

The search loops run on CKC, in hs_calibrate and hs_train, and only the counting runs on CKL, in hs_measure. We chose this split because the trims, thresholds, tables and order bits must be CKC registers anyway to survive idle, so a loop on CKC writes them directly and no code is ever handed across the boundary while it moves. The CKL side keeps only what has to see every decision: sixteen signed bins and the local PRBS7. A count is a four-phase handshake: the CKC loop sets the command fields, raises the request, waits for the synchronised acknowledge, reads the bins one at a time while the acknowledge is high (when they cannot change), and then drops the request. Every wait of the handshake has a time-out. The loops run at 25 MHz and the lane trains once, so every sum, comparison and table term is formed on CKC from one bin a cycle.

## Count bank

Each bin is 12 bits, signed. The command fields (MODE, CLEAR, GROUP, LEVELS, CYCLES) and the bin address are CKC registers of the loop that owns the port, set a CKC cycle before the request and held until the acknowledge falls. With CLEAR low a count adds to the bins that the last one left. Two UIs of a group are counted each cycle: the even decision and the odd one, each with its sent bit b0 and the line bit b1 before it.

| MODE | Bins | Use |
|---|---|---|
| 0 ones | bin k counts the ones of slicer k, k < 12 | calibration, 32 cycles |
| 1 seed | bin g counts group g's agreements with the local PRBS7, seeded first | alignment |
| 2 agreement | bin 4 + g as for seed, without seeding | order check, in swapped order after a seed count in plain order |
| 3 joint | bin {b1, p}, with p the bits of GROUP's slicers under LEVELS, counts +1 for a sent 1 and -1 for a sent 0 | placement |
| 4 hits | bin 4 level + 2 b0 + b1 counts that slicer's ones, and bin 12 + 2 b0 + b1 counts the UIs N[b0][b1] | tables, all three slicers of GROUP at once |

The placement error of a candidate is 2 CYCLES less the sum of |bin| over the bins whose pattern lies inside LEVELS, which is twice the MAP error of the joint counts, and the tracker needs only its order and ties. The order bit of a group is set when its swapped-order agreement (bin 4 + g) exceeds its plain one (bin g). A table entry S (log2 P(out | 1, prev) - log2 P(out | 0, prev)) takes P(1 | b0, b1) = max(h, 1) / N and P(0 | b0, b1) = max(N - h, 1) / N from one hit bin and one condition bin per term, four terms an entry with one logarithm. The product's table count is 2,032 cycles, 16 PRBS7 periods, so that N is 1,024, 1,024, 1,024 and 992 for (b0, b1) of (1, 1), (1, 0), (0, 1) and (0, 0) from any start, and the reference tables of the logic bench use the same exact N for its 254 cycles.

Calibration counts all twelve slicers at once and then updates one trim a cycle from its bin. After the seven steps of the search end on the offset-binary code u, it counts at u with CLEAR, sets every trim to high = min(u + 1, 127), and counts again into the same bins. The trim stays at high when the bin holds more than 64 ones and goes back to high - 1 otherwise. For a noiseless count that falls as the code rises this gives the trims of the rule it replaces, which rounded from the last kept trial (u) and the last cleared one (u + 1), except at the bottom of the range: with every bit cleared that rule had no kept trial and stayed at -64, while two counts that put the half-ones point nearer to -63 now give -63 (tb_hs_calibrate has the case).

No count or sum on CKL is wider than 6 bits in one cycle. A bin is a 6-bit low part and a 6-bit high part. The low part takes a registered increment of -2 to 2 and leaves its carry or borrow in a register, and the high part takes that a cycle later, so the bank drains for two cycles after the last counted one before it acknowledges. The cycle count is split the same way, and its 12-bit end test goes into a register. Every count but a ones count takes its slicer bits through one more register, because the capture flops also drive the detector's select trees, and that shifts its window by a cycle of the same stream.

## Detector

The detector holds only selects between the slicer bits and the decision. hs_signs forms a decision table of 256 bits on CKC, one entry a cycle while the detector is held: for each UI pair, previous decision and pattern of the six slicer bits, the sign of the sum of the six table entries (a sum of zero decides 0). The CKL data path is the capture, a registered 64-to-1 select of that table for both previous decisions, and the four-deep select chain.

The tables and codes change only while RUN is low, and a host write is taken only after RUN has been low for a whole CKC cycle, so the CKL side has seen the hold by then. The sequencer raises RUN only when the decision table follows the tables. The CKL side then waits two synchroniser flops and DETECTOR_SETTLE cycles before it takes data. For the flow, the decision table, TRIM and THRESHOLD behind the codes, ORDER, the count bank's command fields and the bins read on CKC are static sources (the two clocks go in asynchronous groups).

## Interface

The ports are unchanged from the logic top of the hogslice architecture (Leaf blocks). RDATA is registered, one CKC cycle after ADDR, and resets to zero, so it is known in reset whatever ADDR is.

| Address | Register | Notes |
|---|---|---|
| 0x00 | CONTROL | bits below; a write always sets SLEEP and RETRAIN, and sets HALF or BSEL only with its enable bit and only in idle |
| 0x01 | STATUS | state and status code from the tables below |
| 0x04, 0x05 | ERRORS, BITS | CKC copies of the checker's counters, refreshed about every 0.25 us while the CKL domain runs; they restart at zero at every release of the CKL reset |
| 0x20 + k | THRESHOLD | a write saturates to -64..63 and is taken as for TABLE |
| 0x40 + n | TABLE | a write while RUN is high, or in the first CKC cycle after RUN falls, is dropped and the register keeps its value; a write of the trainer in the same cycle wins over the host's |

The ERRORS port is the same CKC copy. The checker seeds on word 1 after each release and counts from word 2.

| CONTROL bit | Name | Write | Read |
|---|---|---|---|
| 0 | SLEEP | taken in POWER_UP, CLOCK_WAIT, RUN and FAULT, and held until then in the other states | value |
| 1 | RETRAIN | one-cycle pulse, taken in RUN, FAULT and IDLE | 0 |
| 2 | HALF | 625 MBd, reset 0 | value |
| 3 | BSEL | CKB edge that releases the B dividers (1: falling), reset 1 | value |
| 4 | HALF_WRITE | HALF is written only when this bit is set | 0 |
| 5 | BSEL_WRITE | BSEL is written only when this bit is set | 0 |

A write of 0x0001 therefore sleeps and keeps HALF and BSEL, and 0x0015 sets HALF alone.

| STATE | Name | Leaves for |
|---|---|---|
| 0 | POWER_UP | CLOCK_WAIT after BIAS_CYCLES, SLEEP_ENTER on SLEEP |
| 1 | CLOCK_WAIT | CALIBRATE after two round trips of a toggle through CKL, SLEEP_ENTER on SLEEP |
| 2 | CALIBRATE | TRAIN (CAL high here only) |
| 3 | TRAIN | SIGNS |
| 4 | SIGNS | START when the decision table follows the tables, RUN rises |
| 5 | START | RUN when the detector reports running |
| 6 | RUN | LOCKED high |
| 7 | SLEEP_ENTER | IDLE one CKC cycle after the CKL reset is asserted, EN falls |
| 8 | IDLE | WAKE when SLEEP is cleared and the decision table is current |
| 9 | WAKE | START (trained) or CALIBRATE after WAKE_CYCLES, two round trips and with the decision table current |
| 10 | FAULT | POWER_UP on RETRAIN, SLEEP_ENTER on SLEEP |

In FAULT the detector is held, the CKL domain is in reset, EN stays high and CAL low. Two round trips prove CKL, because a runt pulse when EN fell can leave the echo flop at either value. A table write while the detector is held in WAKE starts a rebuild of the decision table, and WAKE ends only once it is done, so the detector never runs on a table being rewritten. Such a write delays the resume by the rebuild. A write in the last two CKC cycles of WAKE comes too late for SIGNS_READY to fall before RUN rises. The detector then runs on the decision table of the earlier tables, which is not rebuilt while RUN is high, and the new entry reaches it at the next hold.

| STATUS[7:4] | Cause |
|---|---|
| 1 | no CKL within CLOCK_TIMEOUT after power-up |
| 2 | a calibration count not answered within COUNT_TIMEOUT |
| 3 | a training count not answered within COUNT_TIMEOUT |
| 4 | every slicer of a group flagged |
| 5 | group 0 below the minimum agreement after SEED_TRIES seeds |
| 6 | a group below the minimum agreement in both orders |
| 7 | no CKL within CLOCK_TIMEOUT on wake |
| 8 | the detector not running within START_TIMEOUT |
| 9 | the decision table not current within SIGNS_TIMEOUT in SIGNS, or within WAKE_CYCLES + SIGNS_TIMEOUT in WAKE |

## HALF and BSEL

HALF and BSEL are taken only when EN is low, SLEEP is set and no RETRAIN is pending, that is in IDLE, which the sequencer cannot leave at the edge that takes them. EN therefore stays low across that edge, and the dividers are released again with the new BSEL when the lane wakes. A write at any other time leaves both unchanged, and reading CONTROL back shows what was taken. A write that changes either value clears the sequencer's trained state, so the next wake calibrates and trains before RUN rises. A change of HALF also marks the decision table out of date, and IDLE waits for its rebuild (256 CKC cycles) before it wakes.

To bring the lane up at half speed, a host writes SLEEP at once after reset, while the sequencer is still in POWER_UP (BIAS_CYCLES, 10 us) or CLOCK_WAIT. The sequencer then goes to IDLE without calibrating. The host writes 0x0015 (HALF with its enable, SLEEP kept) and then 0x0000, and the wake calibrates and trains at half speed. A host that misses POWER_UP gets a full-speed training first, and sleeps, sets HALF and wakes as above.

HALF reaches CKL registers with no synchroniser: the gearbox's slot and word registers and the count engine's `jumping`. BSEL reaches no CKL register and drives hs_clkctl in the lane. Both change only while EN is low, when CKL is stopped and the CKL domain is held in reset, and they are static by the time that reset is released on CKL after the wake. That is why neither needs a synchroniser.

## Order after wake

We keep no order check after a wake. The logic relies on two facts instead. hs_clkctl restarts every divider in the same phase after every wake (the specification's row group_order, measured by bench clocks), and BSEL cannot change under trained codes, because a change is taken only in idle and clears the trained state. The order bits found in training therefore hold through idle. A check after wake would add counts and reads from CKC to a resume that must stay under 1 us.

## Parameters

Counts are in cycles of the clock named. The product values are the defaults of hs_logic.

| Parameter | Clock | Product | Reason |
|---|---|---|---|
| BIAS_CYCLES | CKC | 250 | 10 us of bias start-up |
| CLOCK_TIMEOUT | CKC | 250 | 10 us for CKL to answer |
| WAKE_CYCLES | CKC | 13 | 520 ns, above the 500 ns the DAC currents take to settle |
| SETTLE_CYCLES | CKC | 13 | the same settling after every code change in calibration and training |
| START_TIMEOUT | CKC | 64 | |
| SIGNS_TIMEOUT | CKC | 1024 | the table takes 256 cycles |
| COUNT_TIMEOUT | CKC | 1024 | 41 us, above the longest count (2032 CKL cycles of 3.2 ns, at either speed) |
| ALIGN_CYCLES | CKL | 128 | 256 bits a group, minimum agreement 7/8 |
| PLACE_CYCLES | CKL | 512 | W = 1024 bits a group |
| TABLE_CYCLES | CKL | 2032 | 16 PRBS7 periods, 4,064 UIs a group |
| SEED_TRIES | | 4 | |
| RANGE_CODES | | 45 | see below |
| DETECTOR_SETTLE | CKL | 4 | |

RANGE_CODES is 45 because 120 mV at 2.7 mV, the smallest step that the specification allows, needs 44.4 codes. The measured typical steps of 2.97 and 3.17 mV would need 41 and 38. With 45 an unflagged slicer reaches 120 mV on both sides at any step within the limit, at the price of flagging a slicer whose trim lies above 18 or below -19 codes, more than five times the 10 mV offset sigma that the architecture targets. The placement searches the same -45..45.

The table scale S is 127 / ceil(log2(2 TABLE_CYCLES)), so 10 at the product's window, because no condition count exceeds the window and an entry is then at most S log2(2 TABLE_CYCLES). The logarithm has five fraction bits and is within 0.035 of log2 from 1 to 8191 (tb_hs_log2). Entries are rounded to nearest with halves away from zero and saturated to -127..127.

With the defaults a placement candidate takes about 2.6 us (settling, handshake and 512 CKL cycles), so training takes about 3 ms. That figure is estimated from the cycle counts and was not simulated at the product values.

## Benches

| Bench | Checks |
|---|---|
| tb_hs_detector | decisions against a plain sum, select and decide, with the decision table from hs_signs; no output while held, release exactly 2 + DETECTOR_SETTLE cycles after RUN |
| tb_hs_calibrate | trims and flags on scripted slicers, saturation at -64 and 63, the strict half rule, nine counts with only the last one adding to the bins, rounding from the two counts at the ends of the range and at a sum of exactly 64, a stalled count |
| tb_hs_place | the tie rule on scripted errors |
| tb_hs_measure | the bins on a scripted PRBS7 line: seed and agreement counts of every group, ones of 64 and of 128 across the low part, the exact N of a 2,032-cycle hits count for both group parities, joint bins of both signs |
| tb_hs_log2 | every count from 1 to 8191 |
| tb_hs_prbs | generator and checker against a bit-serial reference, exact error counts, COUNT_FROM and COUNT_WORDS, no resynchronisation, stuck streams, saturation at 6 and 16 bits, the word index stopped at COUNT_FROM (also past 256), whole-word errors at strobes one cycle in three, and ERRORS and BITS never seen half added |
| tb_hs_sequence | hs_logic on a scripted lane: trims, flags, order bit, placement, the error of every candidate against the whole bank, tables, error-free PRBS7, the CKL reset ahead of every EN fall, idle and wake, dropped writes, a table write in WAKE (RUN waits for the rebuilt decision table, which is never rebuilt under RUN), HALF and BSEL not taken with EN high, a change in idle clearing the trained state and the wake calibrating and training, each field written alone, SLEEP in POWER_UP after a reset, every status code from 1 to 7 |
| hs_playback | the cases in tests/cases, through tests/test_rtl.py |

On the scripted lane (`make rtl`, build/rtl/tb_hs_sequence.log) data resumed 608 ns after EN rose, with WAKE_CYCLES at 13 and CKC at 25 MHz. Status codes 8 and 9 have no case, because a working CKL domain and a quiet register port cannot produce them.

The late reset checks of tb_hs_gearbox and tb_hs_prbs are removed. They ran after earlier cases, so they could not fail, and the reset test of the logic bench, which holds every input at X and fails on any unknown output, replaces them. hs_playback keeps its check in reset, which runs before any case.

`make rtl` also lints the design with Verilator (`-Wall` without the empty-pin warning) and synthesises hs_logic and hs_detector in Yosys (generic `synth`, flat). On commit e9064af, with the bank of bins, the new checker and the CONTROL rule together, it printed 10,515 cells for hs_logic and 1,011 for hs_detector (build/rtl/synth_hs_logic.log and synth_hs_detector.log), against 16,862 and 1,011 on commit 53d3ea1. The flow's own synthesis, which is the count that matters for routing, is in the flow note.

The logic bench (`benches/logic.py`, bench logic) trains the logic in closed loop on the lane model. Its run `half` brings the lane up from reset at half speed as described above, trains with HALF set on a 625 MBd lane (PRBS7 symbols of two UIs through the typical corner's stored pulse, with B even swapped), and checks the order bit, the flags against the model's, the model's error rate on the trained codes and tables, and 1,024 words of data (case `half`). It then sleeps, clears HALF in idle, gives the model the full-speed lane, wakes, and checks that calibration and training run again and that the result is judged as the other full-speed trainings are (case `half_change`). The half-speed pulse of the lane itself, with its lower CTLE peaking, is only in `make lane-half`. Run as `signoff sim signoff/hogslice.toml logic -j 2`, the bench printed `cpu_seconds = 105.8` on commit 53d3ea1, before these two cases, and `cpu_seconds = 119.4` on commit 3d93bea, with `failures = 0` in both.

## Planted checks

Two checks of the logic bench were strengthened so that they can fail: the stopped clock in idle is counted as CKL edges over 2 us instead of reading CKL once when EN falls, and the calibration case compares the flagged slicers with the set that the model's offsets give. Each was shown to fail once on a copy of the project's rtl, tb, benches, model and tests/cases under build/, with a deliberate test bug applied by `patch -p1`, and the bench run there as `SIGNOFF_DIR=$PWD/run python3 benches/logic.py`. The same patches applied to copies that held the bench as it was before (tb_hs_logic.sv and logic.py of commit 53d3ea1) gave `failures = 0`.

The clock patch raises EN for one CKC cycle in every 32 in IDLE, which the CKL domain, held in reset, cannot notice:

```
Deliberate test bug, for a copy only: EN rises for one CKC cycle in every 32 while the
sequencer is in IDLE, so CKL runs for a few cycles in idle.
--- a/rtl/hs_sequencer.sv
+++ b/rtl/hs_sequencer.sv
@@ -198,6 +198,8 @@
                         EN          <= 1'b1;
                         wait_count  <= '0;
                         round_trips <= '0;
+                    end else begin
+                        EN <= wait_count[4:0] == 5'd20;
                     end
 
                 WAKE:
```

The bench printed `fail: idle_wake.clock_stopped 11 CKL edges in 2 us of idle`, `idle_wake_failures = 1` and `failures = 1`, with every other case passing.

The flag patch makes calibration flag every slicer. Every training then ends in status 4, so the patch also limits the copy of the bench to its reset and calibration cases:

```
Deliberate test bug, for a copy only: calibration flags every slicer whatever its trim. Every
training then ends in status 4, so the bench copy runs the reset and calibration cases alone.
--- a/rtl/hs_calibrate.sv
+++ b/rtl/hs_calibrate.sv
@@ -76,7 +76,7 @@
         logic signed [7:0] code;
         for (int k = 0; k < 12; k++) begin
             code     = 8'(signed'(TRIM[7 * k +: 7]));
-            FLAGS[k] = code > 8'sd63 - 8'(RANGE_CODES) || code < 8'(RANGE_CODES) - 8'sd64;
+            FLAGS[k] = 1'b1;
         end
     end
 
--- a/benches/logic.py
+++ b/benches/logic.py
@@ -296,7 +296,7 @@
     figures["reset_unknowns"] = found["reset_unknowns"]
     missed = list(failed)
 
-    for name, case in RUNS.items():
+    for name, case in [("calibration", RUNS["calibration"])]:
         corner = corners[case["corner"]]
         lane, slicers = lane_file(folder, name, corner, case.get("extra"))
         plusargs = [f"+lane={lane}", f"+run={case['run']}", f"+name={name}", f"+order={case.get('order', 0):x}",
```

The bench printed `fail: calibration.flags fff, the model's offsets give 000`, `calibration_failures = 1` and `failures = 1`. The model's set is found from the trim that zeroes each slicer's offset, and a slicer within a code of the flag boundary makes the bench fail rather than guess.

## A dead lane read as error-free

The first checker loaded its seven history bits straight from the received word. A lane stuck at 0 seeds the all-zero state, which PRBS7 never visits and which predicts zeros forever, so the checker counted bits with no errors. The checker now replaces an all-zero seed by all ones, and tb_hs_prbs has a stream stuck at 0 and one stuck at 1, both of which must count errors.

## Icarus arithmetic traps

Two constructs gave wrong results in Icarus 13 while yosys read them correctly:

- Adding a signed 8-bit table entry into an element of an unpacked signed array with `+=` dropped the sign, so every negative entry counted as positive. The detector now sums in a scalar and then assigns the element.
- `$countones` of a part-select indexed by a loop variable returned wrong counts. The nibble counts in hs_prbs are written as sums of single bits.

## Icarus speed

The first hs_logic simulated about 1 us of lane time a second in Icarus, which made training on a scripted lane take many minutes. Loops with integer indices inside `always_comb` and `always_ff` on CKL were the cost, as were part-select writes of a wide vector in a loop, each of which wakes every reader of the vector. In a 100 us run of hs_detector alone with random slicer bits (31k CKL cycles) it took 6.3 CPU seconds. With generate loops over constant indices and whole-vector registers it took 1.0 s, and tb_hs_sequence now simulates about 6 us of lane time a CPU second. Logic on CKL keeps that form.

## Setup at the slow library

A first synthesis of hs_datapath, timed in OpenSTA at the kit's slow library (1.08 V, 125 C) after OpenROAD buffering, had three paths near or past 3.2 ns: the three-entry table sums behind the slicer bits, the word-count increment gated by the strobe, and a 16-bit error count in one cycle. We moved the table sums ahead of the data (the slicer bits now select one of eight precomputed group sums), stepped the checker counters a cycle after the strobe with their compares registered, and split the error count into nibbles and their sum. The worst register-to-register slack then became +0.20 ns, without placement, wires, clock tree or derate.

That version still added the two phase sums and compared them in one cycle, 13 cells deep, which missed 312.5 MHz at the slow library with a 5% derate by 0.19 ns. The decision table now moves all of that arithmetic ahead of the data.

The count engine met the same limit. For a quick look we mapped hs_logic in Yosys to the slow library (`abc -D 3200`), buffered and resized it in OpenROAD (`repair_design`, `repair_timing`) on an unplaced floorplan, and timed it in OpenSTA with ideal clocks, no wire load and CKL at 3.04 ns (3.2 ns less 5%). The first count engine selected a pair of counts, compared them and added the smaller one into the error in one cycle, and its worst CKL slack was -0.72 ns at 3.2 ns. The engine now registers its increments and controls ahead of the counters, selects, compares and adds a pair in three cycles, and keeps the error in carry-save form, which CKC adds while the counts are static. The worst CKL path is then the carry of a 13-bit count, with a slack of 0.00 ns at 3.04 ns after repair. These scripts are not part of the project, and the flow bench is the figure that counts.

The PRBS checker met it too. Its 16-bit saturating error count, and its word index running to 0xFFFF, each took one cycle. We timed hs_prbs alone: Yosys mapped it to the slow library (`abc -D 3200`), OpenROAD placed it (`global_placement` at a density of 0.6) and estimated its wires from the placement with the platform's layer RC, and OpenSTA timed it with CKL at 3.2 ns, 50 ps of setup uncertainty and a late derate of 1.05, after `repair_design`. The inputs were taken as flop outputs at the CKL edge and COUNT_FROM and COUNT_WORDS as static. The checker of commit 53d3ea1 had a worst slack of -0.581 ns at `ERRORS[12]`, with 26 failing endpoints (ERRORS, word_index and counted_words). The checker now adds each count over two cycles, the low byte with a flag of a full high byte and then the high byte with the carry, and steps both word counters in bytes, the high byte a cycle after the low one. The word index stops at COUNT_FROM. The checker of commit 619a910 then had a worst slack of +0.508 ns, at the low byte's carry, with no endpoint below zero. Before `repair_design` the two gave -1.050 and -0.143 ns, the latter at one unbuffered register with 40 loads. `repair_timing` after `repair_design` brought the old checker to +0.003 ns and did not change the new one. A word comes at most once in four CKL cycles (eight at half speed), and the checker needs two idle cycles between strobes.

The routed flow still missed at that engine's 13-bit comparison, and the bank of bins replaced the engine. We timed the flow's own synthesis (`flow/run.sh synth`, then `flow/run.sh place` for the placed figures) in OpenSTA and OpenROAD at the slow library with `flow/constraint.sdc`, which carries the 5% derate, ideal clocks and recovery checks left out. The placed figures use the platform's layer RC and `estimate_parasitics -placement` after the flow's own resizing.

| Netlist | Failing CKL endpoints, main (53d3ea1) | Failing CKL endpoints, bank (0a0401b) |
|---|---|---|
| synthesised, no wire load | 18: the checker's ERRORS (8) and word_index (10), worst -0.72 ns | 30: ERRORS (16) and word_index (14), worst -1.58 ns |
| synthesised, the library's 1k wire load | 134, among them 78 counters, zero_smaller and 20 increments of the count engine, worst -1.89 ns | 33: ERRORS (16), word_index (16) and word_errors (1), worst -2.95 ns |
| placed | 24: zero_smaller, 16 counters, 7 of ERRORS, worst -0.21 ns | 23: ERRORS (16) and word_index (7), worst -0.71 ns |

No endpoint of the bank, the detector or the capture fails in these runs, and after placement none of them lies within 0.3 ns of failing apart from the capture flops (+0.19 ns, set by the demux windows). The checker's endpoints vary from one synthesis to the next because ABC maps them differently each time, and they are left to the checker's own rework. A first version of the bank formed its agreement votes straight from the capture flops, which also drive the detector's select trees, and its increments closed by only 0.05 ns after placement, so the agreements are now registered like the joint and hits bits.

## Playback cases that could not tell the edges apart

The playback cases held each even output across the rising edge, so a datapath that took all 24 outputs on the rising edge passed them. make_playback.py now lets the even outputs take their next value between the falling and the rising edge. A copy of the datapath with the even capture moved to the rising edge (`even_retimed <= even_in`) gave 0 errors on the old clean and order cases and 173 on the new clean case, and failed six of the seven figure tests of tests/test_rtl.py. That patch was applied to a copy only.

## The first cycle after release

hs_playback read RUNNING in the same time step as the rising edge that set it, so it missed it by a cycle and played one zero cycle into the detector. Every word then moved by four bits, and the flips case counted 6 errors instead of 7. The playback now reads RUNNING just after the edge.

## A logarithm that wrapped

hs_log2 rounded its six mantissa bits in a 6-bit sum, which wrapped to zero for a mantissa of all ones, so log2(4095) came out as 11 instead of 12 and the logarithm fell at every such step. tb_hs_log2 found it with its monotonic check, and the sum is now seven bits wide.
