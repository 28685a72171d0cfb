# bgr_startup: supply trip that followed the trim code

## 1. Cause

The supply comparator compared the divider tap with vbg, so both trips were vbg / k. vbg spans about 0.96 to 1.035 V over the codes 0000 to 1111, which spreads each trip by about 115 mV. The window between the output's headroom edge and the 1.61 V limit on the rising trip is only about 70 mV wide at ff_hot, so no divider ratio could hold every code there.

The detector bench also placed the edge where VREF left its 1.8 V value by 0.5 mV. A plain line-regulation slope of 2 mV/V gives that at 1.55 V, so the bench reported a headroom edge where there was none, at 1.584 V at tt. The only limit on the output below the supply range is the error that READY may carry, which the own row ready_holds sets at 1 mV against the output at the corner's supply.

## 2. Fix

The comparator reads vtf, a copy of the output branch at one eighth of its current with no trim legs: ten core mirror units and their cascodes, one pnp unit at the current density of Q3, and Ra and Rb scaled by eight in res_high_po. vtf is 0.9985 V at tt against a vbg of 1.0011 V at the centre code. At ff_hot and code 1111, where vbg is 1.044 V, vtf is 1.012 V and the trips are 1.583 V rising and 1.564 V falling, against 1.579 and 1.560 V at the centre code. The copy adds 2.5 uA of supply current. These trips were measured with the comparator tail at 0.25 uA. With the tail at 1 uA (see the note vref_buffer: output error at the start of a VDDA dip) the detector bench gives the trips below, at the centre code.

| Corner | Rising trip (V) | Falling trip (V) | Edge (V) | Edge margin (mV) |
|---|---|---|---|---|
| tt | 1.573 | 1.560 | 1.431 | 128.8 |
| ss_cold | 1.564 | 1.555 | 1.401 | 153.8 |
| ff_hot | 1.590 | 1.575 | 1.540 | 35.4 |

In five mismatch samples at tt the rising trip lies between 1.566 and 1.579 V and the edge margin between 123.8 and 140.9 mV.

The bench now ramps to 1.98 V and takes the edge where VREF first leaves its value at the corner's supply by 1 mV. The divider tap was raised by 0.4 % (RT from L=350 to L=354) to centre the trips between the edge and the rising limit at ff_hot, where the window is narrowest.

## 3. Run that showed it

detector at tt, ss_cold and ff_hot, and the detector ramp at ff_hot and code 1111 with vbg, vtf and VREF written out.
