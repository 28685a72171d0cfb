* wakeup_peak: an output with a known peak after EN
*
* vref is held at 0 V until EN at 2 us, rises to a 1.030 V peak at 5 us and
* settles to 1.000 V from 8 us on. vfinal is the final value that the
* wake-up bench measures before its overshoot measure.

vsrc   vref   0      pwl(0 0 2u 0 5u 1.03 8u 1 20u 1)
rl     vref   0      1k
