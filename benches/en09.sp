* sitreftrim second output from EN09 with READY high, centre code
* ----------------------------------------------------------------------------
* Run by final_value.py, which adds the models, the cells, final_1000 and
* final09_1000, the settled outputs at the centre code with the bypass open.
* ----------------------------------------------------------------------------

.include ../cells/sitreftrim.spice
.include include/macro_pins.inc

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* EN rises at 2 us and READY follows 16 to 20 us later. EN09 rises at 26 us,
* falls at 46 us, rises again at 50 us, and dips for 50 ns between clock
* edges at 68.02 us.
vdda    vdda    0     {vdd}
vccd    vccd    0     {vccd}
ven     en_s    0     pwl(0 0 2u 0 2.001u {vccd})
ven09   en09_s  0     pwl(0 0 26u 0 26.001u {vccd} 46u {vccd} 46.001u 0 50u 0 50.001u {vccd}
+                         68.02u {vccd} 68.021u 0 68.07u 0 68.071u {vccd})
vclk    clk_s   0     pulse(0 {vccd} 0 1n 1n 49n 100n)
vtrim0  trim0_s 0     0
vtrim1  trim1_s 0     0
vtrim2  trim2_s 0     0
vtrim3  trim3_s 0     {vccd}

* The detector's supply divider is held at VDDA, its power-down value, while
* the first point is solved, as in the wake-up bench.
.ic v(xdut.xanalog.xbody.xstart.dh)={vdd} v(xdut.xanalog.xbody.xstart.vdiv)={vdd}
+   v(xdut.xanalog.xbody.xstart.dbot)={vdd}

.csparam vccd_level = {vccd}
.csparam vfinal = {final_1000}
.csparam vfinal09 = {final09_1000}

* Edge times of EN09
.csparam t_rise1 = 26u
.csparam t_fall1 = 46u
.csparam t_rise2 = 50u
.csparam t_dip = 68.02u
.csparam t_end = 86u

.control
save v(vref) v(vref09) v(ready) v(ready09) v(en09) v(xdut.byp09) v(xdut.xanalog.vflt) v(xdut.xanalog.xbody.vbg)
+    v(xdut.xanalog.vflt09) v(xdut.xanalog.xbody.vbg09)
tran 5n 86u 0 50n
meas tran vbg_end avg v(xdut.xanalog.xbody.vbg) from=84u to=86u
meas tran vflt_end avg v(xdut.xanalog.vflt) from=84u to=86u
meas tran vbg09_end avg v(xdut.xanalog.xbody.vbg09) from=84u to=86u
meas tran vflt09_end avg v(xdut.xanalog.vflt09) from=84u to=86u
if abs(vflt_end - vbg_end) gt 2e-3 or abs(vflt09_end - vbg09_end) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end
let half = vccd_level/2

* READY must stay high from before the first EN09 edge to the end
let ready_high = v(ready) gt half
let watched = (time ge t_rise1 - 1u)
if vecmin(ready_high + (1 - watched)) lt 1
  echo Error: READY not high through the EN09 edges
  quit 1
end

* en09 measure begin
* Settling of VREF09 after the first EN09 rise, to within 0.1 % of its final
* value, before EN09 falls again.
let first = (time gt t_rise1) * (time lt t_fall1)
let outside09 = abs(v(vref09) - vfinal09) gt 1e-3*vfinal09
let wakeup09_us = (vecmax(outside09 * first * time) - t_rise1) * 1e6
if vecmax(outside09 * first * (time gt t_fall1 - 2u)) gt 0
  echo Error: VREF09 not settled before EN09 falls
  quit 1
end

* Distance of VREF09 from its final value while READY09 is high, over every
* rise of READY09
let ready09_high = v(ready09) gt half
let rises09 = vecmax(ready09_high * first) + vecmax(ready09_high * (time gt t_rise2) * (time lt t_dip)) + vecmax(ready09_high * (time gt t_dip + 0.1u))
if rises09 lt 3
  echo Error: READY09 did not rise after every EN09 rise
  quit 1
end
let ready09_error_mv = vecmax(abs(v(vref09) - vfinal09) * ready09_high) * 1e3

* overshoot09 measure begin
* VREF09's peak above its final value after every EN09 rise and the dip.
* VREF09 is held low before the first rise, so masking the earlier points to
* 0 V cannot raise the peak.
if vfinal09 lt 0.45 or vfinal09 gt 1.35
  echo Error: no plausible final value for the overshoot
  quit 1
end
let overshoot09_mv = (vecmax(v(vref09) * (time gt t_rise1)) - vfinal09) * 1e3
if overshoot09_mv lt 0
  let overshoot09_mv = 0
end
* overshoot09 measure end

* Largest move of VREF from its value just before the first EN09 edge
let before_from = t_rise1 - 1u
let before_to = t_rise1 - 0.1u
meas tran vref_before avg v(vref) from=$&before_from to=$&before_to
let vref_glitch_mv = vecmax(abs(v(vref) - vref_before) * (time gt t_rise1 - 0.1u)) * 1e3
* en09 measure end
print wakeup09_us ready09_error_mv vref_glitch_mv overshoot09_mv
.endc
.end
