* powerdown_levels: a powered-down macro with known current and output levels
*
* The supply carries 150 nA. Both outputs sit at 0.2 mV and both filter
* nodes at 0.1 mV. The node names are those of the power-down bench.

vdda   vdda   0      1.98
iload  vdda   0      150n
vref   vref      0   0.2m
vref9  vref09    0   0.2m
vflt   xdut.vflt   0 0.1m
vflt9  xdut.vflt09 0 0.1m
