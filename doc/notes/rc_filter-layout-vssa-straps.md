# rc_filter layout: vssa straps beside the metal they were to join

## 1. Cause

The metal 1 strap from the p-tap strip under the gate drivers to the switch block's guard ring was drawn at the end of the strip, where the strip has local interconnect only. The strip's metal 1 starts 0.3 um in from its end, with its contacts, so the strap stopped 0.125 um short of it. The tap, and with it the sources of the drivers' NMOS, reached vssa only through the substrate. The straps that meet the rings near their corners had the same gap, because the ring helper leaves each side's metal 0.3 um short of the corners. At the tie of the MIM plate to the resistor ring, a via1 and a via2 placed side by side left a notch in metal 2.

## 2. Fix

The strap now overlaps the strip's metal. Both rings carry metal 1 along their whole outline, corners included (ring_metal in the layout script), so that a strap may join them anywhere. The plate's tie uses one metal 2 pad under the via2, on the ring's own via1.

## 3. Run that showed it

`signoff run signoff/rc_filter.toml --only drc,lvs`. LVS reported that the device at (-5, -22.2) reaches the rest of its net only through the well or substrate. Both DRC decks reported metal 1 spacing (m1.2, met1.2) at the strap ends and metal 2 spacing (m2.2, met2.2) at (4.195, 50.17). The same run passed after the change.
