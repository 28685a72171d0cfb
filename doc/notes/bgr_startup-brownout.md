# bgr_startup: core_ok in a brown-out

## 1. Cause

With the LVT loads on the supply comparator, a slow VDDA ramp from 0.85 to 1.40 V raised core_ok to VCCD at every corner (near 1.11 V at tt, 1.23 V at ss_cold and 1.04 V at ff_hot). The core and its trim-free copy vtf collapse below about 1.0 to 1.25 V, and vtf climbs back steeply as VDDA rises. The vbg level detector and the dead-core detector let go when vbg and vtf pass about 0.55 to 0.65 V, while vtf is still below the divider tap, so the comparator reads a good supply against a reference that is not yet there. With the old PMOS loads the comparator could not drive its output in that range, which was the only reason core_ok stayed low.

## 2. Fix

A reference current detector compares vtf with re, the emitter of the copy's pnp. The difference is the drop across RRA, which the copy reaches only near its full current. MU1 (one unit, gate vtf) and MU2 (eight units, gate re) share a tail from the comparator's bias, and a three-mirror output compares MU1's current with four times MU2's, so w falls once vtf exceeds re by n VT ln 32. That is 0.12 V at ss_cold, 0.14 V at tt and 0.16 V at ff_hot against 0.18, 0.31 and 0.43 V in a settled core. In the ramp w falls after vtf has passed the tap at every corner, 14 to 23 mV of VDDA later. w is a fifth input of the NOR that gives core_ok. The detector adds about 1 uA at tt.

With that threshold alone, core_ok fell for 0.3 us during the wake-up at ff_hot, where vtf dips to 0.70 V (vtf less re 0.15 V) while the amplifier finishes the start, and the sequence restarted (the bypass opened 102 cycles after EN and core_ok instead of 82). Three of the four copies (MUP5) now hang from MUS, which okn turns off once core_ok is high, so the threshold drops to n VT ln 8 (0.07 V at ss_cold, 0.10 V at ff_hot) until core_ok falls again. The wake-up at ff_hot then counts 82 cycles and the brown-out ramp is unchanged, because core_ok is low there until w falls.

The detector bench now starts with the ramp from 0.85 to 1.40 V at 5 mV/us and prints the time core_ok spends above half of VCCD, which the own row detector_brownout holds at zero.

## 3. Run that showed it

detector at tt, ss_cold and ff_hot with the ramp written out (VDDA, core_ok, vbg, vtf, the divider tap, k, qb, vob, re, vbp), before and after the detector was added, and wakeup at ff_hot with the detector's nodes written out, before and after MUS.
