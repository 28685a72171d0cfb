v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bgr_core.sch: bandgap core, pnp array, resistors, PTAT mirror
------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=vbpc}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=va}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=vb}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=vbg}
C {devices/opin.sym} -300 280 0 0 {name=p8 lab=vbg09}
T {PTAT mirror, 0.25 uA per unit} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAM[95:0] L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=a_x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {96 units, 24 uA into Q1, low flicker from the current} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MAC[95:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=a_x}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=vbpc}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=va}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=vdda}
T {cascode, 96 units} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MBM[95:0] L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=vdda}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=b_x}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=vdda}
T {96 units, equal to leg A so the PTAT ratio holds} 780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MBC[95:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=b_x}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=vbpc}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=vb}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdda}
T {cascode, 96 units} 1140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MOM[71:0] L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l19 lab=o_x}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdda}
T {72 units, 18 uA, with 8 LSB near 20 uA} 1500 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MOC[71:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=o_x}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l22 lab=vbpc}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l23 lab=vbg}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdda}
T {cascode, 72 units} 1860 -10 0 0 0.2 0.2 {}
T {Q1, centre unit} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 260 0 0 {name=Q1_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=va}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=vssa}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=vssa}
T {single unit at the centre of the 5x5 array} 60 250 0 0 0.2 0.2 {}
T {Q2, 24 units} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 520 0 0 {name=Q2_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l28 lab=e2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l29 lab=vssa}
C {devices/lab_pin.sym} 20 550 0 1 {name=l30 lab=vssa}
T {the 24 units around Q1, centroid shared} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 360 520 0 0 {name=Q2_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 1 {name=l31 lab=e2}
C {devices/lab_pin.sym} 340 520 0 0 {name=l32 lab=vssa}
C {devices/lab_pin.sym} 380 550 0 1 {name=l33 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 720 520 0 0 {name=Q2_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 1 {name=l34 lab=e2}
C {devices/lab_pin.sym} 700 520 0 0 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 740 550 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1080 520 0 0 {name=Q2_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l37 lab=e2}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l38 lab=vssa}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l39 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1440 520 0 0 {name=Q2_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l40 lab=e2}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l41 lab=vssa}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l42 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1800 520 0 0 {name=Q2_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l43 lab=e2}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l44 lab=vssa}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l45 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 0 780 0 0 {name=Q2_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l46 lab=e2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 20 810 0 1 {name=l48 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 360 780 0 0 {name=Q2_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 750 0 1 {name=l49 lab=e2}
C {devices/lab_pin.sym} 340 780 0 0 {name=l50 lab=vssa}
C {devices/lab_pin.sym} 380 810 0 1 {name=l51 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 720 780 0 0 {name=Q2_9 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 750 0 1 {name=l52 lab=e2}
C {devices/lab_pin.sym} 700 780 0 0 {name=l53 lab=vssa}
C {devices/lab_pin.sym} 740 810 0 1 {name=l54 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1080 780 0 0 {name=Q2_10 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l55 lab=e2}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l56 lab=vssa}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l57 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1440 780 0 0 {name=Q2_11 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l58 lab=e2}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l60 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1800 780 0 0 {name=Q2_12 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l61 lab=e2}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l62 lab=vssa}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l63 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 0 1040 0 0 {name=Q2_13 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l64 lab=e2}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l65 lab=vssa}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l66 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 360 1040 0 0 {name=Q2_14 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l67 lab=e2}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l68 lab=vssa}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l69 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 720 1040 0 0 {name=Q2_15 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l70 lab=e2}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1080 1040 0 0 {name=Q2_16 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l73 lab=e2}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l74 lab=vssa}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l75 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1440 1040 0 0 {name=Q2_17 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l76 lab=e2}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l77 lab=vssa}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l78 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1800 1040 0 0 {name=Q2_18 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l79 lab=e2}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l80 lab=vssa}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l81 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 0 1300 0 0 {name=Q2_19 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l82 lab=e2}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l83 lab=vssa}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 360 1300 0 0 {name=Q2_20 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l85 lab=e2}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l86 lab=vssa}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l87 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 720 1300 0 0 {name=Q2_21 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l88 lab=e2}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l89 lab=vssa}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l90 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1080 1300 0 0 {name=Q2_22 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l91 lab=e2}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l92 lab=vssa}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l93 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1440 1300 0 0 {name=Q2_23 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l94 lab=e2}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l95 lab=vssa}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l96 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1800 1300 0 0 {name=Q2_24 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l97 lab=e2}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l98 lab=vssa}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l99 lab=vssa}
T {Q3, output branch} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1560 0 0 {name=Q3_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l100 lab=e3}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l101 lab=vssa}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l102 lab=vssa}
T {6 units with Ra of 12, code 1000 near 1.0 V and zero drift} 60 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 360 1560 0 0 {name=Q3_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l103 lab=e3}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l104 lab=vssa}
C {devices/lab_pin.sym} 380 1590 0 1 {name=l105 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 720 1560 0 0 {name=Q3_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l106 lab=e3}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l107 lab=vssa}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1080 1560 0 0 {name=Q3_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l109 lab=e3}
C {devices/lab_pin.sym} 1060 1560 0 0 {name=l110 lab=vssa}
C {devices/lab_pin.sym} 1100 1590 0 1 {name=l111 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1440 1560 0 0 {name=Q3_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1530 0 1 {name=l112 lab=e3}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l113 lab=vssa}
C {devices/lab_pin.sym} 1460 1590 0 1 {name=l114 lab=vssa}
C {sky130_fd_pr/pnp_05v5.sym} 1800 1560 0 0 {name=Q3_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l115 lab=e3}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l116 lab=vssa}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l117 lab=vssa}
T {R1, from vb to Q2} 0 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 2080 0 0 {name=R1_1 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
T {unit segment, 2.1 kOhm; R1 = 5/3 unit for 24 uA} 40 2150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2050 0 1 {name=l100001 lab=vb}
C {devices/lab_pin.sym} 0 2110 0 1 {name=l100002 lab=r1_1}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l100003 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 2080 0 0 {name=R1_P1 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
T {two groups of 3 in parallel} 400 2150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 2050 0 1 {name=l100004 lab=r1_1}
C {devices/lab_pin.sym} 360 2110 0 1 {name=l100005 lab=r1_2}
C {devices/lab_pin.sym} 340 2080 0 0 {name=l100006 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 2080 0 0 {name=R1_P2 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 2050 0 1 {name=l100007 lab=r1_1}
C {devices/lab_pin.sym} 720 2110 0 1 {name=l100008 lab=r1_2}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l100009 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 2080 0 0 {name=R1_P3 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 2050 0 1 {name=l100010 lab=r1_1}
C {devices/lab_pin.sym} 1080 2110 0 1 {name=l100011 lab=r1_2}
C {devices/lab_pin.sym} 1060 2080 0 0 {name=l100012 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 2080 0 0 {name=R1_P4 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2050 0 1 {name=l100013 lab=r1_2}
C {devices/lab_pin.sym} 1440 2110 0 1 {name=l100014 lab=e2}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l100015 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 2080 0 0 {name=R1_P5 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2050 0 1 {name=l100016 lab=r1_2}
C {devices/lab_pin.sym} 1800 2110 0 1 {name=l100017 lab=e2}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l100018 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2160 2080 0 0 {name=R1_P6 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 2050 0 1 {name=l100019 lab=r1_2}
C {devices/lab_pin.sym} 2160 2110 0 1 {name=l100020 lab=e2}
C {devices/lab_pin.sym} 2140 2080 0 0 {name=l100021 lab=vssa}
T {Ra, from vbg to Q3} 0 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 2340 0 0 {name=RA_1 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2310 0 1 {name=l136 lab=vbg}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l137 lab=ra_1}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l138 lab=vssa}
T {12 in series} 40 2330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 2340 0 0 {name=RA_2 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 2310 0 1 {name=l139 lab=ra_1}
C {devices/lab_pin.sym} 360 2370 0 1 {name=l140 lab=ra_2}
C {devices/lab_pin.sym} 340 2340 0 0 {name=l141 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 2340 0 0 {name=RA_3 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 2310 0 1 {name=l142 lab=ra_2}
C {devices/lab_pin.sym} 720 2370 0 1 {name=l143 lab=ra_3}
C {devices/lab_pin.sym} 700 2340 0 0 {name=l144 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 2340 0 0 {name=RA_4 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 2310 0 1 {name=l145 lab=ra_3}
C {devices/lab_pin.sym} 1080 2370 0 1 {name=l146 lab=ra_4}
C {devices/lab_pin.sym} 1060 2340 0 0 {name=l147 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 2340 0 0 {name=RA_5 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2310 0 1 {name=l148 lab=ra_4}
C {devices/lab_pin.sym} 1440 2370 0 1 {name=l149 lab=ra_5}
C {devices/lab_pin.sym} 1420 2340 0 0 {name=l150 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 2340 0 0 {name=RA_6 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2310 0 1 {name=l151 lab=ra_5}
C {devices/lab_pin.sym} 1800 2370 0 1 {name=l152 lab=ra_6}
C {devices/lab_pin.sym} 1780 2340 0 0 {name=l153 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=RA_7 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l154 lab=ra_6}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l155 lab=ra_7}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l156 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 2600 0 0 {name=RA_8 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 2570 0 1 {name=l157 lab=ra_7}
C {devices/lab_pin.sym} 360 2630 0 1 {name=l158 lab=ra_8}
C {devices/lab_pin.sym} 340 2600 0 0 {name=l159 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 2600 0 0 {name=RA_9 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 2570 0 1 {name=l160 lab=ra_8}
C {devices/lab_pin.sym} 720 2630 0 1 {name=l161 lab=ra_9}
C {devices/lab_pin.sym} 700 2600 0 0 {name=l162 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 2600 0 0 {name=RA_10 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 2570 0 1 {name=l163 lab=ra_9}
C {devices/lab_pin.sym} 1080 2630 0 1 {name=l164 lab=ra_10}
C {devices/lab_pin.sym} 1060 2600 0 0 {name=l165 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 2600 0 0 {name=RA_11 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2570 0 1 {name=l166 lab=ra_10}
C {devices/lab_pin.sym} 1440 2630 0 1 {name=l167 lab=ra_11}
C {devices/lab_pin.sym} 1420 2600 0 0 {name=l168 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 2600 0 0 {name=RA_12 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2570 0 1 {name=l169 lab=ra_11}
C {devices/lab_pin.sym} 1800 2630 0 1 {name=l170 lab=e3}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l171 lab=vssa}
T {Rb, from vbg to vssa} 0 3040 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 3120 0 0 {name=RB_1 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3090 0 1 {name=l184 lab=vbg}
C {devices/lab_pin.sym} 0 3150 0 1 {name=l185 lab=rb_1}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l186 lab=vssa}
T {60 in series, sets 1.0 V; vbg09 is 54 units from vssa, 0.9 vbg} 40 3110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 3120 0 0 {name=RB_2 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 3090 0 1 {name=l187 lab=rb_1}
C {devices/lab_pin.sym} 360 3150 0 1 {name=l188 lab=rb_2}
C {devices/lab_pin.sym} 340 3120 0 0 {name=l189 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 3120 0 0 {name=RB_3 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 3090 0 1 {name=l190 lab=rb_2}
C {devices/lab_pin.sym} 720 3150 0 1 {name=l191 lab=rb_3}
C {devices/lab_pin.sym} 700 3120 0 0 {name=l192 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 3120 0 0 {name=RB_4 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 3090 0 1 {name=l193 lab=rb_3}
C {devices/lab_pin.sym} 1080 3150 0 1 {name=l194 lab=rb_4}
C {devices/lab_pin.sym} 1060 3120 0 0 {name=l195 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 3120 0 0 {name=RB_5 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 3090 0 1 {name=l196 lab=rb_4}
C {devices/lab_pin.sym} 1440 3150 0 1 {name=l197 lab=rb_5}
C {devices/lab_pin.sym} 1420 3120 0 0 {name=l198 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 3120 0 0 {name=RB_6 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 3090 0 1 {name=l199 lab=rb_5}
C {devices/lab_pin.sym} 1800 3150 0 1 {name=l200 lab=vbg09}
C {devices/lab_pin.sym} 1780 3120 0 0 {name=l201 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 3380 0 0 {name=RB_7 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3350 0 1 {name=l202 lab=vbg09}
C {devices/lab_pin.sym} 0 3410 0 1 {name=l203 lab=rb_7}
C {devices/lab_pin.sym} -20 3380 0 0 {name=l204 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 3380 0 0 {name=RB_8 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 3350 0 1 {name=l205 lab=rb_7}
C {devices/lab_pin.sym} 360 3410 0 1 {name=l206 lab=rb_8}
C {devices/lab_pin.sym} 340 3380 0 0 {name=l207 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 3380 0 0 {name=RB_9 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 3350 0 1 {name=l208 lab=rb_8}
C {devices/lab_pin.sym} 720 3410 0 1 {name=l209 lab=rb_9}
C {devices/lab_pin.sym} 700 3380 0 0 {name=l210 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 3380 0 0 {name=RB_10 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 3350 0 1 {name=l211 lab=rb_9}
C {devices/lab_pin.sym} 1080 3410 0 1 {name=l212 lab=rb_10}
C {devices/lab_pin.sym} 1060 3380 0 0 {name=l213 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 3380 0 0 {name=RB_11 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 3350 0 1 {name=l214 lab=rb_10}
C {devices/lab_pin.sym} 1440 3410 0 1 {name=l215 lab=rb_11}
C {devices/lab_pin.sym} 1420 3380 0 0 {name=l216 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 3380 0 0 {name=RB_12 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 3350 0 1 {name=l217 lab=rb_11}
C {devices/lab_pin.sym} 1800 3410 0 1 {name=l218 lab=rb_12}
C {devices/lab_pin.sym} 1780 3380 0 0 {name=l219 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 3640 0 0 {name=RB_13 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3610 0 1 {name=l220 lab=rb_12}
C {devices/lab_pin.sym} 0 3670 0 1 {name=l221 lab=rb_13}
C {devices/lab_pin.sym} -20 3640 0 0 {name=l222 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 3640 0 0 {name=RB_14 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 3610 0 1 {name=l223 lab=rb_13}
C {devices/lab_pin.sym} 360 3670 0 1 {name=l224 lab=rb_14}
C {devices/lab_pin.sym} 340 3640 0 0 {name=l225 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 3640 0 0 {name=RB_15 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 3610 0 1 {name=l226 lab=rb_14}
C {devices/lab_pin.sym} 720 3670 0 1 {name=l227 lab=rb_15}
C {devices/lab_pin.sym} 700 3640 0 0 {name=l228 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 3640 0 0 {name=RB_16 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 3610 0 1 {name=l229 lab=rb_15}
C {devices/lab_pin.sym} 1080 3670 0 1 {name=l230 lab=rb_16}
C {devices/lab_pin.sym} 1060 3640 0 0 {name=l231 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 3640 0 0 {name=RB_17 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 3610 0 1 {name=l232 lab=rb_16}
C {devices/lab_pin.sym} 1440 3670 0 1 {name=l233 lab=rb_17}
C {devices/lab_pin.sym} 1420 3640 0 0 {name=l234 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 3640 0 0 {name=RB_18 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 3610 0 1 {name=l235 lab=rb_17}
C {devices/lab_pin.sym} 1800 3670 0 1 {name=l236 lab=rb_18}
C {devices/lab_pin.sym} 1780 3640 0 0 {name=l237 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 3900 0 0 {name=RB_19 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3870 0 1 {name=l238 lab=rb_18}
C {devices/lab_pin.sym} 0 3930 0 1 {name=l239 lab=rb_19}
C {devices/lab_pin.sym} -20 3900 0 0 {name=l240 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 3900 0 0 {name=RB_20 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 3870 0 1 {name=l241 lab=rb_19}
C {devices/lab_pin.sym} 360 3930 0 1 {name=l242 lab=rb_20}
C {devices/lab_pin.sym} 340 3900 0 0 {name=l243 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 3900 0 0 {name=RB_21 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 3870 0 1 {name=l244 lab=rb_20}
C {devices/lab_pin.sym} 720 3930 0 1 {name=l245 lab=rb_21}
C {devices/lab_pin.sym} 700 3900 0 0 {name=l246 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 3900 0 0 {name=RB_22 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 3870 0 1 {name=l247 lab=rb_21}
C {devices/lab_pin.sym} 1080 3930 0 1 {name=l248 lab=rb_22}
C {devices/lab_pin.sym} 1060 3900 0 0 {name=l249 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 3900 0 0 {name=RB_23 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 3870 0 1 {name=l250 lab=rb_22}
C {devices/lab_pin.sym} 1440 3930 0 1 {name=l251 lab=rb_23}
C {devices/lab_pin.sym} 1420 3900 0 0 {name=l252 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 3900 0 0 {name=RB_24 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 3870 0 1 {name=l253 lab=rb_23}
C {devices/lab_pin.sym} 1800 3930 0 1 {name=l254 lab=rb_24}
C {devices/lab_pin.sym} 1780 3900 0 0 {name=l255 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 4160 0 0 {name=RB_25 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4130 0 1 {name=l256 lab=rb_24}
C {devices/lab_pin.sym} 0 4190 0 1 {name=l257 lab=rb_25}
C {devices/lab_pin.sym} -20 4160 0 0 {name=l258 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 4160 0 0 {name=RB_26 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 4130 0 1 {name=l259 lab=rb_25}
C {devices/lab_pin.sym} 360 4190 0 1 {name=l260 lab=rb_26}
C {devices/lab_pin.sym} 340 4160 0 0 {name=l261 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 4160 0 0 {name=RB_27 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 4130 0 1 {name=l262 lab=rb_26}
C {devices/lab_pin.sym} 720 4190 0 1 {name=l263 lab=rb_27}
C {devices/lab_pin.sym} 700 4160 0 0 {name=l264 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 4160 0 0 {name=RB_28 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 4130 0 1 {name=l265 lab=rb_27}
C {devices/lab_pin.sym} 1080 4190 0 1 {name=l266 lab=rb_28}
C {devices/lab_pin.sym} 1060 4160 0 0 {name=l267 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 4160 0 0 {name=RB_29 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 4130 0 1 {name=l268 lab=rb_28}
C {devices/lab_pin.sym} 1440 4190 0 1 {name=l269 lab=rb_29}
C {devices/lab_pin.sym} 1420 4160 0 0 {name=l270 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 4160 0 0 {name=RB_30 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 4130 0 1 {name=l271 lab=rb_29}
C {devices/lab_pin.sym} 1800 4190 0 1 {name=l272 lab=rb_30}
C {devices/lab_pin.sym} 1780 4160 0 0 {name=l273 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 4420 0 0 {name=RB_31 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4390 0 1 {name=l274 lab=rb_30}
C {devices/lab_pin.sym} 0 4450 0 1 {name=l275 lab=rb_31}
C {devices/lab_pin.sym} -20 4420 0 0 {name=l276 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 4420 0 0 {name=RB_32 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 4390 0 1 {name=l277 lab=rb_31}
C {devices/lab_pin.sym} 360 4450 0 1 {name=l278 lab=rb_32}
C {devices/lab_pin.sym} 340 4420 0 0 {name=l279 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 4420 0 0 {name=RB_33 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 4390 0 1 {name=l280 lab=rb_32}
C {devices/lab_pin.sym} 720 4450 0 1 {name=l281 lab=rb_33}
C {devices/lab_pin.sym} 700 4420 0 0 {name=l282 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 4420 0 0 {name=RB_34 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 4390 0 1 {name=l283 lab=rb_33}
C {devices/lab_pin.sym} 1080 4450 0 1 {name=l284 lab=rb_34}
C {devices/lab_pin.sym} 1060 4420 0 0 {name=l285 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 4420 0 0 {name=RB_35 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 4390 0 1 {name=l286 lab=rb_34}
C {devices/lab_pin.sym} 1440 4450 0 1 {name=l287 lab=rb_35}
C {devices/lab_pin.sym} 1420 4420 0 0 {name=l288 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 4420 0 0 {name=RB_36 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 4390 0 1 {name=l289 lab=rb_35}
C {devices/lab_pin.sym} 1800 4450 0 1 {name=l290 lab=rb_36}
C {devices/lab_pin.sym} 1780 4420 0 0 {name=l291 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 4680 0 0 {name=RB_37 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4650 0 1 {name=l292 lab=rb_36}
C {devices/lab_pin.sym} 0 4710 0 1 {name=l293 lab=rb_37}
C {devices/lab_pin.sym} -20 4680 0 0 {name=l294 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 4680 0 0 {name=RB_38 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 4650 0 1 {name=l295 lab=rb_37}
C {devices/lab_pin.sym} 360 4710 0 1 {name=l296 lab=rb_38}
C {devices/lab_pin.sym} 340 4680 0 0 {name=l297 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 4680 0 0 {name=RB_39 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 4650 0 1 {name=l298 lab=rb_38}
C {devices/lab_pin.sym} 720 4710 0 1 {name=l299 lab=rb_39}
C {devices/lab_pin.sym} 700 4680 0 0 {name=l300 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 4680 0 0 {name=RB_40 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 4650 0 1 {name=l301 lab=rb_39}
C {devices/lab_pin.sym} 1080 4710 0 1 {name=l302 lab=rb_40}
C {devices/lab_pin.sym} 1060 4680 0 0 {name=l303 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 4680 0 0 {name=RB_41 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 4650 0 1 {name=l304 lab=rb_40}
C {devices/lab_pin.sym} 1440 4710 0 1 {name=l305 lab=rb_41}
C {devices/lab_pin.sym} 1420 4680 0 0 {name=l306 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 4680 0 0 {name=RB_42 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 4650 0 1 {name=l307 lab=rb_41}
C {devices/lab_pin.sym} 1800 4710 0 1 {name=l308 lab=rb_42}
C {devices/lab_pin.sym} 1780 4680 0 0 {name=l309 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 4940 0 0 {name=RB_43 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4910 0 1 {name=l310 lab=rb_42}
C {devices/lab_pin.sym} 0 4970 0 1 {name=l311 lab=rb_43}
C {devices/lab_pin.sym} -20 4940 0 0 {name=l312 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 4940 0 0 {name=RB_44 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 4910 0 1 {name=l313 lab=rb_43}
C {devices/lab_pin.sym} 360 4970 0 1 {name=l314 lab=rb_44}
C {devices/lab_pin.sym} 340 4940 0 0 {name=l315 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 4940 0 0 {name=RB_45 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 4910 0 1 {name=l316 lab=rb_44}
C {devices/lab_pin.sym} 720 4970 0 1 {name=l317 lab=rb_45}
C {devices/lab_pin.sym} 700 4940 0 0 {name=l318 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 4940 0 0 {name=RB_46 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 4910 0 1 {name=l319 lab=rb_45}
C {devices/lab_pin.sym} 1080 4970 0 1 {name=l320 lab=rb_46}
C {devices/lab_pin.sym} 1060 4940 0 0 {name=l321 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 4940 0 0 {name=RB_47 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 4910 0 1 {name=l322 lab=rb_46}
C {devices/lab_pin.sym} 1440 4970 0 1 {name=l323 lab=rb_47}
C {devices/lab_pin.sym} 1420 4940 0 0 {name=l324 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 4940 0 0 {name=RB_48 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 4910 0 1 {name=l325 lab=rb_47}
C {devices/lab_pin.sym} 1800 4970 0 1 {name=l326 lab=rb_48}
C {devices/lab_pin.sym} 1780 4940 0 0 {name=l327 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 5200 0 0 {name=RB_49 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5170 0 1 {name=l328 lab=rb_48}
C {devices/lab_pin.sym} 0 5230 0 1 {name=l329 lab=rb_49}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l330 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 5200 0 0 {name=RB_50 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 5170 0 1 {name=l331 lab=rb_49}
C {devices/lab_pin.sym} 360 5230 0 1 {name=l332 lab=rb_50}
C {devices/lab_pin.sym} 340 5200 0 0 {name=l333 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 5200 0 0 {name=RB_51 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 5170 0 1 {name=l334 lab=rb_50}
C {devices/lab_pin.sym} 720 5230 0 1 {name=l335 lab=rb_51}
C {devices/lab_pin.sym} 700 5200 0 0 {name=l336 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 5200 0 0 {name=RB_52 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 5170 0 1 {name=l337 lab=rb_51}
C {devices/lab_pin.sym} 1080 5230 0 1 {name=l338 lab=rb_52}
C {devices/lab_pin.sym} 1060 5200 0 0 {name=l339 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 5200 0 0 {name=RB_53 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 5170 0 1 {name=l340 lab=rb_52}
C {devices/lab_pin.sym} 1440 5230 0 1 {name=l341 lab=rb_53}
C {devices/lab_pin.sym} 1420 5200 0 0 {name=l342 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 5200 0 0 {name=RB_54 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 5170 0 1 {name=l343 lab=rb_53}
C {devices/lab_pin.sym} 1800 5230 0 1 {name=l344 lab=rb_54}
C {devices/lab_pin.sym} 1780 5200 0 0 {name=l345 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 0 5460 0 0 {name=RB_55 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 5430 0 1 {name=l346 lab=rb_54}
C {devices/lab_pin.sym} 0 5490 0 1 {name=l347 lab=rb_55}
C {devices/lab_pin.sym} -20 5460 0 0 {name=l348 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 360 5460 0 0 {name=RB_56 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 5430 0 1 {name=l349 lab=rb_55}
C {devices/lab_pin.sym} 360 5490 0 1 {name=l350 lab=rb_56}
C {devices/lab_pin.sym} 340 5460 0 0 {name=l351 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 720 5460 0 0 {name=RB_57 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 5430 0 1 {name=l352 lab=rb_56}
C {devices/lab_pin.sym} 720 5490 0 1 {name=l353 lab=rb_57}
C {devices/lab_pin.sym} 700 5460 0 0 {name=l354 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1080 5460 0 0 {name=RB_58 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 5430 0 1 {name=l355 lab=rb_57}
C {devices/lab_pin.sym} 1080 5490 0 1 {name=l356 lab=rb_58}
C {devices/lab_pin.sym} 1060 5460 0 0 {name=l357 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1440 5460 0 0 {name=RB_59 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 5430 0 1 {name=l358 lab=rb_58}
C {devices/lab_pin.sym} 1440 5490 0 1 {name=l359 lab=rb_59}
C {devices/lab_pin.sym} 1420 5460 0 0 {name=l360 lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 5460 0 0 {name=RB_60 W=1 L=5.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 5430 0 1 {name=l361 lab=rb_59}
C {devices/lab_pin.sym} 1800 5490 0 1 {name=l362 lab=vssa}
C {devices/lab_pin.sym} 1780 5460 0 0 {name=l363 lab=vssa}
