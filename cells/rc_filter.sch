v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
rc_filter.sch: 1 MOhm / 20 pF noise filter with bypass
------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -360 -130 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -340 -90 0 0 {name=p3 lab=vbg}
C {devices/opin.sym} -320 -60 0 0 {name=p4 lab=vflt}
C {devices/ipin.sym} -340 -30 0 0 {name=p5 lab=byp}
C {devices/ipin.sym} -340 0 0 0 {name=p6 lab=en}

T {=== resistor, 4 x 250 k ===} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1 W=0.69 L=79.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=lr1a lab=vbg}
C {devices/lab_pin.sym} 0 30 0 1 {name=lr1b lab=rmid1}
C {devices/lab_pin.sym} -20 0 0 0 {name=lr1c lab=vssa}
C {sky130_fd_pr/res_xhigh_po.sym} 0 150 0 0 {name=R2 W=0.69 L=79.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=lr2a lab=rmid1}
C {devices/lab_pin.sym} 0 180 0 1 {name=lr2b lab=rmid2}
C {devices/lab_pin.sym} -20 150 0 0 {name=lr2c lab=vssa}
C {sky130_fd_pr/res_xhigh_po.sym} 0 300 0 0 {name=R3 W=0.69 L=79.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=lr3a lab=rmid2}
C {devices/lab_pin.sym} 0 330 0 1 {name=lr3b lab=rmid3}
C {devices/lab_pin.sym} -20 300 0 0 {name=lr3c lab=vssa}
C {sky130_fd_pr/res_xhigh_po.sym} 0 450 0 0 {name=R4 W=0.69 L=79.25 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=lr4a lab=rmid3}
C {devices/lab_pin.sym} 0 480 0 1 {name=lr4b lab=vflt}
C {devices/lab_pin.sym} -20 450 0 0 {name=lr4c lab=vssa}
T {250 k each, W=0.69 avoids narrow-line crowding} 30 -10 0 0 0.2 0.2 {}

T {=== capacitor, 16 x 1.27 pF ===} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=lc1a lab=vflt}
C {devices/lab_pin.sym} 200 30 0 1 {name=lc1b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=lc2a lab=vflt}
C {devices/lab_pin.sym} 280 30 0 1 {name=lc2b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=lc3a lab=vflt}
C {devices/lab_pin.sym} 360 30 0 1 {name=lc3b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=lc4a lab=vflt}
C {devices/lab_pin.sym} 440 30 0 1 {name=lc4b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=lc5a lab=vflt}
C {devices/lab_pin.sym} 520 30 0 1 {name=lc5b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=lc6a lab=vflt}
C {devices/lab_pin.sym} 600 30 0 1 {name=lc6b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 -30 0 1 {name=lc7a lab=vflt}
C {devices/lab_pin.sym} 680 30 0 1 {name=lc7b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 0 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 1 {name=lc8a lab=vflt}
C {devices/lab_pin.sym} 760 30 0 1 {name=lc8b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 150 0 0 {name=C9 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 120 0 1 {name=lc9a lab=vflt}
C {devices/lab_pin.sym} 200 180 0 1 {name=lc9b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 150 0 0 {name=C10 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 120 0 1 {name=lc10a lab=vflt}
C {devices/lab_pin.sym} 280 180 0 1 {name=lc10b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 150 0 0 {name=C11 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 120 0 1 {name=lc11a lab=vflt}
C {devices/lab_pin.sym} 360 180 0 1 {name=lc11b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 150 0 0 {name=C12 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 120 0 1 {name=lc12a lab=vflt}
C {devices/lab_pin.sym} 440 180 0 1 {name=lc12b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 150 0 0 {name=C13 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=lc13a lab=vflt}
C {devices/lab_pin.sym} 520 180 0 1 {name=lc13b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 150 0 0 {name=C14 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 120 0 1 {name=lc14a lab=vflt}
C {devices/lab_pin.sym} 600 180 0 1 {name=lc14b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 150 0 0 {name=C15 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 680 120 0 1 {name=lc15a lab=vflt}
C {devices/lab_pin.sym} 680 180 0 1 {name=lc15b lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 150 0 0 {name=C16 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 120 0 1 {name=lc16a lab=vflt}
C {devices/lab_pin.sym} 760 180 0 1 {name=lc16b lab=vssa}
T {25 x 25 um units, bottom plate (c1) on vssa} 200 220 0 0 0.2 0.2 {}

T {=== bypass switch and dummies ===} 960 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MS1 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=ls1 lab=vbg}
C {devices/lab_pin.sym} 980 0 0 0 {name=ls2 lab=byp_inv}
C {devices/lab_pin.sym} 1020 30 0 1 {name=ls3 lab=vflt}
C {devices/lab_pin.sym} 1020 0 0 1 {name=ls4 lab=vbg}
T {well on vbg; 1.8 to 3.9 k over the codes at ss, -40 C, 1.62 V} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 150 0 0 {name=MS2 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 120 0 1 {name=ls5 lab=vbg}
C {devices/lab_pin.sym} 980 150 0 0 {name=ls6 lab=byp}
C {devices/lab_pin.sym} 1020 180 0 1 {name=ls7 lab=vflt}
C {devices/lab_pin.sym} 1020 150 0 1 {name=ls8 lab=vssa}
T {LVT, conducts while vbg is low in wake-up} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MS3 L=0.15 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 270 0 1 {name=ls9 lab=vflt}
C {devices/lab_pin.sym} 980 300 0 0 {name=ls10 lab=byp_late}
C {devices/lab_pin.sym} 1020 330 0 1 {name=ls11 lab=vflt}
C {devices/lab_pin.sym} 1020 300 0 1 {name=ls12 lab=vbg}
T {dummy, half of MS1, switched late} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 450 0 0 {name=MS4 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 420 0 1 {name=ls13 lab=vflt}
C {devices/lab_pin.sym} 980 450 0 0 {name=ls14 lab=byp_inv}
C {devices/lab_pin.sym} 1020 480 0 1 {name=ls15 lab=vflt}
C {devices/lab_pin.sym} 1020 450 0 1 {name=ls16 lab=vssa}
T {dummy, half of MS2} 1060 440 0 0 0.2 0.2 {}
T {The dummies turn on after the main devices turn off, so they absorb the channel charge
left on vflt when the bypass opens. The PMOS wells sit on vbg to remove body effect,
so their junctions on vflt are at zero bias. The n+ drains of MS2, MS4 and MP1 on vflt
are reverse biased by about 1 V, and their leakage is what the leakage bench reads.} 960 520 0 0 0.2 0.2 {}

T {=== power-down pull-down ===} 960 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=MP1 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 720 0 1 {name=lp1 lab=vflt}
C {devices/lab_pin.sym} 980 750 0 0 {name=lp2 lab=en_inv}
C {devices/lab_pin.sym} 1020 780 0 1 {name=lp3 lab=vssa}
C {devices/lab_pin.sym} 1020 750 0 1 {name=lp4 lab=vssa}
T {L=4 keeps leakage into vflt at pA} 1060 740 0 0 0.2 0.2 {}

T {=== gate drivers ===} 1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MD1 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=ld1 lab=vdda}
C {devices/lab_pin.sym} 1380 0 0 0 {name=ld2 lab=byp}
C {devices/lab_pin.sym} 1420 30 0 1 {name=ld3 lab=byp_inv}
C {devices/lab_pin.sym} 1420 0 0 1 {name=ld4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MD2 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 120 0 1 {name=ld5 lab=byp_inv}
C {devices/lab_pin.sym} 1380 150 0 0 {name=ld6 lab=byp}
C {devices/lab_pin.sym} 1420 180 0 1 {name=ld7 lab=vssa}
C {devices/lab_pin.sym} 1420 150 0 1 {name=ld8 lab=vssa}
T {byp to byp_inv, L=0.5 for leakage} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MD3 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 270 0 1 {name=ld9 lab=vdda}
C {devices/lab_pin.sym} 1380 300 0 0 {name=ld10 lab=byp_inv}
C {devices/lab_pin.sym} 1420 330 0 1 {name=ld11 lab=byp_late}
C {devices/lab_pin.sym} 1420 300 0 1 {name=ld12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MD4 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 420 0 1 {name=ld13 lab=byp_late}
C {devices/lab_pin.sym} 1380 450 0 0 {name=ld14 lab=byp_inv}
C {devices/lab_pin.sym} 1420 480 0 1 {name=ld15 lab=vssa}
C {devices/lab_pin.sym} 1420 450 0 1 {name=ld16 lab=vssa}
T {byp_inv to byp_late, delays the dummies} 1460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MD5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 570 0 1 {name=ld17 lab=vdda}
C {devices/lab_pin.sym} 1380 600 0 0 {name=ld18 lab=en}
C {devices/lab_pin.sym} 1420 630 0 1 {name=ld19 lab=en_inv}
C {devices/lab_pin.sym} 1420 600 0 1 {name=ld20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=MD6 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 720 0 1 {name=ld21 lab=en_inv}
C {devices/lab_pin.sym} 1380 750 0 0 {name=ld22 lab=en}
C {devices/lab_pin.sym} 1420 780 0 1 {name=ld23 lab=vssa}
C {devices/lab_pin.sym} 1420 750 0 1 {name=ld24 lab=vssa}
T {en to en_inv} 1460 660 0 0 0.2 0.2 {}

T {=== wire loads ===} 1800 -120 0 0 0.3 0.3 {}
