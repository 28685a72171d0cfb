* detector_ramp: supply ramps with known trips and a known headroom edge
*
* VDDA follows the detector bench: 1.3 V to 1.8 V from 60 to 260 us and back
* from 310 to 510 us, 2.5 mV/us. core_ok rises at 160 us (1.55 V) and falls
* at 418 us (1.53 V). VREF leaves 1.000 V at 450 us and falls 0.1 mV/us, so
* it is 0.5 mV off at 455 us, where VDDA is 1.4375 V.

vsup   vdda    0     pwl(0 0 10u 1.3 60u 1.3 260u 1.8 310u 1.8 510u 1.3)
vok    core_ok 0     pwl(0 0 160u 0 160.01u 1.8 418u 1.8 418.01u 0 510u 0)
vout   vref    0     pwl(0 1 450u 1 510u 0.994)
rsup   vdda    0     1k
rok    core_ok 0     1k
rout   vref    0     1k

.csparam t_low  = 60u
.csparam t_top  = 260u
.csparam t_fall = 310u
.csparam t_end  = 510u
.csparam ok_level = 0.9
