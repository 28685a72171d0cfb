* sitreftrim core loop gain, opened by a series probe at the amplifier output

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

vdda   vdda   0      {vdd}

* ----------------------------------------------------------------------------
* Macro with the probe between bgr_amp and the mirror gates
* ----------------------------------------------------------------------------
xbody  vdda 0 vccd en en09 byp byp09 t0 t1 t2 t3 core_ok va vb vbp ibias_amp vflt ibuf en_a
+      vflt09 ibuf09 en09_a                                                      sitreftrim_body
xamp   vdda 0 vb va vamp ibias_amp en_a                                          bgr_amp
* Series voltage probe and shunt current probe (Tian's two-run method): the
* amplifier output is a high-impedance node driving some 30 pF of mirror
* gates, so a voltage probe alone would read the impedance ratio, not the loop.
vprobe vbp    vamp   dc 0 ac 1
iprobe 0      vbp    dc 0 ac 0
xbuf   vdda 0 vflt vref vref ibuf en_a                                           vref_buffer
xbuf09 vdda 0 vflt09 vref09 vref09 ibuf09 en09_a                               vref_buffer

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
let vfwd1 = v(vbp)
let ifwd1 = i(vprobe)
set fwd_plot = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 1g
let vfwd2 = v(vbp)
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
.endc
.end
