# bgr_startup: late injector release and wake-up overshoot

## 1. Cause

The wakeup bench at tt gave 216.8 mV of overshoot against the own row's 50 mV, and core_ok rose, fell and rose again. The injector pulls vbp and vbpc down until MNS, whose gate was vbg, turns it off. During wake-up the bypass is closed, so vbg carries the 20 pF filter capacitor and charges on the output-leg current at about 1 V/us. It lagged the core current by about a microsecond. In that time the injector pulled vbp to 0.53 V against its final 0.65 V, vbg rose to 1.54 V and VREF to 1.26 V, and the error amplifier took another 1.5 us to slew vbp back. The supply comparator, which read vbg, flagged a low supply while vbg stood above the divider tap, and dropped core_ok.

## 2. Fix

MPS and MNS take their gates from vtf, the trim-free copy of the output branch that the supply comparator also reads. vtf carries no filter capacitor and follows the core current within nanoseconds, so the injector lets go with vbp at 0.67 V, just above its final value, and the amplifier finishes the start from below. VREF then rises without overshoot and core_ok rises once.

## 3. Run that showed it

wakeup at tt, and a transient of the analog part alone at tt with EN stepped at 2 us and the bypass held closed, with vbp, vbg, vtf and the injector gate written out.
