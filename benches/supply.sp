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

.control
* The run starts from every node at 0 V (uic). With VDDA at 0 the operating
* point is ill-posed, and the filter resistor's voltage-coefficient model
* lets Newton land on a state hundreds of volts off that never recovers.
tran 20n 80u uic
meas tran idd_avg avg i(vdda) from=70u to=80u
meas tran vbg_end avg v(xdut.xbody.vbg) from=70u to=80u
meas tran vflt_end avg v(xdut.vflt) from=70u to=80u
if abs(vflt_end - vbg_end) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
