# bgr_core: Rb recounted for the 0.9 V tap

## 1. Cause

Rb was a chain of 61 units from vbg to VSSA, which has no node at nine tenths of its length. A chain of 60 units, tapped at 54 units from VSSA (vbg09), lowers k = Rb / (Ra + Rb) from 61/73.25 to 60/72.25, and the centre code gave 0.99595 V at tt against 0.99893 V before. A change of k can be paid back only by VEB3 + I_out Ra, whose change is PTAT, so every re-centre that keeps the output moves the centre code's temperature coefficient by about ΔV / T. The nearest k to the old one is reached with Ra of 12 units and no parallel group (k = 60/72), and Q3 then sets the output.

The candidates, each read at tt from the trim bench's sweep on the schematic core at codes 6 to 9, are shown below.

| Rb | Ra | Q3 | Centre code at 27 C (V) | Centre drift (ppm/C) | Centre slope (ppm/C) | Code of least drift |
|---|---|---|---|---|---|---|
| 61 | 12 + 1/4 | 8 | 0.99892 | 21.05 | +11.6 | 7 |
| 60 | 12 + 1/4 | 8 | 0.99595 | 21.45 | +12.1 | 7 |
| 60 | 12 + 1/4 | 7 | 0.99882 | 27.55 | +21.9 | 7 |
| 60 | 12 | 5 | 1.00095 | 24.55 | +17.2 | 7 |
| 60 | 12 | 6 | 0.99702 | 17.05 | +3.8 | 8 |

A Q3 of 5.5 units would restore both the output and the slope, and no whole count lies nearer than 5 or 6.

## 2. Fix

Rb is 60 units tapped at 54, Ra is 12 units in series and Q3 is 6 units. The centre code gives 0.99703 V and 17.07 ppm/C at tt with the extracted core, and the search picks the centre code itself. The layout keeps the unit and the interleaving of the resistor row, and draws the tap on a lane of its own to a labelled metal3 spine. The model's unit counts of Q3, Ra and Rb must follow the schematic.

## 3. Run that showed it

The trim bench's sweep at tt on the schematic core, for each candidate of the table, and `signoff sim signoff/sitreftrim.toml trim --corner tt --samples 0` on the extracted core after the change.
