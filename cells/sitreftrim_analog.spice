* ----------------------------------------------------------------------------
* sitreftrim_analog.spice: analog part of the reference, hand-written
* ----------------------------------------------------------------------------
* The logic inputs (en, en09, byp, byp09, t0 to t3) and core_ok are levels of
* the VCCD domain; the receivers move them across to VDDA and back. The error
* amplifier and both buffers sit outside sitreftrim_body so that the loop
* benches can open any of the loops with a series probe.

.subckt sitreftrim_analog vdda vssa vccd en en09 byp byp09 t0 t1 t2 t3 core_ok vref vref09
xbody     vdda vssa vccd en en09 byp byp09 t0 t1 t2 t3 core_ok
+         va vb vbp ibias_amp vflt ibuf en_a vflt09 ibuf09 en09_a  sitreftrim_body
* More branch current lifts vb above va, and a higher vbp cuts the current,
* so vb goes to the non-inverting input.
xamp      vdda vssa vb va vbp ibias_amp en_a                  bgr_amp
xbuf      vdda vssa vflt vref vref ibuf en_a                  vref_buffer
xbuf09    vdda vssa vflt09 vref09 vref09 ibuf09 en09_a        vref_buffer

* Wire load estimates of the nets between cells
cw_vref   vref   vssa  150f
cw_vref09 vref09 vssa  150f
cw_vbp    vbp    vssa  130f
.ends sitreftrim_analog

.subckt sitreftrim_body vdda vssa vccd en en09 byp byp09 t0 t1 t2 t3 core_ok
+         va vb vbp ibias_amp vflt ibuf en_a vflt09 ibuf09 en09_a

* ----------------------------------------------------------------------------
* Domain crossings
* ----------------------------------------------------------------------------
xrx_en    vdda vssa vccd en   en_a   level_rx
xrx_en09  vdda vssa vccd en09 en09_rx level_rx
xrx_byp   vdda vssa vccd byp  byp_a  level_rx
xrx_byp09 vdda vssa vccd byp09 byp09_a level_rx
xrx_t0    vdda vssa vccd t0   t0_a   level_rx
xrx_t1    vdda vssa vccd t1   t1_a   level_rx
xrx_t2    vdda vssa vccd t2   t2_a   level_rx
xrx_t3    vdda vssa vccd t3   t3_a   level_rx
* core_ok runs the other way, so the receiver's supplies are swapped
xrx_ok    vccd vssa vdda core_ok_a core_ok level_rx

* The second buffer runs only while both EN and EN09 are high
xen09     vdda vssa en_a en09_rx en09_a                       enable_and

* ----------------------------------------------------------------------------
* Core, start-up, bias, trim and filters
* ----------------------------------------------------------------------------
* The second filter is enabled by EN, not EN09, so vflt09 stays charged on the
* tap while the second buffer is off.
xcore     vdda vssa vbp vbpc va vb vbg vbg09                  bgr_core
xstart    vdda vssa vbg vbp vbpc en_a core_ok_a               bgr_startup
xbias     vdda vssa vbp vbpc ibias_amp ibuf en_a ibuf09 en09_a  bias_gen
xtrim     vdda vssa vbp vbpc vbg t0_a t1_a t2_a t3_a          ptat_trim
xfilt     vdda vssa vbg vflt byp_a en_a                       rc_filter
xfilt09   vdda vssa vbg09 vflt09 byp09_a en_a                 rc_filter

* ----------------------------------------------------------------------------
* Wire load estimates of the nets between cells
* ----------------------------------------------------------------------------
* Each drawn cell brings its own wiring in its extraction. These stand for the
* straps between the cells until the analog part is assembled.
cw_vbpc   vbpc   vssa  130f
cw_vbg    vbg    vssa  80f
cw_vbg09  vbg09  vssa  50f
cw_vflt   vflt   vssa  90f
cw_ibuf   ibuf   vssa  40f
cw_vflt09 vflt09 vssa  90f
cw_ibuf09 ibuf09 vssa  40f

.ends sitreftrim_body
