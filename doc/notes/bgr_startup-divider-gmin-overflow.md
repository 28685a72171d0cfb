# bgr_startup: supply divider overflow in gmin stepping

## 1. Cause

After the amplifier's cascodes and the reference current detector were added, the buffer_loop bench at ff_hot, -40 C and a 20 uA load gave no figure. Its power-up transient ended with the filter's res_xhigh_po on a false state (a midpoint near 1010 V), as it already did before the change, and the bench solved the point again by Newton iteration. That second solution now failed in gmin stepping with "out of range for ^" in the body of RB, the 650 um segment of the supply divider, and signoff voids any run that prints an ngspice error. The same deck run without the kit-check setting (ng_nomodcheck) that signoff uses gave no error, so scratch runs must use signoff's own ngspice settings to reproduce it.

## 2. Fix

RT and RB are drawn as the units that their comments named: RT as seven units of L = 50 um and one of L = 4 um, RB as thirteen units of L = 50 um. Each unit sees a thirteenth of the chain's voltage in a Newton step, and the gmin stepping finishes without an error. The unit heads add about 0.1 % to each leg, which moves the trips by less than 0.2 mV. buffer_stability then read 57.99 degrees at worst, and the powerdown, detector and wake-up benches give the same figures as before it.

## 3. Run that showed it

buffer_loop at ff_hot, and its deck at ff_hot, -40 C, 20 uA with the divider as one segment and as units, run with signoff's ngspice settings.
