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
       residual in CAL is printed by the same bench. The mismatch trim with PRBS7 at the pads
       (rows threshold_error, threshold_range_trimmed) is not covered yet: pending.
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
     - Not covered yet: the slicer is not drawn (pending key ``hs_slicer_layout``).
   * - R6
     - A DAC of identical units is always monotonic on nominal netlists, so the monotonic row
       cannot fail where it is checked.
     - medium
     - DAC unit devices of 0.5 um2 or more; a DC sweep of every code over twelve mismatch samples
       at every corner.
     - Not covered yet: bench ``dac`` (row threshold_monotonic_mismatch) is pending.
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
     - Bench ``frontend`` prints the VCM shift between run and idle. The wake bench with DC
       blocks at their idle voltage (row wake_settle) is not covered yet: pending.
   * - S2
     - An order check after wake that correlates odd groups with phase-A even decisions compares
       bits one or three UI apart, so it can "correct" a right order by chance.
     - high
     - Order bits are found in training only, by correlating each group's middle slicer with
       the known PRBS7 at its own UI, and held through idle and wake.
     - The lane bench finds its order bits that way (``benches/capture.py``); hs_train is not
       built yet (pending key ``hs_train``).
   * - S3
     - One BSEL setting reverses the two B dividers, so B-even changes on the logic's capture
       edge, and an order bit applied after capture cannot repair it.
     - high
     - The order bit swaps QE and QO ahead of the capture flops, so a reversed group is captured
       on the edge that suits it.
     - ``playback_order`` in ``tests/test_rtl.py``, and bench ``lane``, which runs with BSEL high,
       sets the order bit of the reversed group and prints the least setup and hold of every
       output at the edge that captures it. The capture windows with BSEL low are not checked.
