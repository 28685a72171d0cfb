# Benches: numerical failures that follow small netlist changes

## 1. Cause

While the amplifier's cascodes and the start-up cell's reference current detector were added, two locked benches gave no figure at one point each, though neither figure moved where the runs finished.

| Netlist | Bench and point | What was seen |
|---|---|---|
| reference current detector without its relaxed threshold | buffer_loop, ff_hot, -40 C, 20 uA | the power-up transient left the filter's res_xhigh_po on a false state (a midpoint near 1010 V), as it already did before the change; the Newton solution that follows then printed "out of range for ^" in the body of RB, the 650 um segment of the supply divider, and signoff voids a run that prints an ngspice error |
| divider drawn as thirteen and eight units, relaxed threshold | noise, ff_hot, 85 C | the power-up transient op stopped on "timestep too small" at a pnp of the extracted core |

Each failure came and went with changes that bear on neither figure: the divider as one segment or as units, and the detector with or without its relaxed threshold. The failures depend on Newton's path through the kit's res_xhigh_po body, not on the circuit's behaviour. The same decks run without signoff's ngspice settings (ng_nomodcheck among them) gave no error, so scratch runs must use the settings in build/.../spice/.spiceinit of a signoff run to reproduce such a failure.

## 2. Fix

The divider keeps its single segments, and the detector keeps its relaxed threshold. With that netlist every bench of the configuration finished at tt, ss_cold and ff_hot (section 3). The fragile step is the Newton solution after a power-up transient that ends off its point, which buffer_loop, noise, psr, line, core_loop and leakage share. A point solved with the bypass closed, as the trim bench does, would not depend on it. Those benches were not changed here.

## 3. Run that showed it

buffer_loop at ff_hot and noise at ff_hot, with the decks of those points rerun under signoff's ngspice settings with each variant of bgr_startup, and every bench at tt, ss_cold and ff_hot on the final netlist.
