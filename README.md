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

RESULTS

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
