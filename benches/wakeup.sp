* sitreftrim wake-up from EN with the sequencer acting, centre code

.include ../cells/sitreftrim.spice
.include include/macro_pins.inc

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdda    vdda    0     {vdd}
vccd    vccd    0     {vccd}
ven     en_s    0     pwl(0 0 2u 0 2.001u {vccd})
vclk    clk_s   0     pulse(0 {vccd} 0 1n 1n 49n 100n)
vtrim0  trim0_s 0     0
vtrim1  trim1_s 0     0
vtrim2  trim2_s 0     0
vtrim3  trim3_s 0     {vccd}

.csparam vccd_level = {vccd}

.control
save v(vref) v(ready) v(xdut.xanalog.vflt) v(xdut.xanalog.xbody.vbg)
tran 5n 180u
meas tran vfinal avg v(vref) from=175u to=180u
meas tran vbg_end avg v(xdut.xanalog.xbody.vbg) from=175u to=180u
meas tran vflt_end avg v(xdut.xanalog.vflt) from=175u to=180u
if abs(vflt_end - vbg_end) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end
let ready_high = v(ready) gt vccd_level/2
if vecmax(ready_high) lt 1
  echo Error: READY never rose
  quit 1
end
let outside = abs(v(vref) - vfinal) gt 1e-3*vfinal
let settle_us = (vecmax(outside * time) - 2u) * 1e6
let ready_error_mv = vecmax(abs(v(vref) - vfinal) * ready_high) * 1e3
let vref_v = vfinal
let ready_us = (vecmin(time + 1 - ready_high) - 2u) * 1e6
print vref_v settle_us ready_error_mv ready_us
.endc
.end
