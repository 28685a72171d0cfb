* sitreftrim supply detector trips and output headroom edge on slow VDDA ramps

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc

xdut   vdda 0 vccd en en byp byp t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* VDDA powers up to 0.85 V and rises slowly to 1.40 V, a brown-out in which
* core_ok must stay low. It then settles at 1.3 V, below the trip, ramps up to
* 1.98 V and back down at 2.5 mV/us. The bypass stays closed, so VREF follows
* vbg through the buffer alone and the headroom edge is not blurred by the
* filter.
vdda   vdda   0      pwl(0 0 10u 0.85 20u 0.85 130u 1.4 140u 1.3 190u 1.3 462u 1.98 512u 1.98 784u 1.3)
vccd   vccd   0      {vccd}
ven    en_s   0      {vccd}
vbyp   byp_s  0      {vccd}
vt0    t0_s   0      0
vt1    t1_s   0      0
vt2    t2_s   0      0
vt3    t3_s   0      {vccd}

* Ramp times and levels, read by the measures
.csparam t_scan     = 20u
.csparam t_scan_end = 130u
.csparam v_scan     = 0.85
.csparam v_scan_end = 1.4
.csparam t_low      = 190u
.csparam t_top      = 462u
.csparam t_fall     = 512u
.csparam t_end      = 784u
.csparam slew       = 2500
.csparam v_top      = 1.98
.csparam ok_level   = {vccd/2}

.control
save v(vdda) v(vref) v(core_ok) v(xdut.vflt) v(xdut.xbody.vbg)
+    v(xdut.xbody.xstart.vdiv) v(xdut.xbody.xstart.vtf) v(xdut.xbody.xstart.cx)
+    v(xdut.xbody.xstart.ct) @m.xdut.xbody.xstart.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
* The run starts from every node at 0 V (uic). With VDDA at 0 the operating
* point is ill-posed, and the filter resistor's voltage-coefficient model
* lets Newton land on a state hundreds of volts off that never recovers.
* The step is held to 250 ns, 0.6 mV of the ramp; the 'when' measures
* interpolate between points. Against a 25 ns step, at tt, ss_cold and
* ff_hot, the trips agree to 0.8 mV and the edge to 0.02 mV (the note on the
* detector bench's time step).
tran 250n 784u uic
let vbg_top = -1
let vflt_top = -1
meas tran vbg_top avg v(xdut.xbody.vbg) from=492u to=512u
meas tran vflt_top avg v(xdut.vflt) from=492u to=512u
if vbg_top lt 0 or vflt_top lt 0 or abs(vflt_top - vbg_top) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end

* The edge is read from both ends of the supply range in one run, since the
* ramp is the same whichever supply the part runs from, and each margin is
* printed and judged.
foreach supply_end 1.62 1.98
let vdd_level = $supply_end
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
end

* ----------------------------------------------------------------------------
* Supply comparator input device and brown-out
* ----------------------------------------------------------------------------
* MC1 is read by its instance name, which holds while bgr_startup is simulated
* from its schematic.
let divider = v(xdut.xbody.xstart.vdiv)
let reference = v(xdut.xbody.xstart.vtf)
let mc1_vds = v(xdut.xbody.xstart.cx) - v(xdut.xbody.xstart.ct)
let mc1_vdsat = @m.xdut.xbody.xstart.xmc1.msky130_fd_pr__nfet_01v8[vdsat]

* comparator measure begin
* MC1 is judged where the divider tap crosses vtf, once on each ramp.
let tap_less_ref = divider - reference
let t_balance_rise = -1
let t_balance_fall = -1
meas tran t_balance_rise when tap_less_ref=0 rise=1 td=$&t_low
meas tran t_balance_fall when tap_less_ref=0 fall=1 td=$&t_fall
if t_balance_rise lt t_low or t_balance_rise gt t_top or t_balance_fall lt t_fall or t_balance_fall gt t_end
  echo Error: the divider tap does not cross vtf once on each ramp
  quit 1
end
let vds_rise = -1
let vdsat_rise = -1
let vds_fall = -1
let vdsat_fall = -1
meas tran vds_rise find mc1_vds at=$&t_balance_rise
meas tran vdsat_rise find mc1_vdsat at=$&t_balance_rise
meas tran vds_fall find mc1_vds at=$&t_balance_fall
meas tran vdsat_fall find mc1_vdsat at=$&t_balance_fall
if vdsat_rise le 0 or vdsat_fall le 0
  echo Error: no saturation voltage of MC1 at a trip
  quit 1
end
let margin_rise = vds_rise - vdsat_rise
let margin_fall = vds_fall - vdsat_fall
let mc1_margin_v = margin_rise
if margin_fall lt margin_rise
  let mc1_margin_v = margin_fall
end
* comparator measure end
print mc1_margin_v

* brownout measure begin
* core_ok counts as high above half of VCCD. The figure is the time it spends
* there while VDDA rises from v_scan to v_scan_end.
let scan_from = -1
let scan_to = -1
meas tran scan_from find v(vdda) at=$&t_scan
meas tran scan_to find v(vdda) at=$&t_scan_end
if scan_from lt 0 or scan_from gt v_scan + 1e-3 or scan_to lt v_scan_end - 1e-3
  echo Error: the supply does not sweep the brown-out range
  quit 1
end
let ok_high = v(core_ok) gt ok_level
let brownout_peak_v = -1
let brownout_high_s = -1
meas tran brownout_peak_v max v(core_ok) from=$&t_scan to=$&t_scan_end
meas tran brownout_high_s integ ok_high from=$&t_scan to=$&t_scan_end
if brownout_peak_v lt -0.5 or brownout_high_s lt 0
  echo Error: no core_ok level in the brown-out
  quit 1
end
let brownout_high_us = brownout_high_s * 1e6
* brownout measure end
print brownout_peak_v brownout_high_us
.endc
.end
