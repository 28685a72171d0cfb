* supply_steps: a supply whose current steps from 125 uA to 150 uA at 80 us
*
* The load draws 125 uA until 80 us and 150 uA from 90 us, as the supply bench
* sees the macro with EN09 low and then high. The source name and windows are
* those of the supply bench.

vdda   vdda   0      1.8
iload  vdda   0      pwl(0 125u 80u 125u 90u 150u 120u 150u)
