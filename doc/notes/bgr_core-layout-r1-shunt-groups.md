# bgr_core layout: R1 drawn as a plain series chain

## 1. Cause

The layout script still drew the core of an earlier schematic. R1 was a chain of 4 series units from vb to e2, and the mirror legs were 40, 40 and 72 units. The schematic now builds R1 from one series unit (vb to r1_1) followed by two groups of 3 units in parallel (r1_1 to r1_2 and r1_2 to e2), which gives 5/3 of a unit, and its mirror legs and cascodes are 96, 96 and 72 units. Netgen found one resistor fewer in the layout after merging series and parallel units, and left r1_1 and ra_12 of the schematic unmatched.

## 2. Fix

The resistor row now places R1 as a series chain and a set of shunt units. The shunt units are interleaved with Ra and Rb in the common-centroid row, and the groups of R1 take alternate units of that set. Each parallel group takes its input on the side of the row where the part before it ends, and each internal node of R1 has a lane of its own. The counts (r1_units, r1_parallel, r1_groups, and the leg counts) are variables at the top of the script. The mirror block now holds 22 columns by 12 rows of units and the cascode block 88 columns by 3 rows, both filled exactly, with a ring of dummies.

## 3. Run that showed it

`signoff run signoff/bgr_core.toml --only lvs` on the earlier script gave: res_high_po 4 in the layout, 5 in the schematic (parallel ones as one), 13 nets in the layout and 14 in the schematic, unmatched r1_1 and ra_12. The full run of the same configuration passed after the change.
