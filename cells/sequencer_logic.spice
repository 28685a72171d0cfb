* ----------------------------------------------------------------------------
* sequencer_logic.spice: sequencer RTL in d_cosim with bridges
* ----------------------------------------------------------------------------
* build/sequencer.vvp is compiled from rtl/sequencer.sv with
*   iverilog -g2012 -o build/sequencer.vvp rtl/sequencer.sv
* and ngspice finds ivlng.so and ivlng.vpi in its own library folder.

* The d_cosim model stays outside the subcircuit, because ngspice lowercases
* the text of a subcircuit and with it the path to the compiled RTL.
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

.subckt sequencer_logic vccd vssd clk en en09 core_ok trim_in0 trim_in1 trim_in2 trim_in3
+ bypass bypass09 ready ready09 trim0 trim1 trim2 trim3

* ---------------------------------------------------------------- input bridges
* Thresholds sit at vccd/2. Every delay is set, since XSPICE defaults to 1 ns.
.model seq_adc adc_bridge (in_low={vccd/2} in_high={vccd/2}
+                          rise_delay=10p fall_delay=10p)

aclk  [%vd(clk vssd)]      [clk_d]      seq_adc
aen   [%vd(en vssd)]       [en_d]       seq_adc
aen09 [%vd(en09 vssd)]     [en09_d]     seq_adc
aok   [%vd(core_ok vssd)]  [core_ok_d]  seq_adc
atrim [%vd(trim_in3 vssd) %vd(trim_in2 vssd) %vd(trim_in1 vssd) %vd(trim_in0 vssd)]
+     [trim_in3_d trim_in2_d trim_in1_d trim_in0_d] seq_adc

* ---------------------------------------------------------------- logic
* Ports map in declaration order, and a bus maps MSB first.
aseq [clk_d en_d en09_d core_ok_d trim_in3_d trim_in2_d trim_in1_d trim_in0_d]
+    [bypass_d bypass09_d ready_d ready09_d trim3_d trim2_d trim1_d trim0_d] seq_rtl

* ---------------------------------------------------------------- output bridges
.model seq_dac dac_bridge (out_low=0 out_high={vccd} out_undef={vccd/2}
+                          input_load=1f t_rise=1n t_fall=1n)

aout [bypass_d bypass09_d ready_d ready09_d trim3_d trim2_d trim1_d trim0_d]
+    [bypass_a bypass09_a ready_a ready09_a trim3_a trim2_a trim1_a trim0_a] seq_dac

* ---------------------------------------------------------------- output buffers
* Two real inverters on vccd give each output the drive and edges of a
* standard cell, and tie its levels to the vccd rail.
xbuf0 vccd vssd bypass_a   bypass   sequencer_buffer
xbuf1 vccd vssd bypass09_a bypass09 sequencer_buffer
xbuf2 vccd vssd ready_a    ready    sequencer_buffer
xbuf3 vccd vssd ready09_a  ready09  sequencer_buffer
xbuf4 vccd vssd trim3_a    trim3    sequencer_buffer
xbuf5 vccd vssd trim2_a    trim2    sequencer_buffer
xbuf6 vccd vssd trim1_a    trim1    sequencer_buffer
xbuf7 vccd vssd trim0_a    trim0    sequencer_buffer

.ends sequencer_logic

.subckt sequencer_buffer vccd vssd in out
xp1 mid in  vccd vccd sky130_fd_pr__pfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
xn1 mid in  vssd vssd sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vccd vccd sky130_fd_pr__pfet_01v8 L=0.15 W=2   nf=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn2 out mid vssd vssd sky130_fd_pr__nfet_01v8 L=0.15 W=1   nf=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends sequencer_buffer
