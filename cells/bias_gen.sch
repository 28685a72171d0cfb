v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_gen.sch: bias copies of the PTAT mirror and cascode gate
------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vbpc}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=ibias_amp}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=ibuf}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=en}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=ibuf09}
C {devices/ipin.sym} -300 320 0 0 {name=p9 lab=en09}
T {Bias copies} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAM[4:0] L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=a_x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {5 units, 1.25 uA to the amplifier} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MAC[4:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=a_x}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=vbpc}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=ibias_amp}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=vdda}
T {cascode, 5 units} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MFM[9:0] L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=f_x}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=vdda}
T {10 units, 2.5 uA to the buffer} 780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MFC[9:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=f_x}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=ibuf}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdda}
T {cascode, 10 units} 1140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MKM[3:0] L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l19 lab=k_x}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdda}
T {4 units, cascode bias current} 1500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MKC[3:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=k_x}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 lab=nd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdda}
T {cascode, 4 units} 1860 -10 0 0 0.2 0.2 {}
T {Cascode gate} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MND L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=nd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=nd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=vssa}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=MNS L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 230 0 1 {name=l29 lab=vbpc}
C {devices/lab_pin.sym} 340 260 0 0 {name=l30 lab=nd}
C {devices/lab_pin.sym} 380 290 0 1 {name=l31 lab=vssa}
C {devices/lab_pin.sym} 380 260 0 1 {name=l32 lab=vssa}
T {1 uA sink} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=MPD L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 230 0 1 {name=l33 lab=vdda}
C {devices/lab_pin.sym} 700 260 0 0 {name=l34 lab=vbpc}
C {devices/lab_pin.sym} 740 290 0 1 {name=l35 lab=vbpc}
C {devices/lab_pin.sym} 740 260 0 1 {name=l36 lab=vdda}
T {mirror finger at 4x current} 780 250 0 0 0.2 0.2 {}
T {Power-down} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MIP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l37 lab=vdda}
C {devices/lab_pin.sym} -20 520 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 20 550 0 1 {name=l39 lab=enb}
C {devices/lab_pin.sym} 20 520 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=MIN L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 490 0 1 {name=l41 lab=enb}
C {devices/lab_pin.sym} 340 520 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 380 550 0 1 {name=l43 lab=vssa}
C {devices/lab_pin.sym} 380 520 0 1 {name=l44 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 720 520 0 0 {name=MPU L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 490 0 1 {name=l45 lab=vdda}
C {devices/lab_pin.sym} 700 520 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 740 550 0 1 {name=l47 lab=vbpc}
C {devices/lab_pin.sym} 740 520 0 1 {name=l48 lab=vdda}
T {vbpc to vdda} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MNP L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l49 lab=nd}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l51 lab=vssa}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l52 lab=vssa}
T {Wire loads} 0 700 0 0 0.3 0.3 {}
T {Second buffer leg} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MGM[7:0] L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l60 lab=vdda}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l62 lab=g_x}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l63 lab=vdda}
T {8 units, 2.0 uA: the second buffer runs at 0.8 of the first, to hold both outputs under 150 uA} 60 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1040 0 0 {name=MGC[7:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l64 lab=g_x}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l65 lab=vbpc}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l66 lab=steer09}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l67 lab=vdda}
T {cascode, 8 units} 420 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1040 0 0 {name=MGS L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l68 lab=steer09}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l69 lab=en09}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l70 lab=ibuf09}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l71 lab=vssa}
T {to ibuf09, LVT: its source sits near 0.75 V above its body, which holds a standard device nearly off at ss and -40 C} 780 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1040 0 0 {name=MGD L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l72 lab=steer09}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l73 lab=en09b}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l74 lab=vssa}
C {devices/lab_pin.sym} 1100 1040 0 1 {name=l75 lab=vssa}
T {dump while en09 is low, as the trim legs} 1140 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1040 0 0 {name=MJP L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l76 lab=vdda}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l77 lab=en09}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l78 lab=en09b}
C {devices/lab_pin.sym} 1460 1040 0 1 {name=l79 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MJN L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l80 lab=en09b}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l81 lab=en09}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l82 lab=vssa}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l83 lab=vssa}
T {local inverter, L=0.5 for leakage} 1500 1100 0 0 0.2 0.2 {}
T {The leg conducts whenever EN is high, into ibuf09 or into the dump, so switching
the second buffer on or off moves no gate charge on vbp.} 0 1160 0 0 0.25 0.25 {}
