* Three units of one leg, one drawn with drain and source swapped, a shorted
* dummy, a unit of another length and a capacitor
.subckt flat vdda out bias
X0 out bias vdda vdda sky130_fd_pr__pfet_01v8 ad=0.8 pd=5.6 as=0.6 ps=5.4 w=2.5 l=8
X1 vdda bias out vdda sky130_fd_pr__pfet_01v8 ad=0.6 pd=5.4 as=0.8 ps=5.6 w=2.5 l=8
X2 out bias vdda vdda sky130_fd_pr__pfet_01v8 ad=0.8 pd=5.6 as=0.6 ps=5.4 w=2.5 l=8
X3 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.58 as=565.5 ps=4.3524k w=2.5 l=8
X4 out bias vdda vdda sky130_fd_pr__pfet_01v8 ad=0.8 pd=5.6 as=0.6 ps=5.4 w=2.5 l=1
X5 out 0 vdda sky130_fd_pr__pnp_05v5_W3p40L3p40
C0 out bias 1.5f $ **FLOATING
.ends
