* ----------------------------------------------------------------------------
* sitreftrim.spice: whole macro, analog part and sequencer, hand-written
* ----------------------------------------------------------------------------

.include sitreftrim_analog.spice
.include sequencer_logic.spice

.subckt sitreftrim vdda vssa vccd vssd en clk trim0 trim1 trim2 trim3 vref ready
xanalog   vdda vssa vccd en byp t0 t1 t2 t3 core_ok vref            sitreftrim_analog
xlogic    vccd vssd clk en core_ok trim0 trim1 trim2 trim3
+         byp ready t0 t1 t2 t3                                     sequencer_logic
.ends sitreftrim
