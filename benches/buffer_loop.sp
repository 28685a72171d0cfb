* sitreftrim buffer loop gains, each opened by a series probe at its inverting input

.param iload=0

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

vdda   vdda   0      {vdd}
iload  vref   0      {iload}
iload09 vref09 0     {iload}

* ----------------------------------------------------------------------------
* Macro with a probe between each output and its buffer's inverting input
* ----------------------------------------------------------------------------
xbody  vdda 0 vccd en en09 byp byp09 t0 t1 t2 t3 core_ok va vb vbp ibias_amp vflt ibuf en_a
+      vflt09 ibuf09 en09_a                                                      sitreftrim_body
xamp   vdda 0 vb va vbp ibias_amp en_a                                           bgr_amp
xbuf   vdda 0 vflt vinn vref ibuf en_a                                           vref_buffer
xbuf09 vdda 0 vflt09 vinn09 vref09 ibuf09 en09_a                                 vref_buffer
* Series voltage probe and shunt current probe (Tian's two-run method), the
* same measure as the core loop's, so neither side's impedance skews it.
vprobe vinn   vref   dc 0 ac 1
iprobe 0      vinn   dc 0 ac 0
* The second loop's probes stay at zero until the first loop is read.
vprobe09 vinn09 vref09 dc 0 ac 0
iprobe09 0      vinn09 dc 0 ac 0

.control
* The checked_op bench sets every node from a power-up transient with the
* bypasses closed, so the point below is a plain Newton solution next to it.
* The transient fallback is off, so a point that does not converge stops the
* run instead of handing the last step of a transient to the analysis.
optran 1 1 1 0 300u 0
op
if abs(v(vflt) - v(xbody.vbg)) gt 2e-3 or abs(v(vflt09) - v(xbody.vbg09)) gt 2e-3 or v(xbody.vbg) lt 0.9 or v(xbody.vbg) gt 1.1
  echo Error: filter node off its operating point
  quit 1
end
if v(xbody.vbg) lt 0.9 or v(xbody.vbg) gt 1.1
  echo Error: core off its operating point
  quit 1
end
* loop measure begin
ac dec 40 1 1g
let vfwd1 = v(vinn)
let ifwd1 = i(vprobe)
set fwd_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let vfwd2 = v(vinn)
let ifwd2 = i(vprobe)
let loop = -1/(1 - 1/(2*({$fwd_plot}.ifwd1*vfwd2 - {$fwd_plot}.vfwd1*ifwd2) + {$fwd_plot}.vfwd1 + ifwd2))
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
* The shunt run must move the probed node, and the loop must be negative
* feedback at 1 Hz (phase near 0), or no margin is read.
let shunt_response = vecmax(abs(vfwd2))
if shunt_response eq 0
  echo Error: the shunt current probe did not act
  quit 1
end
meas ac dc_phase_deg find loop_deg at=1
if abs(dc_phase_deg) gt 90
  echo Error: the loop is positive feedback at 1 Hz
  quit 1
end
meas ac dc_gain_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
* loop measure end
print dc_gain_db unity_hz phase_margin_deg

* Second buffer, with the first loop closed again
alter iprobe acmag = 0
alter vprobe09 acmag = 1
* loop09 measure begin
ac dec 40 1 1g
let vfwd09_1 = v(vinn09)
let ifwd09_1 = i(vprobe09)
set fwd09_plot = $curplot
alter vprobe09 acmag = 0
alter iprobe09 acmag = 1
ac dec 40 1 1g
let vfwd09_2 = v(vinn09)
let ifwd09_2 = i(vprobe09)
let loop09 = -1/(1 - 1/(2*({$fwd09_plot}.ifwd09_1*vfwd09_2 - {$fwd09_plot}.vfwd09_1*ifwd09_2) + {$fwd09_plot}.vfwd09_1 + ifwd09_2))
let loop09_db = db(loop09)
let loop09_deg = cph(loop09)*180/pi
let shunt09_response = vecmax(abs(vfwd09_2))
if shunt09_response eq 0
  echo Error: the second shunt current probe did not act
  quit 1
end
meas ac dc_phase09_deg find loop09_deg at=1
if abs(dc_phase09_deg) gt 90
  echo Error: the second loop is positive feedback at 1 Hz
  quit 1
end
meas ac dc_gain09_db find loop09_db at=1
meas ac unity09_hz when loop09_db=0 fall=1
meas ac phase09_deg find loop09_deg at=unity09_hz
let phase_margin09_deg = 180 + phase09_deg
* loop09 measure end
print dc_gain09_db unity09_hz phase_margin09_deg
.endc
.end
