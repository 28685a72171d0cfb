# bgr_core: simulation time of the extracted core

## 1. Cause

With Magic's flat extraction of the drawn core in the macro, the trim bench at tt took 751 s against 135 s from the schematic, and the sequence bench 874 s. The extraction holds every mirror and cascode unit as its own transistor (528 units) and 258 dummy units with all four terminals on VDDA. Nearly every operating point of the trim sweep went from failed dynamic gmin stepping to source stepping. At 33 trim runs a CI run, the trim bench alone would have taken about 50 minutes on 8 cores.

## 2. Fix

`make layout` extracts the core itself (layout/extract.tcl, flat, every coupling capacitance, no wire resistance) and tools/merge_parallel.py writes the netlist that the benches simulate. Each group of parallel units with the same terminals and size becomes one instance with m=N and mult=N. The kit's models divide each mismatch term by the square root of l·w·mult, so the merged instance keeps the mismatch of N units. Dummies with every terminal on one net carry no current and no capacitance between different nets, so they are dropped. Bipolars, resistors and capacitors are kept as drawn. Both configurations name the merged netlist as the core's extraction, and signoff's lvs and pex compare it with the schematic and with Magic's own capacitance.

The merge was first tried on the extraction that `signoff extract` writes, on the same layout and schematics. The trim bench at tt then took 53 s and gave the same figures to four digits as the flat extraction (drift after trim 16.02 ppm/C, largest step 17.997 ppm/C), and the startup bench took 109 s against 354 s.

## 3. Run that showed it

trim, sequence and startup at tt with `signoff sim`, on the flat and on the merged extraction.
