# vref_buffer: PMOS cascode headroom at ss_cold

## 1. Cause

At ss, 1.62 V, -40 C the folding node (folda, foldb) sits at vbpc plus the source-gate voltage of the PMOS cascode. With the cascode bodies at VDDA and W=20, L=1, that voltage was 1.28 V, so even with vbpc down at 0.05 V (M26 in triode) the folding sources M5 and M6 were left with 0.09 V above their saturation voltage.

## 2. Fix

M7 and M8 sit in their own n-well with the body tied to the source, and were widened to W=40, L=0.5. Their source-gate voltage at ss_cold is now 1.11 V, and M5 and M6 keep 0.19 V of margin. M7 and M8 need their own wells in the layout.

## 3. Run that showed it

Operating point at ss, 1.62 V, -40 C, with the device table of saturation margins.
