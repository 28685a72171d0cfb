# bgr_core layout: n-taps too far from the mirror's p-diff

## 1. Cause

The first layout of the PMOS mirror tied its n-well only through the guard ring around each array. The main array is eight rows of 8 um units, about 50 um tall, so the p-diff of its inner rows sat more than 15 um from any n-tap. Magic's rule LU.3 (P-diff distance to N-tap must be < 15.0 um) flagged 144 places there.

## 2. Fix

Each routing channel under a row of mirror or cascode units now carries a strip of n-tap (tap diffusion and local interconnect only) under its metal2 tracks. No p-diff is then more than one row pitch, about 6 to 8 um, from a tap. The strips join the ring through the well and need no metal of their own.

## 3. Run that showed it

`signoff run signoff/bgr_core.toml --only drc,lvs`, where LVS matched and Magic's DRC gave the 144 LU.3 errors. The same run was clean after the change.
