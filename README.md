# sitreftrim

sitreftrim is a buffered 1.0 V bandgap reference hard macro on SKY130 for successive-approximation converters, with a second buffered output at 0.9 V for 1.2 V converters. Its temperature coefficient is trimmed by a 4-bit PTAT current gain factor, so the zero-drift point moves without a trimmed resistor, and one trim code serves both outputs. The macro has power-down pins for the macro and for the second output, and a sequenced wake-up with a READY flag for each output.

## 1. Block diagram

A current-mode core on a 24:1 pnp_05v5 pair sets a PTAT current, which mirror legs copy into an output branch beside a CTAT branch through a third pnp. Four binary trim legs steer PTAT current into that branch or away from it. The branch voltage vbg passes a 1 MOhm, 20 pF filter and a two-stage buffer drives it onto VREF. Rb, the branch's resistor to VSSA, is a chain of 60 equal units tapped at 54, so the tap carries nine tenths of vbg, and a second filter and buffer drive it onto VREF09. A sequencer in the VCCD domain closes each filter's bypass while the core comes up (and the second one again while the second buffer starts), opens it after a counted time, and then raises READY and READY09.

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

The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VCCD, VSSD | supply | sequencer supply, 1.62 to 1.98 V |
| EN | input | high enables, low powers down with VREF and VREF09 held low |
| EN09 | input | high enables VREF09 while EN is high |
| CLK | input | 10 MHz sequencer clock while EN is high, stopped while EN is low |
| TRIM[3:0] | input | trim code, 1000 is the centre |
| VREF | output | 1.0 V reference, sources up to 20 uA and sinks none |
| VREF09 | output | 0.9 V reference, sources up to 20 uA and sinks none, held low while EN09 or EN is low |
| READY | output | high while VREF is within 0.1 % of its final value |
| READY09 | output | high while VREF09 is within 0.1 % of its final value, never before READY |

EN must be low while VCCD powers up. CLK must be stopped while EN is low, because a running clock still switches the sequencer's clock tree and the flip-flops' clock nodes, and the power-down current holds only with CLK stopped. Each output drives 20 pF and a load current of 0 to 20 uA drawn from the pin. Neither output sinks current, so a load must not push current into VREF or VREF09. With EN09 low the macro is the 1.0 V reference alone, and the second buffer draws no current; its filter stays charged, so VREF09 settles within 10.6 us of EN09 rising (worst at ss_cold in the CI run of section 2), and READY09 rises about 14.2 us after EN09. Each buffer holds its output device off until its own bias is up, so neither output overshoots when its buffer starts against a settled filter (at most 0.88 mV in that run).

## 2. Results

The tables below are spec/table.md of the configurations in the CI run of commit 531c20f on 2026-12-27 (`.ci/run` in a fresh clone with an empty HOME, 53 min 25 s on 8 cores, the six configurations side by side). Rows are judged at the tt, ss_cold and ff_hot corners, at -40 and 85 C where a row asks for both, and the mismatch rows over 30 samples at tt, those of the supply detector at every corner. bgr_core, bgr_amp, ptat_trim, rc_filter and vref_buffer are simulated from their extracted layouts (Magic's flat extraction, capacitance only, with parallel units merged, build/extracted/CELL_merged.spice). bgr_startup, bias_gen, level_rx and enable_and are simulated from their schematic netlists, and the nets between cells carry estimated wire loads, which is why the status column says "on the schematic". The model rows compare the Python model with those transistors, and the five sequencer rows come from its Icarus testbenches and its OpenROAD flow.

signoff/sitreftrim.toml ended SIGNOFF OPEN, so the macro is not signed off. The specification's supply current row is missed with both outputs enabled: VDDA and VCCD, with the sequencer clocked at 10 MHz, draw 156.10 uA at tt with both supplies at 1.98 V against 140 uA (supply_current_all). The supply testbench counts the routed sequencer on the kit's cells as transistors, started in its state once both outputs are up. With VREF alone the analog part draws 127.86 uA of VDDA (supply_current). The power-down row is the VDDA current with CLK stopped, and the sequencer's VCCD current in power-down is not characterised. The row stands in signoff/pending with four attempts, recorded in the note supply: current with both outputs enabled. Every other row of the specification's locked limits is met. The own row ready_holds (at most 1 mV of output error while READY is high) gave 2.32 to 2.62 mV in the VDDA dip once vref_buffer was drawn, and stands in signoff/pending with three attempts. CI prints both beside the four cells not drawn yet and the analog part not assembled. The four planted faults of this configuration were caught: the buffer's compensation capacitors on the wrong node, in its schematic and its layout (buffer_stability), the MSB trim leg drawn with nine units, in its schematic and its layout (model_agreement), READY one count early and READY09 not gated by READY (sequencer_bench).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drift after trim, box method, -40 to 85 C | at most 50 | 16.994 | ppm/C | ff_hot | 15.728 | 16.994 | met on the schematic |
| Drift after trim in each mismatch sample | at most 50 | 18.648 | ppm/C | tt sample 22 | 13.532 | 18.648 | met on the schematic |
| Drift after trim, stretch target | at most 25 | 16.994 | ppm/C | ff_hot | 15.728 | 16.994 | met on the schematic (stretch) |
| Drift at the centre code, reported | no limit | 15.801 | ppm/C | tt | 15.728 | 18.623 | measured on the schematic (stretch) |
| Output at 27 C and the centre code, reported | no limit | 0.99706 | V | tt | 0.99706 | 0.99729 | measured on the schematic (stretch) |
| Largest change of temperature coefficient between adjacent codes | at most 20 | 16.792 | ppm/C | ff_hot | 16.693 | 16.792 | met on the schematic |
| Largest trim step in each mismatch sample | at most 20 | 16.789 | ppm/C | tt sample 14 | 16.652 | 16.789 | met on the schematic |
| Lowest temperature coefficient reached, relative to the centre code | at most -100 | -129.38 | ppm/C | ss_cold | -130.13 | -129.38 | met on the schematic |
| Highest temperature coefficient reached, relative to the centre code | at least 100 | 105.8 | ppm/C | ss_cold | 105.8 | 106.4 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, by .noise | at most 40 | 34.842 | uV | ff_hot temp=85 | 30.93 | 34.842 | met on the schematic |
| Output noise, stretch target | at most 20 | 34.842 | uV | ff_hot temp=85 | 30.93 | 34.842 | missed on the schematic (stretch) |
| Supply rejection at 10 kHz | at least 40 | 55.309 | dB | ff_hot temp=-40 | 55.309 | 56.102 | met on the schematic |
| Settling within 1 mV after a 0 to 20 uA load step with 10 ns edges | at most 1 | 0.3225 | us | ss_cold temp=-40 | 0.2225 | 0.3225 | met on the schematic |
| From enable to within 0.1 % of the final output, sequencer acting | at most 20 | 13.406 | us | ss_cold | 10.003 | 13.406 | met on the schematic |
| Analog supply current, enabled, load current excluded | at most 140 | 127.86 | uA | tt | 127.86 | 127.86 | met on the schematic |
| Supply current with both outputs enabled, VDDA and VCCD, sequencer clocked, load current excluded | at most 140 | 156.1 | uA | tt vccd=1.98 vdd=1.98 | 153.26 | 156.1 | missed on the schematic |
| Analog supply current in power-down, output held low | at most 500 | 157.27 | nA | ff_hot | 157.27 | 157.27 | met on the schematic |
| Whole macro after wake-up, centre code, typical | at least 0.98, at most 1.02 | 0.99707 | V | tt | 0.99707 | 0.99707 | met on the schematic |
| Whole macro after wake-up, centre code, every corner | at least 0.95, at most 1.05 | 0.99546 | V | ss_cold | 0.99546 | 0.99707 | met on the schematic |
| Distance of the output from its final value when ready rises | at most 1 | 0.10285 | mV | ff_hot | 0.018969 | 0.10285 | met on the schematic |
| Phase margin of the bandgap core loop | at least 45 | 60.424 | deg | ss_cold temp=85 | 60.424 | 64.831 | met on the schematic |
| Phase margin of the buffer loop, 20 pF load, light and full load current | at least 45 | 55.444 | deg | ff_hot iload=0 temp=85 | 55.444 | 88.662 | met on the schematic |
| Core output after a slow supply ramp and after an enable toggle | at least 0.95, at most 1.05 | 0.99497 | V | ff_hot temp=-40 | 0.99497 | 0.99621 | met on the schematic |
| Start-up injector current once the core is up | at most 100 | 0.0045847 | nA | ff_hot temp=85 | 0.00065755 | 0.0045847 | met on the schematic |
| Model against transistors after trim, output over temperature | at most 1.5 | 0.17226 | mV | ff_hot | 0.053334 | 0.17226 | met on the schematic |
| Failed checks of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset in the Icarus reset test | at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC and routing violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at slow and fast corners, 5 % derate | at least 0 | 6.7186 | ns | tt | 6.7186 | 6.7186 | met |
| Worst hold slack at slow and fast corners, 5 % derate | at least 0 | 0.1195 | ns | tt | 0.1195 | 0.1195 | met |
| Worst output error while READY is high, over a slow VDDA ramp, a VDDA dip and a TRIM change | at most 1 | 2.6155 | mV | ff_hot | 2.3165 | 2.6155 | missed on the schematic |
| Drift after the two-temperature production trim, box method, -40 to 85 C | at most 50 | 16.994 | ppm/C | ff_hot | 15.728 | 16.994 | met on the schematic |
| Drift after the production trim in each mismatch sample | at most 50 | 19.194 | ppm/C | tt sample 14 | 13.532 | 19.194 | met on the schematic |
| Code chosen by the production trim, reported | no limit | 8 |  | tt | 7 | 8 | measured on the schematic (stretch) |
| Output shift from filter leakage, bypass open against closed | at most 100 | 11.465 | uV | ff_hot | 11.465 | 11.465 | met on the schematic |
| res_xhigh_po noise density in .noise over a linear resistor's | at most 0.5 | 0.00073593 |  | tt | 0.00070118 | 0.00073593 | met |
| res_high_po noise density in .noise over a linear resistor's | at least 0.5 | 1 |  | tt | 1 | 1 | met |
| VDDA at which core_ok rises on a slow ramp | at most 1.61 | 1.5791 | V | ff_hot | 1.5444 | 1.5791 | met on the schematic |
| Rising trip of core_ok in each mismatch sample | at most 1.61 | 1.5954 | V | ff_hot sample 16 | 1.5333 | 1.5954 | met on the schematic |
| Falling trip of core_ok above the VDDA where VREF leaves its value at 1.62 V, and at 1.98 V, by 1 mV | at least 0 | 133.12 | mV | ff_hot | 133.12 | 206.68 | met on the schematic |
| Falling trip above the headroom edge at both ends of the supply range, in each mismatch sample | at least 0 | 115.56 | mV | ff_hot sample 2 | 115.56 | 230.4 | met on the schematic |
| Drain-source voltage above saturation of the supply comparator's input device at both trips | at least 0.1 | 0.4348 | V | ss_cold | 0.4348 | 0.63714 | met on the schematic |
| Time core_ok spends high while VDDA rises slowly from 0.85 to 1.40 V | at most 0 | 0 | us | tt | 0 | 0 | met on the schematic |
| Move of VREF from VDDA 1.62 V to 1.98 V, centre code, at the corner's temperature | at most 1 | 0.16739 | mV | ff_hot | 0.13362 | 0.16739 | met on the schematic |
| Bypass switch resistance at the worst trim code, reported | at most 3 | 3.9594 | kOhm | ss_cold | 0.20524 | 3.9594 | missed on the schematic (stretch) |
| Supply rejection at DC, stretch target | at least 60 | 65.405 | dB | ss_cold temp=85 | 65.405 | 69.737 | met on the schematic (stretch) |
| Supply rejection at 10 kHz, stretch target | at least 60 | 55.309 | dB | ff_hot temp=-40 | 55.309 | 56.102 | missed on the schematic (stretch) |
| Peak of VREF above its final value after EN, from rest and after a 50 ns EN dip with READY high | at most 50 | 0.73455 | mV | ff_hot | 0.55531 | 0.73455 | met on the schematic |
| VREF09 drift at the code chosen for VREF, box method, -40 to 85 C | at most 50 | 16.972 | ppm/C | ff_hot | 15.697 | 16.972 | met on the schematic |
| VREF09 drift at the code chosen for VREF in each mismatch sample | at most 50 | 19.054 | ppm/C | tt sample 11 | 13.807 | 19.054 | met on the schematic |
| Model against transistors after trim, VREF09 over temperature | at most 1.5 | 0.155 | mV | ff_hot | 0.047992 | 0.155 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, with 5 uV of margin to the specification's limit | at most 35 | 34.842 | uV | ff_hot temp=85 | 30.93 | 34.842 | met on the schematic |
| VREF09 noise, 10 Hz to 100 kHz, with 5 uV of margin | at most 35 | 33.083 | uV | ff_hot temp=85 | 29.942 | 33.083 | met on the schematic |
| VREF09 noise, 10 Hz to 100 kHz, by .noise | at most 40 | 33.083 | uV | ff_hot temp=85 | 29.942 | 33.083 | met on the schematic |
| VREF09 supply rejection at 10 kHz | at least 40 | 55.548 | dB | ff_hot temp=-40 | 55.548 | 56.45 | met on the schematic |
| VREF09 settling within 1 mV after a 0 to 20 uA load step with 10 ns edges | at most 1 | 0.4525 | us | ss_cold temp=-40 | 0.3025 | 0.4525 | met on the schematic |
| Phase margin of the VREF09 buffer loop, 20 pF load, light and full load current | at least 45 | 53.667 | deg | ff_hot iload=0 temp=85 | 53.667 | 89.939 | met on the schematic |
| Largest move of either output while the other takes its load step | at most 0.25 | 0.00040039 | mV | ff_hot temp=85 | 0.00024819 | 0.00040039 | met on the schematic |
| VREF09 after wake-up with EN09 high, centre code, typical | at least 0.882, at most 0.918 | 0.89736 | V | tt | 0.89736 | 0.89736 | met on the schematic |
| VREF09 after wake-up with EN09 high, centre code, every corner | at least 0.855, at most 0.945 | 0.8959 | V | ss_cold | 0.8959 | 0.89736 | met on the schematic |
| Distance of VREF09 from its final value when READY09 rises, both outputs woken by EN | at most 0.9 | 0.061464 | mV | ss_cold | 0.014303 | 0.061464 | met on the schematic |
| Distance of VREF09 from its final value while READY09 is high, after each EN09 rise and a 50 ns dip | at most 0.9 | 0.09907 | mV | ss_cold | 0.020006 | 0.09907 | met on the schematic |
| Peak of VREF09 above its final value after each EN09 rise and after a 50 ns EN09 dip | at most 45 | 0.88167 | mV | ff_hot | 0.77364 | 0.88167 | met on the schematic |
| From EN09, with READY high, to VREF09 within 0.1 % of its final value | at most 20 | 10.592 | us | ss_cold | 4.1612 | 10.592 | met on the schematic |
| Largest move of VREF while EN09 rises and falls and dips for 50 ns, READY high | at most 0.25 | 0.15974 | mV | ff_hot | 0.069473 | 0.15974 | met on the schematic |

Each drawn cell has its own configuration, which lists that cell alone with its layout and runs one row on its extraction, with the other cells from their schematics. All five ended SIGNOFF PASS: lock, drc (KLayout and Magic's full rules), lvs, pex and the row, and the planted layout faults in signoff/bgr_core.toml (one Q2 emitter left unconnected) and signoff/rc_filter.toml (one MIM unit left off the vflt strap) were both caught by lvs. The areas were 45534 um2 (bgr_core), 11257 um2 (bgr_amp), 5690 um2 (ptat_trim), 16968 um2 (rc_filter) and 9406 um2 (vref_buffer).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core output with the extracted core, after a slow supply ramp and after an enable toggle | at least 0.95, at most 1.05 | 0.99497 | V | ff_hot temp=-40 | 0.99497 | 0.99622 | met |
| Phase margin of the bandgap core loop with the extracted error amplifier | at least 45 | 60.035 | deg | ss_cold temp=85 | 60.035 | 64.616 | met |
| Largest change of temperature coefficient between adjacent codes, with the extracted trim legs | at most 20 | 16.78 | ppm/C | ff_hot | 16.681 | 16.78 | met |
| Output noise, 10 Hz to 100 kHz by .noise, with the extracted filter | at most 40 | 34.887 | uV | ff_hot temp=85 | 30.867 | 34.887 | met |
| Phase margin of the buffer loop with the extracted buffer, 20 pF, light and full load current | at least 45 | 55.483 | deg | ff_hot iload=0 temp=85 | 55.483 | 88.663 | met |

The datasheet, doc/datasheet.md, gives these results by corner with the typical curves of the same run, the trim procedure, the wake-up timing, the model and the layout of each drawn cell. The trim bench's output at every code over temperature at tt, from the same run, is shown below. At tt the search picks code 1000.

![VREF against temperature at every trim code, tt](doc/figures/trim_curves_tt.png)

The plot is made by tools/plot_trim.py, which tools/plot_datasheet.py calls, from the curves.csv that the trim bench writes in its run folder. The layout of bgr_core, drawn by layout/bgr_core.tcl and shown by tools/plot_layout.py, is below; the datasheet shows the other four drawn cells.

![Layout of bgr_core](doc/figures/bgr_core_layout.png)

The crossings of the specification's ranges that CI does not run (ss transistors with low resistors and capacitors, ff with high ones, ss_cold at 1.98 V, ff_hot at 1.62 V) are recorded in the document sitreftrim at the crossings of the specification's ranges, under doc/. Every row held there on the circuit before the second output except the edge margin of the supply detector at ss_cold and 1.98 V in 11 of 30 mismatch samples. That case is now a row of every CI run, and its 30 samples at each corner hold at least 115.6 mV of margin. On the circuit with the second output the crossings were run again for noise alone, where noise_margin was missed at the two fast crossings as at ff_hot; they were not run on the drawn cells.

## 3. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and the hand-written SPICE above them |
| rtl/ | the sequencer in SystemVerilog |
| tb/ | the sequencer's self-checking testbench and its reset test, and the gate-level run that gives the routed sequencer's state once both outputs are up |
| flow/ | the sequencer's OpenROAD flow script, constraints and report reader |
| benches/ | ngspice decks, one for each figure's prefix; the trim, model, supply and sequencer command benches; checked_op.py, which runs the noise, supply rejection, load step, loop, bypass, line and leakage decks from a checked Newton operating point |
| sitreftrim/ | the model of the output and its noise, the trim search and the production trim, in Python |
| layout/ | one Magic Tcl script for each drawn cell, the drawing helpers that they share, and the extraction |
| tools/ | the merge of the extracted cells' parallel units, the routed sequencer written as SPICE on the kit's cells, the model records, the layout pictures and the datasheet scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| records/ | the configuration that runs the model bench over mismatch samples for the records |
| tests/ | pytest tests of the project's own measurements, with their cases and planted faults |
| doc/ | datasheet, design review table, budget, crossings of the ranges, model records, notes on design failures, figures |

## 4. Use

The project needs the SKY130 PDK under $PDK_ROOT, ngspice 45 with its d_cosim code model, xschem, Magic, Icarus Verilog, OpenROAD, OpenSTA and Yosys with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with pytest, numpy and matplotlib, the klayout Python module for the layout figure ($PYTHON_EXE on this machine), and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off.

The whole macro at typical (the wakeup bench, with the sequencer acting) runs with

    make main

and the tests, then `signoff run` on every configuration in signoff/, with

    make test

`make bench BENCH=noise CORNER=ss_cold` runs one bench at one corner without mismatch samples (SAMPLES=30 adds them), and `make trim-fine CORNER=tt` runs the trim bench on a 5 C grid instead of CI's 12.5 C grid. `make sequencer` runs the sequencer's own testbench and reset test, and `make sequencer-flow` its OpenROAD flow (OpenROAD-flow-scripts under $FLOW_HOME, platform sky130hd). `make gates` runs the same flow into build/sequencer/ and writes the routed sequencer as SPICE on the kit's cells with its state once both outputs are up, which the supply bench simulates. `.ci/run` installs what is missing and runs `make test`, which is what CI runs.

The model's long records run outside CI. `make model-trim` solves every code on a 1 C grid at each corner from the model bench's fits, and `make model-mismatch` fits the model in 30 mismatch samples and draws 500 samples from the spread of its terms. Each writes its record under doc/records/, named by the commit it ran on. `make datasheet LABEL="..."` redraws the datasheet's figures and its table of characteristics from the last `signoff run`.
