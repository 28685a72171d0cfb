v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bgr_startup.sch: start-up injector and core_ok detector
------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=vbg}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vbpc}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=en}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=core_ok}
T {Dead-core detector} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=su}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MPS L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=su}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=vtf}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=s}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=vdda}
T {weak, off once vtf is up} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNS L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=s}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=vtf}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=vssa}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MNE L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l13 lab=s}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l15 lab=vssa}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l16 lab=vssa}
T {Injectors} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MI1 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 lab=s}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 lab=vssa}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 lab=vssa}
T {pulls vbp down} 60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=MI2 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 230 0 1 {name=l21 lab=vbpc}
C {devices/lab_pin.sym} 340 260 0 0 {name=l22 lab=s}
C {devices/lab_pin.sym} 380 290 0 1 {name=l23 lab=vssa}
C {devices/lab_pin.sym} 380 260 0 1 {name=l24 lab=vssa}
T {pulls vbpc down} 420 250 0 0 0.2 0.2 {}
T {Current detector} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MQM L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 490 0 1 {name=l25 lab=vdda}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 20 550 0 1 {name=l27 lab=q_x}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 lab=vdda}
T {1 unit} 60 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=MQC L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 490 0 1 {name=l29 lab=q_x}
C {devices/lab_pin.sym} 340 520 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 380 550 0 1 {name=l31 lab=q}
C {devices/lab_pin.sym} 380 520 0 1 {name=l32 lab=vdda}
T {cascode, 1 unit} 420 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MQ L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 490 0 1 {name=l33 lab=q}
C {devices/lab_pin.sym} 700 520 0 0 {name=l34 lab=s}
C {devices/lab_pin.sym} 740 550 0 1 {name=l35 lab=vssa}
C {devices/lab_pin.sym} 740 520 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1080 520 0 0 {name=MQE L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l37 lab=q}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l38 lab=enb}
C {devices/lab_pin.sym} 1100 550 0 1 {name=l39 lab=vssa}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l40 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1440 520 0 0 {name=MQP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 490 0 1 {name=l41 lab=vdda}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l42 lab=q}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l43 lab=qb}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MQN L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l45 lab=qb}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l47 lab=vssa}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l48 lab=vssa}
T {Core level detector} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MKM L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 lab=vdda}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 lab=k_x}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 lab=vdda}
T {1 unit, 0.25 uA} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 780 0 0 {name=MKC L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 750 0 1 {name=l53 lab=k_x}
C {devices/lab_pin.sym} 340 780 0 0 {name=l54 lab=vbpc}
C {devices/lab_pin.sym} 380 810 0 1 {name=l55 lab=k}
C {devices/lab_pin.sym} 380 780 0 1 {name=l56 lab=vdda}
T {cascode, 1 unit} 420 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MK L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 750 0 1 {name=l57 lab=k}
C {devices/lab_pin.sym} 700 780 0 0 {name=l58 lab=vbg}
C {devices/lab_pin.sym} 740 810 0 1 {name=l59 lab=vssa}
C {devices/lab_pin.sym} 740 780 0 1 {name=l60 lab=vssa}
T {trips near vbg = 0.75 V} 780 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 780 0 0 {name=MKE L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l61 lab=k}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l63 lab=vssa}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l64 lab=vssa}
T {Supply divider, trips near vtf / 0.647} 0 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MDE L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l300 lab=dbot}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l301 lab=en}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l302 lab=vssa}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l303 lab=vssa}
T {cuts the divider at its foot in power-down} -60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 1040 0 0 {name=MDP L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -340 1010 0 1 {name=l317 lab=vdda}
C {devices/lab_pin.sym} -380 1040 0 0 {name=l318 lab=en}
C {devices/lab_pin.sym} -340 1070 0 1 {name=l319 lab=dbot}
C {devices/lab_pin.sym} -340 1040 0 1 {name=l320 lab=vdda}
T {ties the foot to VDDA in power-down} -420 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 360 1040 0 0 {name=RH W=0.69 L=13 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l304 lab=vdda}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l305 lab=vssa}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l306 lab=dh}
T {hysteresis, 0.26 of a unit} 300 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1040 0 0 {name=MDH L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l307 lab=vdda}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l308 lab=vob}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l309 lab=dh}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l310 lab=vdda}
T {shorts RH once VDDA is good} 660 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1080 1040 0 0 {name=RT W=0.69 L=354 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1010 0 1 {name=l311 lab=dh}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l312 lab=vssa}
C {devices/lab_pin.sym} 1080 1070 0 1 {name=l313 lab=vdiv}
T {7 units of L=50 and one of L=4} 1020 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1440 1040 0 0 {name=RB W=0.69 L=650 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1010 0 1 {name=l314 lab=vdiv}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l315 lab=vssa}
C {devices/lab_pin.sym} 1440 1070 0 1 {name=l316 lab=dbot}
T {13 units of L=50} 1380 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1040 0 0 {name=CT model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l321 lab=dh}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l322 lab=vdiv}
T {0.3 pF, speeds up the tap} 1740 1090 0 0 0.2 0.2 {}
T {Supply comparator, vdiv against vtf} 0 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MCM[3:0] L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l83 lab=vdda}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l84 lab=vbp}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l85 lab=c_x}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l86 lab=vdda}
T {4 units, 1 uA for a short delay on a fast dip} 60 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1300 0 0 {name=MCC[3:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l87 lab=c_x}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l88 lab=vbpc}
C {devices/lab_pin.sym} 380 1330 0 1 {name=l89 lab=cd}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l90 lab=vdda}
T {cascode, 4 units} 420 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1300 0 0 {name=MCD L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l91 lab=cd}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l92 lab=cd}
C {devices/lab_pin.sym} 740 1330 0 1 {name=l93 lab=vssa}
C {devices/lab_pin.sym} 740 1300 0 1 {name=l94 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1300 0 0 {name=MCT L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1270 0 1 {name=l95 lab=ct}
C {devices/lab_pin.sym} 1060 1300 0 0 {name=l96 lab=cd}
C {devices/lab_pin.sym} 1100 1330 0 1 {name=l97 lab=vssa}
C {devices/lab_pin.sym} 1100 1300 0 1 {name=l98 lab=vssa}
T {tail, 1 uA} 1140 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1300 0 0 {name=MCE L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1270 0 1 {name=l99 lab=cd}
C {devices/lab_pin.sym} 1420 1300 0 0 {name=l100 lab=enb}
C {devices/lab_pin.sym} 1460 1330 0 1 {name=l101 lab=vssa}
C {devices/lab_pin.sym} 1460 1300 0 1 {name=l102 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MC1 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l103 lab=cx}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l104 lab=vdiv}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l105 lab=ct}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l106 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MC2 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l107 lab=vo}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l108 lab=vtf}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l109 lab=ct}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l110 lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 1560 0 0 {name=MCP1 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l111 lab=vdda}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l112 lab=cx}
C {devices/lab_pin.sym} 380 1590 0 1 {name=l113 lab=cx}
C {devices/lab_pin.sym} 380 1560 0 1 {name=l114 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1560 0 0 {name=MCP2 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l116 lab=cx}
C {devices/lab_pin.sym} 740 1590 0 1 {name=l117 lab=vo}
C {devices/lab_pin.sym} 740 1560 0 1 {name=l118 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1560 0 0 {name=MVP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l119 lab=vdda}
C {devices/lab_pin.sym} 1060 1560 0 0 {name=l120 lab=vo}
C {devices/lab_pin.sym} 1100 1590 0 1 {name=l121 lab=vob}
C {devices/lab_pin.sym} 1100 1560 0 1 {name=l122 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1560 0 0 {name=MVN L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1530 0 1 {name=l123 lab=vob}
C {devices/lab_pin.sym} 1420 1560 0 0 {name=l124 lab=vo}
C {devices/lab_pin.sym} 1460 1590 0 1 {name=l125 lab=vssa}
C {devices/lab_pin.sym} 1460 1560 0 1 {name=l126 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=MVU L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l400 lab=vdda}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l401 lab=en}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l402 lab=vo}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l403 lab=vdda}
T {holds vo high in power-down, where the tail is off} 1860 1550 0 0 0.2 0.2 {}
T {core_ok, NOR of k, qb, vob, w and enb} 0 1740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MO1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l127 lab=vdda}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l128 lab=k}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l129 lab=o_1}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l130 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 360 1820 0 0 {name=MO2 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 1790 0 1 {name=l131 lab=o_1}
C {devices/lab_pin.sym} 340 1820 0 0 {name=l132 lab=qb}
C {devices/lab_pin.sym} 380 1850 0 1 {name=l133 lab=o_2}
C {devices/lab_pin.sym} 380 1820 0 1 {name=l134 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 720 1820 0 0 {name=MO3 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1790 0 1 {name=l135 lab=o_2}
C {devices/lab_pin.sym} 700 1820 0 0 {name=l136 lab=vob}
C {devices/lab_pin.sym} 740 1850 0 1 {name=l137 lab=o_3}
C {devices/lab_pin.sym} 740 1820 0 1 {name=l138 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1820 0 0 {name=MO4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 1790 0 1 {name=l139 lab=o_3}
C {devices/lab_pin.sym} 1060 1820 0 0 {name=l140 lab=enb}
C {devices/lab_pin.sym} 1100 1850 0 1 {name=l141 lab=o_4}
C {devices/lab_pin.sym} 1100 1820 0 1 {name=l142 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1820 0 0 {name=MO5 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 1790 0 1 {name=l143 lab=okn}
C {devices/lab_pin.sym} 1420 1820 0 0 {name=l144 lab=k}
C {devices/lab_pin.sym} 1460 1850 0 1 {name=l145 lab=vssa}
C {devices/lab_pin.sym} 1460 1820 0 1 {name=l146 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1820 0 0 {name=MO6 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l147 lab=okn}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l148 lab=qb}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l149 lab=vssa}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l150 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MO7 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l151 lab=okn}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l152 lab=vob}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l153 lab=vssa}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l154 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 360 2080 0 0 {name=MO8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 2050 0 1 {name=l155 lab=okn}
C {devices/lab_pin.sym} 340 2080 0 0 {name=l156 lab=enb}
C {devices/lab_pin.sym} 380 2110 0 1 {name=l157 lab=vssa}
C {devices/lab_pin.sym} 380 2080 0 1 {name=l158 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 720 2080 0 0 {name=MB1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 2050 0 1 {name=l159 lab=vdda}
C {devices/lab_pin.sym} 700 2080 0 0 {name=l160 lab=okn}
C {devices/lab_pin.sym} 740 2110 0 1 {name=l161 lab=okb}
C {devices/lab_pin.sym} 740 2080 0 1 {name=l162 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1080 2080 0 0 {name=MB2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 2050 0 1 {name=l163 lab=okb}
C {devices/lab_pin.sym} 1060 2080 0 0 {name=l164 lab=okn}
C {devices/lab_pin.sym} 1100 2110 0 1 {name=l165 lab=vssa}
C {devices/lab_pin.sym} 1100 2080 0 1 {name=l166 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1440 2080 0 0 {name=MB3 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 2050 0 1 {name=l167 lab=vdda}
C {devices/lab_pin.sym} 1420 2080 0 0 {name=l168 lab=okb}
C {devices/lab_pin.sym} 1460 2110 0 1 {name=l169 lab=core_ok}
C {devices/lab_pin.sym} 1460 2080 0 1 {name=l170 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2080 0 0 {name=MB4 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l171 lab=core_ok}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l172 lab=okb}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l173 lab=vssa}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l174 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1820 0 0 {name=MO9 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 1790 0 1 {name=l500 lab=o_4}
C {devices/lab_pin.sym} 2140 1820 0 0 {name=l501 lab=w}
C {devices/lab_pin.sym} 2180 1850 0 1 {name=l502 lab=okn}
C {devices/lab_pin.sym} 2180 1820 0 1 {name=l503 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2160 2080 0 0 {name=MO10 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2180 2050 0 1 {name=l504 lab=okn}
C {devices/lab_pin.sym} 2140 2080 0 0 {name=l505 lab=w}
C {devices/lab_pin.sym} 2180 2110 0 1 {name=l506 lab=vssa}
C {devices/lab_pin.sym} 2180 2080 0 1 {name=l507 lab=vssa}
T {Enable inverter} 0 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2340 0 0 {name=MIP L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l175 lab=vdda}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l176 lab=en}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l177 lab=enb}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l178 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 360 2340 0 0 {name=MIN L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 2310 0 1 {name=l179 lab=enb}
C {devices/lab_pin.sym} 340 2340 0 0 {name=l180 lab=en}
C {devices/lab_pin.sym} 380 2370 0 1 {name=l181 lab=vssa}
C {devices/lab_pin.sym} 380 2340 0 1 {name=l182 lab=vssa}
T {input pair and load at L=4 for offset} 1740 1350 0 0 0.2 0.2 {}
T {LVT load, so MC1 keeps 0.4 V or more above saturation at its trip} 420 1610 0 0 0.2 0.2 {}
T {Trim-free reference} 0 2520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MRM[9:0] L=8 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l200 lab=vdda}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l201 lab=vbp}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l202 lab=r_x}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l203 lab=vdda}
T {10 core units, 2.5 uA, no trim legs} 60 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2640 0 0 {name=MRC[9:0] L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 2610 0 1 {name=l204 lab=r_x}
C {devices/lab_pin.sym} 340 2640 0 0 {name=l205 lab=vbpc}
C {devices/lab_pin.sym} 380 2670 0 1 {name=l206 lab=vtf}
C {devices/lab_pin.sym} 380 2640 0 1 {name=l207 lab=vdda}
T {cascode, 10 units} 420 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 2640 0 0 {name=RRA W=0.35 L=204 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 2610 0 1 {name=l208 lab=vtf}
C {devices/lab_pin.sym} 720 2670 0 1 {name=l209 lab=re}
C {devices/lab_pin.sym} 700 2640 0 0 {name=l210 lab=vssa}
T {Ra x 8, 204 kOhm} 760 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1080 2640 0 0 {name=QR model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 2610 0 1 {name=l211 lab=re}
C {devices/lab_pin.sym} 1060 2640 0 0 {name=l212 lab=vssa}
C {devices/lab_pin.sym} 1100 2670 0 1 {name=l213 lab=vssa}
T {1 unit, density of Q3} 1140 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 2640 0 0 {name=RRB W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 2610 0 1 {name=l214 lab=vtf}
C {devices/lab_pin.sym} 1440 2670 0 1 {name=l215 lab=vssa}
C {devices/lab_pin.sym} 1420 2640 0 0 {name=l216 lab=vssa}
T {Rb x 8, sets vtf near 1.0 V} 1480 2630 0 0 0.2 0.2 {}
T {CT across RT makes vdiv follow a fast VDDA fall with the comparator gate and wiring
as the lower capacitor. Without it the tap lagged a 0.39 V/us dip by about 15 mV.} 2200 1110 0 0 0.2 0.2 {}
T {The divider hangs from VDDA, is cut at its foot and tied to VDDA there in power-down,
so every segment of res_xhigh_po sits at VDDA with EN low. A floating chain let the
first operating point of a run with EN low wander to hundreds of volts.} 2200 1010 0 0 0.2 0.2 {}
T {A copy of the output branch at one eighth of its current, with no trim legs.
The supply comparator reads it instead of vbg, which moves about 7 % over the trim codes.
The injector is released from vtf as well, because vbg charges the 20 pF filter
through the bypass and lags the core current by about a microsecond, by which time
the injector has pulled vbp well past its final value and vbg overshoots.} 0 2760 0 0 0.2 0.2 {}
T {Reference current detector} 0 2960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3040 0 0 {name=MU1 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 3010 0 1 {name=l510 lab=u1}
C {devices/lab_pin.sym} -20 3040 0 0 {name=l511 lab=vtf}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l512 lab=ut}
C {devices/lab_pin.sym} 20 3040 0 1 {name=l513 lab=vssa}
T {1 unit} 60 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3040 0 0 {name=MU2[7:0] L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 3010 0 1 {name=l514 lab=u2}
C {devices/lab_pin.sym} 340 3040 0 0 {name=l515 lab=re}
C {devices/lab_pin.sym} 380 3070 0 1 {name=l516 lab=ut}
C {devices/lab_pin.sym} 380 3040 0 1 {name=l517 lab=vssa}
T {8 units of MU1} 420 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 3040 0 0 {name=MUT L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 3010 0 1 {name=l518 lab=ut}
C {devices/lab_pin.sym} 700 3040 0 0 {name=l519 lab=cd}
C {devices/lab_pin.sym} 740 3070 0 1 {name=l520 lab=vssa}
C {devices/lab_pin.sym} 740 3040 0 1 {name=l521 lab=vssa}
T {tail, 0.4 uA from the comparator's bias} 780 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 3040 0 0 {name=MUP1 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 3010 0 1 {name=l522 lab=vdda}
C {devices/lab_pin.sym} 1060 3040 0 0 {name=l523 lab=u1}
C {devices/lab_pin.sym} 1100 3070 0 1 {name=l524 lab=u1}
C {devices/lab_pin.sym} 1100 3040 0 1 {name=l525 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 3040 0 0 {name=MUP3 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 3010 0 1 {name=l526 lab=vdda}
C {devices/lab_pin.sym} 1420 3040 0 0 {name=l527 lab=u1}
C {devices/lab_pin.sym} 1460 3070 0 1 {name=l528 lab=z}
C {devices/lab_pin.sym} 1460 3040 0 1 {name=l529 lab=vdda}
T {copies MU1's current} 1500 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 3040 0 0 {name=MUP2 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 3010 0 1 {name=l530 lab=vdda}
C {devices/lab_pin.sym} 1780 3040 0 0 {name=l531 lab=u2}
C {devices/lab_pin.sym} 1820 3070 0 1 {name=l532 lab=u2}
C {devices/lab_pin.sym} 1820 3040 0 1 {name=l533 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3300 0 0 {name=MUP4 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 3270 0 1 {name=l534 lab=vdda}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l535 lab=u2}
C {devices/lab_pin.sym} 20 3330 0 1 {name=l536 lab=w}
C {devices/lab_pin.sym} 20 3300 0 1 {name=l537 lab=vdda}
T {copy of MU2's current} 60 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3300 0 0 {name=MUN1 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 3270 0 1 {name=l538 lab=z}
C {devices/lab_pin.sym} 340 3300 0 0 {name=l539 lab=z}
C {devices/lab_pin.sym} 380 3330 0 1 {name=l540 lab=vssa}
C {devices/lab_pin.sym} 380 3300 0 1 {name=l541 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 720 3300 0 0 {name=MUN2 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 3270 0 1 {name=l542 lab=w}
C {devices/lab_pin.sym} 700 3300 0 0 {name=l543 lab=z}
C {devices/lab_pin.sym} 740 3330 0 1 {name=l544 lab=vssa}
C {devices/lab_pin.sym} 740 3300 0 1 {name=l545 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1080 3300 0 0 {name=MUU L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 3270 0 1 {name=l546 lab=vdda}
C {devices/lab_pin.sym} 1060 3300 0 0 {name=l547 lab=en}
C {devices/lab_pin.sym} 1100 3330 0 1 {name=l548 lab=w}
C {devices/lab_pin.sym} 1100 3300 0 1 {name=l549 lab=vdda}
T {holds w high in power-down} 1140 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 3300 0 0 {name=MUP5[2:0] L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1460 3270 0 1 {name=l700 lab=ws}
C {devices/lab_pin.sym} 1420 3300 0 0 {name=l701 lab=u2}
C {devices/lab_pin.sym} 1460 3330 0 1 {name=l702 lab=w}
C {devices/lab_pin.sym} 1460 3300 0 1 {name=l703 lab=vdda}
T {3 more copies while core_ok is low} 1500 3290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 3300 0 0 {name=MUS L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 3270 0 1 {name=l704 lab=vdda}
C {devices/lab_pin.sym} 1780 3300 0 0 {name=l705 lab=okn}
C {devices/lab_pin.sym} 1820 3330 0 1 {name=l706 lab=ws}
C {devices/lab_pin.sym} 1820 3300 0 1 {name=l707 lab=vdda}
T {off once okn is high} 1860 3290 0 0 0.2 0.2 {}
T {While core_ok is low, w falls once vtf exceeds re by n VT ln 32, about 0.12 V at -40 C and
0.16 V at 85 C, which the copy reaches only near its full current. Below that core_ok stays low:
in a slow supply ramp vtf passes the divider tap near 1.0 to 1.25 V, when the vbg and dead-core
detectors have already let go, and the supply comparator alone would then raise core_ok.
Once core_ok is high, MUS drops three of the four copies and the threshold falls to n VT ln 8,
so the dip of vtf while the amplifier finishes the start (0.15 V at ff, 85 C) does not drop it.} 0 3400 0 0 0.2 0.2 {}
