# bgr_amp: LVT cascode in triode at 85 C

## 1. Cause

When M5 and M6 were changed to LVT devices, pc was still set by MPC at W=0.84, L=8, so pc stayed near 0.24 V at tt, 85 C. The folding node f1 then fell to 1.04 V, only 23 mV above o1, and M5 ran in triode. Supply ripple reached the mirror through M5, and rejection at 10 kHz fell to 35.9 dB against the 40 dB limit.

## 2. Fix

MPC was resized to W=2.5, L=4, which lifts pc and with it f1 and f2. Rejection at 10 kHz is now 52.2 dB at -40 C and 49.5 dB at 85 C. The noise rose by 0.2 uV at 85 C, because M3 and M4 lose some drain voltage.

## 3. Run that showed it

Rejection at tt, 1.8 V, -40 C and 85 C, and the operating point at tt, 85 C with the drain-source voltages of M5 and M6.
