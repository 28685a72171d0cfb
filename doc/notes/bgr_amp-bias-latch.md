# bgr_amp: latch through the self-biased tail

## 1. Cause

The trim bench found a second stable state at code 0000 and 70 C, with vbp at 0.05 V and vbg at 1.74 V. A transient started from it stayed there for 100 us. The amplifier takes its bias from bias_gen, which copies the core's PTAT mirror, so a low vbp raises the amplifier's bias. The tail (MT) was mirrored from the NMOS bias diode and kept scaling, while the long-channel folding sources (M3, M4) and their diode (MPB) ran out of gate drive with pb near ground. The tail then outgrew the folding sources, pulled f1, f2 and the tail node down to about 0.2 V, cut off the cascodes and held the output low, which held vbp low.

## 2. Fix

The tail is now mirrored from two units of the folding source (MPT[1:0] into the diode MNT, matched to MB), so its current tracks the folding sources at every bias and can never exceed them. At code 0000 and 70 C the operating point is normal even when the solver is started from the old latched node voltages.

## 3. Run that showed it

trim at tt, code 0000, 70 C, and a transient from that operating point.
