* sitreftrim wake-up from EN with the sequencer acting, centre code, both outputs
* ----------------------------------------------------------------------------
* Run by final_value.py, which adds the models, the cells and final_1000, the
* settled outputs at the centre code with the bypasses open, and final09_1000.
* ----------------------------------------------------------------------------

.include ../cells/sitreftrim.spice
.include include/macro_pins.inc

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* EN rises at 2 us, and dips for 50 ns between clock edges at 30.02 us, with
* READY high, while the core stays up.
vdda    vdda    0     {vdd}
vccd    vccd    0     {vccd}
ven     en_s    0     pwl(0 0 2u 0 2.001u {vccd} 30.02u {vccd} 30.021u 0 30.07u 0 30.071u {vccd})
ven09   en09_s  0     {vccd}
vclk    clk_s   0     pulse(0 {vccd} 0 1n 1n 49n 100n)
vtrim0  trim0_s 0     0
vtrim1  trim1_s 0     0
vtrim2  trim2_s 0     0
vtrim3  trim3_s 0     {vccd}

* The supply divider of the detector is res_xhigh_po, whose voltage-coefficient
* model can overflow while Newton searches for the first point. Its nodes are
* held at VDDA, their power-down value, while that point is solved.
.ic v(xdut.xanalog.xbody.xstart.dh)={vdd} v(xdut.xanalog.xbody.xstart.vdiv)={vdd}
+   v(xdut.xanalog.xbody.xstart.dbot)={vdd}

.csparam vccd_level = {vccd}
.csparam vfinal = {final_1000}
.csparam vfinal09 = {final09_1000}
.csparam t_dip = 30.02u

.control
save v(vref) v(ready) v(en) v(xdut.byp) v(xdut.core_ok) v(xdut.xanalog.vflt) v(xdut.xanalog.xbody.vbg)
+    v(vref09) v(ready09) v(xdut.byp09) v(xdut.xanalog.vflt09) v(xdut.xanalog.xbody.vbg09)
tran 5n 60u 0 50n
meas tran vref_end avg v(vref) from=28u to=30u
meas tran vbg_end avg v(xdut.xanalog.xbody.vbg) from=58u to=60u
meas tran vflt_end avg v(xdut.xanalog.vflt) from=58u to=60u
meas tran vref09_end avg v(vref09) from=28u to=30u
meas tran vbg09_end avg v(xdut.xanalog.xbody.vbg09) from=58u to=60u
meas tran vflt09_end avg v(xdut.xanalog.vflt09) from=58u to=60u
if abs(vflt_end - vbg_end) gt 2e-3 or abs(vflt09_end - vbg09_end) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end

* Bypass timing after the wake from rest: closed from the start until N1
* cycles after EN and core_ok are both high.
* The logic first runs at 0 s, with every bridge output starting from 0 and
* taking a 1 ns edge, so the check starts at 10 ns.
let half = vccd_level/2
let both = (v(en) gt half) * (v(xdut.core_ok) gt half)
let both_us = vecmin(time + 1 - both) * 1e6
meas tran open_s when v(xdut.byp)=$&half fall=1
let bypass_cycles = (open_s - both_us*1e-6) / 100n
let closed_min = vecmin(v(xdut.byp) + 2*vccd_level*((time ge open_s - 5n) + (time lt 10n)))
if closed_min lt half or bypass_cycles lt 120
  echo Error: bypass open before N1 cycles of EN and core_ok
  quit 1
end
if open_s gt 25u
  echo Error: bypass still closed 5 us before the EN dip
  quit 1
end

* Settling from rest, and READY after both wakes
let ready_high = v(ready) gt half
let rest = time lt t_dip
let restart = time gt t_dip + 0.1u
if vecmax(ready_high * rest) lt 1 or vecmax(ready_high * restart) lt 1
  echo Error: READY did not rise after the wake from rest and after the EN dip
  quit 1
end
let outside = abs(v(vref) - vfinal) gt 1e-3*vfinal
let settle_us = (vecmax(outside * rest * time) - 2u) * 1e6
let ready_error_mv = vecmax(abs(v(vref) - vfinal) * ready_high) * 1e3
let vref_v = vref_end
let ready_us = (vecmin(time + 1 - ready_high) - 2u) * 1e6

* overshoot measure begin
* VREF's peak above its final value after EN (2 us) and after the EN dip.
* VREF is held low before EN, so masking the earlier points to 0 V cannot
* raise the peak.
if vfinal lt 0.5 or vfinal gt 1.5
  echo Error: no plausible final value for the overshoot
  quit 1
end
let overshoot_mv = (vecmax(v(vref) * (time gt 2u)) - vfinal) * 1e3
if overshoot_mv lt 0
  let overshoot_mv = 0
end
* overshoot measure end
print vref_v settle_us ready_error_mv ready_us bypass_cycles overshoot_mv

* Second output, enabled with EN: it settles beside VREF, and READY09 rises
* with READY.
let ready09_high = v(ready09) gt half
if vecmax(ready09_high) lt 1
  echo Error: READY09 never rose
  quit 1
end
let outside09 = abs(v(vref09) - vfinal09) gt 1e-3*vfinal09
let settle09_us = (vecmax(outside09 * rest * time) - 2u) * 1e6
let ready09_error_mv = vecmax(abs(v(vref09) - vfinal09) * ready09_high) * 1e3
let vref09_v = vref09_end
let ready09_us = (vecmin(time + 1 - ready09_high) - 2u) * 1e6
print vref09_v settle09_us ready09_error_mv ready09_us

* Wake-up waveforms for the datasheet, on a 50 ns grid from 1 us before EN.
* final_value.py runs this deck in the run folder's benches folder, so the
* file is written one level up.
set tran_plot = $curplot
setplot new
let time_abs = vector(781)*50n + 1u
setscale time_abs
let vref = interpolate({$tran_plot}.v(vref))
let vflt = interpolate({$tran_plot}.v(xdut.xanalog.vflt))
let bypass = interpolate({$tran_plot}.v(xdut.byp))
let ready = interpolate({$tran_plot}.v(ready))
let vref09 = interpolate({$tran_plot}.v(vref09))
let ready09 = interpolate({$tran_plot}.v(ready09))
let time_from_en = time_abs - 2u
setscale time_from_en
unset appendwrite
set wr_singlescale
set wr_vecnames
wrdata ../wakeup.txt vref vflt bypass ready vref09 ready09
.endc
.end
