# Benches: false filter state at the crossings

## 1. Cause

At two crossings of the specification's ranges, ff transistors with high resistors and capacitors at 1.98 V and 85 C, and ss at 1.98 V and 85 C, the psr, core_loop and leakage benches stopped with the filter node off its operating point. Their operating point comes from a 300 us power-up transient that starts at full supply with no Newton iteration (optran 0 0 0). At ff with high resistors the transient ended with vbg at -0.86 V and the inner node of the filter's res_xhigh_po segments at 2.5e7 V, a state that the body's voltage coefficient allows in the model and that no circuit reaches. A plain transient of the same deck, which starts from a Newton operating point, held vbg at 0.9964 V from its first point. Ramping the supplies over the first 20 us of the power-up transient mended the case when run alone but failed at ss and -40 C in the benches' own settings, so it was dropped.

## 2. Fix

psr, core_loop, leakage, noise, load_step, buffer_loop and line check the point that the transient gives, as before. A point with the filter node off vbg or vbg outside 0.9 to 1.1 V is solved again by Newton iteration with gmin and source stepping, and the later analyses of the run keep that method. The run still stops when the second point fails the same check. Plot names change when the second operating point is solved, so the benches refer to earlier results by the plot that held them ($curplot) instead of by number. At both crossings psr, core_loop, leakage and load_step then gave their figures (sitreftrim at the crossings of the specification's ranges, section 2). At the three corners the transient's point passes the check and the figures are unchanged.

## 3. Run that showed it

psr, core_loop and leakage at the scratch corner ff_highrc (ff, 1.98 V, 85 C, resistors and capacitors high) and at ss_cold with VDDA at 1.98 V.
