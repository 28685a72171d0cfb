* sitreftrim output noise, 10 Hz to 100 kHz, centre code, filter active

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

* ----------------------------------------------------------------------------
* Supply and macro
* ----------------------------------------------------------------------------
* .noise needs an AC value on its input source.
vdda   vdda   0      dc {vdd} ac 1
xdut   vdda 0 vccd en byp t0 t1 t2 t3 core_ok vref sitreftrim_analog

* ----------------------------------------------------------------------------
* Filter resistor thermal noise
* ----------------------------------------------------------------------------
* A linear resistor shorted by vfn carries its thermal noise current, and the
* noiseless source ffn puts that current across the filter resistor, from vbg
* to vflt. Its value is set to the filter's measured resistance only when the
* kit's res_xhigh_po turns out noiseless below, and is 1 POhm until then.
* The measured value includes the segment heads, some 0.1 % of the total.
rfn    fn     0      1e15
vfn    fn     0      0
ffn    xdut.xbody.vbg xdut.vflt vfn 1
ifr    xdut.xbody.vbg xdut.vflt dc 0 ac 0

* One filter segment and one linear resistor on their own, to read the kit's
* resistor noise against 4kTR at the same temperature
xrt    rt     0      0 sky130_fd_pr__res_xhigh_po W=0.69 L=79.25
itest  0      rt     dc 0 ac 0
rlin   rl     0      1meg
ilin   0      rl     dc 0 ac 0

.control
* Every operating point comes from a 300 us power-up transient (optran) with
* the start-up circuit acting, because gmin stepping can settle on a false
* state of the bandgap, such as vbp at ground with vbg at 1.75 V.
optran 0 0 0 1u 300u 0
op
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3
  echo Error: filter node off its operating point
  quit 1
end
if v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Error: core off its operating point
  quit 1
end

* Resistance of the segment and of the whole filter at 10 Hz
alter vdda acmag = 0
alter itest acmag = 1
alter ifr acmag = 1
ac lin 1 10 10
let rseg = mag(v(rt))
let rfilt = mag(v(xdut.vflt) - v(xdut.xbody.vbg))
alter itest acmag = 0
alter ifr acmag = 0
alter vdda acmag = 1

* Kit resistor noise against a linear resistor's. Each analysis makes a new
* plot, so values are read from their plots by name (ac1, noise1 and so on).
* The two test resistors stand apart from the macro, so these two runs take
* the plain operating point.
optran 1 1 1 100n 10u 0
noise v(rt) vdda lin 1 1k 1k
let density_xhigh = onoise_spectrum^2 / ac1.rseg
noise v(rl) vdda lin 1 1k 1k
let density_linear = onoise_spectrum^2 / 1e6
let xhigh_noise_ratio = noise1.density_xhigh / density_linear
print xhigh_noise_ratio
if xhigh_noise_ratio lt 0.5
  echo Note: res_xhigh_po is noiseless in .noise, so the thermal noise of the filter resistor is added
  let rval = ac1.rfilt
  alter rfn = $&rval
end

* Output noise, then without the added filter resistor noise
optran 0 0 0 1u 300u 0
noise v(vref) vdda dec 20 10 100k 1
setplot noise4
let noise_uvrms = onoise_total*1e6
print noise_uvrms
alter rfn = 1e15
noise v(vref) vdda dec 20 10 100k 1
setplot noise6
let noise_kit_uvrms = onoise_total*1e6
let filter_resistor_uvrms = sqrt(noise4.noise_uvrms^2 - noise_kit_uvrms^2)
let filter_kohm = ac1.rfilt/1e3
print noise_kit_uvrms filter_resistor_uvrms filter_kohm
.endc
.end
