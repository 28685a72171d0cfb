* sitreftrim power-down current, EN and EN09 low, TRIM at 1111, outputs held low

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc

xdut   vdda 0 vccd en en09 byp byp09 t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* The supplies and logic inputs rise together over 2 us with EN held low, as
* the macro powers up disabled.
vdda   vdda   0      pwl(0 0 2u {vdd})
vccd   vccd   0      pwl(0 0 2u {vccd})
ven    en_s   0      0
vbyp   byp_s  0      pwl(0 0 2u {vccd})
vt0    t0_s   0      pwl(0 0 2u {vccd})
vt1    t1_s   0      pwl(0 0 2u {vccd})
vt2    t2_s   0      pwl(0 0 2u {vccd})
vt3    t3_s   0      pwl(0 0 2u {vccd})
ren09  en09_s  en09  1k
rbyp09 byp09_s byp09 1k
ven09  en09_s  0     0
vbyp09 byp09_s 0     pwl(0 0 2u {vccd})

.control
* The run starts from every node at 0 V (uic). A Newton operating point with
* EN low can settle with the supply divider of bgr_startup, which MDP ties to
* VDDA, thousands of volts off its rail, where the body coefficient of
* res_xhigh_po makes its resistance negative.
tran 10n 20u uic

* powerdown measure begin
* A failed measure keeps its old value, so each starts from a sentinel.
let ipd_avg = 1
let vref_pd = 1
let vref09_pd = 1
let vflt_pd = 1
let vflt09_pd = 1
meas tran ipd_avg avg i(vdda) from=15u to=20u
meas tran vref_pd max v(vref) from=15u to=20u
meas tran vref09_pd max v(vref09) from=15u to=20u
meas tran vflt_pd max v(xdut.vflt) from=15u to=20u
meas tran vflt09_pd max v(xdut.vflt09) from=15u to=20u
if ipd_avg eq 1
  echo Error: no power-down current measured
  quit 1
end
* Powered down, both buffers hold their outputs low and the filters are
* discharged.
if vref_pd gt 10e-3 or vref09_pd gt 10e-3
  echo Error: output not held low in power-down
  quit 1
end
let ipd_na = -ipd_avg*1e9
let vref_pd_mv = vref_pd*1e3
let vref09_pd_mv = vref09_pd*1e3
let vflt_pd_mv = vflt_pd*1e3
let vflt09_pd_mv = vflt09_pd*1e3
* powerdown measure end
print ipd_na vref_pd_mv vref09_pd_mv vflt_pd_mv vflt09_pd_mv
.endc
.end
