# PMOS mirrors: multi-finger devices in other model bins

## 1. Cause

The mirror, cascode and trim PMOS were first drawn as multi-finger devices (nf > 1, W = 2.5 um a finger). The kit bins its models by the total width, and its threshold shift scales with it, so a leg of one finger and a leg of eight fingers ran on different model bins and no longer matched. The bin for L of 4 to 8 um and W of 3 to 5 um also gives a negative saturation velocity at 85 C, which ngspice rejects in .noise.

## 2. Fix

Every mirror, cascode and trim PMOS in bgr_core, ptat_trim and bias_gen is a vector instance of one unit (W = 2.5 um, nf = 1, L = 8 um or 1 um), for example MAM[39:0]. Every unit now sits on the same bin, so ratios are set by unit counts alone.

## 3. Run that showed it

noise at tt and 85 C, which aborted on the negative saturation velocity, and the operating point device table of bgr_core.
