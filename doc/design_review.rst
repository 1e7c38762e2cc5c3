Design review findings
======================

The plan was reviewed before design work, and a second set of cases was worked out later from the
plan and the specification alone. This table keeps each finding with its failing case, the fix,
and the test or run that covers it now. "Not covered yet" means that no bench of this repository
exercises the case today, and the entry in ``signoff/pending`` that holds it open is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - EN arrives asynchronously to CKA while the clock buffers are gated by the same EN, so a
       divider reset released near a clock edge starts the B-odd divider one half-rate edge
       early or late, depending on corner, and three slicers report bits two UIs off.
     - high
     - hs_clkctl: EN low resets every divider asynchronously; the release goes through two flops
       on the buffered CKA and, for the B dividers, one more flop on the CKB edge that BSEL
       selects. The logic keeps a static order bit per group that swaps QE and QO ahead of its
       capture flops.
     - Bench ``clocks`` (row group_order): 80 wakes a corner over release phase, B offsets of 0
       to 0.8 ns and both BSEL settings. The order swap is covered by the playback case
       ``playback_order`` (``tests/test_rtl.py``), and every lane run wakes the lane once from EN
       low and finds its order bits.
   * - R2
     - A shunt calibration switch across a line that the far end still drives leaves up to
       +-25 mV at the slicers, and a switch large enough to avoid that breaks return loss.
     - high
     - hs_term has series switches between the termination and the CTLE gates; CAL (or EN low)
       opens them and ties the CTLE side to VCM, and the termination stays on the pads.
     - Return loss with the series switches in place: bench ``frontend`` (row return_loss). The
       residual in CAL is printed by the same bench. Bench ``mismatch`` trims each sample by the
       calibration search with PRBS7 at the pads (rows threshold_error, threshold_range_trimmed).
   * - R3
     - 294 UI of run leave at most seven whole 16-bit words after the fill, so fewer than 127
       bits are counted, and the skin tail still shows after 30 UI of fill.
     - medium
     - The lane run is 340 UI: 137 of line delay, 48 of fill, eight counted words, a spare word
       and the latency. Only whole words after the fill count.
     - Bench ``lane`` (rows prbs_bits_typical, prbs_bits).
   * - R4
     - The model placed the phases on the pulse response alone, while the clock pin to sampling
       delay is 0.3 to 0.56 UI over corners, so the chosen phase misses the eye.
     - medium
     - Bench ``lane`` measures the delay from the clock pin to the slicer's effective sampling
       instant, for the rising and the falling edge, at the corner, and places the bench clocks
       with it; the odd groups' tables are computed at their own skewed instants.
     - Bench ``lane`` (rows prbs_errors_typical, margin_agreement).
   * - R5
     - No configuration checks DRC and LVS of the drawn slicer.
     - high
     - The slicer gets its own configuration of kind analog when it is drawn.
     - ``signoff/hs_slicer.toml``: drc, lvs and pex of the drawn slicer, bench ``resolve`` (row
       resolve_time) on the extracted slicer alone at slow, and the planted layout fault
       ``swapped_aux_gates``, which LVS must catch.
   * - R6
     - A DAC of identical units is always monotonic on nominal netlists, so the monotonic row
       cannot fail where it is checked.
     - medium
     - DAC unit devices of 0.5 um2 or more; a DC sweep of every code over twelve mismatch samples
       at every corner.
     - Bench ``dac`` (row threshold_monotonic_mismatch): every code by a DC sweep, twelve samples
       at every corner.
   * - R7
     - The CI budget was undercounted.
     - medium
     - The lane bench is held near 15 minutes a corner: its characterisation runs side by side,
       and the lane deck uses trapezoidal integration, a looser tolerance and a leaner demux
       (``doc/notes/lane.md``); faults will aim at short benches.
     - The wall time printed by ``.ci/run``: 1,540 s on eight cores for commit 26c3ea7. Its lane
       bench took 23 minutes a corner there, with every bench and corner side by side, and 15 to
       16.5 minutes in runs with three corners and three other benches sharing the cores (18 to 19
       CPU minutes). The 15-minute bound is not met under CI's load, and a two-core machine would
       take about three times as long.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With VCM off in idle, the DC blocks charge to whatever the pads drift to and must
       recharge through the VCM divider's 3.6 kohm on wake, microseconds to milliseconds, so data
       cannot resume within 1 us.
     - high
     - The VCM divider of hs_term stays on in idle (0.1 mW against the 1 mW limit); EN low only
       opens the series switches and ties the CTLE side to VCM.
     - Bench ``frontend`` prints the VCM shift between run and idle (row idle_vcm_hold). Bench
       ``wake`` starts from the idle operating point with the DC blocks at their idle voltage and
       prints the pad common mode before and after the wake and its largest excursion (row
       wake_settle).
   * - S2
     - An order check after wake that correlates odd groups with phase-A even decisions compares
       bits one or three UI apart, so it can "correct" a right order by chance.
     - high
     - Order bits are found in training only, by correlating each group's middle slicer with
       the known PRBS7 at its own UI, and held through idle and wake.
     - hs_train finds the order bits that way and holds them through idle and wake: bench
       ``logic`` (swapped-group and idle-and-wake cases). Bench ``lane`` runs on the order bits of
       the logic's own training and prints those that ``benches/capture.py`` finds beside them.
   * - S3
     - One BSEL setting reverses the two B dividers, so B-even changes on the logic's capture
       edge, and an order bit applied after capture cannot repair it.
     - high
     - The order bit swaps QE and QO ahead of the capture flops, so a reversed group is captured
       on the edge that suits it.
     - ``playback_order`` in ``tests/test_rtl.py``, and bench ``lane``, which runs with BSEL high,
       sets the order bit of the reversed group and prints the least setup and hold of every
       output at the edge that captures it. The capture windows with BSEL low are not checked.

Review of the first lane
------------------------

Held on the first lane that carried PRBS7 at the three corners. The second part of that review
worked the remaining plan against its limits and its CPU budget (R18 to R22).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - The model took noise and jitter as independent between the two phases, while the
       placement put phase B 25 ps after phase A, where the front end's noise is nearly the same
       voltage, so it credited two looks where the circuit has one.
     - high
     - The noise is split into the front end's part (one voltage on the fan-out node, correlated
       between the phases by its autocorrelation from a ``.noise`` run) and each slicer's own part,
       with jitter common to both phases; the placement chooses the phase pair under those statistics,
       and every estimate prints the split it assumes.
     - ``test_coincident_phases_score_no_better_than_one_phase`` (``tests/test_detector.py``) and
       ``tests/test_noise_split.py``; bench ``model`` prints the measured and assumed split at each
       sample.
   * - R9
     - hs_demux was a pair of dynamic TSPC flops, where the specification asks for a static CMOS
       demultiplexer.
     - high
     - hs_demux is two static master-slave flops with a weak keeper on every storage node, sized for
       setup at slow; the lane's CPU cost rose by about 3% on a twelve-demux transient
       (``doc/notes/demux.md``).
     - Bench ``demux`` (own row demux_setup_margin, slow) and the lane rows at every corner.
   * - R10
     - The detector's second stage (select, 11-bit add and compare) was 13 cells deep and missed
       3.2 ns at the slow library.
     - high
     - A 256-bit decision table is formed from the tables on CKC while the detector is held
       (hs_signs); the data path is a registered select of it and the four-deep select chain.
     - ``tb_hs_detector`` and the playback cases (``tests/test_rtl.py``), the logic bench's error-free
       words, and bench ``flow`` in CI (rows setup_slack_slow and setup_slack_fast): +0.139 ns at
       slow and +0.840 ns at fast on the routed logic, with no failing endpoint, in the CI run of
       commit f9165e3.
   * - R11
     - The table adders closed only as a false path, with nothing holding the detector during a
       table write and the tables crossing from CKC unsynchronised.
     - medium
     - Tables and codes are written only while RUN is low; RUN crosses into CKL through a synchroniser
       and the detector is released a settle count later, so the table registers are multicycle
       sources.
     - ``tb_hs_sequence`` (writes while running are dropped) and the logic bench's idle and wake case.
   * - R12
     - The playback cases held each even output across the rising CKL edge, so a datapath that
       captured all 24 outputs on the rising edge passed.
     - medium
     - ``tests/cases/make_playback.py`` changes the even outputs between the two capture edges.
     - The playback cases of ``tests/test_rtl.py``; a datapath patched to capture every output on the
       rising edge gave 173 errors on the clean case (a throwaway patch, not kept).
   * - R13
     - The reset checks of tb_hs_gearbox and tb_hs_prbs ran after earlier cases and could not fail.
     - low
     - The late reset checks are gone from tb_hs_gearbox and tb_hs_prbs; the logic bench's reset case
       runs first with every input X.
     - Bench ``logic`` (row reset_unknowns). With the reset of WORD removed from a copy of hs_gearbox
       it reports 16 unknown outputs.
   * - R14
     - The threshold step follows the input common mode (2.69 mV at slow with 0.8 V), and the lane
       and slicer benches disagreed (2.97 against 3.17 mV at typical).
     - medium
     - The two figures differed by the clock load: bench slicer hung twelve slicers on one clock
       buffer where the lane hangs three, and now hangs three. At the crossed corners the step fell to
       2.32 mV at slow with -40 C or with bcs passives, and biasing the auxiliary gates near the main
       pair's level alone widened the spread. The slicer's auxiliary pair is now a copy of the main
       pair, and a small loop holds the middle of the auxiliary gates at the middle of the inputs, so
       the step spans 2.92 to 3.86 mV over the locked and crossed corners (doc/notes/slicer.md).
     - Bench slicer (row threshold_step) at the locked corners and the own row threshold_step_cold
       (slow at -40 C); make crossed for the crossings with passives of the other corner
       (doc/notes/corners.md).
   * - R15
     - The clean-clone run used about 180 CPU minutes for five benches, and the remaining benches
       would take it past what a two-core machine finishes in CI's 120 minutes.
     - high
     - One BLAS thread in every bench and test, lean staircases and wake trials in benches slicer and
       clocks, a pulse deck of the front end and the slicers alone, trimmed staircase rounds in the
       model's samples, a nominal run of bench model that characterises only, and .ci/run printing the
       sign-off run's CPU seconds.
     - The CPU seconds that .ci/run prints (the README gives the latest run's). The 200-minute
       budget is not met after three recorded attempts (``doc/notes/cpu.md``) and stands in
       signoff/pending (cpu_budget).
   * - R16
     - ``flash_thresholds`` returned thresholds beyond the +-120 mV that every other placement
       respects.
     - low
     - ``flash_thresholds`` clips to +-120 mV.
     - ``test_flash_thresholds_stay_in_the_dac_range`` (``tests/test_placement.py``).
   * - R17
     - model/ held the ngspice runner, waveform reading, characterisation, capture and the lane
       bench beside the channel and statistical model, and eye.py held four subjects.
     - low
     - Bench and measurement code moved to benches/; model/ holds the channel, the eye
       (``eye.py``), the detector tables (``detector.py``), the placement and error-rate
       estimates (``placement.py``) and the superposed waveforms (``superpose.py``).
     - The tree itself; ``tests/`` import both folders by name.
   * - R18
     - A closed-loop trim of twelve slicers for each of six slow samples would cost more than the
       whole CPU budget.
     - high
     - Each slow sample of bench model takes its twelve slicers' offsets and steps from short
       staircases at its seed and applies the calibration search to that transfer in the model, with
       the front end's offset as the residual. The closed-loop trim stays in bench mismatch, with
       three decisions a step where the measured CAL residual is under a quarter of a step.
     - Bench ``model`` (rows ber, ber_half_speed; six samples at slow), ``tests/test_samples.py``;
       bench ``mismatch`` (rows threshold_error, threshold_range_trimmed).
   * - R19
     - The threshold error had no fixed reference step, and a reference taken from the sample
       would hide its gain mismatch.
     - medium
     - Bench mismatch judges every sample against one reference step written into it with the run that
       gave it, and the nominal netlist's step in that deck is held to it.
     - Own row mismatch_reference_step (bench ``mismatch``, typical, within 1%).
   * - R20
     - In the open eye every hit count is 0 or N, so count-driven training has no gradient and a
       loop that leaves every threshold at its start passed every row.
     - medium
     - hs_train places each slicer by the least MAP error of its joint counts, breaks ties at the
       middle of the longest tied run (a placed slicer splits runs) and floors every count at one;
       ``model/training_rule.py`` applies the same rule to the model's own probabilities.
     - Bench ``logic``: trained codes within two codes of the rule on the model, tables within four
       units, the model's error rate on the RTL's codes and tables at most 1e-12 at typical and slow.
       The planted fault ``placement_first_candidate`` (ties at the first candidate) gives 66 failed
       checks.
   * - R21
     - A slicer with +100 mV of offset trimmed to code -32 unflagged, a -120 mV threshold then
       wrapped, and a dead middle slicer made its group's alignment flat.
     - low
     - hs_calibrate flags a slicer whose trim leaves fewer than RANGE_CODES on either side, every code
       sum saturates at -64 and 63, and the alignment uses each group's best unflagged slicer.
     - Bench ``logic`` (row calibration_flag): phase-A even's middle slicer at +100 mV is flagged, the
       others trimmed, the group aligns and data is error-free.
   * - R22
     - EN falling inside a high phase of CKL cut it to a runt pulse that could corrupt the CKL
       domain.
     - low
     - The sequencer asserts the CKL reset one CKC cycle before EN falls, and keeps codes, tables and
       order bits in CKC registers.
     - Bench ``logic``: EN falls 100 ps into a CKL high phase, and after the wake the words, counters
       and handshake come back clean; ``tb_hs_sequence`` checks the reset ahead of EN.

Review of the drawn slicer
--------------------------

Held when the extracted slicer was first simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - The extracted slicer at slow changed its decision nowhere within 30 mV, and after a first
       fix it kept the last decision over more than 15 mV: 15 to 22 fF of wire on each latch and
       drain node slowed regeneration past 500 ps, and the 0.6 um precharge devices no longer reset
       the nodes before the next edge.
     - high
     - Core trunks keep a free slot either side, supplies run straight to the rings, and the
       precharge (1.5 and 1.2 um), latch (3 um), pairs (3 um), tail (6.75 um), buffers and drivers
       are sized for the drawn wiring (``doc/notes/layout.md``).
     - Bench ``resolve`` of ``signoff/hs_slicer.toml`` (row resolve_time) on the extracted slicer
       at slow, whose threshold search fails when a decision depends on the last one; bench
       ``slicer`` and every lane bench simulate the extracted slicer at every corner.
   * - R24
     - The clock trunk ran beside one side of the latch (4.6 fF to latchp, 1.6 fF to latchn), which
       set more than 50 mV of offset, and pair tracks at different distances from the row left up to
       17 mV.
     - medium
     - Each differential pair takes trunks mirrored about the axis and neighbouring tracks with a
       free track either side, in an order that alternates between channels; the clock has two
       mirrored trunks outside the core and its track farthest from each row.
     - Bench ``resolve`` prints the extracted slicer's offset at slow (offset_mv, about -7 mV); the
       calibration trims it, and bench ``mismatch`` judges the error left after trim.
   * - R25
     - The lane's supply current was still rising 108 ns after EN rose at typical (0.9 mW at
       20 ns, 5.7 mW at 108 ns, against 6.3 mW at its operating point), so a bench that wakes the
       lane shortly before data may judge it before its bias has settled.
     - medium
     - Bench ``power`` holds EN high from its operating point. The settling after wake is the wake
       bench's subject.
     - Bench ``wake`` (row wake_settle) prints the supply current's settling beside the DAC's; the
       slow part is the bias loop's slew and each slicer's DAC gate node (``doc/notes/wake.md``).
   * - R26
     - With the drawn slicer, mismatch sample 10 was left 20.5 mV from its ideal thresholds after
       trim (12.4 mV worst of 12 with the schematic slicer): it trimmed to code -3, where its threshold
       in data sat at -4.0 mV, while code -2 leaves -0.5 mV.
     - high
     - The search kept a bit only on more than 32 ones, so it ended on the last code below the
       half-ones point (25 of 64 ones at -2). hs_calibrate now counts the search's code u and
       min(u + 1, 127) again into the same bins and ends on the upper code when the two counts add
       up to more than 64, else on the one below it; the bench's deck and the model's calibration
       follow it (``doc/notes/layout.md``, ``doc/notes/mismatch.md``).
     - ``tb_hs_calibrate`` (a split count above the trim rounds up, one below it stays), the search
       tests of ``tests/test_mismatch.py`` and ``tests/test_samples.py``, and bench ``mismatch`` (row
       threshold_error): 16.0 mV at sample 10, worst of 12, in a run of the bench on commit 4c0abd0,
       and 16.03 mV with the two fresh counts on commit 2262010.
   * - R27
     - The half-speed mode keeps the 625 MHz clocks and decides from the even groups, but bench
       ``power`` measured its 625 MBd energy with the bench clocks halved to 312.5 MHz, a mode that
       the lane does not have (12.59 pJ/bit, where the plan's budget assumed the clocks' power halves).
     - medium
     - Bench ``power`` runs 625 MBd with the 625 MHz clocks and each symbol two UIs; the plan's
       estimate of about 11 mW at half speed does not hold for this mode.
     - ``test_half_speed_keeps_the_clocks_and_doubles_the_symbol`` (``tests/test_power.py``) and bench
       ``power`` (row energy_half_speed, stretch): 15.54 pJ/bit at typical in a run of the bench on
       commit 495d688.
   * - R28
     - A wake that had not settled 800 ns after EN stopped bench wake and bench model with an error,
       so a slow wake gave no figure and a planted slow wake was a crash, not a miss.
     - medium
     - Such a wake runs once more for 1.2 us; one still unsettled prints that run's length, a lower
       bound beyond both wake rows' limits, and wake_settled = 0.
     - ``tests/test_wake.py`` and the planted fault ``long_bias_tail`` (row wake_resume): 1,271.9 ns
       at slow in a run of bench model with the patch applied, on commit 0d8d216 (long run then at 2 ns steps).
       Once the bias copied one unit finger (R38), a tenfold tail resumed at 654.3 ns, so the patch now
       makes the tail fifty times longer: 1,268.7 ns at slow (``signoff sim`` of bench model with the
       patch, on commit c0bc93e).

Third review
------------

Held on a clean-clone CI run of commit 53d3ea1, with the logic synthesised by the flow's own step
and timed unplaced at the slow library. The findings below are the logic's; the analog and CPU
findings of the same review (R34 to R43, R45 and R48 to R52) follow in a table of their own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - Besides the count engine's 13-bit comparison (-0.16 ns routed), the checker's saturating
       ERRORS (-0.54 ns) and word_index (-0.10 ns) missed 3.2 ns before placement at the slow
       library, and pipelining only those two moved the miss to the engine's 16-bit cycle count.
     - high
     - The count engine is replaced by the bank of bins (no comparison on CKL, each bin a 6-bit low
       and a 6-bit high part with a registered carry, a 12-bit cycle count with a registered end
       test). The checker adds ERRORS and BITS over two cycles, steps its word counters a byte at
       a time and stops the word index at its first counted word (``doc/notes/rtl.md``).
     - Bench ``flow`` in CI: setup and hold slack +0.139 and +0.268 ns at slow, +0.840 and +0.071 ns
       at fast, no failing endpoint (CI run of commit f9165e3); ``tb_hs_prbs`` (the index stops, words one cycle in three, saturation at
       16 bits, the counters never seen half added), ``tb_hs_measure`` and ``tb_hs_sequence``.
   * - R30
     - One flow run took 15,104 CPU s, 13,316 of them in detailed routing, for 18,603 cells with
       2,257 flops, two thirds of the cells on CKC for loops that run at 25 MHz.
     - high
     - One bank of 16 signed bins on CKL, read through one port addressed from CKC; placement,
       tables and calibration formed on CKC one bin at a time; no registered copy of CODE,
       plain_agreement or the slicer bits. The flow's synthesis gives 11,113 cells with 1,654
       flops (9,172 cells without ABC's buffers, which the floorplan removes) on commit 0a0401b.
       Routing settings chosen by measured runs (``doc/notes/flow.md``).
     - Bench ``flow`` in CI: 9,272 cells and 1,685 flops after synthesis, 0 routing violations and
       1,190 CPU s for the bench, within the flow's 25 minutes, in the CI run of commit f9165e3, whose
       sign-off runs used 20,351 CPU s in all (the budget stays open in ``signoff/pending``).
   * - R31
     - WAKE went to START without waiting for SIGNS_READY, so a table write during WAKE let the lane
       lock while the decision table was still being rebuilt.
     - medium
     - WAKE ends only with SIGNS_READY, and a table write is flagged in its own cycle, so WAKE cannot
       end at the edge that writes a table.
     - ``tb_hs_sequence``: a table write during WAKE holds RUN until the decision table is rebuilt,
       and so does a write at the very edge that would end WAKE (RUN 10,340 ns after the write in
       both, ``make rtl`` on commit 927e748); the decision table is never rebuilt while RUN is high.
   * - R32
     - A CONTROL write was taken in any state, so a sleep write from RUN with another HALF bit
       flipped the gearbox's slot logic and the bank's PRBS7 stepping on CKL without a
       synchroniser.
     - medium
     - HALF and BSEL are taken only in idle, with EN low and the CKL domain in reset, each with a
       write enable of its own (CONTROL bits 4 and 5).
     - ``tb_hs_sequence``: HALF and BSEL not taken while running, nor by a sleep write from RUN.
   * - R33
     - The stopped-clock check read CKL, which the lane model drives as running AND EN, and the
       calibration case never checked that unflagged slicers stay unflagged.
     - low
     - CKL edges are counted over 2 us of idle, and the flagged set is compared with the set that the
       model's offsets give.
     - Bench ``logic``; each check was shown to fail once on a copy with a deliberate test bug (EN
       pulsed in idle: 11 CKL edges; every slicer flagged: fff against 000), recorded in
       ``doc/notes/rtl.md``.
   * - R44
     - Per-slicer signed bins cannot rebuild the joint pattern that placement needs, and table counts
       over 2,048 cycles leave the condition counts N depending on the start (N10 from 1,026 to
       1,038), so rare counts came out up to 6 off.
     - high
     - Joint-pattern signed bins per group for the placement, error 2 CYCLES less the sum of |bin|;
       table hits counted over 2,032 cycles (whole PRBS7 periods) with N counted in bins of its own;
       the Python reference uses the same exact N.
     - ``tb_hs_measure`` (N of 992 and 1,024 for both group parities, joint bins of both signs),
       ``tb_hs_sequence`` (each candidate's error against the whole bank) and bench ``logic``
       (codes and tables against the reference on the typical and slow corners; noise margin at
       1e-12 on the RTL's own codes and tables 19.53 to 19.66 mV at typical and 22.76 to 22.85 mV
       at slow, before and after).
   * - R46
     - A CONTROL write of HALF in POWER_UP also cleared BSEL, so the first wake released the B
       dividers on the other edge against the order bits that training had found.
     - medium
     - HALF and BSEL taken only while EN is low, each written alone through its enable bit; a
       change clears the trained state, so the wake calibrates and trains. SLEEP is also taken in
       POWER_UP, so a host reaches idle and sets HALF before the first calibration.
     - ``tb_hs_sequence`` (each field written alone, a change clearing the trained state, SLEEP in
       POWER_UP) and bench ``logic``, cases ``half`` (brought up and trained at half speed, 0 errors
       in 16,553 bits) and ``half_change`` (HALF cleared in idle, calibrated and trained again).
   * - R47
     - An order check after wake by serial reads of the bins (two ping round trips, seed and jump,
       the count, two synchroniser passes and sixteen reads) comes to about 1,250 ns.
     - medium
     - The logic keeps no order check after wake. The dividers restart in the same phase after every
       wake, and BSEL cannot change under trained codes (R46).
     - Bench ``clocks`` (row group_order) and bench ``model``'s resume_ns (row wake_resume) from the
       logic's own wake in Icarus; ``tb_hs_wake`` gave 657.5 ns on commit c213c9c.

The analog, model and CPU findings of the same review:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - The 4-bit flash reached 248 mV on the typical pulse, so clipping to +-120 mV stacked eight of
       its fifteen thresholds on the limits, and six slicers beat it only through the clipping.
     - high
     - The flash spreads its fifteen thresholds evenly over the smaller of its reach and the DAC's
       range; the clipped flash is printed beside it.
     - ``tests/test_stored_pulses.py`` (the fair flash on the stored typical pulse) and bench
       ``model``: at slow, samples 1 and 2, six slicers 25.93 and 28.81 mV rms of noise at 1e-12
       against 25.67 and 27.20 mV for the spread flash and 20.36 and 21.04 mV for the clipped one
       (``signoff sim`` with two samples on commit 63b5f29, the model note). In the CI run of
       commit 4970621, over six slow samples: six slicers 28.2 to 29.4 mV, the spread flash 26.5 to
       27.9 mV, the clipped flash 20.9 to 22.0 mV and four slicers 25.6 to 27.0 mV.
   * - R35, R51
     - Placement scored thermometer regions that share a phase's slicer noise while the estimate
       counts it as independent, so the estimate could rise with SNR and slicer count, and the
       summed detector could be handed two close thresholds that it counts twice.
     - high
     - Each candidate and each phase pair is scored by the summed detector's own estimate, quantised,
       under the estimate's noise model. The joint-count detector's estimate is printed beside it
       as a bound.
     - ``tests/test_stored_pulses.py``: the estimate does not rise with SNR nor with slicer count on
       the stored typical pulse and on the stored slow pulse with 9.4 m more cable; bench ``model``
       prints the bound (within 0.11 mV of the summed detector in the run above, and within 0.10 mV
       for six slicers and 0.04 mV for four over the six slow samples of the CI run of commit
       4970621).
   * - R36
     - One table scale ran to 55 to 67 nats, about two counts a nat, and strong tables lost a decade.
     - medium
     - The full scale is the largest entry, capped at 20 nats; the margin with unquantised tables is
       printed.
     - ``tests/test_detector.py`` and bench ``model`` (noise_margin_six_unquantised_mv: the cap costs
       six slicers 0.002 and 0.11 mV in the run above, and at most 0.10 mV over the six slow samples
       of the CI run of commit 4970621).
   * - R37
     - The default split puts most of the noise power in each slicer's own part, which averaging over
       slicers reduces.
     - low
     - The margins with all noise in the front end are printed beside the default split.
     - Bench ``model``: six slicers 18.99 and 21.54 mV with all noise in the front end in the run
       above, where the three arrangements come within 0.4 mV of each other at sample 1. In the CI
       run of commit 4970621, four slicers lead in five of the six slow samples with all noise in the
       front end (20.2 to 23.0 mV, against 20.6 to 22.4 mV for six and 19.7 to 21.1 mV for the flash).
   * - R38
     - At ss, 1.14 V and -40 C the CTLE tail carried 255 uA of 400 and the fan-out tail 827 uA of
       1,250, because the bias sink was one 0.42 um finger copying 2 um fingers.
     - medium
     - The reference and its sink are the same 1 um finger at 2 um length. Bench ``frontend`` prints
       both tails at every corner, and ``make crossed`` runs the model's pulse at slow and cold.
     - Bench ``frontend``: 317.1 and 991 uA at slow and cold, 350.2 and 1,067 uA at slow (runs under
       ``build/records`` of commit 5acbf3e's tree); ``make crossed``: main cursor 203.0 mV at slow
       and cold against 177.5 before. The tails still sit at 0.20 V, which is recorded in the
       front-end note. In the CI run of commit 4970621: 377 and 1,169 uA at typical, 350 and
       1,067 uA at slow, 411 and 1,291 uA at fast.
   * - R39
     - hs_clkctl took CKA and CKB at the pins, so its receivers, the BSEL multiplexer and the flops'
       pass gates toggled at 625 MHz in idle.
     - medium
     - CKA and CKB enter NAND gates with EN, and the B select's pass gate is driven from BSEL and EN.
     - Bench ``clocks``: 0 order errors in 24 wakes at every corner; bench ``power``: idle 0.104,
       0.102 and 0.128 mW with the bench clocks running (runs of commit 3f33b13's cells, and the
       same figures in the CI run of commit 4970621).
   * - R40
     - Bench ``wake`` referred only the differential DAC voltage to the input, while the auxiliary
       common mode settles later.
     - low
     - The threshold error is the DAC error plus the auxiliary common mode's error times a measured
       sensitivity, from staircases at codes -64 and 63 with the loop gate shifted.
     - Bench ``wake`` (row wake_settle): 222.7, 317.6 and 172.2 ns at typical, slow and fast, with
       sensitivities of 0.73 to 0.92 (runs of commit 4f670b9, the wake note). In the CI run of
       commit 4970621: 227.5, 388.3 and 172.3 ns; at slow the auxiliary common mode settled 78 ns
       later on the merged cells, which the wake note records.
   * - R41
     - Pad and ESD came to 153 fF against the 200 fF of the specification.
     - low
     - The pad estimate is 148 fF, so pad and diodes make 200 fF at the pad bias.
     - Row return_loss: 31.6, 26.0 and 25.8 dB at typical, slow and fast (runs of commit 311c2a5's
       cells, and the same in the CI run of commit 4970621).
   * - R42
     - Mismatch was judged at typical alone.
     - medium
     - ``make mismatch-corners`` runs bench mismatch at slow and fast.
     - The mismatch note: the step stays within 2.7 to 4.0 mV in every sample at both corners; at
       fast, 8 of 12 samples exceed 20 mV of threshold error against the typical reference step.
       That miss follows the corner's larger step and is open.
   * - R43, R45, R48
     - CI's sign-off runs used 17,175 CPU s without the flow, and the per-bench targets did not add
       up; a step change judged by decisions alone moved figures that are not decisions.
     - high
     - Each lever is taken only after a recorded pair at typical and slow within 2 ps, 0.2 mV and 1%
       of an energy. Bench ``dac`` holds the slicer's inverted code inputs with its code inputs, so
       the DC sweep no longer falls back to gmin stepping (23,591 to 4,776 Newton iterations).
       Clocks without breakpoints were taken in the staircase decks alone; the 100 ps staircase step,
       breakpoint-free clocks in the lane, clocks, demux, power and sampling-delay decks and the
       forward-wave pulse decks each moved a figure beyond the tolerance and were not taken.
       The joint eye's smear shifts flattened grids, which took a third off the Python of a slow
       model sample with every figure the same to the last digit.
     - The slicer, mismatch, lane, clocks and CPU notes record each pair; ``tests/test_eye.py`` holds
       the smear to a plain sum of 2-D shifts. The budget itself is open (``signoff/pending``,
       cpu_budget): the CI run of commit 4970621 used 22,780 CPU s, most of the rise since commit
       f9165e3 (20,351 s) being the model's fairer placement and comparison in each slow sample.
   * - R49
     - Greedy placement could not undo its first pick, so four slicers missed 1e-12 where the two
       thresholds of a one-tap feedback sample reach it.
     - medium
     - An exchange pass follows the greedy search, and the fine placement also starts from the
       feedback pair.
     - ``tests/test_stored_pulses.py``: four slicers no worse than the feedback pair on the stored
       slow pulse with 9.4 m more cable.
   * - R50
     - The model note's noise split was stale.
     - low
     - The note quotes the split from the run that made it.
     - The model note (run on commit 63b5f29).
   * - R52
     - ``make lane`` in a fresh clone stopped at once for want of the extracted slicer.
     - high
     - Every make target that runs a bench depends on what that bench reads.
     - In a fresh clone with an empty HOME, ``python3 -m pip install -r requirements.txt`` then
       ``make lane`` on commit f21e137 built the channel, the layout and its extraction and ran
       bench lane into its training (stopped there after four minutes); ``make test`` passed (590).
       Again on commit 4970621, each command in a fresh clone of its own with an empty HOME: the pip
       install, then ``make lane`` ran bench lane to its end (0 PRBS7 errors in 144 bits, margin
       agreement 8.5%, 2,153 CPU s, 34 minutes), and ``make test`` passed (633).

Fourth review
-------------

Beyond the specification: the margins where the specified ranges meet, read on a clean-clone CI
run of commit e84de03 and short runs on copies. The figures in the last column come from the
clean-clone ``.ci/run`` of commit 7caafda on this machine (vm, 8 cores, AMD EPYC) unless they
name another run; every figure they quote outside bench model came out the same in the run of
commit a419a49. R60 to R63 concern the on-chip phases of the plan, which are not built, and R64 the CPU room
of new benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R53
     - The lane deck raised EN 2 ns into its transient, so the counted bits (148 to 250 ns after
       EN) were decided while bench wake's thresholds were still settling (227, 388 and 172 ns).
     - high
     - The lane starts from the operating point with EN high and the trained codes applied, with
       an ``.ic`` of 0 V on the three release flops of hs_clkctl, the state that EN low leaves.
       The bench saves the auxiliary gates and prints threshold_settle_mv, each slicer's distance
       from its settled threshold as a mean over the clock period before its first counted
       decision, and threshold_settle_edge_mv at the edges themselves.
     - Own row lane_threshold_settled (2 mV at most) and prbs_errors at every corner:
       0.26, 0.30, 0.32 mV at typical, slow and fast, with 3.0 to 3.5 mV of kickback at the edges;
       ``tests/test_lane_settle.py`` holds the reading of the period. The lane note records the
       runs before the ``.ic`` (76 errors from the wrong order bits).
   * - R54
     - The slicer resolved 20 mV in 684 to 700 ps at slow and -40 C, judged by nothing.
     - high
     - Latch NMOS 3 to 4.5 um, latch PMOS 3 to 2 um, first inverters 3/0.6 um and drivers 1.2/3 um
       (P/N), redrawn by its script. Bench slicer resolves at the lane's input common mode at
       codes -64, 0 and +63 and prints the worst.
     - Rows resolve_time and resolve_time_cold: 574.2 ps at slow and 626.5 ps at slow
       and -40 C (698.1 ps before, the slicer note); the drawn slicer's own bench
       500.9 ps at slow. DRC and LVS in ``signoff/hs_slicer.toml``.
   * - R55
     - Benches demux and clocks loaded each clock net with about half of what the lane hangs on it.
     - medium
     - Both benches load each net with the lane top's wire and one measured pin capacitance for
       each slicer or demux that the lane hangs there (about 44 and 8 fF, measured in the same run
       on the extracted slicer and the demux), and bench demux copies the drawn output inverters.
     - Rows demux_setup_margin (256.3 ps at slow, 290.8 ps before) and group_order (0 of 24
       at every corner).
   * - R56
     - ``make mismatch-corners`` left 8 of 12 samples above 20 mV at fast (31.5 mV), judged
       against the typical step.
     - high
     - The mismatch note's analysis put 63% of the step's rise from slow to fast on VDDA and 44% on
       the process. hs_bias now mirrors the DAC current from IREF, so the step follows VDDA far
       less and the rppd corner moves it against the process (from slow to fast -0.047 mV in the
       reduced deck, against +0.766 mV before). Bench mismatch judges slow and fast against
       their own nominal steps (3.4180 and 3.1359 mV, written into the bench with their runs), and
       bench model takes a mismatch sample's threshold errors against its corner's step too.
     - ``make mismatch-corners`` on commit d4623d6, recorded in the mismatch note: every sample
       within 20 mV, 14.66 mV at most at slow and 14.85 mV at fast, with the nominal steps 0.70% and
       0.91% above their references; ``make`` exits with an error because ``signoff sim`` also
       judges the typical-only row mismatch_reference_step there. ``tests/test_mismatch.py`` and
       ``tests/test_lane_run.py`` hold each corner's reference.
       Bench slicer's steps 3.40, 3.45, 3.39 mV at typical, slow and fast. Not met: at the crossing of
       ff transistors with wcs passives (1.26 V, -40 C) bench slicer gives 4.025 mV, above the
       4.0 mV limit (the corners note); ``signoff/pending`` holds it (threshold_step_crossed).
   * - R57
     - The estimate fell with rising noise where the table scale changed, so the margin had two
       roots (21.73 or 20.65 mV).
     - medium
     - The tables are formed once at 1.5 mV and 8 ps and held; the margin is the first crossing of
       1e-12 in a scan up from 0.5 mV.
     - ``tests/test_stored_pulses.py``: the estimate monotonic in 0.25 mV steps on the stored
       typical and slow placements, and a scan from 1.5 mV giving the margin of one from 0.5 mV;
       the model rows in bench model.
   * - R58
     - The phase scan placed pairs on a 2 mV grid where the placement stacks thresholds 1 mV apart.
     - low
     - The phase scan uses the placement's 1 mV candidate grid.
     - ``tests/test_stored_pulses.py``: one, two and three slicers a phase under slicer noise on the
       stored slow pulse. A listed miss stays in as an expected failure: with 9.4 m more cable two
       slicers a phase give 1e-34.43 against 1e-34.46 for one (the model note).
   * - R59
     - The CPU line did not say where it was taken.
     - medium
     - ``.ci/run`` prints the machine, its core count, its processor, and the first core's clock
       and bogomips beside its CPU line; the README's table per bench names its run and machine. Of the levers: each joint eye is kept
       within a process, bounded to 512 MiB (the same figures; no measurable saving at that bound);
       the line delay cut from the lane deck moved the slow margin by 1.01 mV against a 0.5 mV
       tolerance and was not taken; smooth clocks in the sample staircases moved a typical threshold
       by one grid spacing in an earlier pair and were not taken (the slicer note).
     - ``.ci/run``'s CPU line: 10,511 CPU s on vm, 8 cores, AMD EPYC (9,155 s in the run of
       commit a419a49, before the sample staircases' three warm cycles), within the budget of
       12,000 s, so the pending row cpu_budget is gone; the README's table gives each bench.
   * - R60
     - The interpolator cannot meet its linearity budget with sharp phases into its mixing node.
     - high
     - Ramped phases of about twice the spacing and a restoring stage (the plan).
     - Not covered yet: hs_quad, hs_pi and bench pi are not built. They lie beyond the
       specification and no limit of theirs is locked yet, so no row of ``signoff/pending`` holds
       them; the plan's section On-chip phases does.
   * - R61
     - A phase trained once drifts off the eye with a free-running local clock.
     - high
     - The version with on-chip phases takes a clock frequency-locked to the far end.
     - Not covered yet: that version is not built.
   * - R62
     - A divider reset in idle loses the half-rate parity.
     - high
     - hs_quad runs through idle and is reset only at power-up.
     - Not covered yet: hs_quad is not built.
   * - R63
     - A phase-code step can glitch CKL.
     - medium
     - One Gray-coded register a phase, one step a write.
     - Not covered yet: the phase registers are not in the logic.
   * - R64
     - The new benches had no CPU room.
     - medium
     - Each new bench gets a measured target before it joins CI.
     - Bench slicer's two added resolve decks: about 30 to 45 CPU s a corner (the slicer note), in
       the README's table. Benches pi and lane_pi are not built.
