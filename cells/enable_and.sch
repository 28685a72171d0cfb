v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
enable_and.sch: two-input AND in the vdda domain
------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -360 -130 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -340 -100 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -340 -70 0 0 {name=p4 lab=b}
C {devices/opin.sym} -320 -40 0 0 {name=p5 lab=out}
T {Static CMOS, so no current flows in either state. With either input low the output is low.} -400 60 0 0 0.25 0.25 {}

T {=== NAND ===} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=nand}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {L=0.5 for leakage} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MA2 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdda}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=nand}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MA3 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 lab=nand}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 20 180 0 1 {name=l11 lab=stack}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 lab=vssa}
T {twice the inverter's width, two in series} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MA4 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=stack}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 lab=vssa}

T {=== output inverter ===} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MA5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=nand}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vdda}
T {same as level_rx's output stage} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MA6 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 120 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 580 150 0 0 {name=l22 lab=nand}
C {devices/lab_pin.sym} 620 180 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 620 150 0 1 {name=l24 lab=vssa}
