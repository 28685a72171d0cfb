* sitreftrim analog supply currents, enabled, centre code, no load, EN09 low then high

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc

xdut   vdda 0 vccd en en09 byp byp09 t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* EN09 rises at 80 us, once the current with the second output off has been
* read. byp09 closes with byp, and again for 10 us while the second buffer
* starts, as the sequencer drives it.
vdda   vdda   0      pwl(0 0 10u {vdd})
vccd   vccd   0      {vccd}
ven    en_s   0      pwl(0 0 12u 0 12.001u {vccd})
vbyp   byp_s  0      pwl(0 {vccd} 40u {vccd} 40.001u 0)
vt0    t0_s   0      0
vt1    t1_s   0      0
vt2    t2_s   0      0
vt3    t3_s   0      {vccd}
ren09  en09_s  en09  1k
rbyp09 byp09_s byp09 1k
ven09  en09_s  0     pwl(0 0 80u 0 80.001u {vccd})
vbyp09 byp09_s 0     pwl(0 {vccd} 40u {vccd} 40.001u 0 80u 0 80.001u {vccd} 90u {vccd} 90.001u 0)

.control
* The run starts from every node at 0 V (uic). With VDDA at 0 the operating
* point is ill-posed, and the filter resistor's voltage-coefficient model
* lets Newton land on a state hundreds of volts off that never recovers.
tran 20n 120u uic

* current measure begin
* A window past the end of the run averages to zero, and a failed measure
* keeps its old value, so the run's length is checked and each measure starts
* from a sentinel.
if vecmax(time) lt 120u
  echo Error: the run ends before the last current window
  quit 1
end
let idd_avg = 1
let idd_both_avg = 1
let iccd_avg = 1
let iccd_both_avg = 1
meas tran idd_avg avg i(vdda) from=70u to=80u
meas tran idd_both_avg avg i(vdda) from=110u to=120u
meas tran iccd_avg avg i(vccd) from=70u to=80u
meas tran iccd_both_avg avg i(vccd) from=110u to=120u
if idd_avg ge 0 or idd_both_avg ge 0
  echo Error: no supply current measured
  quit 1
end
* The receivers draw some picoamperes from VCCD, which may read either way.
if iccd_avg ge 1e-6 or iccd_both_avg ge 1e-6
  echo Error: no VCCD current measured
  quit 1
end
let idd_ua = -idd_avg*1e6
let idd_both_ua = -idd_both_avg*1e6
let iccd_ua = -iccd_avg*1e6
let iccd_both_ua = -iccd_both_avg*1e6
* current measure end

let vbg_end = -1
let vflt_end = -1
let vbg09_end = -1
let vflt09_end = -1
let vref09_off = -1
let vref09_on = -1
meas tran vbg_end avg v(xdut.xbody.vbg) from=110u to=120u
meas tran vflt_end avg v(xdut.vflt) from=110u to=120u
meas tran vbg09_end avg v(xdut.xbody.vbg09) from=110u to=120u
meas tran vflt09_end avg v(xdut.vflt09) from=110u to=120u
meas tran vref09_off max v(vref09) from=70u to=80u
meas tran vref09_on avg v(vref09) from=110u to=120u
if abs(vflt_end - vbg_end) gt 2e-3 or abs(vflt09_end - vbg09_end) gt 2e-3 or vbg_end lt 0.9 or vbg09_end lt 0.8
  echo Error: filter node off its operating point
  quit 1
end

* The second output must be held low while EN09 is low, and follow the tap
* once it is high.
if vref09_off lt -0.5 or vref09_off gt 10e-3
  echo Error: VREF09 not held low with EN09 low
  quit 1
end
if abs(vref09_on - vflt09_end) gt 10e-3
  echo Error: VREF09 not driven with EN09 high
  quit 1
end
let vref09_v = vref09_on
print idd_ua idd_both_ua iccd_ua iccd_both_ua vref09_v
.endc
.end
