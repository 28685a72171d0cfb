# trim: run time grown by the second output

## 1. Cause

With the tap, the second filter and the second buffer in the macro, the trim bench at tt took 203 s against 126 s before, with the same extracted core. Every operating point of the sweep fails plain Newton iteration and goes to dynamic gmin stepping. Of the 177 points, 81 failed that too and fell back to true gmin stepping, against 49 before, and the fallback takes most of the run. Node sets on the second buffer's internal nodes, skipping the first Newton attempt (noopiter) and a .dc sweep of temperature that follows each point from the last were each tried on three codes and saved little or nothing.

## 2. Fix

The trim deck sets the dynamic gmin stepping factor to 3 (.option gminfactor=3) in place of 10. On three codes at tt no point fell back to true gmin stepping, and the points agreed with those of the default factor to 1 nV. Factors of 2 and 5 each left 6 of 33 points to the fallback. The whole bench at tt took 122 s and gave the same figures as before the change.

## 3. Run that showed it

`signoff sim signoff/sitreftrim.toml trim --corner tt --samples 0` before and after the change, and the trim deck of codes 0, 8 and 15 run alone with each option.
