# sitreftrim datasheet

Buffered 1.0 V bandgap reference hard macro for SKY130, with a second buffered output at 0.9 V, a 4-bit trim of its temperature coefficient, power-down and a sequenced wake-up.

## 1. Description

sitreftrim gives a buffered 1.0 V reference to successive-approximation converters, and a buffered 0.9 V reference to 1.2 V converters on the same chip. A current-mode bandgap core on a 24:1 pnp_05v5 pair sets a PTAT current, and mirror legs copy it into an output branch beside a CTAT branch through a third pnp. Four binary legs add PTAT current to that branch or steer it away, so the trim moves the zero-drift point without a trimmed resistor. The branch voltage vbg passes a 1 MOhm, 20 pF filter, and a two-stage Miller-compensated buffer drives it onto VREF with 20 pF and up to 20 uA of load current drawn from the pin. The buffer's PMOS common-source output sources current and sinks none. The branch's resistor to VSSA is a chain of 60 equal units tapped at 54, so the tap vbg09 is nine tenths of vbg whatever the resistors' spread and temperature coefficient, and carries its trimmed drift. A second filter and a second buffer of the same cells drive it onto VREF09, with the same load drawn from VREF09. A small sequencer in the VCCD domain closes each filter's bypass while the core starts, opens it after a counted time and then raises READY and READY09.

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

The macro contains the blocks below. bgr_core, bgr_amp, ptat_trim, rc_filter and vref_buffer are drawn (section 9) and simulated from their extracted layouts. bgr_startup, bias_gen, level_rx and enable_and are simulated from their schematics, and the nets between the cells carry estimated wire loads.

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
| CLK | input | VCCD | 10 MHz sequencer clock, running while EN is high and stopped while EN is low |
| TRIM[3:0] | input | VCCD | trim code, binary, 1000 is the centre code; serves both outputs |
| VREF | output | VDDA | 1.0 V reference |
| VREF09 | output | VDDA | 0.9 V reference, held low while EN09 or EN is low |
| READY | output | VCCD | high only while VREF is within 0.1 % of its final value |
| READY09 | output | VCCD | high only while VREF09 is within 0.1 % of its final value, never while READY is low |

EN must be low while VCCD powers up. TRIM must be a steady code, changed only as a whole; a change restarts the sequence of both outputs.

The macro has three modes, set by EN and EN09.

| EN | EN09 | Mode |
|---|---|---|
| low | any | power-down, with CLK stopped: both outputs held low, both bypasses closed |
| high | low | VREF alone: the second buffer is off and draws no current, its filter stays charged on the tap |
| high | high | both outputs |

In the CI run of commit 531c20f at tt the analog supply drew 127.86 uA with VREF alone and 148.51 uA with both outputs, and the routed sequencer 6.17 uA from VCCD at 1.8 V, clocked at 10 MHz. With both outputs and both supplies at 1.98 V the macro draws 156.10 uA in all, over the specification's 140 uA (section 10). In power-down, with CLK stopped, the analog supply (VDDA) drew 157.3 nA at ff_hot and 85 C.

## 3. Conditions

Every characteristic of section 4 holds under the conditions below, which are those of the specification. Outside them the macro is not characterised.

| Condition | Value |
|---|---|
| VDDA | 1.62 to 1.98 V |
| VCCD | 1.62 to 1.98 V, independent of VDDA |
| Junction temperature | -40 to 85 C |
| Load on VREF | 20 pF, 0 to 20 uA drawn from VREF |
| Load on VREF09 | 20 pF, 0 to 20 uA drawn from VREF09 |
| CLK | 10 MHz while EN is high, stopped while EN is low |
| Logic inputs | driven through 1 kOhm with 1 ns edges in the testbenches |

Neither output sinks current. A load that pushes current into VREF or VREF09 is outside these conditions.

The corners of the sign-off run are tt (typical devices, 1.8 V, 27 C), ss_cold (slow devices, high resistors and capacitors, 1.62 V, -40 C, VCCD 1.62 V) and ff_hot (fast devices, low resistors and capacitors, 1.98 V, 85 C, VCCD 1.62 V). Rows that name temperatures are judged at -40 and 85 C at each corner, and the mismatch rows in 30 fixed-seed samples at tt, those of the supply detector at every corner.

## 4. Electrical characteristics

Every figure in this section comes from the CI run of commit 531c20f (`.ci/run` in a fresh clone with an empty HOME, 53 min 25 s on 8 cores), and the curves of section 5 from the CI run of commit 4bb522c on the same analog circuit. All are transistor-level ngspice simulations with the five drawn cells from their extracted layouts (Magic's flat extraction, capacitance only, with parallel units merged) and the other four from their schematics, with estimated wire loads on the nets between cells. The model rows compare the Python model of section 8 with those transistors.

The table below was typed out by tools/datasheet_tables.py from that run's values.csv and the configuration's rows (`make datasheet`). Each corner's column gives the worst value over the points at which the row is judged there (-40 and 85 C, and light and full load for the buffer's phase margin), and a range for a row without a limit. The last three columns give the worst of the 30 mismatch samples at each corner where a row has them: at tt for the trim rows, and at every corner for the supply detector. A row that names one corner is judged there alone, as the specification sets it.

| Characteristic | Limit | Unit | tt | ss_cold | ff_hot | 30 samples at tt | 30 samples at ss_cold | 30 samples at ff_hot |
|---|---|---|---|---|---|---|---|---|
| Drift after trim, box method, -40 to 85 C | at most 50 | ppm/C | 15.8 | 15.73 | 16.99 |  |  |  |
| Drift after trim in each mismatch sample | at most 50 | ppm/C |  |  |  | 18.65 |  |  |
| Drift after trim, stretch target | at most 25 (stretch) | ppm/C | 15.8 | 15.73 | 16.99 |  |  |  |
| Drift at the centre code, reported | reported | ppm/C | 15.8 | 15.73 | 18.62 |  |  |  |
| Output at 27 C and the centre code, reported | reported | V | 0.9971 | 0.9972 | 0.9973 |  |  |  |
| Largest change of temperature coefficient between adjacent codes | at most 20 | ppm/C | 16.74 | 16.69 | 16.79 |  |  |  |
| Largest trim step in each mismatch sample | at most 20 | ppm/C |  |  |  | 16.79 |  |  |
| Lowest temperature coefficient reached, relative to the centre code | at most -100 | ppm/C | -129.7 | -129.4 | -130.1 |  |  |  |
| Highest temperature coefficient reached, relative to the centre code | at least 100 | ppm/C | 106.1 | 105.8 | 106.4 |  |  |  |
| Output noise, 10 Hz to 100 kHz, by .noise | at most 40 | uV | 33.53 | 32.35 | 34.84 |  |  |  |
| Output noise, stretch target | at most 20 (stretch) | uV | 33.53 | 32.35 | 34.84 |  |  |  |
| Supply rejection at 10 kHz | at least 40 | dB | 55.53 | 56.02 | 55.31 |  |  |  |
| Settling within 1 mV after a 0 to 20 uA load step with 10 ns edges | at most 1 | us | 0.2975 | 0.3225 | 0.2725 |  |  |  |
| From enable to within 0.1 % of the final output, sequencer acting | at most 20 | us | 10.94 | 13.41 | 10 |  |  |  |
| Analog supply current, enabled, load current excluded | at most 140 | uA | 127.9 |  |  |  |  |  |
| Supply current with both outputs enabled, VDDA and VCCD, sequencer clocked, load current excluded | at most 140 | uA | 156.1 |  |  |  |  |  |
| Analog supply current in power-down, output held low | at most 500 | nA |  |  | 157.3 |  |  |  |
| Whole macro after wake-up, centre code, typical | at least 0.98, at most 1.02 | V | 0.9971 |  |  |  |  |  |
| Whole macro after wake-up, centre code, every corner | at least 0.95, at most 1.05 | V | 0.9971 | 0.9955 | 0.9962 |  |  |  |
| Distance of the output from its final value when ready rises | at most 1 | mV | 0.01897 | 0.05522 | 0.1029 |  |  |  |
| Phase margin of the bandgap core loop | at least 45 | deg | 60.82 | 60.42 | 61.41 |  |  |  |
| Phase margin of the buffer loop, 20 pF load, light and full load current | at least 45 | deg | 65.75 | 74.01 | 55.44 |  |  |  |
| Core output after a slow supply ramp and after an enable toggle | at least 0.95, at most 1.05 | V | 0.9951 to 0.9955 | 0.9953 to 0.9955 | 0.995 to 0.9962 |  |  |  |
| Start-up injector current once the core is up | at most 100 | nA | 0.003197 | 0.002266 | 0.004585 |  |  |  |
| Model against transistors after trim, output over temperature | at most 1.5 | mV | 0.05333 | 0.08259 | 0.1723 |  |  |  |
| Failed checks of the self-checking sequencer bench | at most 0 |  | 0 |  |  |  |  |  |
| Outputs unknown after reset in the Icarus reset test | at most 0 |  | 0 |  |  |  |  |  |
| DRC and routing violations of the routed sequencer | at most 0 |  | 0 |  |  |  |  |  |
| Worst setup slack at slow and fast corners, 5 % derate | at least 0 | ns | 6.719 |  |  |  |  |  |
| Worst hold slack at slow and fast corners, 5 % derate | at least 0 | ns | 0.1195 |  |  |  |  |  |
| Worst output error while READY is high, over a slow VDDA ramp, a VDDA dip and a TRIM change | at most 1 | mV | 2.516 | 2.317 | 2.616 |  |  |  |
| Drift after the two-temperature production trim, box method, -40 to 85 C | at most 50 | ppm/C | 15.8 | 15.73 | 16.99 |  |  |  |
| Drift after the production trim in each mismatch sample | at most 50 | ppm/C |  |  |  | 19.19 |  |  |
| Code chosen by the production trim, reported | reported |  | 8 | 8 | 7 |  |  |  |
| Output shift from filter leakage, bypass open against closed | at most 100 | uV |  |  | 11.47 |  |  |  |
| res_xhigh_po noise density in .noise over a linear resistor's | at most 0.5 |  | 0.0007359 | 0.0007012 | 0.0007032 |  |  |  |
| res_high_po noise density in .noise over a linear resistor's | at least 0.5 |  | 1 | 1 | 1 |  |  |  |
| VDDA at which core_ok rises on a slow ramp | at most 1.61 | V | 1.56 | 1.544 | 1.579 |  |  |  |
| Rising trip of core_ok in each mismatch sample | at most 1.61 | V |  |  |  | 1.575 | 1.558 | 1.595 |
| Falling trip of core_ok above the VDDA where VREF leaves its value at 1.62 V, and at 1.98 V, by 1 mV | at least 0 | mV | 195.9 | 151.9 | 133.1 |  |  |  |
| Falling trip above the headroom edge at both ends of the supply range, in each mismatch sample | at least 0 | mV |  |  |  | 172.3 | 130.9 | 115.6 |
| Drain-source voltage above saturation of the supply comparator's input device at both trips | at least 0.1 | V | 0.5428 | 0.4348 | 0.6371 |  |  |  |
| Time core_ok spends high while VDDA rises slowly from 0.85 to 1.40 V | at most 0 | us | 0 | 0 | 0 |  |  |  |
| Move of VREF from VDDA 1.62 V to 1.98 V, centre code, at the corner's temperature | at most 1 | mV | 0.1336 | 0.1363 | 0.1674 |  |  |  |
| Bypass switch resistance at the worst trim code, reported | at most 3 (stretch) | kOhm | 0.4639 | 3.959 | 0.2127 |  |  |  |
| Supply rejection at DC, stretch target | at least 60 (stretch) | dB | 68.09 | 65.41 | 69.56 |  |  |  |
| Supply rejection at 10 kHz, stretch target | at least 60 (stretch) | dB | 55.53 | 56.02 | 55.31 |  |  |  |
| Peak of VREF above its final value after EN, from rest and after a 50 ns EN dip with READY high | at most 50 | mV | 0.6406 | 0.5553 | 0.7346 |  |  |  |
| VREF09 drift at the code chosen for VREF, box method, -40 to 85 C | at most 50 | ppm/C | 15.82 | 15.7 | 16.97 |  |  |  |
| VREF09 drift at the code chosen for VREF in each mismatch sample | at most 50 | ppm/C |  |  |  | 19.05 |  |  |
| Model against transistors after trim, VREF09 over temperature | at most 1.5 | mV | 0.04799 | 0.07439 | 0.155 |  |  |  |
| Output noise, 10 Hz to 100 kHz, with 5 uV of margin to the specification's limit | at most 35 | uV | 33.53 | 32.35 | 34.84 |  |  |  |
| VREF09 noise, 10 Hz to 100 kHz, with 5 uV of margin | at most 35 | uV | 32.23 | 31.65 | 33.08 |  |  |  |
| VREF09 noise, 10 Hz to 100 kHz, by .noise | at most 40 | uV | 32.23 | 31.65 | 33.08 |  |  |  |
| VREF09 supply rejection at 10 kHz | at least 40 | dB | 55.78 | 56.26 | 55.55 |  |  |  |
| VREF09 settling within 1 mV after a 0 to 20 uA load step with 10 ns edges | at most 1 | us | 0.3925 | 0.4525 | 0.3375 |  |  |  |
| Phase margin of the VREF09 buffer loop, 20 pF load, light and full load current | at least 45 | deg | 64.96 | 74.38 | 53.67 |  |  |  |
| Largest move of either output while the other takes its load step | at most 0.25 | mV | 0.0003685 | 0.0003113 | 0.0004004 |  |  |  |
| VREF09 after wake-up with EN09 high, centre code, typical | at least 0.882, at most 0.918 | V | 0.8974 |  |  |  |  |  |
| VREF09 after wake-up with EN09 high, centre code, every corner | at least 0.855, at most 0.945 | V | 0.8974 | 0.8959 | 0.8966 |  |  |  |
| Distance of VREF09 from its final value when READY09 rises, both outputs woken by EN | at most 0.9 | mV | 0.0143 | 0.06146 | 0.03903 |  |  |  |
| Distance of VREF09 from its final value while READY09 is high, after each EN09 rise and a 50 ns dip | at most 0.9 | mV | 0.02001 | 0.09907 | 0.02967 |  |  |  |
| Peak of VREF09 above its final value after each EN09 rise and after a 50 ns EN09 dip | at most 45 | mV | 0.7736 | 0.8217 | 0.8817 |  |  |  |
| From EN09, with READY high, to VREF09 within 0.1 % of its final value | at most 20 | us | 6.253 | 10.59 | 4.161 |  |  |  |
| Largest move of VREF while EN09 rises and falls and dips for 50 ns, READY high | at most 0.25 | mV | 0.1144 | 0.06947 | 0.1597 |  |  |  |

Every row of the specification's locked limits is met at every corner and in every mismatch sample, except the supply current with both outputs enabled (section 10). Of the project's own rows, ready_holds, which holds the output within 1 mV while READY is high, is missed in the VDDA dip at every corner once the buffer is drawn (section 10). Every other own row is met, noise_margin among them with 34.84 uV at ff_hot and 85 C, and wakeup09_overshoot with 0.88 mV.

The sequencer was placed and routed by the kit's stock OpenROAD flow on sky130hd in an 80 um by 80 um die with a 60 um by 60 um core, of 151 cells besides the fill and the taps (38 flip-flops, 1874 um2 of cells with the taps, 55 % utilisation), with a clock tree of five clkbuf_2 and no dummy loads. With a 5 % derate its worst setup slack is 6.72 ns at the slow corner (ss, 100 C, 1.60 V) and its worst hold slack 0.120 ns at the fast corner (ff, -40 C, 1.95 V), against a 100 ns clock period. Routing and antenna checks report no violation.

## 5. Typical curves

The curves below were drawn by tools/plot_datasheet.py from the files that the benches wrote into their run folders in the same CI run. They are transistor-level simulations with the drawn cells extracted, at the centre code unless a code is named.

VREF over temperature at every trim code, at tt, from the trim testbench's 12.5 C grid:

![VREF against temperature at every trim code, tt](figures/trim_curves_tt.png)

Output noise density at every corner and both ends of the temperature range, by .noise, with the filter resistor's thermal noise added:

![Output noise density](figures/noise_density.png)

Supply rejection at VREF over frequency, 10 Hz to 10 MHz:

![Supply rejection over frequency](figures/psr.png)

VREF around the rising and falling edges of a 0 to 20 uA load step with 10 ns edges, at tt:

![Load step at tt](figures/load_step_tt.png)

Wake-up from EN with EN09 high at every corner, and the restart after a 50 ns EN dip 28 us later: VREF, VREF09 and the first filter node, with the bypass and READY:

![Wake-up with READY](figures/wakeup.png)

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
| tt | 1000 | 15.80 | 1000 | 15.80 |
| ss_cold | 1000 | 15.73 | 1000 | 15.73 |
| ff_hot | 0111 | 16.99 | 0111 | 16.99 |
| 30 samples, worst | | 18.65 | | 19.19 |

The production trim picks the best code at every corner, and misses it by one in 2 of the 30 samples (14 and 22), at a cost of at most 2.50 ppm/C. VREF09 carries the same code: its drift at the code chosen for VREF is at most 16.97 ppm/C at the corners and 19.05 ppm/C in the samples. In the model's record of 500 drawn mismatch samples (section 8.3), on the circuit before the second output, the drift after the production trim is at most 25.18 ppm/C.

### 6.2 Search over full curves

Characterisation and the sign-off benches search all 16 codes over full curves from -40 to 85 C and take the code of least box-method drift, (Vmax - Vmin) / (Vnom x 125 C). The production trim and this search are both in sitreftrim/trim.py.

## 7. Power-down and wake-up

With EN low the sequencer is held in reset, the bypass is closed, TRIM is forced to 1111 on the analog side, the core and its biases are off and VREF is pulled low. CLK must be stopped while EN is low. Reset holds the sequencer's state, but a running clock still switches its clock tree and the flip-flops' clock nodes, which draw current from VCCD, so the power-down current holds only with CLK stopped.

When EN rises the core starts and core_ok rises once vbg is up, the core's trim-free copy carries its current and VDDA is above the supply detector's trip (at most 1.61 V rising). EN and core_ok reach the counter through two-flop synchronisers. The bypass opens at the clock edge 2 + N1 after both are high, and READY rises N2 edges later, with N1 = 120 and N2 = 20 (12 us and 2 us at 10 MHz). N1 covers the core's settling with both filter capacitors on it. READY falls in the same instant as any of the following, and both outputs' sequences restart with their bypasses closed:

- EN falls.
- core_ok falls, however briefly.
- TRIM changes.

The second output has its own count. byp09 is closed whenever the bypass is, and whenever EN09 is low, so the second filter charges with the first at every wake-up whatever EN09 does. Once the sequence runs with EN09 high (synchronised by two flops), the second count starts. byp09 opens N4 edges later, and never before the bypass, and READY09 rises N5 edges after byp09 opens, with N4 = 120 and N5 = 20. N4 covers the second buffer's start, 10.6 us to within 0.1 % at ss_cold. Each buffer holds its output device off until its own tail bias is up, so an output never overshoots when its buffer starts against a settled filter. With EN09 high when EN rises, both counts run together and READY09 rises with READY. When EN09 rises later, READY09 rises about 14.2 us after it. EN09 low clears its synchroniser and the second count at once, drops READY09 in the same instant and holds VREF09 low, and leaves READY alone. The second buffer's bias leg stays on while EN is high and is steered into a dump while EN09 is low, so VREF does not move with EN09.

If CLK stops, both bypasses stay closed and both READY flags stay low.

The wake-up testbench runs the whole macro with the sequencer in d_cosim from EN rising with VDDA already up and EN09 high, then dips EN for 50 ns between clock edges with READY high while the core stays up, and wakes again. The table below gives its figures in the CI run of commit 4bb522c, on transistors with the drawn cells extracted. Settling is to within 0.1 % of the output's final value, which is solved apart with the bypasses open. The peak is the highest over both wakes, and the distances hold over every rise of READY.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| EN to VREF within 0.1 % (us) | 10.94 | 13.41 | 10.00 |
| EN to VREF09 within 0.1 % (us) | 11.26 | 14.11 | 10.24 |
| EN to READY, and to READY09 with it (us) | 17.91 | 19.31 | 17.21 |
| bypass closed after EN and core_ok (cycles) | 121.60 | 121.03 | 121.29 |
| VREF distance from its final value when READY rises (mV) | 0.019 | 0.055 | 0.103 |
| VREF09 distance from its final value when READY09 rises (mV) | 0.014 | 0.061 | 0.039 |
| VREF peak above its final value (mV) | 0.64 | 0.56 | 0.73 |

The EN09 testbench wakes VREF09 by EN09 once READY is high, then drops EN09, raises it again and dips it for 50 ns, all with READY high. Its figures in the same run are below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| EN09 to VREF09 within 0.1 % (us) | 6.25 | 10.59 | 4.16 |
| VREF09 distance from its final value while READY09 is high (mV) | 0.020 | 0.099 | 0.030 |
| VREF09 peak above its final value after every EN09 rise (mV) | 0.77 | 0.82 | 0.88 |
| largest move of VREF over the EN09 edges and the dip (mV) | 0.114 | 0.069 | 0.160 |

In power-down, with CLK stopped, the analog supply (VDDA) draws 157.3 nA at ff_hot and 85 C, with VREF and VREF09 held at 0.1 uV and TRIM at 1111. The power-down testbench runs the analog part with the sequencer's outputs held as in reset, and the sequencer's VCCD current in power-down is not characterised. The time VREF takes to fall after EN falls is not characterised.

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

The model bench fitted the model at each corner in the CI run of commit 4bb522c and compared it with the transistors, with the drawn cells extracted, at the code the model picked. The table below gives the result, and the model_agreement row of section 4 holds its limit of 1.5 mV. Noise is compared at the corner's own temperature (27, -40 and 85 C), centre code.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code picked by the model | 1000 | 1000 | 0111 |
| largest distance from the transistors at that code (mV) | 0.053 | 0.083 | 0.172 |
| drift at that code, model, 1 C grid (ppm/C) | 15.81 | 15.22 | 18.89 |
| drift at that code, transistors, 12.5 C grid (ppm/C) | 15.80 | 15.73 | 16.99 |
| output noise, 10 Hz to 100 kHz, model (uVrms) | 32.44 | 30.83 | 34.79 |
| output noise, 10 Hz to 100 kHz, .noise (uVrms) | 32.51 | 30.93 | 34.84 |

The model's VREF09, (54 / 60) vbg + Vbuf09 at the same code, agreed with the transistors within 0.048, 0.074 and 0.155 mV at tt, ss_cold and ff_hot (row model09_agreement).

On the circuit before the second output and the repairs of the amplifier and the supply detector, in the 30 mismatch samples of `make model-mismatch` on commit 9ef475f, the model fitted in each sample agreed with that sample's transistors within 0.04 to 0.69 mV at the code it picked. In every sample the transistors' drift at that code equals the drift that the trim testbench's search found for the same sample in the CI run of commit 8671046. Those samples were not run again on this circuit.

### 8.2 Noise budget

The model's noise contributions at each corner, 10 Hz to 100 kHz at the corner's own temperature and the centre code, are given below in uVrms, from the same CI run. The core's pnp devices lead at every corner; the filter resistor, the amplifier and the buffer follow with 11 to 16 uVrms each. Blocks below 0.05 uVrms (bias, start-up, level receivers) are left out.

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| core pnp | 21.0 | 20.7 | 21.8 |
| core resistors | 4.5 | 3.7 | 5.4 |
| core mirror | 9.4 | 8.0 | 10.7 |
| amplifier | 12.3 | 10.8 | 14.0 |
| trim legs | 1.6 | 1.4 | 1.9 |
| filter resistor | 13.3 | 11.2 | 15.3 |
| filter switch | 0.4 | 0.3 | 0.4 |
| buffer | 13.1 | 14.2 | 12.4 |

### 8.3 Records

The model runs two records that are too long for CI, each a make target that writes its result under doc/records/:

- `make model-trim` solves every code on a 1 C grid at each corner (the document Model trim record). The model's trim search and the production trim both pick 0111 at every corner, with 16.7, 18.5 and 16.6 ppm/C.
- `make model-mismatch` fits the model in 30 mismatch samples and draws 500 samples from the covariance of the fitted terms (the document Model mismatch record). No drawn sample misses a limit. The drift after trim is at most 22.5 ppm/C, the drift after the production trim at most 25.2 ppm/C and the largest step 18.9 ppm/C. The draw gives a drift at the centre code of 24.4 ppm/C on average with a standard deviation of 7.8, against 24.3 and 7.6 ppm/C in the 30 transistor samples it was drawn from.

Both records were run on commit 9ef475f, on the circuit and model before the second output and the repairs of the amplifier and the supply detector, and were not run again on this circuit.

## 9. Layout

Five cells are drawn, each by one Magic Tcl script under layout/ on drawing helpers that the scripts share (layout/common.tcl), and every row of section 4 simulates them from their extractions (capacitance only, parallel units merged). bgr_startup, bias_gen, level_rx and enable_and are still simulated from their schematics, and the nets between the cells carry estimated wire loads until the analog part is assembled. Each drawn cell has a sign-off configuration of its own, in which it passes the kit's DRC in KLayout and in Magic's full rules, LVS against its schematic, and one row on its extraction beside the other cells' schematics.

The table below gives each cell's area in the CI run of commit 4bb522c, the number of its instances in the macro, and how its devices are matched.

| Cell | Area (um2) | Instances | Matching |
|---|---|---|---|
| bgr_core | 45534 | 1 | Q1 at the centre of the 5x5 pnp array with the 24 units of Q2 around it and Q3 beside; R1, Ra and Rb interleaved in one row with dummies; mirror and cascode legs in common centroid |
| bgr_amp | 11257 | 1 | input pair of four units each in a 4 by 2 common-centroid grid with dummies; folding sources with their bias units in one 7 by 4 common-centroid array; mirror pairs interleaved; R7 and R8 interleaved with dummies; a guard ring round each block |
| ptat_trim | 5690 | 1 | the 15 unit legs in one row, ordered so that every bit shares the centre, with dummies at both ends and the cascodes in a second row in the same order; steering switches beside the cascodes, ports on the side that faces the core's mirror |
| rc_filter | 16968 | 2 | four res_xhigh_po segments side by side with two dummies at each end; 4 by 4 MIM units of 25 um in a ring of dummy units; the bypass switch and its charge-cancelling dummies on either side of vflt, inside a guard ring on VSSA |
| vref_buffer | 9406 | 2 | input pair as two-finger units in two rows (A B B A over B A A B) with dummies; folding sources and bias diodes in one 4 by 8 common-centroid grid under C1, a 2 by 2 array of MIM units; output device in its own guard ring |

The drawn cells of the macro take 115230 um2 with both filters and both buffers counted. The assembly of the analog part, its wiring and its outline are not drawn yet.

The pictures below are drawn by tools/plot_layout.py from the layouts that CI builds.

![Layout of bgr_core](figures/bgr_core_layout.png)

![Layout of bgr_amp](figures/bgr_amp_layout.png)

![Layout of ptat_trim](figures/ptat_trim_layout.png)

![Layout of rc_filter](figures/rc_filter_layout.png)

![Layout of vref_buffer](figures/vref_buffer_layout.png)

The row of each cell's own configuration in the same run is given below. Each is simulated with that cell extracted and every other cell from its schematic; the trim legs' row runs its testbench on a 25 C grid, which gave a largest step of 16.727 ppm/C at tt against 16.734 ppm/C on the 12.5 C grid (`signoff sim signoff/ptat_trim.toml trim --corner tt` with each grid, on the drawn legs before their configuration was set).

| Cell | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bgr_amp | amp_loop_stability, phase margin of the core loop | at least 45 deg | 60.46 | 60.04 | 61.07 |
| ptat_trim | trim_legs_step, largest step between adjacent codes | at most 20 ppm/C | 16.73 | 16.68 | 16.78 |
| rc_filter | filter_noise, output noise 10 Hz to 100 kHz | at most 40 uV | 33.53 | 32.30 | 34.89 |
| vref_buffer | buffer_loop_stability, phase margin of the buffer loop | at least 45 deg | 65.78 | 74.03 | 55.48 |

## 10. Limits not met

The specification's supply current row is missed with both outputs enabled. Its limit of 140 uA at typical names no mode, so it holds with EN09 high as well and counts VDDA and VCCD with the sequencer clocked at 10 MHz. The row below stands in signoff/pending with its reason, as does the project's own row after it, and CI prints both.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Supply current with both outputs enabled, VDDA and VCCD, sequencer clocked (supply_current_all) | at most 140 uA | 156.10 uA | tt, VDDA and VCCD at 1.98 V |
| Worst output error while READY is high, over a slow VDDA ramp, a VDDA dip and a TRIM change (ready_holds) | at most 1 mV | 2.62 mV | ff_hot, in the VDDA dip |

With VREF alone (EN09 low) the analog part draws 127.86 uA of VDDA, the figure of the locked row supply_current, and the sequencer's VCCD current in that mode was not measured. With both outputs the second buffer and its bias leg add about 20.7 uA of VDDA, and the routed sequencer draws 6.93 uA of VCCD at 1.98 V. The core's branches and the error amplifier take 85 uA, set by the noise row, and smaller buffers broke a phase margin, load step or noise row, or made the output error in the VDDA dip worse. The attempts are recorded in the note supply: current with both outputs enabled.

The error is VREF's first excursion in the first 100 ns of the VDDA dip, from the corner's supply to 1.2 V in 2 us, before the supply detector drops READY: 2.52 mV at tt, 2.32 mV at ss_cold and 2.62 mV at ff_hot with vref_buffer drawn, against 0.77 mV at tt with its schematic and every other cell as in this run. No single group of the buffer's extracted capacitances carries the difference. Three attempts on the drawn buffer, none of which reached the limit (best 1.71 mV at tt), are recorded in the note sequence: ready_holds attempts. The slow ramp and the TRIM change stay under 0.2 mV, and every locked row of the wake-up and READY is met.

The own row noise_margin, missed by 0.28 uV at ff_hot and 85 C in the CI run of commit 062d108, is met in this run with 34.84 uV there, with the drawn cells extracted.

Five stretch targets of the specification and of the own rows print without gating:

| Stretch target | Aim | Figure | Where |
|---|---|---|---|
| Drift after trim | at most 25 ppm/C | 16.99 ppm/C, met | ff_hot |
| Output noise | at most 20 uVrms | 34.84 uVrms, missed | ff_hot, 85 C |
| Supply rejection at 10 kHz | at least 60 dB | 55.31 dB, missed | ff_hot, -40 C |
| Supply rejection at DC | at least 60 dB | 65.41 dB, met | ss_cold, 85 C |
| Bypass switch resistance at the worst code | at most 3 kOhm | 3.96 kOhm, missed | ss_cold |

The supply rejection at 10 kHz fell from 57.1 to 55.3 dB at ff_hot once the buffer was drawn; what is left between 1 and 100 kHz is the subject of the note bgr_amp: supply path into vbg through the amplifier's output conductance. The bypass resistance of 3.96 kOhm at ss_cold slows the filter's charge, and the wake-up at ss_cold still settles in 13.41 us against 20 us.

Cases at the crossings of the specification's ranges, which CI does not run, are given in the document sitreftrim at the crossings of the specification's ranges; they were run on the circuit before the cells were drawn and not again. The case it listed, the supply detector's headroom edge at ss_cold with VDDA at 1.98 V, is judged in every CI run: the detector testbench reads the edge from both ends of the supply range, and in the 30 samples at each corner the falling trip lies at least 115.6 mV above it (ff_hot), and the rising trip is at most 1.595 V (ff_hot). The supply current at ff_hot, which the specification does not judge (it sets the supply current at typical only), was 172.4 uA at 1.98 V on the circuit before the second output and was not measured again.
