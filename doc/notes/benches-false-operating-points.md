# Benches: false operating points

## 1. Cause

The bandgap has more than one DC solution, and every .ac, .noise and .dc point solves its own. In the noise bench at tt and -40 C the second noise run landed on a state with the buffer far off, which read 120 mV. In the trim sweep one temperature point landed with vbg at 2.5 V and vflt at -0.9 V. Runs that start with VDDA at 0 were worse, because the operating point there is ill-posed and the voltage-coefficient term in the res_xhigh_po model lets Newton settle with the filter segments hundreds of volts apart, a state that a transient never leaves.

## 2. Fix

The AC, noise and load-step benches take every operating point from a 300 us power-up transient (ngspice's optran), in which the start-up circuit acts as it does on silicon. The trim bench solves each temperature as its own op with node sets on vbg, vflt, vref, va, vb, vbp and vbpc. A point whose vflt is off vbg, or whose vbg lies outside 0.8 to 1.2 V, is solved again by source stepping and, if still off, settled by a 300 us power-up transient whose last point is taken. The bench prints how often each happened (op_retries, op_settled). Transients that ramp VDDA from 0 start from every node at 0 V (uic), or hold the filter nodes at 0 V while the first point is solved. Every bench still checks vflt against vbg before it measures, and stops on a mismatch.

One mismatch sample of 30 (sample 28, code 1110, 45 C) still landed on vflt at 1.98 V by all three routes, and sample 4 had one point that was not solved at all. The trim bench now solves every point with the bypass switch closed, as the sequencer holds it while the core starts, so vflt is tied to vbg through a real switch and the filter's voltage-coefficient model has no second state to settle in. What the open bypass would add is the leakage through 1 MOhm, which the leakage bench measures at ff_hot and 85 C (own row filter_leakage). With the bypass closed, `signoff sim signoff/sitreftrim.toml trim --corner tt --samples 30` on commit 3eca7c5 gave a figure in every one of the 30 samples (drift after trim 14.0 to 19.5 ppm/C, largest step 17.9 to 18.1 ppm/C), with no retried or settled point.

The final values of the wakeup and sequence benches come from the same kind of op with the bypass open. At ff_hot the point at code 1001 landed on vflt at 1.93 V, with the inner filter nodes at -339 V and 672 V, and a transient started from it stayed there. Such a point is now settled by a 400 us transient whose first point is solved with the bypass closed and whose bypass opens after 1 us, and its last 10 us give the final value. At code 1000, where the op is sound, the two routes agree within 1 uV.

## 3. Run that showed it

noise at tt and -40 C, trim at tt and over 30 samples, startup at tt and -40 C, and sequence at ff_hot.
