* sitreftrim core start-up, slow supply ramp then an enable toggle

.include ../cells/sitreftrim_analog.spice
.include include/cells.inc
.include include/pins.inc

xdut   vdda 0 vccd en en byp byp t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* Bypass closed throughout, as the sequencer holds it in reset, so vbg carries
* the filter capacitor while it starts.
vdda   vdda   0      pwl(0 0 100u {vdd})
vccd   vccd   0      {vccd}
ven    en_s   0      pwl(0 {vccd} 160u {vccd} 160.001u 0 180u 0 180.001u {vccd})
vbyp   byp_s  0      {vccd}
vt0    t0_s   0      0
vt1    t1_s   0      0
vt2    t2_s   0      0
vt3    t3_s   0      {vccd}

* ----------------------------------------------------------------------------
* Injector current
* ----------------------------------------------------------------------------
* The injectors are XMI1 and XMI2 of bgr_startup, pulling vbp and vbpc. Their
* current is read off replicas of the same size whose gate and drains follow
* the cell's nodes, so the sizes here must follow the cell's.
egate  inj_g  0      xdut.xbody.xstart.s 0 1
edrn1  inj_d1 0      xdut.vbp            0 1
edrn2  inj_d2 0      xdut.xbody.vbpc     0 1
vinj1  inj_d1 inj_1  0
vinj2  inj_d2 inj_2  0
xinj1  inj_1  inj_g  0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinj2  inj_2  inj_g  0 0 sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.csparam vdd_level = {vdd}

.control
save v(xdut.xbody.vbg) v(xdut.vbp) v(xdut.xbody.vbpc) v(xdut.vflt) i(vinj1) i(vinj2)
save v(xdut.xbody.vbg09) v(xdut.vflt09)
* The run starts from every node at 0 V (uic). With VDDA at 0 the operating
* point is ill-posed, and the filter resistor's voltage-coefficient model
* lets Newton land on a state hundreds of volts off that never recovers.
tran 20n 260u uic
let iinj = i(vinj1) + i(vinj2)
meas tran vbg_ramp avg v(xdut.xbody.vbg) from=150u to=155u
meas tran injector_ramp avg iinj from=150u to=155u
meas tran vbp_off min v(xdut.vbp) from=175u to=180u
meas tran vbpc_off min v(xdut.xbody.vbpc) from=175u to=180u
meas tran vbg_toggle avg v(xdut.xbody.vbg) from=255u to=260u
meas tran vflt_end avg v(xdut.vflt) from=255u to=260u
let vbg09_end = -1
let vflt09_end = -1
meas tran vbg09_end avg v(xdut.xbody.vbg09) from=255u to=260u
meas tran vflt09_end avg v(xdut.vflt09) from=255u to=260u
meas tran injector_toggle avg iinj from=255u to=260u
if abs(vflt_end - vbg_toggle) gt 2e-3 or abs(vflt09_end - vbg09_end) gt 2e-3 or vbg09_end lt 0.8
  echo Error: filter node off its operating point
  quit 1
end

* EN low must leave the mirror gates at VDDA, the state the toggle starts from
if vbp_off lt vdd_level - 0.05 or vbpc_off lt vdd_level - 0.05
  echo Error: vbp or vbpc not at VDDA in power-down
  quit 1
end

let vbg_v = vbg_ramp
print vbg_v
let vbg_v = vbg_toggle
print vbg_v
let injector_na = abs(injector_ramp)*1e9
print injector_na
let injector_na = abs(injector_toggle)*1e9
print injector_na
.endc
.end
