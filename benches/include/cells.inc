* ----------------------------------------------------------------------------
* cells.inc: leaf cells as subcircuits, for decks run per block
* ----------------------------------------------------------------------------
* signoff replaces every cell that a configuration lists by its own netlist,
* so these copies serve only the cells that it leaves out.

.include ../../build/subckt/bgr_core.spice
.include ../../build/subckt/bgr_amp.spice
.include ../../build/subckt/bgr_startup.spice
.include ../../build/subckt/bias_gen.spice
.include ../../build/subckt/ptat_trim.spice
.include ../../build/subckt/rc_filter.spice
.include ../../build/subckt/vref_buffer.spice
.include ../../build/subckt/level_rx.spice
.include ../../build/subckt/enable_and.spice
