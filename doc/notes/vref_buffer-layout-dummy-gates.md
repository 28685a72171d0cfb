# vref_buffer layout: dummy gates left open

## 1. Cause

Every dummy unit of the buffer ties its gate to the source strip on its left with a metal 1 bridge, and all its other strips go down to the tie track of the row (VDDA in the PMOS rows, VSSA in the NMOS rows). The first layout script left out the drop of the bridged strip, on the idea that the bridge would tie it. The bridge joined the gate to that strip only, so the gate and one source of each dummy formed a net of their own. Netgen then saw 25 pfet_01v8, 25 nfet_01v8 and 6 nfet_01v8_lvt in the layout against 18, 19 and 2 in the schematic, and 40 nets against 23, because a dummy with a floating gate is not a shorted device and is not dropped.

## 2. Fix

Every strip of a dummy now goes down to the tie track, the bridged one included. Gate, drains, sources and body of every dummy sit on the tie net, and the match drops all 17 dummy MOSFETs.

## 3. Run that showed it

`signoff extract signoff/vref_buffer.toml vref_buffer` on the first complete script, which named the extra devices on the ports VDDA and VSSA. The same command matched after the change.
