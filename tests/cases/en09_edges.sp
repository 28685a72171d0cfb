* en09_edges: outputs with known settling and glitches around the EN09 edges
*
* VREF09 is held low until EN09 rises at 20 us, ramps to 0.9 V and lands 2 mV
* high at 21 us, then falls linearly back to 0.9 V at 23 us, so it enters the
* 0.1 % band (0.9 mV) at 22.1 us: 2.1 us after the edge. READY09 is high from
* 28 to 32 us, 44 to 50.02 us and 58.4 to 64 us; in the second stretch VREF09
* sits 0.3 mV high. VREF sits at 1.0 V and moves 0.12 mV at 36 us. The names
* and edge times are those of the en09 bench.

vout09 vref09  0  pwl(0 0 20u 0 21u 0.902 23u 0.9 44u 0.9 44.001u 0.9003 50u 0.9003 50.001u 0.9 64u 0.9)
vready09 ready09 0 pwl(0 0 28u 0 28.001u 1.8 32u 1.8 32.001u 0 44u 0 44.001u 1.8 50.02u 1.8 50.021u 0
+                      58.4u 0 58.401u 1.8 64u 1.8)
vout   vref    0  pwl(0 1 36u 1 36.1u 1.00012 36.5u 1 64u 1)
vready ready   0  1.8

.csparam vccd_level = 1.8
.csparam vfinal = 1.0
.csparam vfinal09 = 0.9
.csparam t_rise1 = 20u
.csparam t_fall1 = 32u
.csparam t_rise2 = 36u
.csparam t_dip = 50.02u
.csparam t_end = 64u
