* sitreftrim READY over a slow VDDA ramp, a VDDA dip and a TRIM change
* ----------------------------------------------------------------------------
* Run by final_value.py, which adds the models, the cells, and final_1000 and
* final_1001, the settled outputs at the two codes with the bypass open.
* ----------------------------------------------------------------------------

.include ../cells/sitreftrim.spice
.include include/macro_pins.inc

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* EN is held low for the first microsecond, as the chip's reset logic holds
* it while VCCD comes up. VDDA ramps in 100 us with EN high, dips to 1.2 V at
* 130 us, and the code moves from 1000 to 1001 at 180 us. EN09 follows EN, so
* both outputs load the core.
vdda    vdda    0     pwl(0 0 100u {vdd} 130u {vdd} 132u 1.2 137u 1.2 139u {vdd})
vccd    vccd    0     {vccd}
ven     en_s    0     pwl(0 0 1u 0 1.001u {vccd})
ven09   en09_s  0     pwl(0 0 1u 0 1.001u {vccd})
vclk    clk_s   0     pulse(0 {vccd} 0 1n 1n 49n 100n)
vtrim0  trim0_s 0     pwl(0 0 180u 0 180.001u {vccd})
vtrim1  trim1_s 0     0
vtrim2  trim2_s 0     0
vtrim3  trim3_s 0     {vccd}

* With VDDA at 0 the operating point is ill-posed, and the filter resistor's
* voltage-coefficient model lets Newton land on a state hundreds of volts
* off. The filter nodes and the detector's divider are held at 0 V while the
* first point is solved.
.ic v(xdut.xanalog.xbody.vbg)=0 v(xdut.xanalog.vflt)=0 v(xdut.xanalog.xbody.xfilt.rmid1)=0
+   v(xdut.xanalog.xbody.xfilt.rmid2)=0 v(xdut.xanalog.xbody.xfilt.rmid3)=0
+   v(xdut.xanalog.xbody.vbg09)=0 v(xdut.xanalog.vflt09)=0 v(xdut.xanalog.xbody.xfilt09.rmid1)=0
+   v(xdut.xanalog.xbody.xfilt09.rmid2)=0 v(xdut.xanalog.xbody.xfilt09.rmid3)=0
+   v(xdut.xanalog.xbody.xstart.dh)=0 v(xdut.xanalog.xbody.xstart.vdiv)=0
+   v(xdut.xanalog.xbody.xstart.dbot)=0

.csparam vccd_level = {vccd}
.csparam final_centre = {final_1000}
.csparam final_next = {final_1001}

.control
save v(vref) v(ready) v(xdut.byp) v(xdut.t0) v(xdut.xanalog.vflt) v(xdut.xanalog.xbody.vbg)
tran 5n 230u 0 50n
meas tran vbg_end avg v(xdut.xanalog.xbody.vbg) from=225u to=230u
meas tran vflt_end avg v(xdut.xanalog.vflt) from=225u to=230u
if abs(vflt_end - vbg_end) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end
let half = vccd_level/2

* Output error while READY is high, against each stretch's final value. The
* code stretch starts when the new code reaches the trim legs, which the
* sequencer allows only after READY has fallen.
meas tran code_s when v(xdut.t0)=$&half rise=1 td=180u
meas tran ready_fall_s when v(ready)=$&half fall=1 td=180u
let ready_fall_ns = (ready_fall_s - 180u) * 1e9
let final = final_centre * (time lt code_s) + final_next * (time ge code_s)
let ready_high = v(ready) gt half
let rises = vecmax(ready_high * (time lt 130u)) + vecmax(ready_high * (time gt 140u) * (time lt 180u)) + vecmax(ready_high * (time gt 181u))
if rises lt 3
  echo Error: READY did not rise in every stretch
  quit 1
end
let error_mv = abs(v(vref) - final) * ready_high * 1e3
let ready_error_ramp_mv = vecmax(error_mv * (time lt 130u))
let ready_error_dip_mv = vecmax(error_mv * (time ge 130u) * (time lt code_s))
let ready_error_code_mv = vecmax(error_mv * (time ge code_s))
let ready_error_mv = vecmax(error_mv)
let code_step_mv = (final_next - final_centre) * 1e3
print ready_error_mv ready_error_ramp_mv ready_error_dip_mv ready_error_code_mv code_step_mv ready_fall_ns
.endc
.end
