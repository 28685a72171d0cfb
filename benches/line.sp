* sitreftrim line regulation, VREF at VDDA 1.98 V against 1.62 V, centre code

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

* ----------------------------------------------------------------------------
* Supply and macro
* ----------------------------------------------------------------------------
vdda   vdda   0      dc 1.62
xdut   vdda 0 vccd en en09 byp byp09 t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

.control
* The checked_op bench sets every node from a power-up transient at 1.62 V
* with the bypasses closed, so the point below is a plain Newton solution next
* to it, and the point at 1.98 V is solved by Newton from the one at 1.62 V.
* The transient fallback is off, so a point that does not converge stops the
* run instead of handing the last step of a transient to the measure.
optran 1 1 1 0 300u 0

* ----------------------------------------------------------------------------
* Low and high supply
* ----------------------------------------------------------------------------
op
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or abs(v(xdut.vflt09) - v(xdut.xbody.vbg09)) gt 2e-3
  echo Error: filter node off its operating point at 1.62 V
  quit 1
end
if v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Error: core off its operating point at 1.62 V
  quit 1
end
let vref_low = v(vref)
let vbg_low = v(xdut.xbody.vbg)
let buffer_low = v(vref) - v(xdut.vflt)
let filter_low = v(xdut.vflt) - v(xdut.xbody.vbg)
let amp_low = v(xdut.vb) - v(xdut.va)
set low_plot = $curplot

alter vdda dc = 1.98
op
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or abs(v(xdut.vflt09) - v(xdut.xbody.vbg09)) gt 2e-3
  echo Error: filter node off its operating point at 1.98 V
  quit 1
end
if v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Error: core off its operating point at 1.98 V
  quit 1
end

* ----------------------------------------------------------------------------
* Move of the output and of each stage on the way to it
* ----------------------------------------------------------------------------
let vref_move_mv = abs(v(vref) - {$low_plot}.vref_low) * 1e3
let vbg_move_mv = (v(xdut.xbody.vbg) - {$low_plot}.vbg_low) * 1e3
let buffer_move_mv = (v(vref) - v(xdut.vflt) - {$low_plot}.buffer_low) * 1e3
let filter_move_mv = (v(xdut.vflt) - v(xdut.xbody.vbg) - {$low_plot}.filter_low) * 1e3
let amp_move_mv = (v(xdut.vb) - v(xdut.va) - {$low_plot}.amp_low) * 1e3
print vref_move_mv vbg_move_mv buffer_move_mv filter_move_mv amp_move_mv
.endc
.end
