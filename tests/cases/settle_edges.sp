* settle_edges: an output with known settling after each load edge
*
* vref sits at 1.000 V and falls to 0.995 V at the load-on edge (10 us). It
* returns linearly to 1.000 V at 10.4 us, so it re-enters the 1 mV band at
* 10.32 us. At the load-off edge (20 us) it jumps to 1.004 V and returns at
* 20.8 us, so it re-enters the band at 20.6 us. The names and edge times are
* those of the load-step bench.

vsrc   vref   0      pwl(0 1 10u 1 10.001u 0.995 10.4u 1 20u 1 20.001u 1.004 20.8u 1 30u 1)
rl     vref   0      1k

.csparam t_on  = 10u
.csparam t_off = 20u
.csparam t_end = 30u
