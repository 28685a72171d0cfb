* sitreftrim supply current, enabled, centre code, no load

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc

xdut   vdda 0 vccd en byp t0 t1 t2 t3 core_ok vref sitreftrim_analog

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
vdda   vdda   0      pwl(0 0 10u {vdd})
vccd   vccd   0      {vccd}
ven    en_s   0      pwl(0 0 12u 0 12.001u {vccd})
vbyp   byp_s  0      pwl(0 {vccd} 40u {vccd} 40.001u 0)
vt0    t0_s   0      0
vt1    t1_s   0      0
vt2    t2_s   0      0
vt3    t3_s   0      {vccd}

.tran 20n 80u
.meas tran idd_avg avg i(vdda) from=70u to=80u
.meas tran vbg_end avg v(xdut.xbody.vbg) from=70u to=80u
.meas tran vflt_end avg v(xdut.vflt) from=70u to=80u

.control
run
let idd_ua = -idd_avg*1e6
if abs(vflt_end - vbg_end) gt 5e-3
  echo Error: filter node off its operating point
end
print idd_ua
.endc
.end
