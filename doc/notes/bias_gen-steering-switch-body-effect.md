# bias_gen: steering switch of the second buffer leg nearly off at ss_cold

## 1. Cause

The switch that steers the second buffer's bias leg into ibuf09 was first a standard nfet_01v8 (W = 1 um, L = 0.5 um) with its gate on en09_a. Its source sits on ibuf09, the buffer's bias diode at about 0.75 V, with its body at VSSA. At ss, 1.62 V and -40 C the body effect left it with 0.88 V of gate drive against a threshold near that value, and the leg's cascode drain (steer09) rose to 1.52 V to push 2 uA through it. The cascode and then the mirror unit went out of saturation, and the leg's current followed VDDA. The psr bench at ss_cold and -40 C read 52.31 dB for VREF and 47.65 dB for VREF09, against 54.80 dB for VREF with EN09 low. The other corners were not affected.

## 2. Fix

The switch is an nfet_01v8_lvt of W = 2 um and L = 0.5 um. At ss_cold and -40 C steer09 sits 6.5 mV above ibuf09, and the psr bench reads 54.79 dB for VREF and 55.22 dB for VREF09. With EN09 low both ends of the switch are at VSSA, so it leaks nothing.

## 3. Run that showed it

The psr deck of `signoff sim signoff/sitreftrim.toml psr --corner ss_cold --samples 0` run again with EN09 low, and with the LVT switch, with the operating points of ibuf09 and steer09 printed.
