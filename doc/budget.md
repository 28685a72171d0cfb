# sitreftrim current and noise budget

## 1. Design

The first whole circuit met every current and settling row but missed the noise row by 3.4 uVrms at ff_hot and -40 C. Its per-device .noise breakdown put 62 % of the output noise power in the flicker noise of Q1 and Q2. The kit's pnp_05v5 gives each instance a base-current flicker term of KF = 4.94e-11 and AF = 1.3, so the VBE flicker power of an emitter of N units at base current IB goes as IB^-0.7 N^-0.3. The core array returns to the specification's 5x5 array (Q1 one unit, Q2 the 24 around it), which costs about 11 % in amplitude, and the PTAT current is raised to pay for it. The current comes from the buffer, whose load step settled in 0.14 us of the 1 us allowed.

The revised operating point is listed below. The PTAT gain from ΔVBE to vbg is set by the bandgap condition (about 5.8), so the output leg keeps its 20 uA and its ratio to I_P falls from 2 to 0.8.

| Quantity | First circuit | Revised |
|---|---|---|
| Q1, Q2 units | 2, 48 | 1, 24 |
| I_P, each core branch | 10 uA | 25 uA |
| R1 | 8.2 kOhm | 3.3 kOhm |
| Output leg I_out at the centre code | 20 uA | 20 uA |
| Trim LSB | 0.24 uA | 0.24 uA |
| Q1 current density at 25 uA | 0.87 uA/um2 | 2.2 uA/um2 (model range 0.01 to 10) |

## 2. Supply current

The supply current at tt is budgeted below against the specification's 140 uA. The first column is the measured split of the first circuit.

| Block | First circuit (uA) | Revised (uA) |
|---|---|---|
| core branches | 19.8 | 50 |
| output leg and trim legs | 21.1 | 21 |
| error amplifier | 24.5 | 24 |
| bias generator | 5.7 | 6 |
| buffer, first stage, output stage and bias | 54.9 | 26 |
| start-up, supply detector, level receivers | 3 | 4 |
| total | 129 | 131 |

## 3. Noise

The output noise from 10 Hz to 100 kHz at ff_hot and -40 C, the worst case measured, is budgeted below. Flicker terms of Q1 and Q2 scale by the N^-0.3 and IB^-0.7 laws of section 1 from the measured breakdown. The R1 term falls with the square root of R1. The buffer's terms rise by the square root of two for half its first-stage current.

| Source | First circuit (uVrms) | Revised (uVrms) |
|---|---|---|
| Q1 flicker | 29 | 23.2 |
| Q2 flicker | 17 | 13.7 |
| filter resistor | 12.7 | 12.7 |
| core mirror leg B | 10.2 | 7.2 (twice the gate area) |
| amplifier input devices, both | 11.9 | 11.9 |
| amplifier folding sources, both | 10.6 | 10.6 |
| R1 thermal | 5.9 | 3.7 |
| output mirror leg | 5.2 | 5.2 |
| buffer devices, all | 8 | 11 |
| root sum of squares | 43.4 measured | 36.8 |

The design target is 37 uVrms at every corner and both temperature ends, about 8 % below the limit.

## 4. Headroom at ss_cold

At ss, 1.62 V and -40 C a standard-threshold PMOS unit of W = 2.5 um and L = 8 um needs about 1.1 V of source-gate voltage at 0.3 uA. VEB1 at 25 uA and -40 C is about 0.86 V, which leaves 0.76 V for the mirror and its cascode in the core branches. The output leg's cascode drain sits at vbg (1.0 V), which leaves 0.62 V for the mirror and cascode there. The amplifier's common mode is VEB1, 0.86 V cold and about 0.63 V hot at 25 uA.

## 5. Supply rejection, line regulation and load step

Supply rejection at 10 kHz was 38.9 dB at ss_cold and 85 C, where the amplifier's folding node loses headroom. The first circuit's output moved 14 mV/V with VDDA at ff_hot, so the DC supply path must be found and cut to under 1 mV over 1.62 to 1.98 V at every corner. The buffer at 26 uA has a first stage of about 16 uA and an output stage of about 8 uA, and must still settle a 20 uA load step in both directions within 1 us to 1 mV with 20 pF.

## 6. Supply detector

core_ok must rise only once VDDA lies above the output's headroom edge (VREF moved 1.5 mV by 1.44 V in the first circuit) and must rise below 1.62 V at every corner and in every mismatch sample. A divider of kit resistors from VDDA compared with vbg gives a trip at vbg / k. A ratio of k = 0.65 trips at 1.54 V, and comparator offset, divider mismatch and vbg spread add about 30 mV at 3 sigma. Hysteresis of about 20 mV keeps a trip from chattering on the start-up overshoot.
