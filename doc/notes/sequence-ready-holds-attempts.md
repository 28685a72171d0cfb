# sequence: ready_holds attempts

## 1. Cause

ready_holds allows 1 mV of output error while READY is high. Over the slow ramp and the TRIM change the error is below 0.2 mV at every corner measured. The VDDA dip (the corner's supply to 1.2 V in 2 us) sets the figure, because READY can only fall once VDDA has crossed the falling trip, and the output moves before that. At ff_hot the supply falls at 0.39 V/us, the fastest of the three corners.

## 2. Attempts

The table below gives each attempt with the dip figure of the sequence bench. The first three were simulated with the core from its schematic, the fourth with the extracted core.

| Attempt | Change | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 1 | Supply comparator on the trim-free copy of the output branch, trips centred between the headroom edge and 1.61 V | 1.69 | 2.62 |
| 2 | 0.2 pF supply feed-forward (C5) into the buffer's output-side cascode source, comparator tail from 0.25 to 1 uA | 0.95 | 1.34 |
| 3 | 0.3 pF capacitor (CT) across the upper divider resistor, so the tap follows a fast fall without the 15 mV lag of the res_xhigh_po chain | 0.95 | 1.12 |
| 4 | Supply feed-forward C5 of vref_buffer from 0.2 to 0.3 pF; error amplifier cascoded (note bgr_amp: supply path into vbg through the amplifier's output conductance); supply comparator on LVT loads and the reference current detector in bgr_startup | 0.68 | 0.75 |

At ff_hot after the second attempt the comparator flipped about 20 ns after the tap crossed vtf, but the tap lagged VDDA by about 15 mV, which the third attempt removes. The error comes from vflt, which falls about 0.8 mV/us while VDDA falls. Of that, 0.23 mV/us is vbg's 3.5 mV dip (the core's own rejection) reaching vflt through the filter. The rest is the gate-drain capacitance of the buffer's input device M1 (about 26 fF), whose drain (foldb) follows VDDA down, against the 17.8 pF of the filter node. The buffer's own offset adds 0.3 mV as VDDA passes 1.55 V. A further cut needs the input pair's drain to hold still while VDDA falls, or a faster fall of READY than a level detector gives, and neither was tried. The best figure is 1.12 mV at ff_hot. At tt the dip gives 0.98 mV and at ss_cold 0.95 mV, where the error is the buffer's first excursion before the trip and the third attempt changes nothing. With the core simulated from its extracted layout, the same testbench after the third attempt gives 0.994 mV at tt, 0.953 mV at ss_cold and 1.085 mV at ff_hot (note sequence: false operating point of the final value at ff_hot), so the best figure is 1.085 mV at ff_hot.

## 3. Run that showed it

sequence at tt, ss_cold and ff_hot, and the sequence deck cut to a 70 us run at ff_hot with the dip at 45 us and the supply, output, filter, core, detector and buffer folding nodes written out.

## 4. Fourth attempt

A short deck of the sequence bench (VDDA up in 20 us, the dip at 45 us, 60 us in all) showed that at ff_hot the figure of 1.085 mV was not set where READY falls. VREF dropped 1.10 mV within 70 ns of the start of the fall, while VDDA had moved only 28 mV, in the buffer's own response to the supply edge. With the amplifier's line path cut and the comparator's offset gone, the falling trip at ff_hot moved from 1.576 to 1.563 V, and the error where READY falls grew to 1.18 mV, 0.82 mV of it on vflt from the input device's gate-drain capacitance. A larger divider capacitor (2 to 4 pF in place of CT) made READY fall at 1.64 to 1.66 V but left the first excursion. A C5 of 0.3 pF answers both: its current while VDDA falls at a steady rate offsets the drift of vflt as well as the first excursion. It overshoots by 0.5 mV at the start of the dip at every corner, short of the 0.9 mV that 0.4 pF gave. The sequence bench then gives the figures below (commits 6c6e1a7 and aaf85bc alike, `signoff sim signoff/sitreftrim.toml sequence --corner ff_hot,ss_cold,tt --samples 0 -j 2`), and ready_holds is met.

| Corner | Slow ramp (mV) | Dip (mV) | TRIM change (mV) | ready_holds (mV) |
|---|---|---|---|---|
| tt | 0.187 | 0.692 | 0.023 | 0.692 |
| ss_cold | 0.017 | 0.676 | 0.018 | 0.676 |
| ff_hot | 0.326 | 0.747 | 0.017 | 0.747 |

## 5. With the drawn buffer

With vref_buffer simulated from its extraction, the sequence bench at tt gives 2.516 mV, all of it in the dip, against 0.772 mV with the buffer's schematic and every other cell as before. The error is the first excursion again: VREF falls 2.5 mV within 100 ns of the start of the fall, while the output device's gate lags VDDA by 3.5 mV in the first 20 ns (1.9 mV with the schematic), and then settles 0.2 mV high while VDDA keeps falling. With every extracted capacitor of the buffer removed the dip gives 0.82 mV, the schematic's figure, but no single group of them carries the difference: removing those of the output gate, of casb, of the output, or of the folding nodes and their wells leaves 2.1 to 2.6 mV, and each quarter of the 381 capacitors takes off 0.1 to 0.6 mV.

The attempts below were made on a short deck of the sequence bench at tt (EN at 1 us, the dip from 1.80 to 1.20 V at 30 us, 45 us in all), which gives 2.56 mV with the extracted buffer and 0.82 mV with its schematic, by editing the extracted netlist.

| Attempt | Change | Dip at tt (mV) |
|---|---|---|
| 5 | C5 from 0.3 pF (12.25 um) to 0.19, 0.40, 0.52 and 0.66 pF (10, 14, 16 and 18 um) | 2.98, 2.18, 1.71, 1.82 |
| 6 | a capacitor from the output gate to VDDA of 100, 200 and 400 fF | 2.72, 2.80, 2.96 |
| 7 | the 57.7 fF between vbp and the output removed, as C1 moved off the folding sources would do | 2.81 |

A larger C5 trades the first excursion for a standing error while VDDA falls (1.2 mV high at 0.52 pF), and the best figure, 1.71 mV, is still over the limit. The row stands in signoff/pending with the figures of the CI run.
