* supply_steps: supplies whose currents step at 80 us
*
* VDDA draws 125 uA until 80 us and 150 uA from 90 us, as the supply bench
* sees the macro with EN09 low and then high, and VCCD 20 nA and then 3 uA.
* The source names and windows are those of the supply bench.

vdda   vdda   0      1.8
iload  vdda   0      pwl(0 125u 80u 125u 90u 150u 120u 150u)
vccd   vccd   0      1.8
iccd   vccd   0      pwl(0 20n 80u 20n 90u 3u 120u 3u)
