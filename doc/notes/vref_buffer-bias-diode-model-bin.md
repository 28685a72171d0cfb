# vref_buffer: bias diode on a broken model bin at ss

## 1. Cause

At the ss corner every run of the trim bench stopped with a fatal BSIM4 parameter error, Pclm = -0.0088 on pshort_model.25, for the buffer's cascode bias diode M25 (W = 1 um, L = 8 um). At ss the kit gives a negative Pclm to PMOS of exactly 1 um width from L of about 6 um upwards, in two bins, while 0.84 um, 1.1 um and wider devices are clean. The tt and ff corners are not affected, so the earlier runs at tt did not show it.

## 2. Fix

M25 is W = 1.1 um, L = 8 um. A deck that instantiates every MOSFET size of the netlists runs clean at tt, ss and ff, at -40 and 85 C.

## 3. Run that showed it

trim at ss_cold, and a single-device operating point at ss over W and L.
