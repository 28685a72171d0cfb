# model: mismatch samples far from the transistors

## 1. Cause

The model bench fits each pnp and the resistor on a separate unit of the kit's device, so in a mismatch sample it cannot see how Q1, Q2 and R1 inside the core differ from one another. With only the amplifier's measured offset va - vb in the PTAT loop, the model fitted in each of the 30 mismatch samples of `make model-mismatch` on commit 8f2283c missed its own transistors by 1.9 to 21 mV, and the code it picked gave up to 108.8 ppm/C on the transistors. A first fix fitted the loop offset's level alone to the centre code's output (commit 38846ec) and left 0.34 to 6.98 mV, because a pnp or resistor ratio error acts as a PTAT offset, not a constant one.

The mismatch record of commit 07fb07c drew its terms as independent normal values. The fitted terms of one sample move together (each is fitted against that sample's own units), so the draw gave a drift at the centre code of 37.7 ppm/C on average against 24.3 ppm/C in the 30 transistor samples it was drawn from.

## 2. Fix

The bench fits both the level and the slope of the loop offset to the core loop's output at the centre code (calibrate_loop in the model). The record draws the loop offset, the buffer offset, the mirror ratio and the unit fits together from their covariance over the fitted samples, and checks the draw against the fitted samples' own centre-code drift.

## 3. Runs that showed it

`make model-mismatch` on commits 8f2283c and 38846ec, as above. On commit 9ef475f the fitted samples agree with their transistors within 0.04 to 0.69 mV, and the draw gives 24.4 ppm/C at the centre code on average against the samples' 24.3 ppm/C (the document Model mismatch record).
