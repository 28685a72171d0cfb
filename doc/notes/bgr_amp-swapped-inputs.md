# bgr_amp: swapped inputs latch the core

## 1. Cause

The first whole-macro operating point settled with vbp near 0 V and vbg at 1.75 V. The error amplifier had va on its non-inverting input. In this core a higher vbp cuts the branch currents, and more current lifts vb above va, so with va on the non-inverting input the loop around the amplifier and the mirror was positive feedback and latched at the rail.

## 2. Fix

vb drives the non-inverting input and va the inverting one (`xamp vdda vssa vb va vbp ...` in sitreftrim_analog and in the loop bench). At tt and 27 C vbg is now 1.001 V with vbp at 0.63 V. The core loop bench stops with an error when the measured loop is positive feedback at 1 Hz, so a swap cannot pass as a phase margin.

## 3. Run that showed it

Operating point of sitreftrim_analog at tt, 1.8 V, 27 C.
