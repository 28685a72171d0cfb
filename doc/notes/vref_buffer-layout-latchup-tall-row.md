# vref_buffer layout: latch-up distance in the cascode row

## 1. Cause

Each row of the layout has a strip of tap under its channel tracks. The cascode row holds units with 20 um fingers (M9, M10 and their dummies), so the top of their n-diffusion sat more than 15 um from the p-tap strip under the row. The row above is the N-well of the mirror, which has no p-tap. Magic's rule LU.2 (N-diff distance to P-tap must be < 15.0 um) flagged 16 places over the top part of those units.

## 2. Fix

A row whose units are taller than 12 um gets a second tap strip over its gate tracks, on local interconnect and tap only, so the gate stubs cross it in metal 1. The strip is left out over the own wells of M7 and M8, as the one under the row is.

## 3. Run that showed it

Magic's full DRC (style drc(full)) on a trial build of the script with the lower rows, which gave the 16 LU.2 errors, then none.
