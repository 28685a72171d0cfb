# Trim bench: six hundred Newton iterations a point

**Seen.** With the second output the trim bench took 190 to 350 s a run, 24 minutes of CI for its 33 runs
(three corners, 30 samples) on six cores. ngspice's own count (`rusage`) gave some 600 iterations for each of
the 176 operating points: from the few node sets on the loop's nodes, plain Newton fails and dynamic gmin
stepping takes the rest.

**Tried first.** A `.dc temp` sweep does not carry a point over to the next: each temperature starts from the
junction guess again, took gmin stepping at every point and ran slower (22 s a code against 12 s).

**Fix.** The bench now solves two seeds of the centre code first, at -40 and 22.5 C, and starts every point
from node sets on all circuit nodes of the nearer seed. The nodes that follow the code (the trim pins, their
level receivers and the trim legs' switches) have none: a receiver's latch held at the seed's state kept
Newton from converging at every other code. Each point then takes about 20 iterations.

**Second failure on the way.** From such close node sets Newton stops after a few steps, within the
configuration's reltol of 1e-4, that is 100 uV at 1 V. Points at 35 and 47.5 C came out up to 20 uV low, a
notch in curves that are read to a fraction of a ppm. The bench's decks now set reltol to 1e-6; every point of
the tt run then agrees with the earlier bench to 1.1 uV or better, and the figures to 0.002 ppm/C
(`signoff sim signoff/sitreftrim.toml trim --corner tt`: step 16.7439 against 16.7422 ppm/C, drift 15.8162
both). The run takes 64 s at tt.
