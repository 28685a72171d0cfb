* sitreftrim core loop gain, opened by a series probe at the amplifier output

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

vdda   vdda   0      {vdd}

* ----------------------------------------------------------------------------
* Macro with the probe between bgr_amp and the mirror gates
* ----------------------------------------------------------------------------
xbody  vdda 0 vccd en byp t0 t1 t2 t3 core_ok va vb vbp ibias_amp vflt ibuf en_a  sitreftrim_body
xamp   vdda 0 vb va vamp ibias_amp en_a                                          bgr_amp
vprobe vbp    vamp   dc 0 ac 1
xbuf   vdda 0 vflt vref vref ibuf en_a                                           vref_buffer

.control
op
if abs(v(vflt) - v(xbody.vbg)) gt 2e-3
  echo Error: filter node off its operating point
end
ac dec 40 1 1g
let loop = -v(vamp)/v(vbp)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
print dc_gain_db unity_hz phase_margin_deg
.endc
.end
