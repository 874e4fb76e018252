v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 -280 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 20 uA} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {split tail, 20 uA} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {split tail, 20 uA} 1080 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1580 30 0 0 {name=l15 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {input, gate only so the integrating capacitor sees no DC load} 1600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M4 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l17 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 2100 30 0 0 {name=l19 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 2100 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {input, gate only so the integrating capacitor sees no DC load} 2120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 300 0 0 {name=R1 W=0.69 L=17.7 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 0 330 0 0 {name=l22 sig_type=std_logic lab=source_n}
C {lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=vss}
T {degeneration 56 kohm, gain about 0.96 from the resistor ratio} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 520 300 0 0 {name=R2 W=0.69 L=10.1 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 270 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 330 0 0 {name=l25 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 500 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {load 32 kohm, output CM near 1.2 V for the injector gates} 560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 300 0 0 {name=R3 W=0.69 L=10.1 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 270 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 330 0 0 {name=l28 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1020 300 0 0 {name=l29 sig_type=std_logic lab=vss}
T {load 32 kohm, output CM near 1.2 V for the injector gates} 1080 220 0 0 0.2 0.2 {}
