# sequence: bypass count with both filters on the core

## 1. Cause

With the second output built, both filter capacitors hang on the core while the bypasses are closed, and the core's last millivolts settle with a time constant of about 1.3 us at ss_cold. In the wakeup testbench at ss_cold, with 80 cycles of bypass, vflt was still 0.84 mV below its final value when the bypass opened 13.2 us after EN, and READY rose with VREF 0.81 mV and VREF09 1.12 mV away from their final values, against 1 mV (ready_valid) and 0.9 mV (ready09_valid). The error then decays through the 1 MOhm filter in about 30 us.

The second buffer's start at ss_cold is also slower than planned. In the EN09 testbench at ss_cold, VREF09 began to rise 7.5 us after EN09, after byp09 had already opened at the end of 60 cycles. The buffer's input then drew its charge from vflt09 through the open filter, VREF09 sat 3.5 mV low when READY09 rose, and the output was not within 0.1 % before EN09 fell 12 us after it rose.

## 2. Fix

Both bypass counts of the sequencer are 120 cycles (BYPASS_CYCLES and BYPASS09_CYCLES, 12 us at 10 MHz). At ss_cold READY now rises 19.2 us after EN with VREF 0.018 mV and VREF09 0.029 mV from their final values, and in the EN09 testbench VREF09 settles within 0.1 % 8.9 us after EN09. The wakeup row, from EN to VREF within 0.1 %, stays at 13.1 us at ss_cold, because it follows VREF and not READY. The sequencer testbench, its reset test and the flow were run again with the new counts.

## 3. Run that showed it

wakeup and en09 at tt, ss_cold and ff_hot, with 80 and 60 cycles, then with 120 and 120 cycles.
