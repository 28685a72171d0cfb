# bgr_startup: comparator output floating in power-down

## 1. Cause

The powerdown bench at ff_hot read 4611 nA against 500 nA once the supply comparator moved to the trim-free reference. With EN low the comparator's tail is cut, so nothing holds its output vo, which floated near 1.58 V. The inverter MVP, MVN that follows it then conducted about 4.5 uA from VDDA.

## 2. Fix

A small PMOS, MVU, pulls vo to VDDA while EN is low, so the inverter's PMOS is off and its output rests low. core_ok is held low by enb in power-down either way. The powerdown bench then read 150 nA at ff_hot, and the detector bench at tt gave the same trips as before (rising 1.573 V, edge margin 128.8 mV).

## 3. Run that showed it

powerdown at ff_hot, and detector at tt after the fix.
