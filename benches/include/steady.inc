* ----------------------------------------------------------------------------
* steady.inc: enabled macro at the centre code, both outputs, bypasses open
* ----------------------------------------------------------------------------

vccd   vccd   0      {vccd}
ven    en_s   0      {vccd}
vbyp   byp_s  0      0
vt0    t0_s   0      0
vt1    t1_s   0      0
vt2    t2_s   0      0
vt3    t3_s   0      {vccd}

ren09  en09_s  en09  1k
rbyp09 byp09_s byp09 1k
ven09  en09_s  0     {vccd}
vbyp09 byp09_s 0     0
