# supply: current window past the end of the run

## 1. Cause

The supply bench averages the supply current over 70 to 80 us with EN09 low and over 110 to 120 us with both outputs enabled. Its measure test cut the run at 100 us, and ngspice then printed the second average as 0 from 110 us to 100 us, with no error. The check that a measure had run looked only for its sentinel, and 0 uA would have passed as a figure.

## 2. Fix

The measure checks that the run reaches the end of its last window before it averages, and takes a current of 0 or above as a failure.

## 3. Run that showed it

`python3 -m pytest -q tests/test_supply_measure.py`, whose short-run case failed before the change.
