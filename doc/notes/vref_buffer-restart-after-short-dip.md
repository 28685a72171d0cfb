# vref_buffer: output at VDDA after a short power-down

## 1. Cause

In the EN09 testbench at tt, a 50 ns dip of EN09 between clock edges turned the second buffer off and on again. VREF09 rose to 1.797 V within 150 ns of the restart and stayed there for about 3 us. The NMOS cascode gate vbnc had no power-down level. Over a long power-down it leaks down to about 0.2 V, but across the 50 ns dip it stayed at 0.68 V. The output pull-down M36 meanwhile pulled VREF09 from 0.9 to 0.26 V, and the Miller capacitor C1 dragged casb down with it to 0.05 V. When EN09 returned, M10 was fully on between the output device's gate and casb, pulled the gate to 0.5 V before the folding sources were up, and the output device drove VREF09 to the rail. The charge that VREF09's 20 pF then drew through the second buffer's input moved the tap by 5 mV, vbg by 3.4 mV and, through the first filter, VREF by 0.21 mV. VREF09 was still 0.85 mV low when READY09 rose.

## 2. Fix

M40 holds vbnc at VSSA while the buffer is off, as M37 holds the tail gate, so the NMOS cascodes start off after any power-down, however short. After the dip VREF09 now stays below its final value while the buffer starts, and at tt the distance from its final value while READY09 is high fell from 0.85 to 0.04 mV. The first output's wake-up and power-down figures did not move.

## 3. Run that showed it

en09 at tt, with the second buffer's gate, vbp, vbpc, vbn, vbnc, tail, folding, mirror and casb nodes written out around the dip, before and after M40.
