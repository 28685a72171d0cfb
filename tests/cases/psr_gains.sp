* psr_gains: two outputs with known gains from the supply
*
* vref carries -50 dB of the supply's AC and vref09 -40 dB, flat over
* frequency. The node names are those of the psr bench.

vdda   vdda   0      dc 1.8 ac 1
evref  vref   0      vdda 0 3.16227766e-3
evref9 vref09 0      vdda 0 1e-2
