* sitreftrim READY over a slow VDDA ramp, a VDDA dip and a TRIM change

.include ../cells/sitreftrim.spice
.include include/macro_pins.inc

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* VDDA ramps in 100 us with EN high, dips to 1.2 V at 250 us, and the code
* moves from 1000 to 1001 at 420 us.
vdda    vdda    0     pwl(0 0 100u {vdd} 250u {vdd} 252u 1.2 257u 1.2 259u {vdd})
vccd    vccd    0     {vccd}
ven     en_s    0     {vccd}
vclk    clk_s   0     pulse(0 {vccd} 0 1n 1n 49n 100n)
vtrim0  trim0_s 0     pwl(0 0 420u 0 420.001u {vccd})
vtrim1  trim1_s 0     0
vtrim2  trim2_s 0     0
vtrim3  trim3_s 0     {vccd}

.csparam vccd_level = {vccd}

.control
save v(vref) v(ready) v(xdut.xanalog.vflt) v(xdut.xanalog.xbody.vbg)
* The run starts from every node at 0 V (uic). With VDDA at 0 the operating
* point is ill-posed, and the filter resistor's voltage-coefficient model
* lets Newton land on a state hundreds of volts off that never recovers.
tran 5n 590u uic
meas tran final_ramp avg v(vref) from=240u to=250u
meas tran final_dip avg v(vref) from=410u to=420u
meas tran final_code avg v(vref) from=580u to=590u
meas tran vbg_end avg v(xdut.xanalog.xbody.vbg) from=580u to=590u
meas tran vflt_end avg v(xdut.xanalog.vflt) from=580u to=590u
if abs(vflt_end - vbg_end) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end

* the settled value of each stretch
let final = final_ramp * (time lt 250u) + final_dip * (time ge 250u) * (time lt 420u) + final_code * (time ge 420u)
let ready_high = v(ready) gt vccd_level/2
let rises = vecmax(ready_high * (time lt 250u)) + vecmax(ready_high * (time gt 260u) * (time lt 420u)) + vecmax(ready_high * (time gt 421u))
if rises lt 3
  echo Error: READY did not rise in every stretch
  quit 1
end
let ready_error_mv = vecmax(abs(v(vref) - final) * ready_high) * 1e3
let code_step_mv = (final_code - final_dip) * 1e3
print ready_error_mv code_step_mv
.endc
.end
