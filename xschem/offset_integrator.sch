v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 -320 0 0 {name=p3 lab=int_p}
C {opin.sym} -400 -280 0 0 {name=p4 lab=int_n}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 20 uA} 40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M1 L=20 W=0.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {tail, two in series (L 40) to take about 1/150 of the diode current} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M16 L=20 W=0.6 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 1060 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tail, two in series (L 40) to take about 1/150 of the diode current} 1080 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M2 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 sig_type=std_logic lab=cm_mid_a}
C {lab_pin.sym} 1540 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1580 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {common-mode sense tail, half of the main tail} 1600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M17 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l17 sig_type=std_logic lab=cm_tail_a}
C {lab_pin.sym} 2060 0 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2100 30 0 0 {name=l19 sig_type=std_logic lab=cm_mid_a}
C {lab_pin.sym} 2100 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {common-mode sense tail, half of the main tail} 2120 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=cm_mid_b}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {common-mode sense tail, half of the main tail} 40 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=M18 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l25 sig_type=std_logic lab=cm_tail_b}
C {lab_pin.sym} 500 300 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 330 0 0 {name=l27 sig_type=std_logic lab=cm_mid_b}
C {lab_pin.sym} 540 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {common-mode sense tail, half of the main tail} 560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=M4 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l29 sig_type=std_logic lab=int_n}
C {lab_pin.sym} 1020 300 0 0 {name=l30 sig_type=std_logic lab=avg_p}
C {lab_pin.sym} 1060 330 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {input, 60 um2 for 3 mV (3 sigma), low gm for the loop corner} 1080 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=M5 L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l33 sig_type=std_logic lab=int_p}
C {lab_pin.sym} 1540 300 0 0 {name=l34 sig_type=std_logic lab=avg_n}
C {lab_pin.sym} 1580 330 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {input, 60 um2 for 3 mV (3 sigma), low gm for the loop corner} 1600 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 300 0 0 {name=M6 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2060 300 0 0 {name=l38 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2100 330 0 0 {name=l39 sig_type=std_logic lab=load_p}
C {lab_pin.sym} 2100 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {load, two in series (L 40) so its mismatch refers to the input at low gm} 2120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M7 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=load_p}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 630 0 0 {name=l43 sig_type=std_logic lab=int_p}
C {lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {load, two in series (L 40) so its mismatch refers to the input at low gm} 40 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M8 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l46 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 540 630 0 0 {name=l47 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 540 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {load, two in series (L 40) so its mismatch refers to the input at low gm} 560 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=M13 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l49 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 1020 600 0 0 {name=l50 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1060 630 0 0 {name=l51 sig_type=std_logic lab=int_n}
C {lab_pin.sym} 1060 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {load, two in series (L 40) so its mismatch refers to the input at low gm} 1080 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=M14 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 600 0 0 {name=l54 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1580 630 0 0 {name=l55 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} 1580 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {common-mode feedback diode, same stack as the loads} 1600 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 600 0 0 {name=M15 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l57 sig_type=std_logic lab=diode_mid}
C {lab_pin.sym} 2060 600 0 0 {name=l58 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2100 630 0 0 {name=l59 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2100 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {common-mode feedback diode, same stack as the loads} 2120 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M9 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l62 sig_type=std_logic lab=int_p}
C {lab_pin.sym} 20 930 0 0 {name=l63 sig_type=std_logic lab=cm_tail_a}
C {lab_pin.sym} 20 900 0 0 {name=l64 sig_type=std_logic lab=vss}
T {senses int_p, no resistive load on the integrator} 40 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=M10 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l65 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 500 900 0 0 {name=l66 sig_type=std_logic lab=vref}
C {lab_pin.sym} 540 930 0 0 {name=l67 sig_type=std_logic lab=cm_tail_a}
C {lab_pin.sym} 540 900 0 0 {name=l68 sig_type=std_logic lab=vss}
T {reference side feeds the diode, negative feedback} 560 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=M11 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 900 0 0 {name=l70 sig_type=std_logic lab=int_n}
C {lab_pin.sym} 1060 930 0 0 {name=l71 sig_type=std_logic lab=cm_tail_b}
C {lab_pin.sym} 1060 900 0 0 {name=l72 sig_type=std_logic lab=vss}
T {senses int_n, no resistive load on the integrator} 1080 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=M12 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l73 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1540 900 0 0 {name=l74 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1580 930 0 0 {name=l75 sig_type=std_logic lab=cm_tail_b}
C {lab_pin.sym} 1580 900 0 0 {name=l76 sig_type=std_logic lab=vss}
T {reference side feeds the diode, negative feedback} 1600 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2080 900 0 0 {name=R1 W=0.35 L=81 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 870 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 930 0 0 {name=l78 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2060 900 0 0 {name=l79 sig_type=std_logic lab=vss}
T {common-mode reference 0.6 vdd, 1.2 uA} 2120 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1200 0 0 {name=R2 W=0.35 L=122 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l80 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 1230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {common-mode reference 0.6 vdd, 1.2 uA} 40 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 520 1200 0 0 {name=R3 W=0.35 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 1170 0 0 {name=l83 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 520 1230 0 0 {name=l84 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 500 1200 0 0 {name=l85 sig_type=std_logic lab=vss}
T {averaging, 295 kohm a section} 560 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 1200 0 0 {name=R4 W=0.35 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 1170 0 0 {name=l86 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 1040 1230 0 0 {name=l87 sig_type=std_logic lab=avg_p}
C {lab_pin.sym} 1020 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {averaging, 295 kohm a section} 1080 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 1200 0 0 {name=R5 W=0.35 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 1170 0 0 {name=l89 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1560 1230 0 0 {name=l90 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1540 1200 0 0 {name=l91 sig_type=std_logic lab=vss}
T {averaging, 295 kohm a section} 1600 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2080 1200 0 0 {name=R6 W=0.35 L=40 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1170 0 0 {name=l92 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 2080 1230 0 0 {name=l93 sig_type=std_logic lab=avg_n}
C {lab_pin.sym} 2060 1200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {averaging, 295 kohm a section} 2120 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l95 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 0 1530 0 0 {name=l96 sig_type=std_logic lab=vss}
T {averaging, 0.52 pF, poles near 0.28 and 2.4 MHz with the input gate} 40 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1500 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l97 sig_type=std_logic lab=avg_p}
C {lab_pin.sym} 520 1530 0 0 {name=l98 sig_type=std_logic lab=vss}
T {averaging, 0.52 pF, poles near 0.28 and 2.4 MHz with the input gate} 560 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1500 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1470 0 0 {name=l99 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1040 1530 0 0 {name=l100 sig_type=std_logic lab=vss}
T {averaging, 0.52 pF, poles near 0.28 and 2.4 MHz with the input gate} 1080 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1500 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1470 0 0 {name=l101 sig_type=std_logic lab=avg_n}
C {lab_pin.sym} 1560 1530 0 0 {name=l102 sig_type=std_logic lab=vss}
T {averaging, 0.52 pF, poles near 0.28 and 2.4 MHz with the input gate} 1600 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1500 0 0 {name=C5 model=cap_mim_m3_1 W=26 L=26 MF=3 spiceprefix=X}
C {lab_pin.sym} 2080 1470 0 0 {name=l103 sig_type=std_logic lab=int_p}
C {lab_pin.sym} 2080 1530 0 0 {name=l104 sig_type=std_logic lab=vss}
T {integrating capacitor 4.1 pF, 22 kHz crossover with 1.4 uS of input gm} 2120 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C6 model=cap_mim_m3_1 W=26 L=26 MF=3 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l105 sig_type=std_logic lab=int_n}
C {lab_pin.sym} 0 1830 0 0 {name=l106 sig_type=std_logic lab=vss}
T {integrating capacitor 4.1 pF, 22 kHz crossover with 1.4 uS of input gm} 40 1720 0 0 0.2 0.2 {}
