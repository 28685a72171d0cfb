v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bgr_amp.sch: folded-cascode error amplifier of the core loop
------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=bias}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=en}
T {Input pair and tail} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1[3:0] L=4 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=f1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {LVT, 6.25 uA, 1280 um2 for flicker, four 80 um units for the binned models} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=M2[3:0] L=4 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=f2}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=vssa}
T {matched to M1} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MT L=4 W=40 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=tb}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=vssa}
T {tail, 10x MNT, 12.5 uA for input gm} 780 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MB L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=bias}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=bias}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=vssa}
T {bias diode, 1.25 uA in} 1140 -10 0 0 0.2 0.2 {}
T {Folding sources and cascodes} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M3[11:0] L=12 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=vdda}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=f1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=vdda}
T {12 units, 7.5 uA, 1.25 uA above half the tail; long L for low gm} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 260 0 0 {name=M4[11:0] L=12 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 230 0 1 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 340 260 0 0 {name=l22 lab=pb}
C {devices/lab_pin.sym} 380 290 0 1 {name=l23 lab=f2}
C {devices/lab_pin.sym} 380 260 0 1 {name=l24 lab=vdda}
T {matched to M3} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 260 0 0 {name=M5 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 230 0 1 {name=l25 lab=f1}
C {devices/lab_pin.sym} 700 260 0 0 {name=l26 lab=pc}
C {devices/lab_pin.sym} 740 290 0 1 {name=l27 lab=o1}
C {devices/lab_pin.sym} 740 260 0 1 {name=l28 lab=vdda}
T {LVT cascode, 1.25 uA, keeps M3 out of triode at cold; L=4 so f1 and f2 move alike with VDDA} 780 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 260 0 0 {name=M6 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l29 lab=f2}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l30 lab=pc}
C {devices/lab_pin.sym} 1100 290 0 1 {name=l31 lab=out}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l32 lab=vdda}
T {matched to M5} 1140 250 0 0 0.2 0.2 {}
T {mirror degeneration, 49 kOhm in four units as drawn, 60 mV at tt} 1480 250 0 0 0.2 0.2 {}
T {matched to R7} 1840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M9 L=8 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 lab=d9}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=o1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l43 lab=o1x}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 lab=vssa}
T {mirror diode, 1.25 uA, long L for flicker} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 520 0 0 {name=M10 L=8 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 490 0 1 {name=l45 lab=d10}
C {devices/lab_pin.sym} 340 520 0 0 {name=l46 lab=o1}
C {devices/lab_pin.sym} 380 550 0 1 {name=l47 lab=outx}
C {devices/lab_pin.sym} 380 520 0 1 {name=l48 lab=vssa}
T {matched to M9} 420 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 520 0 0 {name=M11 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 490 0 1 {name=l1011 lab=o1}
C {devices/lab_pin.sym} 700 520 0 0 {name=l1012 lab=o1}
C {devices/lab_pin.sym} 740 550 0 1 {name=l1013 lab=d9}
C {devices/lab_pin.sym} 740 520 0 1 {name=l1014 lab=vssa}
T {LVT cascode on the diode's gate, about 0.12 V across M9 at ss and -40 C} 780 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 520 0 0 {name=M12 L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l1015 lab=out}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l1016 lab=o1}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l1017 lab=d10}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l1018 lab=vssa}
T {matched to M11; holds M10's drain while vbp follows VDDA} 1140 510 0 0 0.2 0.2 {}
T {Gate biases of the folding stage} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPB[1:0] L=12 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=pb}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 lab=pb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=vdda}
T {2 units of M3, 1/6 of it} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 780 0 0 {name=MNB L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 750 0 1 {name=l53 lab=pb}
C {devices/lab_pin.sym} 340 780 0 0 {name=l54 lab=bias}
C {devices/lab_pin.sym} 380 810 0 1 {name=l55 lab=vssa}
C {devices/lab_pin.sym} 380 780 0 1 {name=l56 lab=vssa}
T {1 unit of MB, 1.25 uA} 420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 780 0 0 {name=MPC L=4 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 750 0 1 {name=l57 lab=vdda}
C {devices/lab_pin.sym} 700 780 0 0 {name=l58 lab=pc}
C {devices/lab_pin.sym} 740 810 0 1 {name=l59 lab=pc}
C {devices/lab_pin.sym} 740 780 0 1 {name=l60 lab=vdda}
T {sets pc so that M3 and the LVT cascodes both stay saturated} 780 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 780 0 0 {name=MNC L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l61 lab=pc}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l62 lab=bias}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l64 lab=vssa}
T {1.25 uA} 1140 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 780 0 0 {name=MPT[1:0] L=12 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l1001 lab=vdda}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l1002 lab=pb}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l1003 lab=tb}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l1004 lab=vdda}
T {two units of M3, so the tail can never outgrow the folding sources} 1500 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MNT L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l1005 lab=tb}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l1006 lab=tb}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l1007 lab=vssa}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l1008 lab=vssa}
T {tail diode, matched to MB, 1.25 uA} 1860 770 0 0 0.2 0.2 {}
T {Power-down} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MIP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l65 lab=vdda}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l67 lab=enb}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l68 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 360 1040 0 0 {name=MIN L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l69 lab=enb}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l71 lab=vssa}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l72 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=MPO L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l73 lab=vdda}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l74 lab=en}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l75 lab=out}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l76 lab=vdda}
T {vbp to vdda} 780 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1040 0 0 {name=MPP L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l77 lab=vdda}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l78 lab=en}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l79 lab=pb}
C {devices/lab_pin.sym} 1100 1040 0 1 {name=l80 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1040 0 0 {name=MPQ L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l81 lab=vdda}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l82 lab=en}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l83 lab=pc}
C {devices/lab_pin.sym} 1460 1040 0 1 {name=l84 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MND L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l85 lab=bias}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l86 lab=enb}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l87 lab=vssa}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l88 lab=vssa}
T {Wire loads} 0 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1440 260 0 0 {name=R7A W=1.41 L=52.095 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 230 0 1 {name=l1019 sig_type=std_logic lab=o1x}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l1020 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1440 290 0 1 {name=l1021 sig_type=std_logic lab=o1x_1}
C {sky130_fd_pr/res_high_po.sym} 1500 260 0 0 {name=R7B W=1.41 L=52.095 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l1022 sig_type=std_logic lab=o1x_1}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l1023 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l1024 sig_type=std_logic lab=o1x_2}
C {sky130_fd_pr/res_high_po.sym} 1560 260 0 0 {name=R7C W=1.41 L=52.095 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 230 0 1 {name=l1025 sig_type=std_logic lab=o1x_2}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l1026 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1560 290 0 1 {name=l1027 sig_type=std_logic lab=o1x_3}
C {sky130_fd_pr/res_high_po.sym} 1620 260 0 0 {name=R7D W=1.41 L=52.095 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l1028 sig_type=std_logic lab=o1x_3}
C {devices/lab_pin.sym} 1600 260 0 0 {name=l1029 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l1030 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 1800 260 0 0 {name=R8A W=1.41 L=52.095 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l1031 sig_type=std_logic lab=outx}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l1032 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l1033 sig_type=std_logic lab=outx_1}
C {sky130_fd_pr/res_high_po.sym} 1860 260 0 0 {name=R8B W=1.41 L=52.095 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 230 0 1 {name=l1034 sig_type=std_logic lab=outx_1}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l1035 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1860 290 0 1 {name=l1036 sig_type=std_logic lab=outx_2}
C {sky130_fd_pr/res_high_po.sym} 1920 260 0 0 {name=R8C W=1.41 L=52.095 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l1037 sig_type=std_logic lab=outx_2}
C {devices/lab_pin.sym} 1900 260 0 0 {name=l1038 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l1039 sig_type=std_logic lab=outx_3}
C {sky130_fd_pr/res_high_po.sym} 1980 260 0 0 {name=R8D W=1.41 L=52.095 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1980 230 0 1 {name=l1040 sig_type=std_logic lab=outx_3}
C {devices/lab_pin.sym} 1960 260 0 0 {name=l1041 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1980 290 0 1 {name=l1042 sig_type=std_logic lab=vssa}
