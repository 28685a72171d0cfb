# bgr_amp: left cascode in triode at the low supply

## 1. Cause

VREF moved 5.3 mV between VDDA 1.62 and 1.98 V at ff_hot, 1.7 mV at tt and 1.3 mV at ss_cold, each at the corner's temperature and the centre code. The line bench splits the move by stage. The buffer adds 0.21 mV at ff_hot and the filter nothing, while vbg moves 5.1 mV and the amplifier's input offset (vb less va) moves 0.95 mV. The PTAT gain from ΔVBE to vbg, about 5.4 here, turns the one into the other, and the same ratio holds at tt (0.30 mV into 1.65 mV) and ss_cold (0.21 mV into 1.18 mV).

The operating point at ff_hot and 1.62 V puts the left LVT cascode M5 of bgr_amp in triode, with 41 mV from f1 (1.041 V) to o1 (1.000 V). Its gate pc is set by the diode MPC at VDDA less 1.2 V (0.42 V), while o1 sits at the source drop of R7 (0.32 V) plus the gate-source voltage of M9. f1 then falls 0.36 V below f2, and the input devices and folding sources of the two sides run at different drain voltages. At 1.98 V M5 has 0.29 V and the sides match. The offset goes from -0.88 mV at 1.62 V to -0.05 mV at 1.98 V.

The same slope sets the output's headroom edge. On a slow ramp down from 1.8 V at tt, vbg falls smoothly (1.0 mV at 1.62 V, 3 mV at 1.54 V, 5.8 mV at 1.50 V) with no knee, and VREF is 0.5 mV off its 1.8 V value at about 1.69 V. No supply detector can then trip between the edge and 1.62 V.

## 2. Fix

Not applied here. pc must sit higher at the low supply, or o1 lower, so that M5 keeps at least 0.1 V at 1.62 V and 85 C, for example a smaller source-gate voltage of MPC or less drop across R7 and R8. The line_regulation and detector_above_edge rows stay pending until then.

## 3. Run that showed it

line at ff_hot, tt and ss_cold, the operating points of that bench at ff_hot with the device table of bgr_amp, and the detector bench at tt with its ramp written out.
