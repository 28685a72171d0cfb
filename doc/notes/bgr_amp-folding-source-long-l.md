# bgr_amp: folding sources at L=16 and a second operating point

## 1. Cause

The folding sources M3 and M4 were drawn as 16 units of W=2.5, L=16 to lower their transconductance against the input pair. With the PMOS cascodes still standard-threshold, f1 and f2 sat about 1.5 V up at -40 C, which left the long-channel sources only 0.3 V of drain-source voltage. The core then had a second DC solution with vbp near 0.05 V and vbg at 1.75 V. The noise testbench fell back to a transient operating point at tt, -40 C and reported 1.7e5 uV, and at 85 C the core loop read as positive feedback at 1 Hz. The same happened with Q1 as four units and the sources at L=8.

## 2. Fix

The sources are 16 units of W=2.5, L=12, and the cascodes M5 and M6 are LVT devices, which lowers f1 and f2 by about 0.25 V at tt, -40 C (to 1.26 V) even with pc raised as described in the note on the LVT cascode. Every noise run at tt now finds the working point without a transient operating point, and the filter resistance reads 999 kOhm at both temperatures. A filter resistance near 988 kOhm at 85 C was the first sign of the wrong point and is worth checking whenever the amplifier is resized.

## 3. Run that showed it

Noise at tt, 1.8 V, -40 C and 85 C, followed by the core loop at tt, 85 C.
