# Model: greedy placement on an open eye

The greedy placement follows the iterative algorithm of "Space-time Slicer Architectures for Analog-to-Information Conversion in Channel Equalizers" (Section IV). It adds one threshold at a time from the candidate grid, and each time it takes the candidate that gives the lowest error of our own detector (the per-bit MAP with one bit of feedback).

## What went wrong

The first version placed at the noise the error rate is quoted at (1.5 mV rms). We ran it on a synthetic 60-UI pulse (a skin-effect line with 16 dB of loss at 625 MHz, followed by the plan's CTLE and fan-out gains), whose one-tap conditioned eye is open by 91 mV. The first slicer already brought the error below 1e-200. After that every candidate gave the same error to within rounding, the metric was flat, and the first minimum in the grid was the lowest candidate. The result was a slicer at -5 mV and five more at the edges of the range (-120, -119 and +120 mV). The detector still worked at nominal thresholds. However, a threshold error of a few millivolts would leave a single slicer doing all the work.

## Fix

- Placement adds an assumed threshold error of 5 mV rms to the noise in quadrature (`threshold_sigma` of `place()`). The metric then stays well above the underflow, and it penalises thresholds that sit close to a level. The paper also runs its placement at one fixed SNR (10 dB) and uses the result at every SNR.
- When several candidates tie, the middle one of the tied run is taken.
- The error that `place()` reports still uses the given noise alone, with the quantised tables.

On the same pulse the slicers now sit at -32, -23 and +23 mV at phase A and at -43, 0 and +36 mV at phase B. The estimated error at 1.5 mV rms and 8 ps rms is below the model's floor of 1e-300, which is printed as -300.

## Limits of the model

- Noise and jitter are taken as independent between the two phases. Jitter enters through each cursor's slope: exactly for b0 and b1, and as an rms over the other bits.
- The joint eye splits each cursor's shift over two neighbouring bins, which keeps every mean exact but widens the distribution. With 75 cursors on the 0.1 mV grid of the error estimate this is about 0.35 mV rms, so 1.5 mV of noise acts as about 1.54 mV and the estimate errs on the pessimistic side. Placement uses 0.2 mV bins (about 0.7 mV rms).
- The error rate assumes correct feedback, so a wrong previous decision can add at most about as much again.
