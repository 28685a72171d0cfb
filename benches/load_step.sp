* sitreftrim settling of both outputs after a 0 to 20 uA load step and back, 10 ns edges

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

* ----------------------------------------------------------------------------
* Sources and load
* ----------------------------------------------------------------------------
vdda   vdda   0      {vdd}
xdut   vdda 0 vccd en en09 byp byp09 t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog
iload  vref   0      pwl(0 0 10u 0 10.01u 20u 20u 20u 20.01u 0)
iload09 vref09 0     pwl(0 0 30u 0 30.01u 20u 40u 20u 40.01u 0)

* Edge times of iload and iload09, read by the settling and crosstalk
* measures. VREF09 takes its step once VREF has settled from its own.
.csparam t_on    = 10u
.csparam t_off   = 20u
.csparam t_end   = 30u
.csparam t09_on  = 30u
.csparam t09_off = 40u
.csparam t09_end = 50u

.control
* The checked_op bench sets every node from a power-up transient with the
* bypasses closed, so the point below is a plain Newton solution next to it.
* The transient fallback is off, so a point that does not converge stops the
* run instead of handing the last step of a transient to the analysis.
optran 1 1 1 0 300u 0
tran 2n 50u 0 5n
let vbg_end = -1
let vflt_end = -1
let vbg09_end = -1
let vflt09_end = -1
meas tran vbg_end find v(xdut.xbody.vbg) at=49.9u
meas tran vflt_end find v(xdut.vflt) at=49.9u
meas tran vbg09_end find v(xdut.xbody.vbg09) at=49.9u
meas tran vflt09_end find v(xdut.vflt09) at=49.9u
if vbg_end lt 0.9 or vbg_end gt 1.1 or abs(vflt_end - vbg_end) gt 2e-3 or abs(vflt09_end - vbg09_end) gt 2e-3 or vbg09_end lt 0.8
  echo Error: filter node off its operating point
  quit 1
end

* settle measure begin
* Each edge settles to its own final value, the mean of the last microsecond
* before the next edge or the end of the run. The sentinels stay at -1 when a
* measure fails, because a failed measure keeps its old value.
if vecmax(time) lt t_end
  echo Error: the run ends before the last settling window
  quit 1
end
let on_from = t_off - 1u
let off_from = t_end - 1u
let v_on = -1
let v_off = -1
meas tran v_on avg v(vref) from=$&on_from to=$&t_off
meas tran v_off avg v(vref) from=$&off_from to=$&t_end
if v_on lt 0 or v_off lt 0
  echo Error: no final value for one of the edges
  quit 1
end

let out_on = (abs(v(vref) - v_on) gt 1e-3) * (time gt t_on) * (time lt t_off)
let out_off = (abs(v(vref) - v_off) gt 1e-3) * (time gt t_off) * (time lt t_end)
let settle_on_us = (vecmax(out_on * time) - t_on) * 1e6
let settle_off_us = (vecmax(out_off * time) - t_off) * 1e6
if settle_on_us lt 0
  let settle_on_us = 0
end
if settle_off_us lt 0
  let settle_off_us = 0
end
let settle_us = settle_on_us
if settle_off_us gt settle_us
  let settle_us = settle_off_us
end

let in_on = (time gt t_on) * (time lt t_off)
let in_off = (time gt t_off) * (time lt t_end)
let dip_mv = (vecmin(v(vref) + 10*(1 - in_on)) - v_on) * 1e3
let peak_mv = (vecmax(v(vref) - 10*(1 - in_off)) - v_off) * 1e3
* settle measure end
print settle_us settle_on_us settle_off_us dip_mv peak_mv

* settle09 measure begin
* The same measure on VREF09 and its own edges
if vecmax(time) lt t09_end
  echo Error: the run ends before the last settling window of VREF09
  quit 1
end
let on09_from = t09_off - 1u
let off09_from = t09_end - 1u
let v09_on = -1
let v09_off = -1
meas tran v09_on avg v(vref09) from=$&on09_from to=$&t09_off
meas tran v09_off avg v(vref09) from=$&off09_from to=$&t09_end
if v09_on lt 0 or v09_off lt 0
  echo Error: no final value for one of the edges of VREF09
  quit 1
end

let out09_on = (abs(v(vref09) - v09_on) gt 1e-3) * (time gt t09_on) * (time lt t09_off)
let out09_off = (abs(v(vref09) - v09_off) gt 1e-3) * (time gt t09_off) * (time lt t09_end)
let settle09_on_us = (vecmax(out09_on * time) - t09_on) * 1e6
let settle09_off_us = (vecmax(out09_off * time) - t09_off) * 1e6
if settle09_on_us lt 0
  let settle09_on_us = 0
end
if settle09_off_us lt 0
  let settle09_off_us = 0
end
let settle09_us = settle09_on_us
if settle09_off_us gt settle09_us
  let settle09_us = settle09_off_us
end

let in09_on = (time gt t09_on) * (time lt t09_off)
let in09_off = (time gt t09_off) * (time lt t09_end)
let dip09_mv = (vecmin(v(vref09) + 10*(1 - in09_on)) - v09_on) * 1e3
let peak09_mv = (vecmax(v(vref09) - 10*(1 - in09_off)) - v09_off) * 1e3
* settle09 measure end
print settle09_us settle09_on_us settle09_off_us dip09_mv peak09_mv

* crosstalk measure begin
* Each output is held against its mean over the microsecond before the other
* output's first edge, from that edge to the end of the other's window.
let quiet09_from = t_on - 1u
let quiet_from = t09_on - 1u
let rest09 = -1
let rest = -1
meas tran rest09 avg v(vref09) from=$&quiet09_from to=$&t_on
meas tran rest avg v(vref) from=$&quiet_from to=$&t09_on
if rest09 lt 0 or rest lt 0
  echo Error: no resting value for the crosstalk measure
  quit 1
end
let during = (time ge t_on) * (time lt t09_on)
let during09 = (time ge t09_on) * (time le t09_end)
let move09_mv = vecmax(abs(v(vref09) - rest09) * during) * 1e3
let move_mv = vecmax(abs(v(vref) - rest) * during09) * 1e3
let crosstalk_mv = move09_mv
if move_mv gt crosstalk_mv
  let crosstalk_mv = move_mv
end
* crosstalk measure end
print crosstalk_mv move09_mv move_mv

* VREF around each load edge for the datasheet, on a 5 ns grid from 0.5 us
* before the edge to 2.5 us after it
set tran_plot = $curplot
setplot new
set off_plot = $curplot
let time_off = t_off + vector(601)*5n - 0.5u
setscale time_off
let vref_off = interpolate({$tran_plot}.v(vref))
setplot new
let time_on = t_on + vector(601)*5n - 0.5u
setscale time_on
let vref_on = interpolate({$tran_plot}.v(vref))
let vref_off = {$off_plot}.vref_off
let edge_time = time_on - t_on
setscale edge_time
unset appendwrite
set wr_singlescale
set wr_vecnames
wrdata ../load_step.txt vref_on vref_off
.endc
.end
