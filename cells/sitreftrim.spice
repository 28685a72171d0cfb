* ----------------------------------------------------------------------------
* sitreftrim.spice: whole macro, analog part and sequencer, hand-written
* ----------------------------------------------------------------------------

.include sitreftrim_analog.spice
.include sequencer_logic.spice

.subckt sitreftrim vdda vssa vccd vssd en en09 clk trim0 trim1 trim2 trim3 vref vref09 ready ready09
xanalog   vdda vssa vccd en en09 byp byp09 t0 t1 t2 t3 core_ok vref vref09  sitreftrim_analog
xlogic    vccd vssd clk en en09 core_ok trim0 trim1 trim2 trim3
+         byp byp09 ready ready09 t0 t1 t2 t3                              sequencer_logic

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
* The sequencer sits beside the analog part, about 150 um of metal 2 away.
cw_byp    byp       vssd  30f
cw_byp09  byp09     vssd  30f
cw_t0     t0        vssd  30f
cw_t1     t1        vssd  30f
cw_t2     t2        vssd  30f
cw_t3     t3        vssd  30f
cw_ok     core_ok   vssd  30f
.ends sitreftrim
