# vref_buffer: cascode branch starved in the first current cut

## 1. Cause

The first cut to about 27 uA kept the multi-finger folding sources and tail and scaled their widths (folding sources W=24 with nf=6, tail W=12 with nf=6, output sink W=8 with nf=4). The kit bins its models by total width, so the ratios no longer followed the widths. The folding sources carried 6.3 uA and the tail 9.9 uA, which left 1.35 uA in each cascode branch. The pole at casb (gm of M10 over C1) then fell below the loop crossover. The loop read 3.5 degrees of phase margin at no load and negative margin at 20 uA, and the load step rang for the whole 4 us window with 120 mV peaks.

## 2. Fix

The folding sources, tail and output sink are now vector instances of one unit each (M5[13:0] and M6[13:0] of W=2, L=8, M3[9:0] of W=1, L=4, M14[2:0] of W=2, L=4), so the ratios are unit counts. Each cascode branch carries about 1.8 times the current of one input device (4.2 uA against 2.3 uA at ss_cold), because the casb pole and the crossover both scale with their branch currents once C1 is fixed. Gain margin is at least 6.8 dB at 20 uA at every corner and temperature.

## 3. Run that showed it

Loop gain and a 0 to 20 uA load step of the buffer alone at tt, 1.8 V, 27 C, driven from an ideal 1.0 V input, with the device table of the operating point.
