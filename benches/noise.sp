* sitreftrim output noise, 10 Hz to 100 kHz, centre code, filter active

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

* ----------------------------------------------------------------------------
* Supply and macro
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
xdut   vdda 0 vccd en byp t0 t1 t2 t3 core_ok vref sitreftrim_analog

.control
op
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3
  echo Error: filter node off its operating point
end
noise v(vref) vdda dec 20 10 100k 1
setplot noise2
let noise_uvrms = onoise_total*1e6
print noise_uvrms
.endc
.end
