# vref_buffer layout: metal 3 near the MIM capacitors

## 1. Cause

Magic's full rules flagged three kinds of error around C1 and C5.

| Rule | Place | Cause |
|---|---|---|
| capm.2a, MiM cap spacing < 0.84 um | middle of C1 | the left column of C1 is flipped, and with the bottom plates abutted (pitch 23.86 um) the two capm edges faced each other 0.4 um apart |
| capm.11, MiM cap spacing to unrelated metal3 < 1.34 um, and met3.2 | gaps of C1 | strips of metal 3 that joined the bottom plates across the gaps were narrower than the gaps, and left slivers |
| capm.11 | left edge of C5 | the casb spine ran 1.0 um from the capm of C5, and a metal 3 tab into the bottom plate of C5 made edges next to its capm |

Metal 3 that surrounds a MIM is allowed next to it; any other metal 3 edge must keep 1.34 um.

## 2. Fix

The columns of C1 are 24.66 um apart, which leaves 1.2 um between capm edges, and the gaps between the bottom plates are filled whole, so the four bottom plates and their fill form one plate with no edge near a capm. C5 is placed 1.5 um clear of the casb spine, and its bottom plate reaches the spine through its own contact strip and a metal 4 strap under it, with no metal 3 tab.

## 3. Run that showed it

Magic's full DRC (style drc(full)) on trial builds of the script, which gave the errors listed above, then none. `signoff run signoff/vref_buffer.toml --only drc,lvs,lock -j 2` passed both decks after the change.
