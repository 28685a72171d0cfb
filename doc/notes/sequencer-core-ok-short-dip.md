# sequencer: READY back after a short core_ok dip

## 1. Cause

The sequencer took core_ok through a plain two-flop synchroniser, reset only by EN, and gated READY with the raw core_ok. A core_ok dip shorter than a clock period that no clock edge sampled dropped READY and let it straight back, and the sequence never restarted. A dip sampled by one or two edges let READY back for up to two cycles before the restart cleared it. Both break the rule that READY is high only while VREF is within 0.1 % of its final value, because a supply dip that trips core_ok also moves the core.

The sequencer's self-checking testbench found it: on the first RTL it counted 3402 failed checks, every one after a core_ok dip.

## 2. Fix

core_ok low now clears its own synchroniser asynchronously (reset by EN and core_ok together), and READY is also gated by the synchronised run signal. Release stays synchronous, so the count starts at the same clock edge after core_ok rises as before. After core_ok falls, the bypass now closes at the first clock edge instead of the third. The short dips stay in the testbench as its regression cases.

## 3. Runs that showed it

`signoff sim signoff/sitreftrim.toml sequencer --corner tt` gave failures = 3402 on the first RTL and 0 after the fix. After the fix the wakeup testbench at tt opened the bypass after 81.94 cycles, as before, and the sequence testbench gave ready_error_mv = 0.99385 at tt, as before.
