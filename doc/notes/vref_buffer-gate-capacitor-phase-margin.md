# vref_buffer: supply capacitor on the output-device gate

## 1. Cause

A MIM capacitor from the output-device gate to VDDA was tried, to make the gate follow the supply and raise rejection at mid frequencies. With C1 fed into the cascode source, the second pole of the loop scales with C1 over the gate capacitance, so any capacitance added at the gate moves that pole down. At tt with no load the phase margin fell from 63 to 31 degrees with 0.45 pF, and to 11 degrees with 1.25 pF.

## 2. Fix

No gate capacitor is fitted. Rejection at 10 kHz is already 60 dB or better at every corner without it, because the gate is not tied to the output through C1.

## 3. Run that showed it

Loop gain at tt, 1.8 V, 27 C, at 0 and 20 uA load, in an earlier sizing with 15 uA folding sources.
