* sitreftrim supply rejection of both outputs at 10 kHz, centre code, filters active

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

* ----------------------------------------------------------------------------
* Supply and macro
* ----------------------------------------------------------------------------
vdda   vdda   0      dc {vdd} ac 1
xdut   vdda 0 vccd en en09 byp byp09 t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

.control
* The checked_op bench sets every node from a power-up transient with the
* bypasses closed, so the point below is a plain Newton solution next to it.
* The transient fallback is off, so a point that does not converge stops the
* run instead of handing the last step of a transient to the analysis.
optran 1 1 1 0 300u 0
op
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or abs(v(xdut.vflt09) - v(xdut.xbody.vbg09)) gt 2e-3 or v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Error: filter node off its operating point
  quit 1
end
if v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Error: core off its operating point
  quit 1
end
ac dec 20 10 10meg
* rejection measure begin
* A failed measure keeps its old value, so each starts from a sentinel.
let gain_10k = 1e3
let gain09_10k = 1e3
meas ac gain_10k find vdb(vref) at=10k
meas ac gain09_10k find vdb(vref09) at=10k
if gain_10k ge 1e3 or gain09_10k ge 1e3
  echo Error: no gain at 10 kHz
  quit 1
end
let psr_10k_db = -gain_10k
let psr09_10k_db = -gain09_10k
* rejection measure end
print psr_10k_db psr09_10k_db

* Supply rejection over frequency for the datasheet
let psr_db = -vdb(vref)
unset appendwrite
set wr_singlescale
set wr_vecnames
wrdata ../psr.txt psr_db

* Supply rejection at DC. ngspice's tf disagreed here with ac and with the line
* bench by up to 26 dB, so the DC figure is the gain at 1 mHz, where every
* capacitor is open.
ac lin 1 1m 1m
* dc measure begin
let gain_dc = 1
if length(frequency) eq 1
  let gain_dc = mean(vdb(vref))
end
if gain_dc ge 0
  echo Error: no supply gain at DC
  quit 1
end
let psr_dc_db = -gain_dc
* dc measure end
print psr_dc_db
.endc
.end
