* sitreftrim buffer loop gain, opened by a series probe at the inverting input

.param iload=0

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

vdda   vdda   0      {vdd}
iload  vref   0      {iload}

* ----------------------------------------------------------------------------
* Macro with the probe between the output and the buffer's inverting input
* ----------------------------------------------------------------------------
xbody  vdda 0 vccd en byp t0 t1 t2 t3 core_ok va vb vbp ibias_amp vflt ibuf en_a  sitreftrim_body
xamp   vdda 0 vb va vbp ibias_amp en_a                                           bgr_amp
xbuf   vdda 0 vflt vinn vref ibuf en_a                                           vref_buffer
vprobe vinn   vref   dc 0 ac 1

.control
op
if abs(v(vflt) - v(xbody.vbg)) gt 2e-3
  echo Error: filter node off its operating point
end
ac dec 40 1 1g
let loop = -v(vref)/v(vinn)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac dc_gain_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
print dc_gain_db unity_hz phase_margin_deg
.endc
.end
