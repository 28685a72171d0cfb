# sitreftrim at the crossings of the specification's ranges

## 1. Cases

CI judges the macro at three corners: tt (1.8 V, 27 C), ss_cold (ss transistors, resistors and capacitors high, 1.62 V, -40 C) and ff_hot (ff transistors, resistors and capacitors low, 1.98 V, 85 C), with -40 and 85 C where a row asks for both. The specification's ranges also allow the four crossings below, which CI does not run. Each testbench of the configuration except sequence (640 us of the 10 MHz clock at a corner) was run once at each crossing, without mismatch samples, with the core simulated from its extracted layout and the other cells from their schematics.

| Case | Transistors | Resistors and capacitors | VDDA (V) | Temperature (C) | How it was run |
|---|---|---|---|---|---|
| ss_lowrc | ss | low | 1.62 | -40, and 85 where a row asks | corner of records/crossings.toml |
| ff_highrc | ff | high | 1.98 | 85, and -40 where a row asks | corner of records/crossings.toml |
| ss_cold at 1.98 V | ss | high | 1.98 | -40, and 85 where a row asks | `--corner ss_cold --at vdd=1.98` |
| ff_hot at 1.62 V | ff | low | 1.62 | 85, and -40 where a row asks | `--corner ff_hot --at vdd=1.62` |

The two passive crossings are [[corner]] entries of records/crossings.toml, which includes signoff/sitreftrim.toml, each with VCCD at 1.62 V as at the configuration's extreme corners. The line and resistor_noise testbenches set no supply of the corner's (line sweeps VDDA from 1.62 to 1.98 V itself), so they were run at the two scratch corners only.

## 2. Results

Each figure is the worst over the temperatures that its row asks for. The runs were made on the circuit of commit f2a5dd3, powerdown on that of commit 338a459, which changes only its testbench (section 3).

| Row | Limit | ss_lowrc | ff_highrc | ss_cold at 1.98 V | ff_hot at 1.62 V |
|---|---|---|---|---|---|
| drift_after_trim (ppm/C) | at most 50 | 17.97 | 17.14 | 18.50 | 16.20 |
| trim_step (ppm/C) | at most 20 | 17.11 | 17.00 | 17.00 | 17.11 |
| trim_span_low (ppm/C) | at most -100 | -132.5 | -131.7 | -131.7 | -132.5 |
| trim_span_high (ppm/C) | at least 100 | 108.2 | 107.5 | 107.5 | 108.2 |
| noise (uV) | at most 40 | 33.24 | 36.99 | 33.06 | 35.14 |
| psr (dB) | at least 40 | 53.15 | 54.89 | 55.45 | 52.53 |
| load_step (us) | at most 1 | 0.2125 | 0.2575 | 0.3575 | 0.2725 |
| wakeup (us) | at most 20 | 8.82 | 8.74 | 7.35 | 9.96 |
| function_corners (V) | 0.95 to 1.05 | 0.9970 | 0.9964 | 0.9971 | 0.9983 |
| ready_valid (mV) | at most 1 | 0.007 | 0.056 | 0.019 | 0.022 |
| core_stability (deg) | at least 45 | 71.88 | 70.53 | 70.11 | 72.10 |
| buffer_stability (deg) | at least 45 | 60.41 | 71.04 | 76.09 | 56.25 |
| startup (V) | 0.95 to 1.05 | 0.9971 | 0.9959 | 0.9971 | 0.9958 |
| startup_off (nA) | at most 100 | 0.0022 | 0.0047 | 0.0031 | 0.0037 |
| filter_leakage (uV) | at most 100 | 3.38 | 10.66 | 21.68 | 7.89 |
| filter_resistor_silent | at most 0.5 | 0.00074 | 0.00067 | | |
| core_resistor_noisy | at least 0.5 | 1 | 1 | | |
| detector_below_supply (V) | at most 1.61 | 1.571 | 1.587 | 1.564 | 1.590 |
| detector_above_edge (mV) | at least 0 | 141.7 | 58.4 | 5.7 | 109.9 |
| line_regulation (mV) | at most 1 | 0.777 | 0.673 | | |
| wakeup_overshoot (mV) | at most 50 | 0.044 | 0 | 2.63 | 0.038 |
| powerdown_current (nA) | at most 500 at ff_hot | 0.62 | 158.8 | 0.85 | 80.8 |
| supply_current (uA) | at most 140 at tt | 113.5 | 129.4 | 86.3 | 170.7 |

Every row holds at every crossing except where section 4 says otherwise. The supply current is judged at tt only, where it was 124.6 uA in the same kind of run; at ff_hot it reaches 172.4 uA at 1.98 V and 170.7 uA at 1.62 V, because the PTAT branches carry more current with low resistors at 85 C.

### 2.1 The circuit with the second output

The circuit with the second output, the amplifier's cut supply path and the new supply detector was run at the crossings for noise, on both outputs, with every noise run at its checked Newton operating point. The table below gives the worst of -40 and 85 C at each crossing, in uVrms. The other testbenches were not run again at the crossings on this circuit, and the figures of section 2 belong to the earlier circuit.

| Row | Limit | ss_lowrc | ff_highrc | ss_cold at 1.98 V | ff_hot at 1.62 V |
|---|---|---|---|---|---|
| noise | at most 40 | 32.68 | 35.21 | 32.39 | 35.36 |
| noise09 | at most 40 | 31.56 | 33.56 | 31.56 | 33.56 |

The own row noise_margin, 35 uV, is missed at ff_highrc and at ff_hot with VDDA at 1.62 V, as it is at ff_hot itself (note noise: margin to 40 uV). noise09_margin holds at every crossing.

## 3. Mended

| Case | Testbench | What was seen | Mend | Kept as |
|---|---|---|---|---|
| ff_highrc; ss_cold at 1.98 V | psr, core_loop, leakage, load_step | the power-up transient or the first transient left the filter node off its operating point, and the runs stopped | a point off vbg is solved again by Newton iteration with gmin and source stepping; buffer_loop and line check and solve the same way (note Benches: false filter state at the crossings) | the same rows at the three corners, which now pass through the check |
| ss_lowrc; ss_cold at 1.98 V | powerdown | a false Newton point with the supply divider of bgr_startup at -2754 V gave -6.79 mA; at 1.98 V an iteration overflowed the resistor body expression and voided the run | the testbench powers the macro up from 0 V with EN low (note powerdown: false state of the supply divider at the crossings) | powerdown_current at ff_hot |
| every case | line | the configuration stopped because the line testbench never uses the corner's supply | the row's reason says that the testbench sets VDDA itself | line_regulation at the three corners |

## 4. Listed

**Headroom edge at ss_cold with VDDA at 1.98 V, in mismatch samples.** On the circuit of section 2 the falling trip of core_ok (1.555 V) lay 5.7 mV above the edge (1.549 V), the supply at which VREF has moved 1 mV from its value at 1.98 V, and 11 of 30 mismatch samples fell below it (worst sample 27 at -16.1 mV). The edge was set by the slope of VREF against VDDA, about 2.2 mV/V at ss and -40 C, which came from the error amplifier (note bgr_amp: supply path into vbg through the amplifier's output conductance). With that path cut and the supply comparator's loads changed (note bgr_startup: supply comparator input in triode at its trip), the same testbench over 30 samples at this crossing gives an edge margin from 134.7 to 174.0 mV (worst sample 17) and a rising trip from 1.529 to 1.559 V, and core_ok stays low in the brown-out of every sample. The case is now a row: the detector testbench reads the edge from both 1.62 and 1.98 V in each run, and the mismatch rows run at tt and ss_cold.

**Supply current at ff_hot.** 170.7 uA at 1.62 V and 172.4 uA at 1.98 V against 140 uA, which the specification sets at typical only. Not mended.

## 5. Runs

From the project's root:

    signoff sim records/crossings.toml trim noise resistor_noise psr load_step wakeup supply powerdown core_loop buffer_loop startup leakage detector line --corner ss_lowrc,ff_highrc --samples 0 -j 4
    signoff sim signoff/sitreftrim.toml trim noise psr load_step wakeup supply powerdown core_loop buffer_loop startup leakage detector --corner ss_cold --at vdd=1.98 --samples 0 -j 2
    signoff sim signoff/sitreftrim.toml trim noise psr load_step wakeup supply powerdown core_loop buffer_loop startup leakage detector --corner ff_hot --at vdd=1.62 --samples 0 -j 2
    signoff sim signoff/sitreftrim.toml detector --corner ss_cold --at vdd=1.98 --samples 30 -j 7

The 30-sample figures of section 4 after the change come from `signoff sim signoff/sitreftrim.toml detector --corner ss_cold --at vdd=1.98 --samples 30 -j 2` on the circuit and testbench of commit aaf85bc, with `--at vdd=1.62,1.98`.

The noise figures of section 2.1 come from

    signoff sim records/crossings.toml noise --corner ss_lowrc,ff_highrc --samples 0 -j 2
    signoff sim signoff/sitreftrim.toml noise --corner ss_cold,ff_hot --at vdd=1.98,1.62 --samples 0 -j 2

on the circuit of the CI run that README.md names.

Each run ended with its table of rows; none is a sign-off. The powerdown figures come from the same commands, for powerdown alone, after the mend of section 3. The sequence testbench was not run at the crossings.
