# ptat_trim: largest trim step close to its limit

## 1. Cause

With the core at 24 uA a branch, the output leg became 72 core units (18 uA) and the trim legs stayed at units of W = 2.5 um and L = 9 um (0.223 uA each at tt). One LSB then moved the temperature coefficient by 15.7 to 18.0 ppm/C, largest between codes 0000 and 0001, where the output current is lowest. A largest step of 18.0 ppm/C at tt leaves too little room for the unit mismatch that the 30-sample row adds against its 20 ppm/C limit.

## 2. Fix

The trim mirror units are drawn at L = 9.5 um (23.75 um2 of gate each, 0.211 uA at tt). The cascode and switch sizes are unchanged. The span stays past 100 ppm/C on both sides of the centre code, as shown below.

| Trim unit | LSB at tt (uA) | Largest step (ppm/C) | Span low (ppm/C) | Span high (ppm/C) | Drift after trim (ppm/C) |
|---|---|---|---|---|---|
| L = 9 um | 0.223 | 17.99 | -139.1 | +113.1 | 16.0 |
| L = 9.5 um | 0.211 | 17.05 | -132.0 | +107.8 | 16.2 |

The high span counts only seven steps above code 1000, so a still smaller LSB would bring it close to its 100 ppm/C limit.

## 3. Run that showed it

trim at tt, 12.5 C grid, without mismatch samples.
