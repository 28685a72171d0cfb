* sitreftrim settling after a 0 to 20 uA load step with 10 ns edges

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

* ----------------------------------------------------------------------------
* Sources and load
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
xdut   vdda 0 vccd en byp t0 t1 t2 t3 core_ok vref sitreftrim_analog
iload  vref   0      pwl(0 0 10u 0 10.01u 20u)

.control
* Every operating point comes from a 300 us power-up transient (optran) with
* the start-up circuit acting, because gmin stepping can settle on a false
* state of the bandgap, such as vbp at ground with vbg at 1.75 V.
optran 0 0 0 1u 300u 0
tran 2n 20u 0 5n
meas tran vbg_end find v(xdut.xbody.vbg) at=19.9u
meas tran vflt_end find v(xdut.vflt) at=19.9u
if abs(vflt_end - vbg_end) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end
meas tran vfinal avg v(vref) from=19u to=20u
let bad = (abs(v(vref) - vfinal) gt 1e-3) * (time gt 10u)
let settle_us = (vecmax(bad * time) - 10u) * 1e6
if settle_us lt 0
  let settle_us = 0
end
let step_mv = (vecmin(v(vref)) - vfinal) * 1e3
print settle_us step_mv
.endc
.end
