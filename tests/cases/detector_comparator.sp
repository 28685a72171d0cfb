* detector_comparator: divider tap, trim-free reference and MC1 with known margins
*
* VDDA follows the detector bench. The tap rises through the 1.0 V reference
* at 300 us and falls through it at 700 us. MC1's drain-source voltage is
* 0.5 V at 300 us and 0.4 V at 700 us, and its saturation voltage 0.1 V
* throughout, so the margins are 0.4 V rising and 0.3 V falling.

vsup   vdda   0      pwl(0 0 10u 0.85 20u 0.85 130u 1.4 140u 1.3 190u 1.3 462u 1.98 512u 1.98 784u 1.3)
vdiv   div    0      pwl(0 0.5 280u 0.9 320u 1.1 680u 1.1 720u 0.9 784u 0.8)
vref   ref    0      1.0
vvds   vds    0      pwl(0 0.3 300u 0.5 700u 0.4 784u 0.4)
vsat   vdsat  0      0.1
rsup   vdda   0      1k
rdiv   div    0      1k
rref   ref    0      1k
rvds   vds    0      1k
rsat   vdsat  0      1k

.csparam t_low      = 190u
.csparam t_top      = 462u
.csparam t_fall     = 512u
.csparam t_end      = 784u
