# vref_buffer: no model bin for the release detector's PMOS at ss

## 1. Cause

The release detector's PMOS load M43 was first drawn at W = 1 um, L = 8 um. At ss the kit's model for that size has a negative PCLM, and ngspice stopped the operating point of the wake-up and en09 testbenches with a fatal parameter check.

## 2. Fix

M43 has the size of M25 (W = 1.1 um, L = 8 um), which runs at every corner, and carries 0.55 of M22's current.

## 3. Run that showed it

wakeup and en09 at ss_cold.
