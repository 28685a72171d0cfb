# bgr_amp layout: metal 1 spacing at the gate ties

## 1. Cause

The first layout tied the gate of a dummy or diode unit to its outer strip with a single metal 1 rectangle, which reached from 0.1 um under the top of the contact column up to the gate contact. The strip's via to its track sits 0.4 um under the top of the diffusion, and its metal 1 pad (0.36 um wide on a 0.23 um strip) overhangs the strip on both sides. The lower edge of the tie rectangle was 0.11 um above that overhang, under the metal 1 spacing of 0.14 um. Magic's rule met1.2 flagged 164 places and KLayout's m1.2 flagged 30, the first of them at the left dummy of the top pair row.

## 2. Fix

A tie is now two rectangles: the strip carried straight up to the height of the gate contact, and a bar at that height over to the contact. No part of the tie lies beside the strip below the gate contact, so the via pad has only its own strip as a neighbour.

## 3. Run that showed it

`signoff run signoff/bgr_amp.toml --only drc,lvs`, where LVS matched and both DRC decks failed on metal 1 spacing alone. The same run passed after the change.
