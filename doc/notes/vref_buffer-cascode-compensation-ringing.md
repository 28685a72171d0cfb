# vref_buffer: ringing through the cascode-fed compensation

## 1. Cause

C1 is fed into the source of the output-side NMOS cascode (casb) instead of the output-device gate. In the first sizing each cascode branch carried 4 uA, so the pole at casb (gm of M10 over C1, about 80 uS over 2.9 pF) sat near 4 MHz, below the 6.9 MHz loop crossover. The local loop formed by C1, M10 and the output device then had almost no margin. The broken-loop gain still looked clean (99 degrees of phase margin at tt), because a loop that contains an unstable local loop can show an ordinary Bode plot.

## 2. Fix

The folding sources were raised to 7 units per side, which leaves about 9 uA in each cascode branch. M9 and M10 were widened to W=80, L=0.5 and C1 was set to 3.9 pF. Gain margin is now read beside phase margin, and the load step is run as a transient at every corner. The result is at least 56 degrees of phase margin and 9.5 dB of gain margin at five corners.

## 3. Run that showed it

Load step of 0 to 20 uA at tt, 1.8 V, 27 C. After the step the output grew into an oscillation near 2.5 MHz instead of settling. The loop gain at 20 uA load later showed the same local resonance as a gain bump near 20 MHz.
