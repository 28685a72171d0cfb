# vref_buffer: standing current with both outputs enabled

## 1. Cause

With EN and EN09 high and no load, the macro drew 148.5 uA from VDDA at tt, 1.8 V and 27 C. The buffer for VREF took 25.7 uA, the second buffer for VREF09 20.7 uA, and their bias legs ibuf and ibuf09 about 4.2 uA more in bias_gen. The sequencer draws 7 to 9 uA from VCCD, so the supply limit of 140 uA leaves about 130 uA for VDDA, and the second buffer with its bias leg puts the macro over it.

## 2. Fix

Every current in vref_buffer is a ratio of ibias, so the cell can only be made cheaper by fewer units, and the second buffer by less ibias09. The sizes below were tried, each with the folding sources M5 and M6 and the tail M3 as they are (14 and 10 units).

| Device | Tried | Reason |
|---|---|---|
| M14, output sink | 2 units instead of 3 | Each unit costs about 4.5 uA over both buffers. One unit left 12 degrees of phase margin at ff_hot with no load. |
| C1, Miller capacitor | 6 units, 2 x 3, instead of 4 | With 2 sink units and 4 units of C1 the no-load phase margin fell to about 40 degrees at ff_hot. Five units gave about 55 degrees and six about 67 degrees. |
| MGM and MGC, second leg | 7 units instead of 8 | The second buffer runs at 0.7 of the first. With 6 units VREF09 took 1.0 to 1.2 us to settle after its load step at ss_cold. |

With the drawn cell, both outputs took 141.45 uA from VDDA at tt, and every row of the buffers held, as the table below shows. The sizes were not kept. In the CI run of commit 3240ff4 the own row ready_holds, already missed, grew from 2.52 to 3.74 mV at tt (3.44 mV at ss_cold, 3.88 mV at ff_hot), since the weaker sink lets VREF rise further in the VDDA dip. vref_buffer and bias_gen stay as they were.

| Bench | Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| supply | idd_both_ua (uA) | 141.45 | | | |
| supply | idd_ua, EN09 low (uA) | 125.07 | | | at most 140 |
| buffer_loop | phase margin, VREF (deg) | 76.7 | 83.0 | 67.3 | at least 45 |
| buffer_loop | phase margin, VREF09 (deg) | 76.8 | 84.2 | 65.7 | at least 45 |
| load_step | settle_us | 0.36 | 0.41 | 0.33 | at most 1 |
| load_step | settle09_us | 0.57 | 0.68 | 0.49 | at most 1 |
| noise | noise_uvrms (uV) | 33.65 | 32.62 | 34.89 | at most 35 |
| noise | noise09_uvrms (uV) | 33.09 | 33.04 | 33.62 | at most 35 |
| psr | psr_10k_db (dB) | 55.5 | 56.0 | 55.2 | at least 40 |

The cheaper settings below each broke a row.

| Folding sources | Sink | C1 | Second leg | VDDA, both on (uA) | Row broken |
|---|---|---|---|---|---|
| 12 | 1 | 4 | 8 | 135.40 | buffer_loop, 12.7 degrees on VREF at ff_hot |
| 12 | 1 | 4 | 5 | 129.27 | buffer_loop, 6.4 degrees on VREF09 |
| 12 | 1 | 4 | 4 | 127.21 | noise09_margin, 36.07 uV at ff_hot |
| 12 | 1 | 8 | 5 or 6 | 129.27 or 131.32 | load_step, VREF09 rings for the whole window at ss_cold |
| 12 | 2 | 6 | 6 | about 135 | load_step, VREF09 rings for the whole window at ss_cold |
| 14 | 2 | 5 | 6 | about 139 | load_step, VREF09 about 1.0 us at ss_cold |

## 3. Run that showed it

The first three rows of the last table are the supply bench at tt and buffer_loop and noise at ff_hot, with the schematic of vref_buffer. The currents given as about are interpolated from those supply runs. The other rows come from the buffer alone, with an ideal input, an ideal ibias and the 20 pF load, through the loop probe of buffer_loop and the 0 to 20 uA step of load_step. That setup read the old sizes within 2.5 degrees and 0.03 us of the macro benches, with ibias at 1.8 uA for VREF and 1.45 uA for VREF09 at ss_cold. The sizes that were tried were run with the drawn vref_buffer extracted at the three corners (supply, buffer_loop, load_step, noise, psr, wakeup and en09), and ready_holds in the CI run of commit 3240ff4.
