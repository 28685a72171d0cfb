# sitreftrim

sitreftrim is a buffered 1.0 V bandgap reference hard macro on SKY130 for successive-approximation converters. Its temperature coefficient is trimmed by a 4-bit PTAT current gain factor, so the zero-drift point moves without a trimmed resistor. The macro has a power-down pin and a sequenced wake-up with a READY flag.

## 1. Block diagram

A current-mode core on a 24:1 pnp_05v5 pair sets a PTAT current, which mirror legs copy into an output branch beside a CTAT branch through a third pnp. Four binary trim legs steer PTAT current into that branch or away from it. The branch voltage passes a 1 MOhm, 20 pF filter and a two-stage buffer drives it onto VREF. A sequencer in the VCCD domain closes a bypass across the filter resistor while the core comes up, opens it after a counted time, and then raises READY.

```
             +--------------+   vbg    +-----------+   vflt   +-------------+   VREF
  EN ------->| bgr_core     |--------->| rc_filter |--------->| vref_buffer |------> 20 pF, 0 to 20 uA
             | bgr_amp      |          | 1M, 20p   |          | two stages  |
             | bgr_startup  |          +-----+-----+          +-------------+
             | bias_gen     |--core_ok--+    | bypass
             +------+-------+           |    |
                    ^               +---v----+---+
             ptat_trim <-- trim ----| sequencer  |<---- CLK (10 MHz), EN, TRIM[3:0]
                                    | (VCCD)     |----> READY
                                    +------------+
```

The pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VCCD, VSSD | supply | sequencer supply, 1.62 to 1.98 V |
| EN | input | high enables, low powers down with VREF held low |
| CLK | input | 10 MHz sequencer clock while EN is high |
| TRIM[3:0] | input | trim code, 1000 is the centre |
| VREF | output | 1.0 V reference |
| READY | output | high while VREF is within 0.1 % of its final value |

EN must be low while VCCD powers up.

## 2. Results

The table below is spec/table.md of the CI run of commit 8a4ff9d on 2026-12-25 (`.ci/run` in a fresh clone with an empty HOME, 40 minutes on 8 cores). Every figure comes from the schematic netlists with estimated wire loads, at the tt, ss_cold and ff_hot corners and at -40 and 85 C where a row asks for both. No layout is extracted yet. The run ended SIGNOFF OPEN, so it is not signed off. Every row that failed stands in signoff/pending with its reason, which CI prints.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Drift after trim, box method, -40 to 85 C | at most 50 | 25.482 | ppm/C | ss_cold | 18.819 | 25.482 | met on the schematic |
| Drift after trim in each mismatch sample | at most 50 |  | ppm/C |  |  |  | not measured |
| Drift after trim, stretch target | at most 25 | 25.482 | ppm/C | ss_cold | 18.819 | 25.482 | missed on the schematic (stretch) |
| Drift at the centre code, reported | no limit | 40.313 | ppm/C | tt | 38.743 | 46.765 | measured on the schematic (stretch) |
| Output at 27 C and the centre code, reported | no limit | 0.99409 | V | tt | 0.99375 | 0.99417 | measured on the schematic (stretch) |
| Largest change of temperature coefficient between adjacent codes | at most 20 | 17.817 | ppm/C | ff_hot | 17.733 | 17.817 | met on the schematic |
| Largest trim step in each mismatch sample | at most 20 |  | ppm/C |  |  |  | not measured |
| Lowest temperature coefficient reached, relative to the centre code | at most -100 | -137.16 | ppm/C | ss_cold | -137.78 | -137.16 | met on the schematic |
| Highest temperature coefficient reached, relative to the centre code | at least 100 | 111.62 | ppm/C | ss_cold | 111.62 | 112.11 | met on the schematic |
| Output noise, 10 Hz to 100 kHz, by .noise | at most 40 |  | uV |  |  |  | not measured |
| Output noise, stretch target | at most 20 |  | uV |  |  |  | not measured (stretch) |
| Supply rejection at 10 kHz | at least 40 | 38.923 | dB | ss_cold temp=85 | 38.923 | 51.793 | missed on the schematic |
| Settling within 1 mV after a 0 to 20 uA load step with 10 ns edges | at most 1 | 0.1425 | us | ss_cold temp=-40 | 0.086977 | 0.1425 | met on the schematic |
| From enable to within 0.1 % of the final output, sequencer acting | at most 20 | 6.306 | us | ss_cold | 4.0123 | 6.306 | met on the schematic |
| Analog supply current, enabled, load current excluded | at most 140 | 126.66 | uA | tt | 126.66 | 126.66 | met on the schematic |
| Analog supply current in power-down, output held low | at most 500 | 168.18 | nA | ff_hot | 168.18 | 168.18 | met on the schematic |
| Whole macro after wake-up, centre code, typical | at least 0.98, at most 1.02 | 0.99409 | V | tt | 0.99409 | 0.99409 | met on the schematic |
| Whole macro after wake-up, centre code, every corner | at least 0.95, at most 1.05 | 0.98962 | V | ff_hot | 0.98962 | 0.99415 | met on the schematic |
| Distance of the output from its final value when ready rises | at most 1 | 0.026883 | mV | tt | 0.0051395 | 0.026883 | met on the schematic |
| Phase margin of the bandgap core loop | at least 45 | 63.37 | deg | ss_cold temp=85 | 63.37 | 69.023 | met on the schematic |
| Phase margin of the buffer loop, 20 pF load, light and full load current | at least 45 | 52.486 | deg | ff_hot iload=0 temp=85 | 52.486 | 76.485 | met on the schematic |
| Core output after a slow supply ramp and after an enable toggle | at least 0.95, at most 1.05 | 0.98918 | V | ss_cold temp=85 | 0.98918 | 0.99418 | met on the schematic |
| Start-up injector current once the core is up | at most 100 | 0.0045969 | nA | ff_hot temp=85 | 0.00065993 | 0.0045969 | met on the schematic |
| Model against transistors after trim, output over temperature | at most 1.5 |  | mV |  |  |  | not measured |
| Failed checks of the self-checking sequencer bench | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset in the Icarus reset test | at most 0 |  |  |  |  |  | not measured |
| DRC and routing violations of the routed sequencer | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst output error while READY is high, over a slow VDDA ramp, a VDDA dip and a TRIM change | at most 1 | 4.3819 | mV | ff_hot | 0.68482 | 4.3819 | missed on the schematic |

Rows of the model and of the sequencer's own bench and flow are not measured because those parts are not built yet. The noise, supply rejection and READY rows are missed at some corners, and two of the 30 mismatch samples of the trim bench give no value.

The trim bench's output at every code over temperature, at tt, is shown below. At tt the search picks code 1010.

![VREF against temperature at every trim code, tt](doc/figures/trim_curves_tt.png)

The plot is made by tools/plot_trim.py from the curves.csv that the trim bench writes in its run folder.

## 3. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, and the hand-written SPICE above them |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks, one for each figure's prefix, and the trim command bench |
| sitreftrim/ | the trim search and box-method drift in Python |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the project's own measurements, with their cases |
| doc/ | design review table and notes on design failures |

## 4. Use

The project needs the SKY130 PDK under $PDK_ROOT, ngspice 45 with its d_cosim code model, xschem, Icarus Verilog, Python 3 with pytest, numpy and matplotlib, and the `signoff` command. `signoff` is the project's sign-off tool, and only a run whose last line reads SIGNOFF PASS is signed off.

The whole macro at typical (the wakeup bench, with the sequencer acting) runs with

    make main

and the tests, then `signoff run` on every configuration in signoff/, with

    make test

`make bench BENCH=noise CORNER=ss_cold` runs one bench at one corner. `.ci/run` installs what is missing and runs `make test`, which is what CI runs.
