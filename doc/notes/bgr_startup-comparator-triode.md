# bgr_startup: supply comparator input in triode at its trip

## 1. Cause

The supply comparator's input device MC1 ran in triode where it decides. At ss_cold the divider tap crossed vtf at VDDA 1.544 V, where MC1 had 36 mV from drain to source against a saturation voltage of 61 mV, because the PMOS diode load MCP1 (threshold 1.13 V at ss and -40 C) took 1.23 V of the supply. The trip then fell 20 mV above the balance point at ss_cold, 11 mV at tt and 8 mV at ff_hot, so the offset moved with corner and temperature.

## 2. Fix

MCP1 and MCP2 are LVT PMOS, W = 4 um and L = 4 um. At the balance point MC1 now keeps 0.43 V (ss_cold), 0.54 V (tt) and 0.64 V (ff_hot) above saturation, The rising trip now lies within 0.1 mV of the supply at which the tap crosses vtf, and the falling trip within 2.5 mV, which is the comparator's delay on the 2.5 mV/us ramp. The rising trips are 1.544, 1.561 and 1.579 V and the falling trips 1.527, 1.543 and 1.563 V at ss_cold, tt and ff_hot. The detector bench prints the margin as mc1_margin_v, held at 0.1 V or more by the own row detector_comparator_margin.

A comparator that works at a lower supply no longer starves in a brown-out, which the starved one had hidden (note bgr_startup: core_ok in a brown-out).

## 3. Run that showed it

detector at tt, ss_cold and ff_hot with the drain-source and saturation voltages of MC1 written out where the tap crosses vtf, before and after the change.
