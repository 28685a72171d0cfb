v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
vref_buffer.sch  unity-gain buffer driving the VREF pin
------------------------------------------------------------} -240 -640 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -480 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -200 -450 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -200 -420 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -405 0 0 {name=p7 lab=inn}
C {devices/opin.sym} -200 -390 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -200 -360 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -200 -330 0 0 {name=p6 lab=en}
T {----------------------------------------
power-down
----------------------------------------} 0 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M30 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=en}
T {enable inverter} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M31 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 310 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 280 0 0 {name=l8 sig_type=std_logic lab=en}
T {enable inverter} -60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 280 0 0 {name=M32 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 250 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 360 310 0 1 {name=l10 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 280 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 280 0 0 {name=l12 sig_type=std_logic lab=enb}
T {holds bias gates low} 280 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=M33 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 360 30 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 360 0 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=en}
T {folding sources off} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=M34 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 30 0 1 {name=l18 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 700 0 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 660 0 0 0 {name=l20 sig_type=std_logic lab=en}
T {cascode gate high} 620 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=M35 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l22 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l24 sig_type=std_logic lab=rel}
T {output device off until rel} 960 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=M38 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l138 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l139 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l140 sig_type=std_logic lab=en}
T {folding node to VDDA} 1300 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 280 0 0 {name=M39 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 250 0 1 {name=l141 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 310 0 1 {name=l142 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 1380 280 0 1 {name=l143 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1340 280 0 0 {name=l144 sig_type=std_logic lab=en}
T {folding node to VDDA} 1300 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 0 0 0 {name=M40 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l145 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l146 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l147 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l148 sig_type=std_logic lab=enb}
T {NMOS cascode gate low} 4340 50 0 0 0.2 0.2 {}
T {The cascodes M7 and M8 have their wells on the folding nodes. In power-down
the gate node sits at VDDA, so without M38 and M39 the drain junction of M8
would charge its floating well, and foldb would rest at a level that depends
on how long the macro was off.} 1300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 280 0 0 {name=M36 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 250 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 700 310 0 1 {name=l26 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 700 280 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 660 280 0 0 {name=l28 sig_type=std_logic lab=enb}
T {VREF low, standard Vt for leakage} 620 330 0 0 0.2 0.2 {}
T {----------------------------------------
bias from ibias (2.5 uA sunk)
----------------------------------------} 0 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M20 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l29 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 870 0 1 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 840 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 840 0 0 {name=l32 sig_type=std_logic lab=ibias}
T {NMOS unit diode} -60 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 840 0 0 {name=M21 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 810 0 1 {name=l33 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 360 870 0 1 {name=l34 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 840 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 840 0 0 {name=l36 sig_type=std_logic lab=ibias}
T {quarter unit, 0.5 uA} 280 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 560 0 0 {name=M22 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 530 0 1 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 360 590 0 1 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 360 560 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 560 0 0 {name=l40 sig_type=std_logic lab=vbp}
T {PMOS unit diode, W=2 L=8} 280 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 560 0 0 {name=M23 L=8 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 530 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 700 590 0 1 {name=l42 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 700 560 0 1 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 660 560 0 0 {name=l44 sig_type=std_logic lab=vbpc}
T {copies M25, so vbnc leads vbp} 620 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 840 0 0 {name=M24 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 810 0 1 {name=l45 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 700 870 0 1 {name=l46 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 700 840 0 1 {name=l47 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 660 840 0 0 {name=l48 sig_type=std_logic lab=vbnc}
T {L=20 lifts vbnc over the degenerated mirror} 620 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 560 0 0 {name=M25 L=8 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 530 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1040 590 0 1 {name=l50 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1040 560 0 1 {name=l51 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1000 560 0 0 {name=l52 sig_type=std_logic lab=vbpc}
T {long L sets PMOS cascode gate} 960 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 840 0 0 {name=M26 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l53 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l54 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1040 840 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l56 sig_type=std_logic lab=ibias}
T {quarter unit} 960 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 560 0 0 {name=M27 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 530 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1380 590 0 1 {name=l58 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1380 560 0 1 {name=l59 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1340 560 0 0 {name=l60 sig_type=std_logic lab=vbp}
T {1 unit} 1300 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 840 0 0 {name=M28 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l61 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l62 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l64 sig_type=std_logic lab=vbn}
T {tail unit diode, follows vbp} 1300 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 280 0 0 {name=M37 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 250 0 1 {name=l65 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1040 310 0 1 {name=l66 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1040 280 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l68 sig_type=std_logic lab=enb}
T {tail gate low} 960 330 0 0 0.2 0.2 {}
T {The tail is biased from vbp through M27 and M28, not from ibias.
Started from ibias it runs before the folding sources are up and
pulls the output gate low, so VREF overshoots to VDDA at wake-up.} 960 1080 0 0 0.2 0.2 {}
T {----------------------------------------
folded-cascode first stage
----------------------------------------} 1700 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M5[13:0] L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l69 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l70 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l72 sig_type=std_logic lab=vbp}
T {14 units, 6.5 uA, branch 1.8x input} 1640 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=M6[13:0] L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 -30 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2060 30 0 1 {name=l74 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l75 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l76 sig_type=std_logic lab=vbp}
T {14 units, 6.5 uA, branch 1.8x input} 1980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 280 0 0 {name=M7 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 250 0 1 {name=l77 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1720 310 0 1 {name=l78 sig_type=std_logic lab=mira}
C {devices/lab_pin.sym} 1720 280 0 1 {name=l79 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 1680 280 0 0 {name=l80 sig_type=std_logic lab=vbpc}
T {own well, low VSG at ss} 1640 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 280 0 0 {name=M8 L=0.5 W=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 250 0 1 {name=l81 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2060 310 0 1 {name=l82 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2060 280 0 1 {name=l83 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l84 sig_type=std_logic lab=vbpc}
T {own well, low VSG at ss} 1980 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 560 0 0 {name=M9 L=0.5 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 530 0 1 {name=l85 sig_type=std_logic lab=mira}
C {devices/lab_pin.sym} 1720 590 0 1 {name=l86 sig_type=std_logic lab=casa}
C {devices/lab_pin.sym} 1720 560 0 1 {name=l87 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1680 560 0 0 {name=l88 sig_type=std_logic lab=vbnc}
T {matches M10} 1640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 560 0 0 {name=M10 L=0.5 W=80 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 530 0 1 {name=l89 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 2060 590 0 1 {name=l90 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 2060 560 0 1 {name=l91 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2020 560 0 0 {name=l92 sig_type=std_logic lab=vbnc}
T {wide, gm sets C1 pole} 1980 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 840 0 0 {name=M11 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l93 sig_type=std_logic lab=casa}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l94 sig_type=std_logic lab=dega}
C {devices/lab_pin.sym} 1720 840 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l96 sig_type=std_logic lab=mira}
T {W=8 keeps mira low for M7 at 1.62 V, R1 for noise} 1640 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 840 0 0 {name=M12 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 810 0 1 {name=l97 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 2060 870 0 1 {name=l98 sig_type=std_logic lab=degb}
C {devices/lab_pin.sym} 2060 840 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2020 840 0 0 {name=l100 sig_type=std_logic lab=mira}
T {matches M11} 1980 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2380 280 0 0 {name=M1 L=3 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 250 0 1 {name=l101 sig_type=std_logic lab=foldb}
C {devices/lab_pin.sym} 2400 310 0 1 {name=l102 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2400 280 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2360 280 0 0 {name=l104 sig_type=std_logic lab=inp}
T {LVT, large area for flicker} 2320 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 280 0 0 {name=M2 L=3 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 250 0 1 {name=l105 sig_type=std_logic lab=folda}
C {devices/lab_pin.sym} 2740 310 0 1 {name=l106 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2740 280 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2700 280 0 0 {name=l108 sig_type=std_logic lab=inn}
T {inverting input, tied to out by the parent} 2660 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 840 0 0 {name=M3[9:0] L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 810 0 1 {name=l109 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2400 870 0 1 {name=l110 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2400 840 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2360 840 0 0 {name=l112 sig_type=std_logic lab=vbn}
T {10 units, 4.6 uA tail} 2320 890 0 0 0.2 0.2 {}
T {----------------------------------------
output stage
----------------------------------------} 3400 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M13 L=0.5 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3420 30 0 1 {name=l114 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3420 0 0 1 {name=l115 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l116 sig_type=std_logic lab=gate}
T {wide for low VSG at ss, -40 C} 3340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 840 0 0 {name=M14[2:0] L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3420 810 0 1 {name=l117 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3420 870 0 1 {name=l118 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3420 840 0 1 {name=l119 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3380 840 0 0 {name=l120 sig_type=std_logic lab=ibias}
T {3 units of M20, 7.5 uA} 3340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 280 0 0 {name=C1[3:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3740 250 0 1 {name=l121 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 3740 310 0 1 {name=l122 sig_type=std_logic lab=out}
T {4 x 0.98 pF, 2 x 2 array, into cascode source} 3680 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3740 560 0 0 {name=C5 model=cap_mim_m3_1 W=12.25 L=12.25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3740 530 0 1 {name=l135 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3740 590 0 1 {name=l136 sig_type=std_logic lab=casb}
T {0.3 pF supply feed-forward} 3680 610 0 0 0.2 0.2 {}
T {C5 draws from casb, through M10, the current that the ground capacitance of the
output-device gate needs to follow a falling VDDA, so the first stage does not have
to. Without it VREF sat 0.9 mV low while VDDA fell at 0.21 V/us (ss_cold). At 0.3 pF
the first excursion of a 0.39 V/us fall stays within 0.8 mV at ff_hot.} 3680 1080 0 0 0.2 0.2 {}
T {26 kOhm, 0.11 V at 4 uA; eight units as drawn, each end pair counted} 1640 1170 0 0 0.2 0.2 {}
T {matches R1} 1980 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4740 0 0 0 {name=M41 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4760 -30 0 1 {name=l149 sig_type=std_logic lab=mira}
C {devices/lab_pin.sym} 4760 30 0 1 {name=l150 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 4760 0 0 1 {name=l151 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 4720 0 0 0 {name=l152 sig_type=std_logic lab=enb}
T {mirror gate low} 4680 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 560 0 0 {name=M42 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4420 530 0 1 {name=l153 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4420 590 0 1 {name=l154 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 4420 560 0 1 {name=l155 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 4380 560 0 0 {name=l156 sig_type=std_logic lab=vbn}
T {one tail unit, sinks 2x M43} 4340 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 280 0 0 {name=M43 L=8 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4420 250 0 1 {name=l157 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4420 310 0 1 {name=l158 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4420 280 0 1 {name=l159 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4380 280 0 0 {name=l160 sig_type=std_logic lab=vbp}
T {M25 size, half of M22; W=1 has no valid ss bin} 4340 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4740 280 0 0 {name=M44 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4760 250 0 1 {name=l161 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4760 310 0 1 {name=l162 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4760 280 0 1 {name=l163 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4720 280 0 0 {name=l164 sig_type=std_logic lab=en}
T {hold high while off} 4680 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5080 280 0 0 {name=M45 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5100 250 0 1 {name=l165 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5100 310 0 1 {name=l166 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 5100 280 0 1 {name=l167 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 5060 280 0 0 {name=l168 sig_type=std_logic lab=hold}
T {release inverter} 5020 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5080 560 0 0 {name=M46 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5100 530 0 1 {name=l169 sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 5100 590 0 1 {name=l170 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 5100 560 0 1 {name=l171 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 5060 560 0 0 {name=l172 sig_type=std_logic lab=hold}
T {release inverter} 5020 610 0 0 0.2 0.2 {}
T {M35 keeps the output device off until the tail bias is up. While the bias
nodes come up, the folding current charges mira before the NMOS cascodes
conduct, and the mirror then pulls the output gate down and VREF overshoots.
M42 pulls hold low only once vbn carries the tail bias, and rel then lets the
loop take the gate with every branch biased. M23 copies vbpc, which settles
within 0.3 us of en, so the cascodes conduct before the folding sources.} 4340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 1120 0 0 {name=R1A W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 1090 0 1 {name=l173 sig_type=std_logic lab=dega}
C {devices/lab_pin.sym} 1680 1120 0 0 {name=l174 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1700 1150 0 1 {name=l175 sig_type=std_logic lab=dega_1}
C {sky130_fd_pr/res_high_po.sym} 1760 1120 0 0 {name=R1B W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 1090 0 1 {name=l176 sig_type=std_logic lab=dega_1}
C {devices/lab_pin.sym} 1740 1120 0 0 {name=l177 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1760 1150 0 1 {name=l178 sig_type=std_logic lab=dega_2}
C {sky130_fd_pr/res_high_po.sym} 1820 1120 0 0 {name=R1C W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1090 0 1 {name=l179 sig_type=std_logic lab=dega_2}
C {devices/lab_pin.sym} 1800 1120 0 0 {name=l180 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l181 sig_type=std_logic lab=dega_3}
C {sky130_fd_pr/res_high_po.sym} 1880 1120 0 0 {name=R1D W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 1090 0 1 {name=l182 sig_type=std_logic lab=dega_3}
C {devices/lab_pin.sym} 1860 1120 0 0 {name=l183 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1880 1150 0 1 {name=l184 sig_type=std_logic lab=dega_4}
C {sky130_fd_pr/res_high_po.sym} 1940 1120 0 0 {name=R1E W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1940 1090 0 1 {name=l185 sig_type=std_logic lab=dega_4}
C {devices/lab_pin.sym} 1920 1120 0 0 {name=l186 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1940 1150 0 1 {name=l187 sig_type=std_logic lab=dega_5}
C {sky130_fd_pr/res_high_po.sym} 2000 1120 0 0 {name=R1F W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1090 0 1 {name=l188 sig_type=std_logic lab=dega_5}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l189 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2000 1150 0 1 {name=l190 sig_type=std_logic lab=dega_6}
C {sky130_fd_pr/res_high_po.sym} 2060 1120 0 0 {name=R1G W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2060 1090 0 1 {name=l191 sig_type=std_logic lab=dega_6}
C {devices/lab_pin.sym} 2040 1120 0 0 {name=l192 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2060 1150 0 1 {name=l193 sig_type=std_logic lab=dega_7}
C {sky130_fd_pr/res_high_po.sym} 2120 1120 0 0 {name=R1H W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 1090 0 1 {name=l194 sig_type=std_logic lab=dega_7}
C {devices/lab_pin.sym} 2100 1120 0 0 {name=l195 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l196 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/res_high_po.sym} 2040 1120 0 0 {name=R2A W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 1090 0 1 {name=l197 sig_type=std_logic lab=degb}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l198 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2040 1150 0 1 {name=l199 sig_type=std_logic lab=degb_1}
C {sky130_fd_pr/res_high_po.sym} 2100 1120 0 0 {name=R2B W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1090 0 1 {name=l200 sig_type=std_logic lab=degb_1}
C {devices/lab_pin.sym} 2080 1120 0 0 {name=l201 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2100 1150 0 1 {name=l202 sig_type=std_logic lab=degb_2}
C {sky130_fd_pr/res_high_po.sym} 2160 1120 0 0 {name=R2C W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 1090 0 1 {name=l203 sig_type=std_logic lab=degb_2}
C {devices/lab_pin.sym} 2140 1120 0 0 {name=l204 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2160 1150 0 1 {name=l205 sig_type=std_logic lab=degb_3}
C {sky130_fd_pr/res_high_po.sym} 2220 1120 0 0 {name=R2D W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2220 1090 0 1 {name=l206 sig_type=std_logic lab=degb_3}
C {devices/lab_pin.sym} 2200 1120 0 0 {name=l207 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2220 1150 0 1 {name=l208 sig_type=std_logic lab=degb_4}
C {sky130_fd_pr/res_high_po.sym} 2280 1120 0 0 {name=R2E W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 1090 0 1 {name=l209 sig_type=std_logic lab=degb_4}
C {devices/lab_pin.sym} 2260 1120 0 0 {name=l210 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2280 1150 0 1 {name=l211 sig_type=std_logic lab=degb_5}
C {sky130_fd_pr/res_high_po.sym} 2340 1120 0 0 {name=R2F W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 1090 0 1 {name=l212 sig_type=std_logic lab=degb_5}
C {devices/lab_pin.sym} 2320 1120 0 0 {name=l213 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2340 1150 0 1 {name=l214 sig_type=std_logic lab=degb_6}
C {sky130_fd_pr/res_high_po.sym} 2400 1120 0 0 {name=R2G W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 1090 0 1 {name=l215 sig_type=std_logic lab=degb_6}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l216 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2400 1150 0 1 {name=l217 sig_type=std_logic lab=degb_7}
C {sky130_fd_pr/res_high_po.sym} 2460 1120 0 0 {name=R2H W=1.41 L=13.105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2460 1090 0 1 {name=l218 sig_type=std_logic lab=degb_7}
C {devices/lab_pin.sym} 2440 1120 0 0 {name=l219 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2460 1150 0 1 {name=l220 sig_type=std_logic lab=vssa}
