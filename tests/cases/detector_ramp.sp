* detector_ramp: supply ramps with known trips and a known headroom edge
*
* VDDA follows the detector bench: 1.3 V to 1.98 V from 60 to 332 us and back
* from 382 to 654 us, 2.5 mV/us. core_ok rises at 160 us (1.55 V) and falls
* at 562 us (1.53 V). VREF sits 0.5 mV high on the top plateau and reaches
* 1.000 V at 454 us, where the falling ramp passes 1.8 V. It leaves 1.000 V at
* 570 us and falls 0.1 mV/us, so it is 1 mV off at 580 us (VDDA 1.485 V).

vsup   vdda    0     pwl(0 0 10u 1.3 60u 1.3 332u 1.98 382u 1.98 654u 1.3)
vok    core_ok 0     pwl(0 0 160u 0 160.01u 1.8 562u 1.8 562.01u 0 654u 0)
vout   vref    0     pwl(0 1.0005 382u 1.0005 454u 1 570u 1 654u 0.9916)
rsup   vdda    0     1k
rok    core_ok 0     1k
rout   vref    0     1k

.csparam t_low      = 60u
.csparam t_top      = 332u
.csparam t_fall     = 382u
.csparam t_end      = 654u
.csparam slew       = 2500
.csparam v_top      = 1.98
.csparam vdd_level  = 1.8
.csparam ok_level   = 0.9
