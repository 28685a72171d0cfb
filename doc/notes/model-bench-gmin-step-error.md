# model: an error line inside a recovered gmin step

## 1. Cause

The model bench first stopped on any ngspice error line. In mismatch sample 21 of `make model-mismatch` (commit 8f2283c), one operating point of the core loop at the centre code went through dynamic gmin stepping, and an iteration of it overflowed the body expression of the supply divider resistor in bgr_startup ("-1.42518e+158, 2 out of range for ^"). ngspice then finished the point by true gmin stepping, and all eleven points of the sweep passed the check of vflt against vbg and of vbg inside 0.8 to 1.2 V. The bench still stopped, so that sample gave no fit.

## 2. Fix

In the two loop sweeps the bench now counts error lines (printed as loop_newton_errors) and relies on its check of every point, as the trim bench, which solves the same points, has always done. In the block and noise runs any error line still stops the bench.

## 3. Runs that showed it

`signoff sim records/model_samples.toml model --corner tt --samples 30` on commit 8f2283c: 29 samples fitted and sample 21 failed with the error above.
