* sitreftrim output noise of both outputs, 10 Hz to 100 kHz, centre code, filters active

.include ../cells/sitreftrim_analog.spice
.include include/pins.inc
.include include/steady.inc

* ----------------------------------------------------------------------------
* Supply and macro
* ----------------------------------------------------------------------------
* .noise needs an AC value on its input source.
vdda   vdda   0      dc {vdd} ac 1
xdut   vdda 0 vccd en en09 byp byp09 t0 t1 t2 t3 core_ok vref vref09 sitreftrim_analog

* ----------------------------------------------------------------------------
* Filter resistor thermal noise
* ----------------------------------------------------------------------------
* A linear resistor shorted by vfn carries its thermal noise current, and the
* noiseless source ffn puts that current across the filter resistor, from vbg
* to vflt. Its value is set to the filter's measured resistance, which
* includes the segment heads, some 0.1 % of the total.
rfn    fn     0      1e15
vfn    fn     0      0
ffn    xdut.xbody.vbg xdut.vflt vfn 1
ifr    xdut.xbody.vbg xdut.vflt dc 0 ac 0

* The same for the second filter, from the tap vbg09 to vflt09
rfn09  fn09   0      1e15
vfn09  fn09   0      0
ffn09  xdut.xbody.vbg09 xdut.vflt09 vfn09 1
ifr09  xdut.xbody.vbg09 xdut.vflt09 dc 0 ac 0

.control
* The checked_op bench gives every circuit node a node set from a power-up
* transient with the bypasses closed, so every noise run below solves its own
* plain Newton point next to it. The transient fallback is off, so a point
* that does not converge stops the run instead of handing the last step of a
* transient to the noise analysis. A noise run's own op can need more than
* the default 100 Newton iterations from the node sets, and keepopinfo keeps
* it, so that it can be checked.
optran 1 1 1 0 300u 0
option itl1=1000
option keepopinfo

* Resistance of each filter at 10 Hz
alter vdda acmag = 0
alter ifr acmag = 1
ac lin 1 10 10
let rfilt = mag(v(xdut.vflt) - v(xdut.xbody.vbg))
set ac_plot = $curplot
alter ifr acmag = 0
alter ifr09 acmag = 1
ac lin 1 10 10
let rfilt09 = mag(v(xdut.vflt09) - v(xdut.xbody.vbg09))
set ac09_plot = $curplot
alter ifr09 acmag = 0
alter vdda acmag = 1

* The kit's res_xhigh_po is silent in .noise (the resistor_noise bench
* holds it so), so each filter resistor's thermal noise is added here. Both
* are set before the first noise run, so that the runs of both outputs solve
* the same circuit.
let rval = {$ac_plot}.rfilt
let rval09 = {$ac09_plot}.rfilt09
alter rfn = $&rval
alter rfn09 = $&rval09

* Output noise. Each run makes its operating point, a spectrum plot and an
* integrated one, which is left current.
noise v(vref) vdda dec 20 10 100k 1
let noise_uvrms = onoise_total*1e6
set total_plot = $curplot
setplot previous
set spectrum_plot = $curplot
setplot previous

* The first run's own point is the checked one: both filter nodes on their
* sources, and the core and tap in their windows. The op command and a noise
* run reach Newton points some tens of microvolts apart, within the solver's
* tolerance, so every later run is held against this one instead.
if abs(v(xdut.vflt) - v(xdut.xbody.vbg)) gt 2e-3 or v(xdut.xbody.vbg) lt 0.9 or v(xdut.xbody.vbg) gt 1.1
  echo Error: filter node off its operating point
  quit 1
end
if abs(v(xdut.vflt09) - v(xdut.xbody.vbg09)) gt 2e-3 or v(xdut.xbody.vbg09) lt 0.8 or v(xdut.xbody.vbg09) gt 1.0
  echo Error: second filter node off its operating point
  quit 1
end
let vbg_checked = v(xdut.xbody.vbg)
let vflt_checked = v(xdut.vflt)
let vbg09_checked = v(xdut.xbody.vbg09)
let vflt09_checked = v(xdut.vflt09)
set checked_plot = $curplot
setplot $total_plot
print noise_uvrms

* Output noise density, filter resistor included, for the datasheet. The
* deck runs in the run folder's benches folder, so the file is written one
* level up.
setplot $spectrum_plot
unset appendwrite
set wr_singlescale
set wr_vecnames
wrdata ../noise_density.txt onoise_spectrum

* ----------------------------------------------------------------------------
* Second output
* ----------------------------------------------------------------------------
noise v(vref09) vdda dec 20 10 100k 1
let noise09_uvrms = onoise_total*1e6
set total09_plot = $curplot
setplot previous
setplot previous
* opcheck measure begin
* An 'if' does not read a vector of another plot (it warns and takes the
* condition as false), so each distance is a vector of its own first.
let op_moved = abs(v(xdut.xbody.vbg) - {$checked_plot}.vbg_checked)
let op_moved_flt = abs(v(xdut.vflt) - {$checked_plot}.vflt_checked)
if op_moved gt 1e-5 or op_moved_flt gt 1e-5
  echo Error: the noise run solved another operating point than the checked one
  quit 1
end
* opcheck measure end
let op09_moved = abs(v(xdut.xbody.vbg09) - {$checked_plot}.vbg09_checked)
let op09_moved_flt = abs(v(xdut.vflt09) - {$checked_plot}.vflt09_checked)
if op09_moved gt 1e-5 or op09_moved_flt gt 1e-5
  echo Error: the second noise run solved another operating point than the checked one
  quit 1
end
setplot $total09_plot
let filter09_kohm = {$ac09_plot}.rfilt09/1e3
print noise09_uvrms filter09_kohm

* VREF's noise without the added filter resistor noise, last, since it
* solves a circuit with other resistor values
alter rfn = 1e15
noise v(vref) vdda dec 20 10 100k 1
let noise_kit_uvrms = onoise_total*1e6
let filter_resistor_uvrms = sqrt({$total_plot}.noise_uvrms^2 - noise_kit_uvrms^2)
let filter_kohm = {$ac_plot}.rfilt/1e3
print noise_kit_uvrms filter_resistor_uvrms filter_kohm
.endc
.end
