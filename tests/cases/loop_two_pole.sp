* loop_two_pole: a loop with a known gain, opened at a high-impedance node
*
* Gain stage: -1000 with a pole at 1 kHz, then an output resistance of 1 MOhm
* into a load of 10 MOhm and 10 pF at node vbp. The loop gain is
*   T(f) = 1000 / (1 + j f/1 kHz) * Zl / (1 MOhm + Zl),  Zl = 10 MOhm || 10 pF
* The probe names and the probed node are those of the core loop bench.

e1     n0     0      vbp    0      -1000
r1     n0     n1     1k
c1     n1     0      159.154943n
e2     n2     0      n1     0      1
ro     n2     vamp   1meg
vprobe vbp    vamp   dc 0 ac 1
iprobe 0      vbp    dc 0 ac 0
rl     vbp    0      10meg
cl     vbp    0      10p
