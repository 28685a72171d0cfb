# Benches: inner nets of the extracted cells without node sets

## 1. Cause

With bgr_amp, ptat_trim, rc_filter and vref_buffer simulated from their extractions, the trim bench took 383 s at tt against 48 s with their schematics, the bypass bench 113 s against 30 s, and one noise run 142 s against 23 s. Plain Newton failed at nearly every point and gmin stepping took over (179 times in one trim run), with singular-matrix warnings on the filter resistor's inner nodes. Magic names the inner nets of a cell that carry no label after their position (a_n771_18689#), and the benches' node sets left out every name with a '#', which was meant for the devices' own nodes (#body, #dbody). The extracted cells' inner nets therefore started every Newton solve from 0 V. Node sets on those nets alone then broke the noise bench at tt and -40 C: the filter's bypass inverters (byp_inv, byp_late) took the seed's closed-bypass state, which the deck reverses, and the noise run's operating point did not converge. The sequence bench's initial conditions on the filter resistor's inner nodes (rmid1 to rmid3) also named nets that the extraction no longer had.

## 2. Fix

A node set is left out only for a device's own nodes, a '#' followed by a name. rc_filter's layout labels its inner nets byp_inv, byp_late, en_inv and rmid1 to rmid3, so its extraction keeps the schematic's names, and the bypass path is left out of the node sets by name as before. At tt the trim bench takes 49 s, the bypass bench 25 s and each noise run under 40 s, with the figures of the runs before.

## 3. Run that showed it

`signoff sim signoff/sitreftrim.toml trim bypass noise --corner tt --samples 0`, with the run folders' logs and their times, before and after each change.
