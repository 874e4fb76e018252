v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in_p}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=in_n}
C {opin.sym} -600 -320 0 0 {name=p3 lab=sd}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=ibias}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vss}
T {PREAMPLIFIER} 0 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -800 0 0 {name=R1 L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} -20 -800 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R1, R2 29 kohm, 0.35 x 28: gain 5.5, pole near 600 MHz} 40 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -800 0 0 {name=R2 L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -830 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -770 0 0 {name=l5 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 780 -800 0 0 {name=l6 sig_type=std_logic lab=vss}
T {} 840 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l7 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 20 -470 0 0 {name=l8 sig_type=std_logic lab=pre_tail}
C {lab_pin.sym} -20 -500 0 0 {name=l9 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 -500 0 0 {name=l10 sig_type=std_logic lab=vss}
T {M1, M2 4/0.15: about 6 fF on each CTLE output} 60 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -530 0 0 {name=l11 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 820 -470 0 0 {name=l12 sig_type=std_logic lab=pre_tail}
C {lab_pin.sym} 780 -500 0 0 {name=l13 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 820 -500 0 0 {name=l14 sig_type=std_logic lab=vss}
T {} 860 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l15 sig_type=std_logic lab=pre_tail}
C {lab_pin.sym} 20 -170 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {M3 tail, 40 uA, two units of M0} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M0 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -170 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -200 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 -200 0 0 {name=l22 sig_type=std_logic lab=vss}
T {M0 20 uA diode, unit of every mirror. L = 1 um keeps the threshold, hysteresis and tail copies within about 1 %} 860 -240 0 0 0.2 0.2 {}
C {capa.sym} -300 -500 0 0 {name=Cw1 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} -300 -530 0 0 {name=l23 sig_type=std_logic lab=in_p}
C {lab_pin.sym} -300 -470 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Cw1, Cw2 wire estimate, route from the ctle nodes} -260 -540 0 0 0.2 0.2 {}
C {capa.sym} 1200 -500 0 0 {name=Cw2 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1200 -530 0 0 {name=l25 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1200 -470 0 0 {name=l26 sig_type=std_logic lab=vss}
T {} 1240 -540 0 0 0.2 0.2 {}
T {COUPLING} 1600 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -800 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -830 0 0 {name=l27 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 1600 -770 0 0 {name=l28 sig_type=std_logic lab=gate_p}
T {C2, C3 0.52 pF, 16 x 16: with R5, R6 a 1.2 MHz corner, so no DC level asserts or holds sd} 1640 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -800 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -830 0 0 {name=l29 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 2400 -770 0 0 {name=l30 sig_type=std_logic lab=gate_n}
T {} 2440 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 -500 0 0 {name=R5 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -530 0 0 {name=l31 sig_type=std_logic lab=bias_rect}
C {lab_pin.sym} 1600 -470 0 0 {name=l32 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 1580 -500 0 0 {name=l33 sig_type=std_logic lab=vss}
T {R5, R6 258 kohm, 0.35 x 35: hold both follower gates at the reference gate} 1640 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2400 -500 0 0 {name=R6 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -530 0 0 {name=l34 sig_type=std_logic lab=bias_rect}
C {lab_pin.sym} 2400 -470 0 0 {name=l35 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 2380 -500 0 0 {name=l36 sig_type=std_logic lab=vss}
T {} 2440 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 -800 0 0 {name=R3 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -830 0 0 {name=l37 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 3200 -770 0 0 {name=l38 sig_type=std_logic lab=bias_rect}
C {lab_pin.sym} 3180 -800 0 0 {name=l39 sig_type=std_logic lab=vss}
T {R3, R4 369 kohm, 0.35 x 50: the preamplifier's common mode, without loading its 29 kohm outputs, biases the rectifier} 3240 -840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3200 -500 0 0 {name=R4 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -530 0 0 {name=l40 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 3200 -470 0 0 {name=l41 sig_type=std_logic lab=bias_rect}
C {lab_pin.sym} 3180 -500 0 0 {name=l42 sig_type=std_logic lab=vss}
T {} 3240 -540 0 0 0.2 0.2 {}
T {RECTIFIER} 0 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M4 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l44 sig_type=std_logic lab=rect}
C {lab_pin.sym} -20 300 0 0 {name=l45 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 20 300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {M4, M5 followers, 8/0.5: the higher gate takes the tail, so the rectifier is full wave} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M5 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 330 0 0 {name=l48 sig_type=std_logic lab=rect}
C {lab_pin.sym} 780 300 0 0 {name=l49 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} 820 300 0 0 {name=l50 sig_type=std_logic lab=vss}
T {} 860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M6 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l51 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1620 330 0 0 {name=l52 sig_type=std_logic lab=rect}
C {lab_pin.sym} 1580 300 0 0 {name=l53 sig_type=std_logic lab=bias_rect}
C {lab_pin.sym} 1620 300 0 0 {name=l54 sig_type=std_logic lab=vss}
T {M6 reference, twice M4 and M5 together: two thirds of the tail on an idle line, less as the signal grows} 1660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M9 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l55 sig_type=std_logic lab=rect}
C {lab_pin.sym} 820 630 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l57 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=vss}
T {M9 rectifier tail, 40 uA} 860 560 0 0 0.2 0.2 {}
T {COMPARISON} 2400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MP1 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l59 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2420 270 0 0 {name=l60 sig_type=std_logic lab=ref_foot}
C {lab_pin.sym} 2380 300 0 0 {name=l61 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2420 300 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {MP1, MP2 low-Vt mirror of the reference current. A standard pfet diode takes most of the supply at ff and -40 C and would put M6 in triode. L = 1 um leaves M6 about 0.3 V of drain there} 2460 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 300 0 0 {name=MP2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 330 0 0 {name=l63 sig_type=std_logic lab=compare}
C {lab_pin.sym} 3220 270 0 0 {name=l64 sig_type=std_logic lab=compare_foot}
C {lab_pin.sym} 3180 300 0 0 {name=l65 sig_type=std_logic lab=ref}
C {lab_pin.sym} 3220 300 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {} 3260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2400 20 0 0 {name=R7 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -10 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 50 0 0 {name=l68 sig_type=std_logic lab=ref_foot}
C {lab_pin.sym} 2380 20 0 0 {name=l69 sig_type=std_logic lab=vss}
T {R7, R8 10 kohm, 0.69 x 24: 0.2 V of degeneration, against the low-Vt pair's threshold mismatch} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3200 20 0 0 {name=R8 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -10 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 50 0 0 {name=l71 sig_type=std_logic lab=compare_foot}
C {lab_pin.sym} 3180 20 0 0 {name=l72 sig_type=std_logic lab=vss}
T {} 3240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 650 0 0 {name=M7 L=1 W=7.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 620 0 0 {name=l73 sig_type=std_logic lab=compare}
C {lab_pin.sym} 3220 680 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 650 0 0 {name=l75 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3220 650 0 0 {name=l76 sig_type=std_logic lab=vss}
T {M7 threshold sink, 18.5 uA: compare falls and sd asserts once the reference drops below it} 3260 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 500 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 470 0 0 {name=l77 sig_type=std_logic lab=compare}
C {lab_pin.sym} 4020 530 0 0 {name=l78 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 3980 500 0 0 {name=l79 sig_type=std_logic lab=sd}
C {lab_pin.sym} 4020 500 0 0 {name=l80 sig_type=std_logic lab=vss}
T {M8 closes the hysteresis while sd is high} 4060 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 800 0 0 {name=M10 L=1 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 770 0 0 {name=l81 sig_type=std_logic lab=hyst}
C {lab_pin.sym} 4020 830 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3980 800 0 0 {name=l83 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4020 800 0 0 {name=l84 sig_type=std_logic lab=vss}
T {M10 hysteresis, 2 uA: sd releases once the reference is back above 20.5 uA} 4060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 350 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 4600 320 0 0 {name=l85 sig_type=std_logic lab=compare}
C {lab_pin.sym} 4600 380 0 0 {name=l86 sig_type=std_logic lab=vss}
T {C1 50 fF, 5 x 5: averages the current difference over a few bits. More lets sd assert later and raises the threshold} 4640 310 0 0 0.2 0.2 {}
T {OUTPUT} 5200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 250 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 280 0 0 {name=l87 sig_type=std_logic lab=sd}
C {lab_pin.sym} 5220 220 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5180 250 0 0 {name=l89 sig_type=std_logic lab=compare}
C {lab_pin.sym} 5220 250 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {MP3, M11 drive sd to the logic's synchroniser. Each edge of sd moves the hysteresis current, so sd switches cleanly} 5260 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 550 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 520 0 0 {name=l91 sig_type=std_logic lab=sd}
C {lab_pin.sym} 5220 580 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5180 550 0 0 {name=l93 sig_type=std_logic lab=compare}
C {lab_pin.sym} 5220 550 0 0 {name=l94 sig_type=std_logic lab=vss}
T {} 5260 510 0 0 0.2 0.2 {}
C {capa.sym} 5700 550 0 0 {name=Cw3 m=1 value=20f lvs_ignore=open}
C {lab_pin.sym} 5700 520 0 0 {name=l95 sig_type=std_logic lab=sd}
C {lab_pin.sym} 5700 580 0 0 {name=l96 sig_type=std_logic lab=vss}
T {Cw3 wire estimate, route to the logic} 5740 510 0 0 0.2 0.2 {}
