# supply: current with both outputs enabled

## 1. Cause

The specification's supply current row (at most 140 uA at typical) names no mode, so it holds with EN09 high as well, and it counts every supply pin. The supply bench read VDDA alone, and the row was judged with EN09 low, where the macro draws 127.9 uA. With both outputs enabled the second buffer and its bias leg add 20.7 uA, and the sequencer's flip-flops and clock tree draw 8.1 uA from VCCD at 1.8 V and 9.1 uA at 1.98 V, clocked at 10 MHz. The co-simulated RTL draws no current, so that part was never seen. The own row of 150 uA on VDDA with both outputs, with 140 uA as a stretch target, had eased the specification's row.

At tt with VDDA and VCCD both at 1.98 V the macro drew 158.27 uA: 149.16 uA of VDDA, 0.03 uA of the receivers' VCCD and 9.11 uA of the routed sequencer.

## 2. Fix

The supply bench now runs the routed sequencer on the kit's cells beside the analog part's deck, and the locked row supply_current_all judges the sum at both ends of both supplies. A whole wake-up of the sequencer on transistors takes about 40 minutes, since ngspice's expansion of the kit's transistor subcircuits grows with the square of their number and the count runs 150 clock periods, so the bench starts the netlist by initial conditions in the state that a gate-level simulation reaches once both outputs are up and clocks it for ten periods. Each flip-flop's slave latch is set through the cell's own inverters, and the bench fails if any flip-flop leaves its state. At tt and 1.8 V the started netlist drew 8.09 uA against 8.13 uA after the whole 17 us wake-up.

The repairs and what each gave are listed below, VDDA at tt and 1.8 V with both outputs enabled and the sequencer at 1.98 V.

| Attempt | Change | VDDA (uA) | Sequencer (uA) | Result |
|---|---|---|---|---|
| 1 | Buffer folding sources from 14 to 8 units and output sinks from 3 to 2 | 129.1 | 9.11 | both buffers oscillate, 220 mV peak to peak, once the folding current no longer exceeds the tail current; 9 units still oscillate, 10 and 11 units hold in a transient |
| 2 | Folding sources at 12, one output sink, C1 of 4 to 8 units, second bias leg of 4 to 8 units | 127.2 to 135.4 | 9.11 | each setting breaks a row: phase margin down to 6.4 degrees, noise09_margin at 36.07 uV, or VREF09 ringing through the load step window at ss_cold |
| 3 | Output sinks from 3 to 2 units, C1 from 4 to 6 units, second bias leg from 8 to 7 units | 141.45 | 9.11 | every row of the buffers holds, but ready_holds, already missed, grows from 2.52 to 3.74 mV at tt; not kept (note vref_buffer: standing current with both outputs enabled) |
| 4 | The sequencer's clock tree of five clkbuf_2 without dummy loads, instead of five clkbuf_8 and three dummy inverters | 148.5 | 6.93 | kept; slack and routing unchanged |

The kept circuit misses the row by about 16 uA, and attempt 3 would have left about 9 uA. The core's branches and the amplifier take 85 uA, held by the noise row, whose own margin row has 0.16 uV left at ff_hot and 85 C, and two buffers that meet their stability, load step and noise rows take about 40 uA. Clock gating of the sequencer's counters would save a few microamperes more but not the rest. The row stays in signoff/pending with its best figure.

## 3. Run that showed it

`signoff sim signoff/sitreftrim.toml supply --corner tt` with the sequencer's current on transistors, before the repair (158.27 uA at 1.98 V on both supplies); attempt 1 on the supply bench's circuit in a 50 us transient at tt; attempts 2 and 3 as in the buffer's note, attempt 3 also in the CI run of commit 3240ff4; attempt 4 in the CI run that the README names.
