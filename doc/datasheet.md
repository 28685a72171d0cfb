# sitreftrim datasheet

Buffered 1.0 V bandgap reference hard macro for SKY130, with a second buffered output at 0.9 V, a 4-bit trim of its temperature coefficient, power-down and a sequenced wake-up.

## 1. Description

sitreftrim gives a buffered 1.0 V reference to successive-approximation converters, and a buffered 0.9 V reference to 1.2 V converters on the same chip. A current-mode bandgap core on a 24:1 pnp_05v5 pair sets a PTAT current, and mirror legs copy it into an output branch beside a CTAT branch through a third pnp. Four binary legs add PTAT current to that branch or steer it away, so the trim moves the zero-drift point without a trimmed resistor. The branch voltage vbg passes a 1 MOhm, 20 pF filter, and a two-stage Miller-compensated buffer drives it onto VREF with 20 pF and up to 20 uA of load. The branch's resistor to VSSA is a chain of 60 equal units tapped at 54, so the tap vbg09 is nine tenths of vbg whatever the resistors' spread and temperature coefficient, and carries its trimmed drift. A second filter and a second buffer of the same cells drive it onto VREF09. A small sequencer in the VCCD domain closes each filter's bypass while the core starts, opens it after a counted time and then raises READY and READY09.

```
             +--------------+   vbg    +-----------+   vflt   +-------------+   VREF
  EN ------->| bgr_core     |--------->| rc_filter |--------->| vref_buffer |------> 20 pF, 0 to 20 uA
             | bgr_amp      |          | 1M, 20p   |          | two stages  |
             | bgr_startup  |          +-----+-----+          +-------------+
             | bias_gen     | vbg09    +-----------+  vflt09  +-------------+   VREF09
             |              |--------->| rc_filter |--------->| vref_buffer |------> 20 pF, 0 to 20 uA
             +------+-------+          +-----+-----+          +------+------+
                    ^    core_ok-----+       | bypass, bypass09       ^ EN and EN09
             ptat_trim <-- trim ---+-v-------+--+
                                   | sequencer  |<---- CLK (10 MHz), EN, EN09, TRIM[3:0]
                                   | (VCCD)     |----> READY, READY09
                                   +------------+
```

The macro contains the blocks below. bgr_core (the pnp array, R1, Ra, Rb with its tap and the core mirror) is drawn in common centroid and simulated from its extracted layout. The other cells are simulated from their schematics with estimated wire loads.

| Block | Function |
|---|---|
| bgr_core | Q1 of one unit at the centre of a 5x5 pnp array, Q2 of 24 units around it, Q3 of 6 units, R1, Ra (12 units) and Rb (60 units, tapped at 54) of one res_high_po unit, cascoded PMOS mirror of 96, 96 and 72 units |
| bgr_amp | folded-cascode error amplifier with an nfet_01v8_lvt input pair and a cascoded output |
| bgr_startup | start-up injector that turns itself off, and the supply and reference detectors that give core_ok |
| bias_gen | amplifier and buffer biases copied from the PTAT mirror; the second buffer's leg is steered into a dump while EN09 is low |
| ptat_trim | four binary trim legs (1, 2, 4 and 8 units) steered into vbg or into a dump |
| rc_filter | 1 MOhm res_xhigh_po, 20 pF cap_mim_m3_1, bypass switch, power-down pull-down (two instances) |
| vref_buffer | unity-gain two-stage buffer, LVT NMOS input, PMOS common-source output (two instances) |
| enable_and | enable of the second buffer, high while EN and EN09 are both high |
| level_rx | receivers between the VCCD and VDDA domains |
| sequencer | two bypass counts, READY, READY09 and trim latch, SystemVerilog, 10 MHz |

## 2. Pins

The pins are listed below.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog supply and ground |
| VCCD, VSSD | supply | 1.62 to 1.98 V | sequencer supply and ground |
| EN | input | VCCD | high enables, low powers down with VREF and VREF09 held low |
| EN09 | input | VCCD | high enables VREF09 while EN is high |
| CLK | input | VCCD | 10 MHz sequencer clock, running while EN is high |
| TRIM[3:0] | input | VCCD | trim code, binary, 1000 is the centre code; serves both outputs |
| VREF | output | VDDA | 1.0 V reference |
| VREF09 | output | VDDA | 0.9 V reference, held low while EN09 or EN is low |
| READY | output | VCCD | high only while VREF is within 0.1 % of its final value |
| READY09 | output | VCCD | high only while VREF09 is within 0.1 % of its final value, never while READY is low |

EN must be low while VCCD powers up. TRIM must be a steady code, changed only as a whole; a change restarts the sequence of both outputs.

The macro has three modes, set by EN and EN09.

| EN | EN09 | Mode |
|---|---|---|
| low | any | power-down: both outputs held low, both bypasses closed |
| high | low | VREF alone: the second buffer is off and draws no current, its filter stays charged on the tap |
| high | high | both outputs |

In the CI run of commit 062d108 the analog supply drew 127.5 uA with VREF alone and 147.8 uA with both outputs at tt, and 158.3 nA in power-down at ff_hot and 85 C.

## 3. Conditions

Every characteristic of section 4 holds under the conditions below, which are those of the specification. Outside them the macro is not characterised.

| Condition | Value |
|---|---|
| VDDA | 1.62 to 1.98 V |
| VCCD | 1.62 to 1.98 V, independent of VDDA |
| Junction temperature | -40 to 85 C |
| Load on VREF | 20 pF, 0 to 20 uA sunk from VREF |
| CLK | 10 MHz |
| Logic inputs | driven through 1 kOhm with 1 ns edges in the testbenches |

The corners of the sign-off run are tt (typical devices, 1.8 V, 27 C), ss_cold (slow devices, high resistors and capacitors, 1.62 V, -40 C, VCCD 1.62 V) and ff_hot (fast devices, low resistors and capacitors, 1.98 V, 85 C, VCCD 1.62 V). Rows that name temperatures are judged at -40 and 85 C at each corner, and the mismatch rows in 30 fixed-seed samples at tt, those of the supply detector at ss_cold as well.

## 4. Electrical characteristics

Every figure in this section and the next comes from the CI run of commit 062d108 (`.ci/run` in a fresh clone with an empty HOME, 19 min 52 s on 8 cores). All are transistor-level ngspice simulations with bgr_core from its extracted layout (Magic's flat extraction with parallel units merged) and every other cell from its schematic with estimated wire loads. The model rows compare the Python model of section 8 with those transistors.

The table below was typed out by tools/datasheet_tables.py from that run's values.csv and the configuration's rows (`make datasheet`). Each corner's column gives the worst value over the points at which the row is judged there (-40 and 85 C, and light and full load for the buffer's phase margin), and a range for a row without a limit. The last two columns give the worst of the 30 mismatch samples at tt and, for the supply detector, at ss_cold. A row that names one corner is judged there alone, as the specification sets it.

| Characteristic | Limit | Unit | tt | ss_cold | ff_hot | 30 samples at tt | 30 samples at ss_cold |
|---|---|---|---|---|---|---|---|
| Drift after trim, box method, -40 to 85 C | at most 50 | ppm/C | 15.82 | 15.71 | 16.97 |  |  |
| Drift after trim in each mismatch sample | at most 50 | ppm/C |  |  |  | 18.62 |  |
| Drift after trim, stretch target | at most 25 (stretch) | ppm/C | 15.82 | 15.71 | 16.97 |  |  |
| Drift at the centre code, reported | reported | ppm/C | 15.82 | 15.71 | 18.65 |  |  |
| Output at 27 C and the centre code, reported | reported | V | 0.9971 | 0.9972 | 0.9973 |  |  |
| Largest change of temperature coefficient between adjacent codes | at most 20 | ppm/C | 16.74 | 16.7 | 16.8 |  |  |
| Largest trim step in each mismatch sample | at most 20 | ppm/C |  |  |  | 16.83 |  |
| Lowest temperature coefficient reached, relative to the centre code | at most -100 | ppm/C | -129.8 | -129.4 | -130.2 |  |  |
| Highest temperature coefficient reached, relative to the centre code | at least 100 | ppm/C | 106.1 | 105.8 | 106.4 |  |  |
| Output noise, 10 Hz to 100 kHz, by .noise | at most 40 | uV | 33.82 | 32.5 | 35.28 |  |  |
| Output noise, stretch target | at most 20 (stretch) | uV | 33.82 | 32.5 | 35.28 |  |  |
| Supply rejection at 10 kHz | at least 40 | dB | 57.32 | 57.85 | 57.07 |  |  |
| Settling within 1 mV after a 0 to 20 uA load step with 10 ns edges | at most 1 | us | 0.2575 | 0.3025 | 0.2575 |  |  |
| From enable to within 0.1 % of the final output, sequencer acting | at most 20 | us | 10.37 | 13.02 | 9.192 |  |  |
| Analog supply current, enabled, load current excluded | at most 140 | uA | 127.5 |  |  |  |  |
| Analog supply current in power-down, output held low | at most 500 | nA |  |  | 158.3 |  |  |
| Whole macro after wake-up, centre code, typical | at least 0.98, at most 1.02 | V | 0.9971 |  |  |  |  |
| Whole macro after wake-up, centre code, every corner | at least 0.95, at most 1.05 | V | 0.9971 | 0.9955 | 0.9962 |  |  |
| Distance of the output from its final value when ready rises | at most 1 | mV | 0.01618 | 0.01451 | 0.003973 |  |  |
| Phase margin of the bandgap core loop | at least 45 | deg | 63.2 | 62.26 | 64.23 |  |  |
| Phase margin of the buffer loop, 20 pF load, light and full load current | at least 45 | deg | 67.4 | 74.96 | 58.03 |  |  |
| Core output after a slow supply ramp and after an enable toggle | at least 0.95, at most 1.05 | V | 0.9951 to 0.9955 | 0.9953 to 0.9956 | 0.995 to 0.9962 |  |  |
| Start-up injector current once the core is up | at most 100 | nA | 0.003197 | 0.002266 | 0.004585 |  |  |
| Model against transistors after trim, output over temperature | at most 1.5 | mV | 0.05341 | 0.08258 | 0.1725 |  |  |
| Failed checks of the self-checking sequencer bench | at most 0 |  | 0 |  |  |  |  |
| Outputs unknown after reset in the Icarus reset test | at most 0 |  | 0 |  |  |  |  |
| DRC and routing violations of the routed sequencer | at most 0 |  | 0 |  |  |  |  |
| Worst setup slack at slow and fast corners, 5 % derate | at least 0 | ns | 6.715 |  |  |  |  |
| Worst hold slack at slow and fast corners, 5 % derate | at least 0 | ns | 0.1032 |  |  |  |  |
| Worst output error while READY is high, over a slow VDDA ramp, a VDDA dip and a TRIM change | at most 1 | mV | 0.7071 | 0.6641 | 0.7505 |  |  |
| Drift after the two-temperature production trim, box method, -40 to 85 C | at most 50 | ppm/C | 15.82 | 15.71 | 16.97 |  |  |
| Drift after the production trim in each mismatch sample | at most 50 | ppm/C |  |  |  | 18.89 |  |
| Code chosen by the production trim, reported | reported |  | 8 | 8 | 7 |  |  |
| Output shift from filter leakage, bypass open against closed | at most 100 | uV |  |  | 7.881 |  |  |
| res_xhigh_po noise density in .noise over a linear resistor's | at most 0.5 |  | 0.0007359 | 0.0007012 | 0.0007032 |  |  |
| res_high_po noise density in .noise over a linear resistor's | at least 0.5 |  | 1 | 1 | 1 |  |  |
| VDDA at which core_ok rises on a slow ramp | at most 1.61 | V | 1.56 | 1.544 | 1.579 |  |  |
| Rising trip of core_ok in each mismatch sample | at most 1.61 | V |  |  |  | 1.579 | 1.561 |
| Falling trip of core_ok above the VDDA where VREF leaves its value at 1.62 V, and at 1.98 V, by 1 mV | at least 0 | mV | 197 | 158.5 | 130.5 |  |  |
| Falling trip above the headroom edge at both ends of the supply range, in each mismatch sample | at least 0 | mV |  |  |  | 171.3 | 135.9 |
| Drain-source voltage above saturation of the supply comparator's input device at both trips | at least 0.1 | V | 0.5428 | 0.435 | 0.6371 |  |  |
| Time core_ok spends high while VDDA rises slowly from 0.85 to 1.40 V | at most 0 | us | 0 | 0 | 0 |  |  |
| Move of VREF from VDDA 1.62 V to 1.98 V, centre code, at the corner's temperature | at most 1 | mV | 0.1333 | 0.1342 | 0.1714 |  |  |
| Bypass switch resistance at the worst trim code, reported | at most 3 (stretch) | kOhm | 0.4524 | 3.922 | 0.2005 |  |  |
| Supply rejection at DC, stretch target | at least 60 (stretch) | dB | 68.11 | 65.66 | 69.42 |  |  |
| Supply rejection at 10 kHz, stretch target | at least 60 (stretch) | dB | 57.32 | 57.85 | 57.07 |  |  |
| Peak of VREF above its final value after EN | at most 50 | mV | 0.005645 | 0.003297 | 0.01343 |  |  |
| VREF09 drift at the code chosen for VREF, box method, -40 to 85 C | at most 50 | ppm/C | 15.84 | 15.68 | 16.95 |  |  |
| VREF09 drift at the code chosen for VREF in each mismatch sample | at most 50 | ppm/C |  |  |  | 19.35 |  |
| Model against transistors after trim, VREF09 over temperature | at most 1.5 | mV | 0.04807 | 0.07439 | 0.1552 |  |  |
| Output noise, 10 Hz to 100 kHz, with 5 uV of margin to the specification's limit | at most 35 | uV | 33.82 | 32.5 | 35.28 |  |  |
| VREF09 noise, 10 Hz to 100 kHz, with 5 uV of margin | at most 35 | uV | 32.47 | 31.7 | 33.47 |  |  |
| VREF09 noise, 10 Hz to 100 kHz, by .noise | at most 40 | uV | 32.47 | 31.7 | 33.47 |  |  |
| VREF09 supply rejection at 10 kHz | at least 40 | dB | 57.57 | 58.03 | 57.32 |  |  |
| VREF09 settling within 1 mV after a 0 to 20 uA load step with 10 ns edges | at most 1 | us | 0.3675 | 0.4925 | 0.3325 |  |  |
| Phase margin of the VREF09 buffer loop, 20 pF load, light and full load current | at least 45 | deg | 66.65 | 75.23 | 56.49 |  |  |
| Largest move of either output while the other takes its load step | at most 0.25 | mV | 0.0003998 | 0.0002977 | 0.000463 |  |  |
| VREF09 after wake-up with EN09 high, centre code, typical | at least 0.882, at most 0.918 | V | 0.8974 |  |  |  |  |
| VREF09 after wake-up with EN09 high, centre code, every corner | at least 0.855, at most 0.945 | V | 0.8974 | 0.8959 | 0.8966 |  |  |
| Distance of VREF09 from its final value when READY09 rises, both outputs woken by EN | at most 0.9 | mV | 0.0325 | 0.02428 | 0.0004819 |  |  |
| Distance of VREF09 from its final value while READY09 is high, after each EN09 rise and a 50 ns dip | at most 0.9 | mV | 0.04184 | 0.02267 | 0.01679 |  |  |
| From EN09, with READY high, to VREF09 within 0.1 % of its final value | at most 20 | us | 4.861 | 8.171 | 3.752 |  |  |
| Largest move of VREF while EN09 rises and falls and dips for 50 ns, READY high | at most 0.25 | mV | 0.1049 | 0.06623 | 0.1511 |  |  |
| Analog supply current with both outputs enabled, load current excluded | at most 150 | uA | 147.8 |  |  |  |  |
| Analog supply current with both outputs enabled, stretch target | at most 140 (stretch) | uA | 147.8 |  |  |  |  |

Every row of the specification's locked limits is met at every corner and in every mismatch sample. Of the project's own rows, noise_margin, which holds the output noise 5 uV under the specification's 40 uV, is missed by 0.28 uV at ff_hot and 85 C (section 9). Every other own row is met, ready_holds among them with 0.75 mV at ff_hot.

The sequencer was placed and routed by the kit's stock OpenROAD flow on sky130hd in an 80 um by 80 um die with a 60 um by 60 um core, of 154 cells besides the fill (38 flip-flops, 1934 um2 of cells with the taps, 57 % utilisation). With a 5 % derate its worst setup slack is 6.72 ns at the slow corner (ss, 100 C, 1.60 V) and its worst hold slack 0.103 ns at the fast corner (ff, -40 C, 1.95 V), against a 100 ns clock period. Routing and antenna checks report no violation.

## 5. Typical curves

The curves below were drawn by tools/plot_datasheet.py from the files that the benches wrote into their run folders in the same CI run. They are transistor-level simulations with the extracted core, at the centre code unless a code is named.

VREF over temperature at every trim code, at tt, from the trim testbench's 12.5 C grid:

![VREF against temperature at every trim code, tt](figures/trim_curves_tt.png)

Output noise density at every corner and both ends of the temperature range, by .noise, with the filter resistor's thermal noise added:

![Output noise density](figures/noise_density.png)

Supply rejection at VREF over frequency, 10 Hz to 10 MHz:

![Supply rejection over frequency](figures/psr.png)

VREF around the rising and falling edges of a 0 to 20 uA load step with 10 ns edges, at tt:

![Load step at tt](figures/load_step_tt.png)

Wake-up from EN with EN09 high at every corner: VREF, VREF09 and the first filter node, with the bypass and READY:

![Wake-up with READY](figures/wakeup.png)

The layout of bgr_core, drawn by layout/bgr_core.tcl (45534 um2 in the same run), is shown below. Q1 sits at the centre of the 5x5 pnp array with the 24 units of Q2 around it.

![Layout of bgr_core](figures/bgr_core_layout.png)

## 6. Trim

The trim code sets the share of PTAT current in the output branch. In the CI run of section 4, each LSB adds 0.88 % of the core's PTAT current, 1.1 % of the output branch current at the centre code (the model bench's fitted ratios at tt), which moves VREF by about 4.8 mV at tt (3.7 mV at ss_cold and -40 C, 5.7 mV at ff_hot and 85 C, from code 1000 to 1001 in the sequence bench) and its temperature coefficient by at most 16.8 ppm/C over the corners (trim bench). Codes 0000 to 1111 span about -130 to +106 ppm/C about the centre code 1000.

### 6.1 Production trim

A tester reads VREF at the centre code 1000 at 25 C and at 85 C, with no cold insertion. The chord coefficient of the two readings is

    TC_chord = 1e6 (V_85 - V_25) / (V_25 x 60 C)      ppm/C

and the code is

    code = clamp(round(8 + (TC_target - TC_chord) / STEP), 0, 15)

with STEP = 16.35 ppm/C, the change of the chord coefficient per code, and TC_target = -29.90 ppm/C, the chord coefficient of the curve of least box drift. TC_target is not zero because the output is bowed over temperature, so the flattest curve falls from room to hot. Both constants were characterised on the trim testbench's curves at tt on a 5 C grid (`make trim-fine` on commit 32bc716). A reading error of 50 uV moves the chord by less than 1 ppm/C.

The production trim was applied in the same CI run to the transistors' curves at every corner and in the 30 mismatch samples. The table below gives its code and the drift of the full curve at that code, beside the search over full curves of section 6.2.

| Corner | Search code | Search drift (ppm/C) | Production code | Production drift (ppm/C) |
|---|---|---|---|---|
| tt | 1000 | 15.82 | 1000 | 15.82 |
| ss_cold | 1000 | 15.71 | 1000 | 15.71 |
| ff_hot | 0111 | 16.97 | 0111 | 16.97 |
| 30 samples, worst | | 18.62 | | 18.89 |

The production trim picks the best code at every corner, and misses it by one in 2 of the 30 samples (14 and 22), at a cost of at most 2.24 ppm/C. VREF09 carries the same code: its drift at the code chosen for VREF is at most 16.95 ppm/C at the corners and 19.35 ppm/C in the samples. In the model's record of 500 drawn mismatch samples (section 8.3), on the circuit before the second output, the drift after the production trim is at most 25.18 ppm/C.

### 6.2 Search over full curves

Characterisation and the sign-off benches search all 16 codes over full curves from -40 to 85 C and take the code of least box-method drift, (Vmax - Vmin) / (Vnom x 125 C). The production trim and this search are both in sitreftrim/trim.py.

## 7. Power-down and wake-up

With EN low the sequencer is held in reset without a clock, the bypass is closed, TRIM is forced to 1111 on the analog side, the core and its biases are off and VREF is pulled low.

When EN rises the core starts and core_ok rises once vbg is up, the core's trim-free copy carries its current and VDDA is above the supply detector's trip (at most 1.61 V rising). EN and core_ok reach the counter through two-flop synchronisers. The bypass opens at the clock edge 2 + N1 after both are high, and READY rises N2 edges later, with N1 = 120 and N2 = 20 (12 us and 2 us at 10 MHz). N1 covers the core's settling with both filter capacitors on it. READY falls in the same instant as any of the following, and both outputs' sequences restart with their bypasses closed:

- EN falls.
- core_ok falls, however briefly.
- TRIM changes.

The second output has its own count. byp09 is closed whenever the bypass is, and whenever EN09 is low, so the second filter charges with the first at every wake-up whatever EN09 does. Once the sequence runs with EN09 high (synchronised by two flops), the second count starts. byp09 opens N4 edges later, and never before the bypass, and READY09 rises N5 edges after byp09 opens, with N4 = 120 and N5 = 20. N4 covers the second buffer's start, 8.2 us to within 0.1 % at ss_cold. With EN09 high when EN rises, both counts run together and READY09 rises with READY. When EN09 rises later, READY09 rises about 14.2 us after it. EN09 low clears its synchroniser and the second count at once, drops READY09 in the same instant and holds VREF09 low, and leaves READY alone. The second buffer's bias leg stays on while EN is high and is steered into a dump while EN09 is low, so VREF does not move with EN09.

If CLK stops, both bypasses stay closed and both READY flags stay low.

The wake-up testbench runs the whole macro with the sequencer in d_cosim from EN rising with VDDA already up and EN09 high. The table below gives its figures in the CI run of commit 062d108, on transistors with the extracted core. Settling is to within 0.1 % of the output's final value, which is solved apart with the bypasses open.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| EN to VREF within 0.1 % (us) | 10.37 | 13.02 | 9.19 |
| EN to VREF09 within 0.1 % (us) | 10.66 | 13.63 | 9.41 |
| EN to READY, and to READY09 with it (us) | 17.81 | 19.21 | 17.00 |
| bypass closed after EN and core_ok (cycles) | 121.76 | 121.44 | 121.13 |
| VREF distance from its final value when READY rises (mV) | 0.016 | 0.015 | 0.004 |
| VREF09 distance from its final value when READY09 rises (mV) | 0.032 | 0.024 | 0.0005 |
| VREF peak above its final value (mV) | 0.006 | 0.003 | 0.013 |

The EN09 testbench wakes VREF09 by EN09 once READY is high, then drops EN09, raises it again and dips it for 50 ns, all with READY high. Its figures in the same run are below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| EN09 to VREF09 within 0.1 % (us) | 4.86 | 8.17 | 3.75 |
| VREF09 distance from its final value while READY09 is high (mV) | 0.042 | 0.023 | 0.017 |
| largest move of VREF over the EN09 edges and the dip (mV) | 0.105 | 0.066 | 0.151 |

In power-down the analog supply draws 158.3 nA at ff_hot and 85 C, with VREF and VREF09 held at 0.3 uV and TRIM at 1111. The time VREF takes to fall after EN falls is not characterised.

## 8. Model

A Python model (sitreftrim/model.py) gives the output as the equations of the circuit. The PTAT loop sets its branch current I from the amplifier's offset Vos:

    VEB1(I) - VEB2(I / 24) - I R1 = Vos

Mirror and trim legs feed the output node, which the CTAT branch and Rb load:

    Iout = (m_out + code m_lsb) I
    Iout = vbg / Rb + I3,    vbg = I3 Ra + VEB3(I3 / 6)
    VREF = vbg + Vbuf
    VREF09 = (54 / 60) vbg + Vbuf09

Each VEB is the diode law of one emitter unit at its own current density, VEB = n VT ln(I / Is(T)) + I Rs (1 + tcs (T - 27 C)), with Is(T) = Is (T/T0)^(XTI/n) exp(EG / (n VT) (T/T0 - 1)). R1, Ra and Rb are 5/3, 12 and 60 units of one res_high_po unit, with the tap at 54 units of Rb, R(T) = R0 (1 + tc1 dT + tc2 dT^2). The offsets Vos, Vbuf and Vbuf09 and the ratios m_out and m_lsb are quadratics in temperature. The level and slope of Vos are then fitted to the core loop's output at the centre code, so that they hold the loop's own pnp and resistor mismatch, which the unit fits cannot see.

The model bench fits it at each corner from block runs through the sign-off command: one emitter unit of pnp_05v5 at the current density of Q1, Q2 and Q3, one res_high_po unit, the core loop at the centre code and the trim legs at the loop's bias. The model then picks its own trim code, and its output over temperature at that code is held against the transistors'.

The output noise is a sum of fitted block contributions. Each block's output noise density in .noise is fitted as (A + B/f), shaped by the filter for the blocks ahead of it, and the filter's corner comes from the filter resistor's own density.

### 8.1 Agreement with the transistors

The model bench fitted the model at each corner in the CI run of commit 062d108 and compared it with the transistors with the extracted core at the code the model picked. The table below gives the result, and the model_agreement row of section 4 holds its limit of 1.5 mV. Noise is compared at the corner's own temperature (27, -40 and 85 C), centre code.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code picked by the model | 1000 | 1000 | 0111 |
| largest distance from the transistors at that code (mV) | 0.053 | 0.083 | 0.172 |
| drift at that code, model, 1 C grid (ppm/C) | 15.82 | 15.20 | 18.87 |
| drift at that code, transistors, 12.5 C grid (ppm/C) | 15.82 | 15.71 | 16.97 |
| output noise, 10 Hz to 100 kHz, model (uVrms) | 32.74 | 30.98 | 35.24 |
| output noise, 10 Hz to 100 kHz, .noise (uVrms) | 32.77 | 30.99 | 35.28 |

The model's VREF09, (54 / 60) vbg + Vbuf09 at the same code, agreed with the transistors within 0.048, 0.074 and 0.155 mV at tt, ss_cold and ff_hot (row model09_agreement).

On the circuit before the second output and the repairs of the amplifier and the supply detector, in the 30 mismatch samples of `make model-mismatch` on commit 9ef475f, the model fitted in each sample agreed with that sample's transistors within 0.04 to 0.69 mV at the code it picked. In every sample the transistors' drift at that code equals the drift that the trim testbench's search found for the same sample in the CI run of commit 8671046. Those samples were not run again on this circuit.

### 8.2 Noise budget

The model's noise contributions at each corner, 10 Hz to 100 kHz at the corner's own temperature and the centre code, are given below in uVrms, from the same CI run. The core's pnp devices lead at every corner; the filter resistor, the amplifier and the buffer follow with 11 to 16 uVrms each. Blocks below 0.05 uVrms (bias, start-up, level receivers) are left out.

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| core pnp | 21.0 | 20.7 | 21.9 |
| core resistors | 4.7 | 3.8 | 5.5 |
| core mirror | 9.6 | 8.1 | 10.9 |
| amplifier | 12.6 | 11.1 | 14.4 |
| trim legs | 1.7 | 1.4 | 1.9 |
| filter resistor | 13.7 | 11.4 | 15.7 |
| filter switch | 0.4 | 0.3 | 0.4 |
| buffer | 13.0 | 14.0 | 12.3 |

### 8.3 Records

The model runs two records that are too long for CI, each a make target that writes its result under doc/records/:

- `make model-trim` solves every code on a 1 C grid at each corner (the document Model trim record). The model's trim search and the production trim both pick 0111 at every corner, with 16.7, 18.5 and 16.6 ppm/C.
- `make model-mismatch` fits the model in 30 mismatch samples and draws 500 samples from the covariance of the fitted terms (the document Model mismatch record). No drawn sample misses a limit. The drift after trim is at most 22.5 ppm/C, the drift after the production trim at most 25.2 ppm/C and the largest step 18.9 ppm/C. The draw gives a drift at the centre code of 24.4 ppm/C on average with a standard deviation of 7.8, against 24.3 and 7.6 ppm/C in the 30 transistor samples it was drawn from.

Both records were run on commit 9ef475f, on the circuit and model before the second output and the repairs of the amplifier and the supply detector, and were not run again on this circuit.

## 9. Limits not met

The row below is the project's own and is not met. It stands in signoff/pending with its reason, and CI prints it.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Output noise, 10 Hz to 100 kHz, with 5 uV of margin to the specification's limit (noise_margin) | at most 35 uV | 35.28 uV | ff_hot, 85 C |

The specification's noise row of 40 uV is met at every corner. The margin row is missed at ff_hot and 85 C alone (33.82 uV at tt, 32.50 uV at ss_cold), where the core's pnp devices, the amplifier and the filter resistor are all at their noisiest. Three attempts at it are recorded in the note noise: margin to 40 uV. VREF09 holds its own margin row with 33.47 uV.

The own row ready_holds, missed at ff_hot with 1.085 mV in the CI run of commit 8671046, is met in this run with 0.707, 0.664 and 0.750 mV at tt, ss_cold and ff_hot, after its fourth attempt (note sequence: ready_holds attempts).

Six stretch targets of the specification and of the own rows print without gating:

| Stretch target | Aim | Figure | Where |
|---|---|---|---|
| Drift after trim | at most 25 ppm/C | 16.97 ppm/C, met | ff_hot |
| Output noise | at most 20 uVrms | 35.28 uVrms, missed | ff_hot, 85 C |
| Supply rejection at 10 kHz | at least 60 dB | 57.07 dB, missed | ff_hot, -40 C |
| Supply rejection at DC | at least 60 dB | 65.66 dB, met | ss_cold, 85 C |
| Supply current with both outputs | at most 140 uA | 147.8 uA, missed | tt |
| Bypass switch resistance at the worst code | at most 3 kOhm | 3.92 kOhm, missed | ss_cold |

The supply rejection at 10 kHz rose from 53.7 to 57.1 dB once the amplifier's supply path was cut; what is left between 1 and 100 kHz is the subject of the note bgr_amp: supply path into vbg through the amplifier's output conductance. The bypass resistance of 3.92 kOhm at ss_cold slows the filter's charge, and the wake-up at ss_cold still settles in 13.02 us against 20 us.

Cases at the crossings of the specification's ranges, which CI does not run, are given in the document sitreftrim at the crossings of the specification's ranges. The case it listed, the supply detector's headroom edge at ss_cold with VDDA at 1.98 V, is now judged in every CI run: the detector testbench reads the edge from both ends of the supply range, and in the 30 samples at ss_cold the falling trip lies at least 135.9 mV above it. The supply current at ff_hot, which the specification does not judge (it sets the supply current at typical only), was 172.4 uA at 1.98 V on the circuit before the second output and was not measured again.
