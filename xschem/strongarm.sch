v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 60 0 0 {name=p2 lab=in_n}
C {ipin.sym} -400 120 0 0 {name=p3 lab=clk}
C {opin.sym} -400 180 0 0 {name=p4 lab=q}
C {opin.sym} -400 240 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail sized so the input pair, not the tail, sets the integration current} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIp L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {3 um input pair, about 4.5 fF a side while evaluating, low kickback} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MIn L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MLp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {latch nfets, regeneration gm} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MLn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MKp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {latch pfets restore the losing side to vdd} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MKn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MRop L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 630 0 0 {name=l31 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 20 600 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {reset of the outputs while clk is low} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MRon L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 630 0 0 {name=l35 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 420 600 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MRxp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 630 0 0 {name=l39 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 820 600 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {reset of the input drains removes memory of the last decision} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MRxn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 630 0 0 {name=l43 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 1220 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNBp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l45 sig_type=std_logic lab=r_p}
C {lab_pin.sym} -20 900 0 0 {name=l46 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 20 930 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l48 sig_type=std_logic lab=vss}
T {inverted latch node for the pull-down of qb} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPBp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=l50 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 420 930 0 0 {name=l51 sig_type=std_logic lab=r_p}
C {lab_pin.sym} 420 900 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNBn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l53 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 780 900 0 0 {name=l54 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 820 930 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPBn L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l58 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 1220 930 0 0 {name=l59 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 1220 900 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MUq L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l62 sig_type=std_logic lab=o_p}
C {lab_pin.sym} 20 1230 0 0 {name=l63 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1200 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {q pull-up, one stage after o_p falls} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MDq L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 380 1200 0 0 {name=l66 sig_type=std_logic lab=r_n}
C {lab_pin.sym} 420 1230 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l68 sig_type=std_logic lab=vss}
T {q pull-down} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MUqb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l70 sig_type=std_logic lab=o_n}
C {lab_pin.sym} 820 1230 0 0 {name=l71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 1200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MDqb L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 sig_type=std_logic lab=r_p}
C {lab_pin.sym} 1220 1230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNHq L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} -20 1500 0 0 {name=l78 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1530 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l80 sig_type=std_logic lab=vss}
T {weak keeper holds q through the reset phase} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPHq L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l82 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 1530 0 0 {name=l83 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 1500 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNHqb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 1500 0 0 {name=l86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 1530 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPHqb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l90 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 1530 0 0 {name=l91 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 1500 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {capa.sym} 0 1800 0 0 {name=Cw1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 1770 0 0 {name=l93 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 1830 0 0 {name=l94 sig_type=std_logic lab=vss}
T {q route to the deserializer and bbpd} 40 1840 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=Cw2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 400 1770 0 0 {name=l95 sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 1830 0 0 {name=l96 sig_type=std_logic lab=vss}
T {qb route, balancing q} 440 1840 0 0 0.2 0.2 {}
