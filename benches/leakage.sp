* sitreftrim output shift from filter leakage, bypass open against closed

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc

* ----------------------------------------------------------------------------
* Sources and macro
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
vccd   vccd   0      {vccd}
ven    en_s   0      {vccd}
vbyp   byp_s  0      {vccd}
vt0    t0_s   0      0
vt1    t1_s   0      0
vt2    t2_s   0      0
vt3    t3_s   0      {vccd}
xdut   vdda 0 vccd en en byp byp t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

.control
* The checked_op bench sets every node from a power-up transient with the
* bypasses closed, so the closed point below is a plain Newton solution next
* to it, and the open point is solved by Newton from the closed one. The
* transient fallback is off, so a point that does not converge stops the run
* instead of handing the last step of a transient to the measure. With the
* bypass open the filter capacitor carries no current at DC, so the open
* point holds the whole drop of the leakage across the filter resistor.
optran 1 1 1 0 300u 0

* Bypass closed, as the trim bench solves its points
op
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or abs(v(xdut.vflt09) - v(xdut.xbody.vbg09)) gt 2e-3 or v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Error: closed-bypass point off its operating point
  quit 1
end
let vref_closed = v(vref)
set closed_plot = $curplot

* Bypass open, as in use
alter vbyp dc = 0
op
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or abs(v(xdut.vflt09) - v(xdut.xbody.vbg09)) gt 2e-3 or v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Error: open-bypass point off its operating point
  quit 1
end
if v(xdut.xbody.byp_a) gt 0.1
  echo Error: bypass still driven closed
  quit 1
end
let vref_open = v(vref)
let filter_drop_uv = (v(xdut.xbody.vbg) - v(xdut.vflt)) * 1e6
let shift_uv = abs(vref_open - {$closed_plot}.vref_closed) * 1e6
print shift_uv filter_drop_uv
.endc
.end
