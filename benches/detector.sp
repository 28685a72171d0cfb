* sitreftrim supply detector trips and output headroom edge on slow VDDA ramps

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc

xdut   vdda 0 vccd en en byp byp t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* VDDA powers up to 1.3 V, below the trip, ramps up to 1.98 V and back down at
* 2.5 mV/us. The bypass stays closed, so VREF follows vbg through the buffer
* alone and the headroom edge is not blurred by the filter.
vdda   vdda   0      pwl(0 0 10u 1.3 60u 1.3 332u 1.98 382u 1.98 654u 1.3)
vccd   vccd   0      {vccd}
ven    en_s   0      {vccd}
vbyp   byp_s  0      {vccd}
vt0    t0_s   0      0
vt1    t1_s   0      0
vt2    t2_s   0      0
vt3    t3_s   0      {vccd}

* Ramp times and levels, read by the detector measure
.csparam t_low      = 60u
.csparam t_top      = 332u
.csparam t_fall     = 382u
.csparam t_end      = 654u
.csparam slew       = 2500
.csparam v_top      = 1.98
.csparam vdd_level  = {vdd}
.csparam ok_level   = {vccd/2}

.control
save v(vdda) v(vref) v(core_ok) v(xdut.vflt) v(xdut.xbody.vbg)
* The run starts from every node at 0 V (uic). With VDDA at 0 the operating
* point is ill-posed, and the filter resistor's voltage-coefficient model
* lets Newton land on a state hundreds of volts off that never recovers.
tran 50n 654u uic
let vbg_top = -1
let vflt_top = -1
meas tran vbg_top avg v(xdut.xbody.vbg) from=362u to=382u
meas tran vflt_top avg v(xdut.vflt) from=362u to=382u
if vbg_top lt 0 or vflt_top lt 0 or abs(vflt_top - vbg_top) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end

* detector measure begin
* Sentinels stay at -1 when a measure fails, because a failed measure keeps
* its old value. core_ok must be low on the low plateau, rise exactly once on
* the way up and fall exactly once on the way down.
let t_last = t_end - 1n
if vecmax(time) lt t_last
  echo Error: the run ends before the falling ramp does
  quit 1
end
let low_from = t_low - 10u
let top_from = t_fall - 10u
let ok_low = -1
meas tran ok_low max v(core_ok) from=$&low_from to=$&t_low
if ok_low lt 0 or ok_low gt ok_level
  echo Error: core_ok high below the rising trip, or missing
  quit 1
end

let t_up = -1
let t_down = -1
let t_up2 = -1
let t_down2 = -1
meas tran t_up when v(core_ok)=$&ok_level rise=1 td=$&t_low
meas tran t_down when v(core_ok)=$&ok_level fall=1 td=$&t_low
meas tran t_up2 when v(core_ok)=$&ok_level rise=2 td=$&t_low
meas tran t_down2 when v(core_ok)=$&ok_level fall=2 td=$&t_low
if t_up lt t_low or t_up gt t_top
  echo Error: core_ok did not rise on the rising ramp
  quit 1
end
if t_down lt t_fall or t_down gt t_end
  echo Error: core_ok did not fall on the falling ramp
  quit 1
end
if t_up2 gt 0 or t_down2 gt 0
  echo Error: core_ok chattered
  quit 1
end
let trip_rise_v = -1
let trip_fall_v = -1
meas tran trip_rise_v find v(vdda) at=$&t_up
meas tran trip_fall_v find v(vdda) at=$&t_down

* Headroom edge: VDDA on the falling ramp where VREF first leaves its value
* at the corner's supply by more than 1 mV, the error that READY may carry
* (own row ready_holds, sequence bench). The value at the corner's supply is
* the final value that the sequence bench judges READY against.
let vref_top = -1
let spread_top = -1
meas tran vref_top avg v(vref) from=$&top_from to=$&t_fall
meas tran spread_top pp v(vref) from=$&top_from to=$&t_fall
if vref_top lt 0 or spread_top lt 0 or spread_top gt 0.2e-3
  echo Error: VREF not settled at the top of the ramp
  quit 1
end
if vdd_level gt v_top or vdd_level lt 1.5
  echo Error: the corner's supply lies outside the ramp
  quit 1
end
let t_final = t_fall + (v_top - vdd_level)/slew
let vref_final = -1
meas tran vref_final find v(vref) at=$&t_final
if vref_final lt 0
  echo Error: no VREF value at the corner's supply
  quit 1
end
let vref_error = abs(v(vref) - vref_final)
let t_edge = -1
meas tran t_edge when vref_error=1e-3 rise=1 td=$&t_final
if t_edge lt t_final
  echo Error: VREF kept its value down to the end of the ramp
  quit 1
end
let edge_v = -1
meas tran edge_v find v(vdda) at=$&t_edge
if trip_rise_v lt 0 or trip_fall_v lt 0 or edge_v lt 0
  echo Error: a trip or the edge has no supply value
  quit 1
end
let edge_margin_mv = (trip_fall_v - edge_v) * 1e3
let hysteresis_mv = (trip_rise_v - trip_fall_v) * 1e3
* detector measure end
print trip_rise_v trip_fall_v edge_v edge_margin_mv hysteresis_mv
.endc
.end
