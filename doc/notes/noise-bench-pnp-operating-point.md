# noise: Q1 and Q2 terms move with the operating point solution

## 1. Observation

At ff_hot and -40 C the noise testbench read 34.9 uVrms before the trim mirror units went from L = 9 um to L = 9.5 um and 31.4 uVrms after. The change moves the output leg by 0.1 uA and cannot account for this. The per-device breakdown shows that only the Q1 and Q2 terms moved (Q1 from 21.0 to 17.4 uVrms, Q2 from 13.4 to 10.1), while the amplifier, mirror, buffer and filter terms stayed within 3 %. The core node voltages of the two operating points agree to 0.1 mV.

With the netlist unchanged, the figure follows the time step of the power-up transient that gives the operating point. The readings in uVrms are shown below (the 100 ns step is the one the testbench uses).

| Corner | Temperature | L = 9 um, 100 ns | L = 9.5 um, 100 ns | L = 9.5 um, 50 ns | L = 9.5 um, 200 ns | L = 9.5 um, plain op |
|---|---|---|---|---|---|---|
| tt | -40 C | | 33.4 | 32.3 | | no solution |
| tt | 85 C | | 34.6 | 33.9 | | 35.1 |
| ss_cold | -40 C | 31.7 | 30.9 | 31.8 | | 32.1 |
| ss_cold | 85 C | 33.7 | 33.6 | 33.5 | | 33.7 |
| ff_hot | -40 C | 34.9 | 31.4 | 34.3 | 34.5 | 35.1 |
| ff_hot | 85 C | 36.3 | 35.7 | 36.3 | | 36.6 |

At the two -40 C points with a 100 ns step, Q1 carried the same collector current (19.46 uA) and emitter-base voltage, but its base conductance gpi read 1.34e-4 S with L = 9 um and 1.42e-4 S with L = 9.5 um. In the noise deck itself, transient steps of 100 and 50 ns gave 1.45e-4 and 1.63e-4 S for the same netlist. The last column solves the operating point by Newton iteration from the node sets of the trim testbench, with no transient, and passes the same checks of vbg and vflt. It reads higher than every transient case. The readings fit the small-signal conductances of the pnp devices being taken at the last step of the power-up transient, whose length varies from run to run, rather than at a DC solution. At tt and -40 C the plain op landed on a false state of the res_xhigh_po body, which is why the testbench uses the transient.

## 2. Consequence

A noise figure can read up to 3.7 uVrms low, most at ff_hot and -40 C. The highest reading of each row is taken as the figure of the corner, which gives 36.6 uVrms at ff_hot and 85 C as the worst case. A tighter reltol on the operating point was tried but made the power-up transient run for more than ten minutes, and it was stopped before a figure came out. A testbench fix would follow the transient with a plain op started from its node voltages, and it has not been made.

## 3. Runs that showed it

noise at tt, ss_cold and ff_hot, -40 and 85 C, and the same deck with a per-device breakdown, with transient steps of 50, 100 and 200 ns and with a plain op.
