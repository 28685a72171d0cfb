# sequence: false operating point of the final value at ff_hot

## 1. Cause

The sequence and wakeup testbenches judge the output against its final value, which benches/final_value.py solves first with the bypass open, at each code, by a power-up transient operating point. In the CI run of commit 8a3c0ad, with the core simulated from its extracted layout, the point at ff_hot and code 1001 came out false, with the filter node off vbg. The fallback then was a 400 us transient whose first point, solved with the bypass closed from that false point, was false as well: vbg at 2.72 V and vflt at 2.93 V against a supply of 1.98 V. The testbench stopped, and ready_holds had no figure at ff_hot. Code 1000 at the same corner was right (0.99893 V).

## 2. Fix

A first fix solved a failing point again by Newton iteration with gmin and source stepping. It gave the right point (vbg 1.00472 V at ff_hot and code 1001), but in the CI run of commit 05b3600, whose core netlist has its capacitors in another order, an iteration of the gmin stepping overflowed the body expression of the supply divider's resistor XRB in bgr_startup ("2.23e+240 out of range for ^"). The command counts any ngspice error as a failed run, so ready_holds again had no figure at ff_hot.

A failing point is now settled by a power-up transient from every node at 0 V (uic), with VDDA rising from 0 V over 10 us, the bypass closed until 60 us and open for the last 340 us (17 filter time constants), and no Newton point at all. At ff_hot it gives 0.9989285 V at code 1000, the value of the plain operating point to seven digits, and 1.004736 V at code 1001, the value of the Newton point of the first fix.

## 3. Runs that showed it

The CI runs of commits 8a3c0ad ("Error: code 1001 off its operating point") and 05b3600 (the overflow), each for sequence at ff_hot. After the fix, `signoff sim signoff/sitreftrim.toml sequence wakeup --corner tt,ss_cold,ff_hot --samples 0` gave final_1001 of 1.00380, 1.00013 and 1.00474 V and ready_holds of 0.994, 0.953 and 1.085 mV at tt, ss_cold and ff_hot; only ff_hot took the settling transient.
