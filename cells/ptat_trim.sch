v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
ptat_trim.sch: binary PTAT trim legs steered into vbg
------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -360 -130 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -340 -90 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -340 -60 0 0 {name=p4 lab=vbpc}
C {devices/iopin.sym} -360 -20 0 0 {name=p5 lab=vbg}
C {devices/ipin.sym} -340 20 0 0 {name=p6 lab=t0}
C {devices/ipin.sym} -340 50 0 0 {name=p7 lab=t1}
C {devices/ipin.sym} -340 80 0 0 {name=p8 lab=t2}
C {devices/ipin.sym} -340 110 0 0 {name=p9 lab=t3}
T {Mirror units have the core's width at L=9.5 instead of 8 (0.21 uA each),
which holds the largest step between codes near 17 ppm/C at tt. Cascodes are the core's unit.
Every leg keeps conducting, into vbg or into the dump, so its mirror never switches off.
Switch bodies sit on vbg, which removes body effect at 1.0 V and keeps the junctions reverse biased.} -400 180 0 0 0.25 0.25 {}

T {=== leg t0, 1 unit ===} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0A L=9.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {1 unit mirror, L=9.5 so one LSB is 1.05 % of the output current} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=M0B L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=mid0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=vbpc}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=steer0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vdda}
T {1 unit cascode} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M0C L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 lab=steer0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=t0_inv}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=vbg}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=vbg}
T {to vbg, W scales with leg current} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M0D L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 lab=steer0}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=t0_inv}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 lab=vssa}
T {dump, long L for low leakage} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M0E L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=t0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l19 lab=t0_inv}
C {devices/lab_pin.sym} 20 600 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=M0F L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 720 0 1 {name=l21 lab=t0_inv}
C {devices/lab_pin.sym} -20 750 0 0 {name=l22 lab=t0}
C {devices/lab_pin.sym} 20 780 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 20 750 0 1 {name=l24 lab=vssa}
T {local inverter, drives both switches} 60 660 0 0 0.2 0.2 {}

T {=== leg t1, 2 units ===} 400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1A[1:0] L=9.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 380 0 0 0 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l33 lab=mid1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l34 lab=vdda}
T {2 unit fingers} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=M1B[1:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l35 lab=mid1}
C {devices/lab_pin.sym} 380 150 0 0 {name=l36 lab=vbpc}
C {devices/lab_pin.sym} 420 180 0 1 {name=l37 lab=steer1}
C {devices/lab_pin.sym} 420 150 0 1 {name=l38 lab=vdda}
T {2 unit cascode fingers} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M1C L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l39 lab=steer1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l40 lab=t1_inv}
C {devices/lab_pin.sym} 420 330 0 1 {name=l41 lab=vbg}
C {devices/lab_pin.sym} 420 300 0 1 {name=l42 lab=vbg}
T {to vbg} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M1D L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 420 0 1 {name=l43 lab=steer1}
C {devices/lab_pin.sym} 380 450 0 0 {name=l44 lab=t1_inv}
C {devices/lab_pin.sym} 420 480 0 1 {name=l45 lab=vssa}
C {devices/lab_pin.sym} 420 450 0 1 {name=l46 lab=vssa}
T {dump} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M1E L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 570 0 1 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 380 600 0 0 {name=l48 lab=t1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l49 lab=t1_inv}
C {devices/lab_pin.sym} 420 600 0 1 {name=l50 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M1F L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 720 0 1 {name=l51 lab=t1_inv}
C {devices/lab_pin.sym} 380 750 0 0 {name=l52 lab=t1}
C {devices/lab_pin.sym} 420 780 0 1 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 420 750 0 1 {name=l54 lab=vssa}

T {=== leg t2, 4 units ===} 800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M2A[3:0] L=9.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 780 0 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 820 30 0 1 {name=l63 lab=mid2}
C {devices/lab_pin.sym} 820 0 0 1 {name=l64 lab=vdda}
T {4 unit fingers} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M2B[3:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 120 0 1 {name=l65 lab=mid2}
C {devices/lab_pin.sym} 780 150 0 0 {name=l66 lab=vbpc}
C {devices/lab_pin.sym} 820 180 0 1 {name=l67 lab=steer2}
C {devices/lab_pin.sym} 820 150 0 1 {name=l68 lab=vdda}
T {4 unit cascode fingers} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M2C L=0.15 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 270 0 1 {name=l69 lab=steer2}
C {devices/lab_pin.sym} 780 300 0 0 {name=l70 lab=t2_inv}
C {devices/lab_pin.sym} 820 330 0 1 {name=l71 lab=vbg}
C {devices/lab_pin.sym} 820 300 0 1 {name=l72 lab=vbg}
T {to vbg} 860 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=M2D L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 420 0 1 {name=l73 lab=steer2}
C {devices/lab_pin.sym} 780 450 0 0 {name=l74 lab=t2_inv}
C {devices/lab_pin.sym} 820 480 0 1 {name=l75 lab=vssa}
C {devices/lab_pin.sym} 820 450 0 1 {name=l76 lab=vssa}
T {dump} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M2E L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 570 0 1 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 780 600 0 0 {name=l78 lab=t2}
C {devices/lab_pin.sym} 820 630 0 1 {name=l79 lab=t2_inv}
C {devices/lab_pin.sym} 820 600 0 1 {name=l80 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 800 750 0 0 {name=M2F L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 720 0 1 {name=l81 lab=t2_inv}
C {devices/lab_pin.sym} 780 750 0 0 {name=l82 lab=t2}
C {devices/lab_pin.sym} 820 780 0 1 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 820 750 0 1 {name=l84 lab=vssa}

T {=== leg t3, 8 units ===} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3A[7:0] L=9.5 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l92 lab=vbp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l93 lab=mid3}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l94 lab=vdda}
T {8 unit fingers} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=M3B[7:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l95 lab=mid3}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l96 lab=vbpc}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l97 lab=steer3}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l98 lab=vdda}
T {8 unit cascode fingers} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M3C L=0.15 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l99 lab=steer3}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l100 lab=t3_inv}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l101 lab=vbg}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l102 lab=vbg}
T {to vbg, 4 mV at 2 uA} 1260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M3D L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l103 lab=steer3}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l104 lab=t3_inv}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l105 lab=vssa}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l106 lab=vssa}
T {dump} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M3E L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l107 lab=vdda}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l108 lab=t3}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l109 lab=t3_inv}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l110 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=M3F L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 720 0 1 {name=l111 lab=t3_inv}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l112 lab=t3}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l113 lab=vssa}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l114 lab=vssa}

T {=== wire loads ===} 1600 -120 0 0 0.3 0.3 {}
