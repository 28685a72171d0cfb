* sitreftrim core start-up, slow supply ramp then an enable toggle

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc

xdut   vdda 0 vccd en byp t0 t1 t2 t3 core_ok vref sitreftrim_analog

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* Bypass closed throughout, as the sequencer holds it in reset, so vbg carries
* the filter capacitor while it starts.
vdda   vdda   0      pwl(0 0 100u {vdd})
vccd   vccd   0      {vccd}
ven    en_s   0      pwl(0 {vccd} 160u {vccd} 160.001u 0 180u 0 180.001u {vccd})
vbyp   byp_s  0      {vccd}
vt0    t0_s   0      0
vt1    t1_s   0      0
vt2    t2_s   0      0
vt3    t3_s   0      {vccd}

.control
save v(xdut.xbody.vbg) v(xdut.xbody.vbp) v(xdut.xbody.vbpc) v(xdut.vflt) INJECTOR
tran 20n 260u
meas tran vbg_ramp avg v(xdut.xbody.vbg) from=150u to=155u
meas tran vbp_off min v(xdut.xbody.vbp) from=175u to=180u
meas tran vbpc_off min v(xdut.xbody.vbpc) from=175u to=180u
meas tran vbg_toggle avg v(xdut.xbody.vbg) from=255u to=260u
meas tran vflt_end avg v(xdut.vflt) from=255u to=260u
meas tran injector_on avg INJECTOR from=250u to=260u
if abs(vflt_end - vbg_toggle) gt 2e-3
  echo Error: filter node off its operating point
end
let vbg_v = vbg_ramp
print vbg_v
let vbg_v = vbg_toggle
print vbg_v
let injector_na = abs(injector_on)*1e9
print injector_na
let pd_headroom_mv = (vbp_off - vdd)*1e3
.endc
.end
