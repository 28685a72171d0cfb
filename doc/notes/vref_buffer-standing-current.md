# vref_buffer: standing current with both outputs enabled

## 1. Cause

With EN and EN09 high and no load, the macro drew 148.5 uA from VDDA at tt, 1.8 V and 27 C. The buffer for VREF took 25.7 uA, the second buffer for VREF09 20.7 uA, and their bias legs ibuf and ibuf09 about 4.2 uA more in bias_gen. The sequencer draws 8 to 9 uA from VCCD, so the supply limit of 140 uA leaves about 128 uA for VDDA. The second buffer and its bias leg are what put the macro over the limit once both outputs are on.

## 2. Fix

Every current in vref_buffer is a ratio of ibias, so the cell can only be made cheaper by fewer units, and the second buffer by less ibias09. The changes are listed below.

| Device | Before | After | Reason |
|---|---|---|---|
| M14, output sink | 3 units | 2 units | Each unit costs about 4.5 uA over both buffers. One unit left 12 degrees of phase margin at ff_hot with no load. |
| C1, Miller capacitor | 4 units, 2 x 2 | 6 units, 2 x 3 | With 2 sink units and 4 units of C1 the no-load phase margin fell to about 40 degrees at ff_hot. Five units gave about 55 degrees and six about 67 degrees. |
| MGM and MGC, second leg | 8 units | 7 units | The second buffer now runs at 0.7 of the first. With 6 units VREF09 took 1.0 to 1.2 us to settle after its load step at ss_cold. |
| M5 and M6, folding sources | 14 units | 14 units | With 12 or 13 units the second buffer settled in more than 1 us at ss_cold, because the cascode branch starves while the pair steers. |
| M3, tail | 10 units | 10 units | The tail sets the input pair noise of VREF, whose noise row has almost no margin. |

The third sink unit of the drawn cell is a dummy in the same row, so M20 sits between the two active sinks. The third row of C1 lies below the mirror and moves the lower rows down, which brings the cell to 11185 um2.

Both outputs now take 141.45 uA from VDDA at tt, so the supply limit with the VCCD current is still missed by about 10 uA. The cheaper settings that were tried each broke a row, as the table below shows.

| Folding sources | Sink | C1 | Second leg | VDDA, both on (uA) | Row broken |
|---|---|---|---|---|---|
| 12 | 1 | 4 | 8 | 135.40 | buffer_loop, 12.7 degrees on VREF at ff_hot |
| 12 | 1 | 4 | 5 | 129.27 | buffer_loop, 6.4 degrees on VREF09 |
| 12 | 1 | 4 | 4 | 127.21 | noise09_margin, 36.07 uV at ff_hot |
| 12 | 1 | 8 | 5 or 6 | 129.27 or 131.32 | load_step, VREF09 rings for the whole window at ss_cold |
| 12 | 2 | 6 | 6 | about 135 | load_step, VREF09 rings for the whole window at ss_cold |
| 14 | 2 | 5 | 6 | about 139 | load_step, VREF09 about 1.0 us at ss_cold |

## 3. Run that showed it

In the table of attempts, the first three rows come from the supply bench at tt and from buffer_loop and noise at ff_hot, with the schematic of vref_buffer. The currents given as about are interpolated from those supply runs. The stability and settling of the other rows come from the buffer alone, with an ideal input, an ideal ibias and the 20 pF load, through the loop probe of buffer_loop and the 0 to 20 uA step of load_step. That setup read the old sizes within 2.5 degrees and 0.03 us of the macro benches, with ibias at 1.8 uA for VREF and 1.45 uA for VREF09 at ss_cold.

The sizes that were kept were run with the drawn vref_buffer extracted, at the corners below.

| Bench | Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| supply | idd_both_ua (uA) | 141.45 | | | |
| supply | idd_ua, EN09 low (uA) | 125.07 | | | at most 140 |
| buffer_loop | phase margin, VREF (deg) | 76.7 | 83.0 | 67.3 | at least 45 |
| buffer_loop | phase margin, VREF09 (deg) | 76.8 | 84.2 | 65.7 | at least 45 |
| load_step | settle_us | 0.36 | 0.41 | 0.33 | at most 1 |
| load_step | settle09_us | 0.57 | 0.68 | 0.49 | at most 1 |
| load_step | crosstalk_mv | 0.00041 | 0.00034 | 0.00044 | at most 0.25 |
| noise | noise_uvrms (uV) | 33.65 | 32.62 | 34.89 | at most 35 |
| noise | noise09_uvrms (uV) | 33.09 | 33.04 | 33.62 | at most 35 |
| psr | psr_10k_db (dB) | 55.5 | 56.0 | 55.2 | at least 40 |
| psr | psr09_10k_db (dB) | 55.8 | 56.3 | 55.6 | at least 40 |
| wakeup | settle_us | 10.82 | 13.90 | 9.99 | at most 20 |
| wakeup | ready_error_mv | 0.022 | 0.067 | 0.121 | at most 1 |
| wakeup | ready09_error_mv | 0.013 | 0.077 | 0.039 | at most 0.9 |
| wakeup | overshoot_mv | 0.74 | 0.69 | 0.84 | at most 50 |
| wakeup | vref_v (V) | 0.9971 | 0.9955 | 0.9962 | 0.98 to 1.02 |
| wakeup | vref09_v (V) | 0.8974 | 0.8960 | 0.8966 | 0.882 to 0.918 |
| en09 | wakeup09_us | 7.77 | 13.29 | 5.10 | at most 20 |
| en09 | ready09_error_mv | 0.020 | 0.667 | 0.031 | at most 0.9 |
| en09 | overshoot09_mv | 0.84 | 1.43 | 0.94 | at most 45 |
| en09 | vref_glitch_mv | 0.117 | 0.070 | 0.165 | at most 0.25 |

`signoff run signoff/vref_buffer.toml` passed drc, lvs, pex and buffer_loop_stability on the new layout.
