* sitreftrim sequencer VCCD current at 10 MHz, both outputs up
* ----------------------------------------------------------------------------
* Run by supply.py, which adds the models, the state of every node of the
* routed sequencer once both outputs are up (initial conditions), and the
* checks that its flip-flops hold that state.
* ----------------------------------------------------------------------------

.include $ROOT/build/sequencer/sequencer_gates.spice
.option klu
.csparam vccd_level = {vccd}

xseq   vccd 0 clk en en09 core_ok trim_in0 trim_in1 trim_in2 trim_in3
+      bypass bypass09 ready ready09 trim0 trim1 trim2 trim3  sequencer_gates

* ----------------------------------------------------------------------------
* Sources and loads
* ----------------------------------------------------------------------------
* The first clock edge rises at 100 ns, and the window takes ten whole
* periods from 300 ns.
vccd   vccd    0      {vccd}
vhigh  high    0      {vccd}
ren    high    en     1k
ren09  high    en09   1k
rok    high    core_ok 1k
rt3    high    trim_in3 1k
rt0    trim_in0 0     1k
rt1    trim_in1 0     1k
rt2    trim_in2 0     1k
vclk   clk_s   0      pulse(0 {vccd} 100n 1n 1n 49n 100n)
rclk   clk_s   clk    1k

* Receivers of the analog part and the macro's READY loads, with their straps
cbyp   bypass   0     30f
cbyp09 bypass09 0     30f
crdy   ready    0     50f
crdy09 ready09  0     50f
ct0    trim0    0     30f
ct1    trim1    0     30f
ct2    trim2    0     30f
ct3    trim3    0     30f

.control
tran 10n 1.3u uic

* logic current measure begin
if vecmax(time) lt 1.299u
  echo Error: the run ends before the current window
  quit 1
end
let iseq_avg = 1
meas tran iseq_avg avg i(vccd) from=300n to=1.3u
if iseq_avg ge 0
  echo Error: no sequencer current measured
  quit 1
end
let iseq_ua = -iseq_avg*1e6
* logic current measure end

let ready_low = vecmin(v(ready))
let ready09_low = vecmin(v(ready09))
let bypass_high = vecmax(v(bypass))
let bypass09_high = vecmax(v(bypass09))
if ready_low lt 0.9*vccd_level or ready09_low lt 0.9*vccd_level or bypass_high gt 0.1*vccd_level or bypass09_high gt 0.1*vccd_level
  echo Error: READY, READY09 or a bypass left its state
  quit 1
end

* flip-flop checks
if moved_flops gt 0
  echo Error: a flip-flop left the state it was started in
  quit 1
end
print iseq_ua
.endc
.end
