# Detector bench: a 50 ns step for a ramp of 784 us

**Seen.** With the trips read at both supply ends and the mismatch rows at tt and ss_cold, the detector bench
runs 63 times in a sign-off run, at 120 to 205 s a run: 34 of them, in a full run that was cut off, took
4,100 core-seconds, so the 63 take some 7,600, the largest share of the macro's sign-off time. Its step of 50 ns held 15,700 points on a ramp that moves VDDA by 2.5 mV/us.

**First comparison, thrown away.** A first comparison of steps ran the bench's deck in plain ngspice, without
the init file that signoff writes (ngbehavior hsa among others). There every step gave a headroom edge near
1.317 V at tt, against 1.337 V in the sign-off run, and it seemed to show that 50 ns read the edge 20 mV
high. The edge is read where VREF has left its value at the supply by 1 mV, on a slope of about 14 uV of VREF
for each mV of VDDA, so any change of VREF's final value of some microvolts moves it by a millivolt or more;
the comparison was of two settings, not of two steps.

**Fix.** The step is 250 ns, 0.6 mV of the ramp. Compared with the init file in place (`signoff sim
signoff/sitreftrim.toml detector --corner C --samples 0`, and the same run deck with a 25 ns step, at tt,
ss_cold and ff_hot):

| corner | step | rising trip (V) | falling trip (V) | edge from 1.62 V (V) | edge from 1.98 V (V) | MC1 margin (V) |
|---|---|---|---|---|---|---|
| tt | 25 ns | 1.56050 | 1.54323 | 1.33732 | 1.34705 | 0.54276 |
| tt | 250 ns | 1.56020 | 1.54399 | 1.33732 | 1.34703 | 0.54276 |
| ss_cold | 25 ns | 1.54442 | 1.52699 | 1.36167 | 1.36930 | 0.43480 |
| ss_cold | 250 ns | 1.54393 | 1.52774 | 1.36167 | 1.36928 | 0.43503 |
| ff_hot | 25 ns | 1.57935 | 1.56254 | 1.41854 | 1.43228 | 0.63714 |
| ff_hot | 250 ns | 1.57914 | 1.56274 | 1.41853 | 1.43227 | 0.63713 |

The trips agree to 0.8 mV and the edges to 0.02 mV. The falling trip reads up to 0.75 mV high with the longer
step, which adds as much to the edge margin; the rows' margins are tens of millivolts at the corners. A run
takes about 23 s at tt against some five minutes with 25 ns.
