# vref_buffer: long-channel mirror in triode at ss_cold

## 1. Cause

At half the first-stage current the NMOS mirror M11, M12 (W=24, L=12) gave the largest share of the buffer's noise, 8.3 uVrms each of 15.1 uVrms at ff_hot and -40 C. Lengthening it to W=2, L=20 cut its transconductance and brought the buffer to 11 uVrms, but its saturation voltage rose to 0.34 V. At ss, 1.62 V and -40 C casa and casb sit near 0.33 V, so both devices were in triode. The gate capacitance of the long devices also put a pole-zero pair near the crossover. Gain margin at 20 uA fell to 1 dB and the load step took 1.3 us at tt.

## 2. Fix

M11 and M12 are W=4, L=8, each with 26 kOhm of res_high_po (R1, R2, W=1, L=80) in its source. M24 is L=20, which lifts vbnc and casb by about 30 mV. At ss_cold with 20 uA of load casb sits at 0.33 V, M12 keeps 0.21 V of drain-source voltage against a saturation voltage of 0.19 V, and M10 keeps 0.13 V. The buffer's own noise at ff_hot and -40 C is 10.0 uVrms, and the gain margin at 20 uA is at least 7.1 dB.

## 3. Run that showed it

Per-device .noise of the buffer alone at ff_hot, -40 C, and its operating point at ss, 1.62 V, -40 C with 20 uA of load.
