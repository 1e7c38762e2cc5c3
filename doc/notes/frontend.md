# Front end: tail headroom at the slow corner

## Cause

The first cut set VCM at 0.71 of VDDA (0.855 V at typical) and gave both tails of hs_ctle and hs_fanout a W/L of 64 and 200. In the operating point of hs_term, hs_ctle, hs_fanout and hs_bias together at the slow corner (ss, rppd and MIM at wcs, 1.14 V, 105 C), VCM fell to 0.81 V and the CTLE sources sat at 0.23 V. The CTLE tail then had 7 mV less Vds than its saturation voltage, and the fan-out tail only 21 mV more. The mirrors also lost current against their diodes, which sit near 0.48 V.

## Fix

- VCM is now 0.75 of VDDA (3.5 and 10.5 kohm of rppd, 14 kohm in all, still about 0.1 mW). The pads stay below VDDA at the top of a +-200 mV swing at every corner, so the ESD diodes remain off.
- Both diodes and tails were made twice as wide at the same length and ratio (8 to 1 in the CTLE and 25 to 1 in the fan-out), which lowers their saturation voltage.

## Result

The same operating point at slow now leaves 65 mV of margin (Vds minus its saturation voltage) on the CTLE tail and 49 mV on the fan-out tail, and 138 and 130 mV at typical. The DC transfer of hs_ctle and hs_fanout stays within 2.6% of linear for +-300 mV at the fan-out output at typical, slow and fast. The fan-out margin is the smallest in the chain, so the CTLE output common mode (0.89 V at slow) should not be lowered further.
