# sitreftrim current and noise budget

## 1. Design

The first whole circuit met every current and settling row but missed the noise row by 3.4 uVrms at ff_hot and -40 C. Its per-device .noise breakdown put 62 % of the output noise power in the flicker noise of Q1 and Q2. The kit's pnp_05v5 gives each instance a base-current flicker term of KF = 4.94e-11 and AF = 1.3, so the VBE flicker power of an emitter of N units at base current IB goes as IB^-0.7 N^-0.3. The core array returns to the specification's 5x5 array (Q1 one unit, Q2 the 24 around it), which costs about 11 % in amplitude, and the PTAT current is raised to pay for it. The current comes from the buffer, whose load step settled in 0.14 us of the 1 us allowed.

The revised operating point is listed below. The PTAT gain from ΔVBE to vbg is set by the bandgap condition (about 5.8), so the output leg keeps its 20 uA and its ratio to I_P falls from 2 to 0.8.

| Quantity | First circuit | Revised |
|---|---|---|
| Q1, Q2 units | 2, 48 | 1, 24 |
| I_P, each core branch | 10 uA | 24 uA (96 units of 0.25 uA) |
| R1 | 8.2 kOhm | 3.5 kOhm (5/3 of a 2.1 kOhm unit) |
| Output leg I_out at the centre code | 20 uA | 19.7 uA (72 units and 8 LSB) |
| Trim LSB | 0.24 uA | 0.21 uA |
| Q1 current density | 0.87 uA/um2 | 2.1 uA/um2 (model range 0.01 to 10) |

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

## 7. Measured core loop

The core loop was measured at tt, ss_cold and ff_hot with the trim mirror units at L = 9.5 um and the core of section 1 as drawn (Q1 one unit, Q2 24 units, R1 of 5/3 unit, mirror legs of 96, 96 and 72 units, Q3 of 8 units). Each figure below comes from one single-threaded run of its testbench on the schematic, at the corner's supply and at -40 and 85 C.

| Testbench | Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| noise | output noise at -40 C (uVrms) | 33.4 | 30.9 | 31.4 | 40 |
| noise | output noise at 85 C (uVrms) | 34.6 | 33.6 | 35.7 | 40 |
| psr | supply rejection at 10 kHz, -40 C (dB) | 53.4 | 54.0 | 52.8 | 40 |
| psr | supply rejection at 10 kHz, 85 C (dB) | 54.1 | 54.5 | 53.6 | 40 |
| core_loop | phase margin at -40 C (deg) | 71.7 | 70.6 | 72.8 | 45 |
| core_loop | phase margin at 85 C (deg) | 70.5 | 69.6 | 71.6 | 45 |
| startup | vbg after the ramp and the toggle (V) | 0.9963 to 0.9979 | 0.9964 to 0.9975 | 0.9965 to 0.9989 | 0.95 to 1.05 |
| supply | supply current at 27 C (uA) | 120.6 | | | 140 |
| powerdown | power-down current at 85 C (nA) | | | 4611 | 500 |

The noise figures move by up to 3.7 uVrms with the time step of the power-up transient that solves the operating point (see the note noise: Q1 and Q2 terms move with the operating point solution). Solved by a plain op instead, they read 35.1 uVrms at tt and 85 C, 32.1 and 33.7 at ss_cold, and 35.1 and 36.6 at ff_hot, so 36.6 uVrms at ff_hot and 85 C is the worst reading.

The trim testbench at tt gives the figures below.

| Figure | Value | Limit |
|---|---|---|
| drift after trim, code 0111 | 16.2 ppm/C | 50 |
| drift at the centre code | 21.1 ppm/C | reported |
| output at 27 C, centre code | 0.9989 V | reported |
| largest step between codes | 17.05 ppm/C | 20 |
| lowest coefficient from the centre code | -132.0 ppm/C | -100 |
| highest coefficient from the centre code | +107.8 ppm/C | +100 |

The power-down figure above is that of the start-up cell before its fix. With EN low the tail of its supply comparator was off, so the comparator output vo floated near 1.58 V at ff_hot and the inverter MVP, MVN that follows it conducted 4.5 uA. A PMOS, MVU, now pulls vo to VDDA while EN is low (note bgr_startup: supply comparator output in power-down), and the power-down current at ff_hot and 85 C fell to 150 nA in the powerdown testbench.

The supply current at tt divides as shown below, from the branch currents of the enabled operating point.

| Block | Current (uA) |
|---|---|
| bgr_core, both branches and the output leg | 66.4 |
| bgr_amp | 18.7 |
| bias_gen, including the 1.25 uA and 2.5 uA it delivers | 5.8 |
| ptat_trim | 3.2 |
| core loop in all | 94.0 |
| vref_buffer | 25.3 |
| whole macro, supply testbench | 120.6 |

## 8. Measured headroom

The mirror and cascode devices were read from the operating point at the three low-supply cases below. The figure is the drain-source voltage less the saturation voltage of one unit, in V. Every device listed stays saturated.

| Device | ss, 1.62 V, -40 C | ss, 1.62 V, 85 C | ff, 1.62 V, 85 C |
|---|---|---|---|
| core mirror unit (MAM, MBM, MOM) | 0.097 | 0.138 | 0.147 |
| core branch cascode (MAC, MBC) | 0.491 | 0.559 | 0.529 |
| output leg cascode (MOC) | 0.360 | 0.236 | 0.203 |
| trim mirror unit | 0.103 | 0.146 | 0.156 |
| trim cascode | 0.355 | 0.229 | 0.197 |
| amplifier tail (MT) | 0.267 | 0.116 | 0.126 |
| amplifier folding source (M3, M4) | 0.339 | 0.325 | 0.427 |
| amplifier cascode (M5, M6) | 0.357 | 0.260 | 0.110 |

At ss, 1.62 V and -40 C a core mirror unit carries 0.176 uA with 1.23 V of source-gate voltage. Supply rejection with VDDA at 1.62 V and 85 C was 52.2 dB at tt and 44.2 dB at ff. At ff the core node vbg reads -52.1 dB and vflt -53.2 dB, so the last 9 dB are lost in vref_buffer. After the buffer's mirror M11, M12 was widened so that its left cascode stays saturated at 1.62 V, the psr testbench at ff_hot with VDDA at 1.62 V gave 52.5 dB at 85 C (sitreftrim at the crossings of the specification's ranges, section 2).

## 9. Trim temperature grid

The trim testbench solves the output at every code on a temperature grid from -40 to 85 C. CI runs it on a 12.5 C grid (11 temperatures, the configuration's trim_step); `make trim-fine` runs it on a 5 C grid (26 temperatures). Both were run at tt without mismatch samples, on one thread, on the circuit of commit f2a5dd3:

| Figure | 12.5 C grid | 5 C grid |
|---|---|---|
| trimmed code | 0111 | 0111 |
| drift after trim (ppm/C) | 16.19 | 16.27 |
| drift at the centre code (ppm/C) | 21.07 | 21.08 |
| largest step between codes (ppm/C) | 17.055 | 17.060 |
| lowest coefficient from the centre code (ppm/C) | -132.07 | -132.11 |
| highest coefficient from the centre code (ppm/C) | +107.85 | +107.87 |
| wall time | 2 min 15 s | 5 min 45 s |

The coarse grid reads the drift 0.08 ppm/C low, against limits of 50 ppm/C for the drift and 20 ppm/C for the step. The runs were `signoff sim signoff/sitreftrim.toml trim --corner tt --samples 0 -j 1` and `make trim-fine CORNER=tt`.
