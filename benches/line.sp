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
* Each operating point comes from a 300 us power-up transient (optran) with
* the start-up circuit acting, because gmin stepping can settle on a false
* state of the bandgap, such as vbp at ground with vbg at 1.75 V. Where the
* transient itself ends on a false state of the filter's res_xhigh_po body
* (ff transistors with high resistors, or ss at 1.98 V and 85 C), the point
* is solved again by Newton iteration, and the point at 1.98 V is solved the same way.
optran 0 0 0 1u 300u 0

* ----------------------------------------------------------------------------
* Low and high supply
* ----------------------------------------------------------------------------
op
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Note: power-up transient off its operating point, solved again by Newton iteration
  optran 1 1 1 1u 300u 0
  op
end
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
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
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Note: power-up transient off its operating point, solved again by Newton iteration
  optran 1 1 1 1u 300u 0
  op
end
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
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
