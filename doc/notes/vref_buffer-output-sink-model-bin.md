# vref_buffer: output sink on a broken model bin

## 1. Cause

The output sink M14 was first shrunk to W=6, L=4 with nf=3. Every corner stopped with a fatal BSIM4 parameter error, Pclm = -0.026 on nshort_model.11, at -40 and 85 C. The same length at W=8 and W=12 is clean.

## 2. Fix

M14 is three units of W=2, L=4, the size of the reference diode M20, so the sink is an exact copy of ibuf. Every new device size of the cell was instantiated alone at tt, ss and ff and at -40 and 85 C before use. W=0.42 at L=20 fails the same way at ss, so M24 is W=0.5.

## 3. Run that showed it

Operating point of the buffer alone at tt, 1.8 V, 27 C, and a single-device operating point of each new size at the three corners.
