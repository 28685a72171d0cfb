* Kit poly resistor noise in .noise against a linear resistor's

* ----------------------------------------------------------------------------
* Test resistors
* ----------------------------------------------------------------------------
* One filter segment, one core resistor unit and a linear resistor, each fed
* from its own test current, at the corner's temperature.
xxhigh xh     0      0 sky130_fd_pr__res_xhigh_po W=0.69 L=79.25
ixhigh 0      xh     dc 0 ac 1
xhigh  hi     0      0 sky130_fd_pr__res_high_po W=1 L=5.3
ihigh  0      hi     dc 0 ac 1
rlin   rl     0      1meg
ilin   0      rl     dc 0 ac 1

.control
ac lin 1 1k 1k
let r_xhigh = mag(v(xh))
let r_high = mag(v(hi))
if r_xhigh lt 1e5 or r_high lt 1e2
  echo Error: test resistor not at its value
  quit 1
end

* Noise density over resistance, each against the linear resistor's
noise v(xh) ixhigh lin 1 1k 1k
let density_xhigh = onoise_spectrum^2 / ac1.r_xhigh
noise v(hi) ihigh lin 1 1k 1k
let density_high = onoise_spectrum^2 / ac1.r_high
noise v(rl) ilin lin 1 1k 1k
let density_linear = onoise_spectrum^2 / 1e6
if density_linear le 0
  echo Error: linear resistor silent
  quit 1
end
let xhigh_noise_ratio = noise1.density_xhigh / density_linear
let high_noise_ratio = noise2.density_high / density_linear
print xhigh_noise_ratio high_noise_ratio
.endc
.end
