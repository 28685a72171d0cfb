* output09_edges: both outputs with known settling and crosstalk
*
* vref09 sits at 0.900 V. While VREF takes its step it rises by 0.2 mV at
* 10.5 us and comes back by 11 us. At its own load-on edge (30 us) it falls to
* 0.894 V and returns linearly to 0.900 V at 30.6 us, so it re-enters the 1 mV
* band at 30.5 us. At the load-off edge (40 us) it jumps to 0.903 V and
* returns at 40.3 us, so it re-enters the band at 40.2 us. vref sits at
* 1.000 V and falls by 0.3 mV at 35.5 us, while VREF09 takes its step. The
* names and edge times are those of the load-step bench.

vsrc09 vref09 0      pwl(0 0.9 10u 0.9 10.5u 0.9002 11u 0.9 30u 0.9 30.001u 0.894 30.6u 0.9
+                        40u 0.9 40.001u 0.903 40.3u 0.9 50u 0.9)
vsrc   vref   0      pwl(0 1 35u 1 35.5u 0.9997 36u 1 50u 1)
rl09   vref09 0      1k
rl     vref   0      1k

.csparam t_on    = 10u
.csparam t_off   = 20u
.csparam t_end   = 30u
.csparam t09_on  = 30u
.csparam t09_off = 40u
.csparam t09_end = 50u
