# Noise bench: stalled transient operating point

## 1. Cause

The noise bench takes every operating point from a 300 us power-up transient (ngspice's optran). At ss_cold and -40 C, with a 1 us step, the transient op of the first output noise run never finished, although the transient ops of the checked op and of the ac analysis before it had finished in seconds. Earlier the same corner had failed in another way: the two isolated test resistors that compared the kit's res_xhigh_po noise with a linear resistor's were solved by a plain operating point, which landed on a false state of the macro with voltages near 1e168 V, so the run stopped on an overflow and the row had no figure there.

## 2. Fix

The transient op runs with a 100 ns step, and every noise run at every corner finishes. The resistor comparison moved to a bench of its own, resistor_noise, which holds the test resistors alone with no supply. Its two rows hold res_xhigh_po silent and res_high_po noisy in .noise, which is what the noise bench assumes when it adds the filter resistor's thermal noise.

## 3. Run that showed it

noise at ss_cold and -40 C, with 1 us and with 100 ns steps.
