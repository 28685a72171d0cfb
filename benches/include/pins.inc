* ----------------------------------------------------------------------------
* pins.inc: logic pins through 1 kOhm, output and core_ok loads
* ----------------------------------------------------------------------------
* The deck gives the sources en_s, byp_s and t0_s to t3_s, and drives en09 and
* byp09 itself (steady.inc does so through 1 kOhm).

ren    en_s   en     1k
rbyp   byp_s  byp    1k
rt0    t0_s   t0     1k
rt1    t1_s   t1     1k
rt2    t2_s   t2     1k
rt3    t3_s   t3     1k
cok    core_ok 0     20f
cload  vref   0      20p
cload09 vref09 0     20p
