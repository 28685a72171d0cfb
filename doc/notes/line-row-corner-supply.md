# line: configuration stopped by a bench that sets its own supply

## 1. Cause

`signoff sim` and `signoff run` on signoff/sitreftrim.toml stopped with "SIGNOFF ERROR: the deck of bench line never uses {vdd}, which this row or its corners set". The line testbench holds VDDA at 1.62 V and then 1.98 V itself, so the corner's supply does not enter it, and signoff asks for a row that ignores the corner's supply to say so. The error stopped the whole configuration, every other row with it.

## 2. Fix

The row line_regulation carries the reason "the bench sets VDDA to 1.62 V and then 1.98 V itself, so the corner's supply is not used". The testbench is unchanged.

## 3. Run that showed it

`signoff sim signoff/sitreftrim.toml line --corner ss_cold,ff_hot --samples 0` on commit b01d6c3, and the same command after the fix on commit f2a5dd3.
