# Benches: false operating points

## 1. Cause

The bandgap has more than one DC solution, and every .ac, .noise and .dc point solves its own. In the noise bench at tt and -40 C the second noise run landed on a state with the buffer far off, which read 120 mV. In the trim sweep one temperature point landed with vbg at 2.5 V and vflt at -0.9 V. Runs that start with VDDA at 0 were worse, because the operating point there is ill-posed and the voltage-coefficient term in the res_xhigh_po model lets Newton settle with the filter segments hundreds of volts apart, a state that a transient never leaves.

## 2. Fix

The AC, noise and trim benches set node sets on vbg, vflt, vref, va, vb, vbp and vbpc, which steer each solve to the working point. Transients that ramp VDDA from 0 start from every node at 0 V (uic). Every bench still checks vflt against vbg before it measures, and stops on a mismatch.

## 3. Run that showed it

noise at tt and -40 C, trim at tt, and startup at tt and -40 C.
