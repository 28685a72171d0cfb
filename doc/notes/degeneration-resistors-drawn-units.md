# bgr_amp and vref_buffer: degeneration resistors drawn as series units

## 1. Cause

R7 and R8 of bgr_amp (49.1 kOhm) and R1 and R2 of vref_buffer (26.4 kOhm) were set at W = 1.41 um as single resistors of 212 and 113.3 um. The layouts draw them as four and eight series units, so that each pair interleaves with dummies, and every unit brings its own pair of end contacts. Four units of 53 um came out at 49.94 kOhm at tt and eight of 14.16 um at 28.32 kOhm, 1.7 % and 7.4 % over the schematic's values. Shorter units that keep the value failed LVS, which compares the total length of a series chain with the schematic's.

## 2. Fix

The schematics carry the same series units as the layouts, four of 52.095 um (R7A to R7D, R8A to R8D) and eight of 13.105 um (R1A to R1H, R2A to R2H), each length set so that the chain keeps the value with its end contacts counted: 49.10 against 49.10 kOhm and 26.37 against 26.37 kOhm at tt. LVS matches the chains unit for unit, and the schematic and the extraction simulate the same resistance.

## 3. Run that showed it

Operating points of one resistor against the chain of units, on the kit's models at tt, and `signoff extract` of both cells before and after.
