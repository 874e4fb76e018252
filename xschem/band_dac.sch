v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=code4}
C {ipin.sym} -300 140 0 0 {name=p2 lab=code3}
C {ipin.sym} -300 180 0 0 {name=p3 lab=code2}
C {ipin.sym} -300 220 0 0 {name=p4 lab=code1}
C {ipin.sym} -300 260 0 0 {name=p5 lab=code0}
C {iopin.sym} -300 300 0 0 {name=p6 lab=iref}
C {opin.sym} -300 340 0 0 {name=p7 lab=iout}
C {iopin.sym} -300 380 0 0 {name=p8 lab=iscale}
C {iopin.sym} -300 420 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 460 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MREF L=2 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 200 0 0 {name=l2 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {iref diode, 16 units so one unit carries 1.25 uA} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MOFFSET L=2 W=1 nf=1 mult=28 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 540 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {28 units always on, so one band step stays under 4 % of f at code 0} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=MBIT0 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l9 sig_type=std_logic lab=node0}
C {lab_pin.sym} 920 200 0 0 {name=l10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 960 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {code0 weight, 1 unit} 980 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 200 0 0 {name=MSWITCH0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 170 0 0 {name=l13 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 1340 200 0 0 {name=l14 sig_type=std_logic lab=code0}
C {lab_pin.sym} 1380 230 0 0 {name=l15 sig_type=std_logic lab=node0}
C {lab_pin.sym} 1380 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {series switch scaled with the weight} 1400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 200 0 0 {name=MBIT1 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l17 sig_type=std_logic lab=node1}
C {lab_pin.sym} 1760 200 0 0 {name=l18 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1800 230 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MSWITCH1 L=0.15 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l21 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 2180 200 0 0 {name=l22 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2220 230 0 0 {name=l23 sig_type=std_logic lab=node1}
C {lab_pin.sym} 2220 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MBIT2 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l25 sig_type=std_logic lab=node2}
C {lab_pin.sym} 80 400 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 430 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MSWITCH2 L=0.15 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l29 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 500 400 0 0 {name=l30 sig_type=std_logic lab=code2}
C {lab_pin.sym} 540 430 0 0 {name=l31 sig_type=std_logic lab=node2}
C {lab_pin.sym} 540 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=MBIT3 L=2 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l33 sig_type=std_logic lab=node3}
C {lab_pin.sym} 920 400 0 0 {name=l34 sig_type=std_logic lab=iref}
C {lab_pin.sym} 960 430 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=MSWITCH3 L=0.15 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 370 0 0 {name=l37 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 1340 400 0 0 {name=l38 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1380 430 0 0 {name=l39 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1380 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1780 400 0 0 {name=MBIT4 L=2 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l41 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1760 400 0 0 {name=l42 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1800 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MSWITCH4 L=0.15 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 370 0 0 {name=l45 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 2180 400 0 0 {name=l46 sig_type=std_logic lab=code4}
C {lab_pin.sym} 2220 430 0 0 {name=l47 sig_type=std_logic lab=node4}
C {lab_pin.sym} 2220 400 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MSCALE L=1 W=0.5 nf=1 mult=236 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 630 0 0 {name=l49 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 80 600 0 0 {name=l50 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 120 570 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {iscale diode, 236 units so one unit is a fine LSB, 255 LSB being 0.3 of the band current} 140 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MOUT L=1 W=0.5 nf=1 mult=850 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l53 sig_type=std_logic lab=iout}
C {lab_pin.sym} 500 600 0 0 {name=l54 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 540 570 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {band output, ratio 3.6 to the iscale diode, 750 MHz near band 10 at tt} 560 540 0 0 0.2 0.2 {}
C {capa.sym} 940 600 0 0 {name=CWS m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 940 570 0 0 {name=l57 sig_type=std_logic lab=iscale}
C {lab_pin.sym} 940 630 0 0 {name=l58 sig_type=std_logic lab=vss}
T {iscale line to fine_dac and bbpd, 200 um} 980 540 0 0 0.2 0.2 {}
