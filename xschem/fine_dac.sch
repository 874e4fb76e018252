v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=code7}
C {ipin.sym} -300 140 0 0 {name=p2 lab=code6}
C {ipin.sym} -300 180 0 0 {name=p3 lab=code5}
C {ipin.sym} -300 220 0 0 {name=p4 lab=code4}
C {ipin.sym} -300 260 0 0 {name=p5 lab=code3}
C {ipin.sym} -300 300 0 0 {name=p6 lab=code2}
C {ipin.sym} -300 340 0 0 {name=p7 lab=code1}
C {ipin.sym} -300 380 0 0 {name=p8 lab=code0}
C {iopin.sym} -300 420 0 0 {name=p9 lab=iref}
C {opin.sym} -300 460 0 0 {name=p10 lab=iout}
C {iopin.sym} -300 500 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 540 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MINVP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l1 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 80 200 0 0 {name=l2 sig_type=std_logic lab=code0}
C {lab_pin.sym} 120 170 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 200 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {code inverter, minimum size} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MINVN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=code0}
C {lab_pin.sym} 540 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 200 0 0 {name=MUNIT0 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 230 0 0 {name=l9 sig_type=std_logic lab=node0}
C {lab_pin.sym} 920 200 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 960 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {pfet units matched to the iscale diode, 1 for code0} 980 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=MSWITCH0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 230 0 0 {name=l13 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1340 200 0 0 {name=l14 sig_type=std_logic lab=codeb0}
C {lab_pin.sym} 1380 170 0 0 {name=l15 sig_type=std_logic lab=node0}
C {lab_pin.sym} 1380 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {switch, one finger per 8 units} 1400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 200 0 0 {name=MINVP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l17 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 1760 200 0 0 {name=l18 sig_type=std_logic lab=code1}
C {lab_pin.sym} 1800 170 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MINVN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l21 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 2180 200 0 0 {name=l22 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2220 230 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MUNIT1 L=1 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 0 0 {name=l25 sig_type=std_logic lab=node1}
C {lab_pin.sym} 80 400 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 370 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 400 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MSWITCH1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l29 sig_type=std_logic lab=iout}
C {lab_pin.sym} 500 400 0 0 {name=l30 sig_type=std_logic lab=codeb1}
C {lab_pin.sym} 540 370 0 0 {name=l31 sig_type=std_logic lab=node1}
C {lab_pin.sym} 540 400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 400 0 0 {name=MINVP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 430 0 0 {name=l33 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 920 400 0 0 {name=l34 sig_type=std_logic lab=code2}
C {lab_pin.sym} 960 370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 400 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=MINVN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 370 0 0 {name=l37 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 1340 400 0 0 {name=l38 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1380 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 400 0 0 {name=MUNIT2 L=1 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 430 0 0 {name=l41 sig_type=std_logic lab=node2}
C {lab_pin.sym} 1760 400 0 0 {name=l42 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1800 370 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 400 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MSWITCH2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 430 0 0 {name=l45 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2180 400 0 0 {name=l46 sig_type=std_logic lab=codeb2}
C {lab_pin.sym} 2220 370 0 0 {name=l47 sig_type=std_logic lab=node2}
C {lab_pin.sym} 2220 400 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MINVP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 630 0 0 {name=l49 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 80 600 0 0 {name=l50 sig_type=std_logic lab=code3}
C {lab_pin.sym} 120 570 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MINVN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l53 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 500 600 0 0 {name=l54 sig_type=std_logic lab=code3}
C {lab_pin.sym} 540 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 600 0 0 {name=MUNIT3 L=1 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 630 0 0 {name=l57 sig_type=std_logic lab=node3}
C {lab_pin.sym} 920 600 0 0 {name=l58 sig_type=std_logic lab=iref}
C {lab_pin.sym} 960 570 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 600 0 0 {name=MSWITCH3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 630 0 0 {name=l61 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1340 600 0 0 {name=l62 sig_type=std_logic lab=codeb3}
C {lab_pin.sym} 1380 570 0 0 {name=l63 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1380 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1780 600 0 0 {name=MINVP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 630 0 0 {name=l65 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 1760 600 0 0 {name=l66 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1800 570 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 600 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=MINVN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=l69 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 2180 600 0 0 {name=l70 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2220 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MUNIT4 L=1 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 0 0 {name=l73 sig_type=std_logic lab=node4}
C {lab_pin.sym} 80 800 0 0 {name=l74 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 770 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 800 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MSWITCH4 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 830 0 0 {name=l77 sig_type=std_logic lab=iout}
C {lab_pin.sym} 500 800 0 0 {name=l78 sig_type=std_logic lab=codeb4}
C {lab_pin.sym} 540 770 0 0 {name=l79 sig_type=std_logic lab=node4}
C {lab_pin.sym} 540 800 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 800 0 0 {name=MINVP5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 830 0 0 {name=l81 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 920 800 0 0 {name=l82 sig_type=std_logic lab=code5}
C {lab_pin.sym} 960 770 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 800 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 800 0 0 {name=MINVN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 770 0 0 {name=l85 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 1340 800 0 0 {name=l86 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1380 830 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 800 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 800 0 0 {name=MUNIT5 L=1 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 830 0 0 {name=l89 sig_type=std_logic lab=node5}
C {lab_pin.sym} 1760 800 0 0 {name=l90 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1800 770 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 800 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 800 0 0 {name=MSWITCH5 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 830 0 0 {name=l93 sig_type=std_logic lab=iout}
C {lab_pin.sym} 2180 800 0 0 {name=l94 sig_type=std_logic lab=codeb5}
C {lab_pin.sym} 2220 770 0 0 {name=l95 sig_type=std_logic lab=node5}
C {lab_pin.sym} 2220 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MINVP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1030 0 0 {name=l97 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 80 1000 0 0 {name=l98 sig_type=std_logic lab=code6}
C {lab_pin.sym} 120 970 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1000 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1000 0 0 {name=MINVN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 970 0 0 {name=l101 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 500 1000 0 0 {name=l102 sig_type=std_logic lab=code6}
C {lab_pin.sym} 540 1030 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1000 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1000 0 0 {name=MUNIT6 L=1 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1030 0 0 {name=l105 sig_type=std_logic lab=node6}
C {lab_pin.sym} 920 1000 0 0 {name=l106 sig_type=std_logic lab=iref}
C {lab_pin.sym} 960 970 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1000 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1000 0 0 {name=MSWITCH6 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1030 0 0 {name=l109 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1340 1000 0 0 {name=l110 sig_type=std_logic lab=codeb6}
C {lab_pin.sym} 1380 970 0 0 {name=l111 sig_type=std_logic lab=node6}
C {lab_pin.sym} 1380 1000 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1000 0 0 {name=MINVP7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 1030 0 0 {name=l113 sig_type=std_logic lab=codeb7}
C {lab_pin.sym} 1760 1000 0 0 {name=l114 sig_type=std_logic lab=code7}
C {lab_pin.sym} 1800 970 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1000 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1000 0 0 {name=MINVN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 970 0 0 {name=l117 sig_type=std_logic lab=codeb7}
C {lab_pin.sym} 2180 1000 0 0 {name=l118 sig_type=std_logic lab=code7}
C {lab_pin.sym} 2220 1030 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1000 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MUNIT7 L=1 W=0.5 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1230 0 0 {name=l121 sig_type=std_logic lab=node7}
C {lab_pin.sym} 80 1200 0 0 {name=l122 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 1170 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1200 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {pfet units matched to the iscale diode, 128 for code7} 140 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MSWITCH7 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1230 0 0 {name=l125 sig_type=std_logic lab=iout}
C {lab_pin.sym} 500 1200 0 0 {name=l126 sig_type=std_logic lab=codeb7}
C {lab_pin.sym} 540 1170 0 0 {name=l127 sig_type=std_logic lab=node7}
C {lab_pin.sym} 540 1200 0 0 {name=l128 sig_type=std_logic lab=vdd}
