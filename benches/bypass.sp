* sitreftrim bypass switch resistance at every trim code, bypass closed

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc

* ----------------------------------------------------------------------------
* Supply, macro and test current
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vccd   vccd   0      {vccd}
ven    en_s   0      {vccd}
vbyp   byp_s  0      {vccd}
vt0    t0_s   0      0
vt1    t1_s   0      0
vt2    t2_s   0      0
vt3    t3_s   0      0
xdut   vdda 0 vccd en en byp byp t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

* 1 A of AC current across the filter, so the voltage across it in volts
* reads its resistance in ohms: the closed switch beside the 1 MOhm resistor.
itest  xdut.xbody.vbg xdut.vflt dc 0 ac 1

.csparam vccd_level = {vccd}

.control
* The checked_op bench sets every node from a power-up transient at code
* 0000, and each code is solved from there by plain Newton iteration. The
* transient fallback is off, so a code that does not converge stops the run.
optran 1 1 1 0 300u 0
let high = vccd_level
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bits = $code
  if bits ge 8
    alter vt3 dc = high
    let bits = bits - 8
  else
    alter vt3 dc = 0
  end
  if bits ge 4
    alter vt2 dc = high
    let bits = bits - 4
  else
    alter vt2 dc = 0
  end
  if bits ge 2
    alter vt1 dc = high
    let bits = bits - 2
  else
    alter vt1 dc = 0
  end
  if bits ge 1
    alter vt0 dc = high
  else
    alter vt0 dc = 0
  end
  op
  if v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
    echo Error: core off its operating point at code $code
    quit 1
  end
  let vbg_v = v(xdut.xbody.vbg)
  print vbg_v
  ac lin 1 1 1
* resistance measure begin
  let bypass_ohm = mag(v(xdut.vflt) - v(xdut.xbody.vbg))
  let bypass_kohm = bypass_ohm / 1e3
* resistance measure end
  print bypass_kohm
  destroy all
end
.endc
.end
