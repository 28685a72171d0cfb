v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
level_rx.sch: one-bit level shifter into the vdda domain
------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -360 -130 0 0 {name=p2 lab=vssa}
C {devices/iopin.sym} -360 -100 0 0 {name=p3 lab=vccd}
C {devices/ipin.sym} -340 -60 0 0 {name=p4 lab=in}
C {devices/opin.sym} -320 -30 0 0 {name=p5 lab=out}
T {Also used from VDDA to VCCD for core_ok, with vdda on VCCD and vccd on VDDA.
Neither supply may be assumed the higher one.} -400 60 0 0 0.25 0.25 {}

T {=== input inverter, vccd domain ===} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vccd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=in_inv}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vccd}
T {own well on vccd} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MI2 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=in_inv}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vssa}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vssa}
T {L=0.5 for leakage} 60 140 0 0 0.2 0.2 {}

T {=== cross-coupled stage, vdda domain ===} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP1 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l12 lab=node_b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l13 lab=node_a}
C {devices/lab_pin.sym} 420 0 0 1 {name=l14 lab=vdda}
T {weak load, L=1} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 0 {name=l16 lab=node_a}
C {devices/lab_pin.sym} 620 30 0 1 {name=l17 lab=node_b}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=vdda}
T {weak load, L=1} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MN1 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l19 lab=node_a}
C {devices/lab_pin.sym} 380 150 0 0 {name=l20 lab=in}
C {devices/lab_pin.sym} 420 180 0 1 {name=l21 lab=vssa}
C {devices/lab_pin.sym} 420 150 0 1 {name=l22 lab=vssa}
T {wins over the load at 1.5 V gate drive} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN2 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 120 0 1 {name=l23 lab=node_b}
C {devices/lab_pin.sym} 580 150 0 0 {name=l24 lab=in_inv}
C {devices/lab_pin.sym} 620 180 0 1 {name=l25 lab=vssa}
C {devices/lab_pin.sym} 620 150 0 1 {name=l26 lab=vssa}

T {=== default state, input domain off ===} 400 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 380 0 0 {name=MP3 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 350 0 1 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 380 380 0 0 {name=l28 lab=vccd}
C {devices/lab_pin.sym} 420 410 0 1 {name=l29 lab=node_a}
C {devices/lab_pin.sym} 420 380 0 1 {name=l30 lab=vdda}
T {HVT and L=4, so it stays below a nanoamp when vccd sits 0.36 V under vdda} 460 370 0 0 0.2 0.2 {}
T {With vccd down, the gate sits at vssa and node_a is pulled high, so out is low.} 400 440 0 0 0.2 0.2 {}

T {=== output inverter ===} 900 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MO1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 880 0 0 0 {name=l32 lab=node_a}
C {devices/lab_pin.sym} 920 30 0 1 {name=l33 lab=out}
C {devices/lab_pin.sym} 920 0 0 1 {name=l34 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MO2 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 120 0 1 {name=l35 lab=out}
C {devices/lab_pin.sym} 880 150 0 0 {name=l36 lab=node_a}
C {devices/lab_pin.sym} 920 180 0 1 {name=l37 lab=vssa}
C {devices/lab_pin.sym} 920 150 0 1 {name=l38 lab=vssa}
T {L=0.5 for leakage} 960 60 0 0 0.2 0.2 {}
