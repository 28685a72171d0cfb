* detector_brownout: a brown-out scan with a known time of core_ok high
*
* VDDA follows the detector bench: 0.85 V at 20 us rising to 1.40 V at
* 130 us. core_ok is high (1.8 V, above half of VCCD) from 60 to 65 us.

vsup   vdda    0     pwl(0 0 10u 0.85 20u 0.85 130u 1.4 140u 1.3 190u 1.3)
vok    core_ok 0     pwl(0 0 60u 0 60.01u 1.8 65u 1.8 65.01u 0 190u 0)
rsup   vdda    0     1k
rok    core_ok 0     1k

.csparam t_scan     = 20u
.csparam t_scan_end = 130u
.csparam v_scan     = 0.85
.csparam v_scan_end = 1.4
.csparam ok_level   = 0.9
