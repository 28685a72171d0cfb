* sitreftrim supply rejection at 10 kHz, centre code, filter active

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

* ----------------------------------------------------------------------------
* Supply and macro
* ----------------------------------------------------------------------------
vdda   vdda   0      dc {vdd} ac 1
xdut   vdda 0 vccd en byp t0 t1 t2 t3 core_ok vref sitreftrim_analog

* Each analysis solves its own operating point, and the bandgap has more
* than one; the node sets steer every solve to the working one.
.nodeset v(xdut.xbody.vbg)=1.0 v(xdut.vflt)=1.0 v(vref)=1.0 v(xdut.va)=0.65
+        v(xdut.vb)=0.65 v(xdut.vbp)=0.65 v(xdut.xbody.vbpc)=0.5

.control
op
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end
ac dec 20 1k 100k
meas ac gain_10k find vdb(vref) at=10k
let psr_10k_db = -gain_10k
print psr_10k_db
.endc
.end
