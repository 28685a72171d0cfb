# sequence: false operating point of the final value at ff_hot

## 1. Cause

The sequence and wakeup testbenches judge the output against its final value, which benches/final_value.py solves first with the bypass open, at each code, by a power-up transient operating point. In the CI run of commit 8a3c0ad, with the core simulated from its extracted layout, the point at ff_hot and code 1001 came out false, with the filter node off vbg. The fallback then was a 400 us transient whose first point, solved with the bypass closed from that false point, was false as well: vbg at 2.72 V and vflt at 2.93 V against a supply of 1.98 V. The testbench stopped, and ready_holds had no figure at ff_hot. Code 1000 at the same corner was right (0.99893 V).

## 2. Fix

A point that fails the check is first solved again by Newton iteration with gmin and source stepping, as the psr, core_loop and leakage testbenches do (note Benches: false filter state at the crossings), and the later codes keep that method. Only a point that still fails is settled by the transient. At ff_hot and code 1001 the second point gives vbg 1.00472 V and vflt 1.00471 V.

## 3. Run that showed it

The CI run of commit 8a3c0ad (sequence at ff_hot: "Error: code 1001 off its operating point"). After the fix, `signoff sim signoff/sitreftrim.toml sequence --corner tt,ss_cold,ff_hot --samples 0` gave final_1001 of 1.00380, 1.00013 and 1.00474 V and ready_holds of 0.994, 0.953 and 1.085 mV at tt, ss_cold and ff_hot.
