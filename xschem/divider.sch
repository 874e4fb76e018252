v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 60 0 0 {name=p2 lab=clk_div2}
C {opin.sym} -400 120 0 0 {name=p3 lab=clk_div4}
C {iopin.sym} -400 180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPH1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=H_m1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {toggle flop, no reset: y is precharged every cycle, so no state can hold mid-rail} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPH2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=H_m1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=H_x}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=H_x}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPH3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=H_y}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNH2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=H_y}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=H_x}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=H_m2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MNH3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=H_m2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPH4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=H_y}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNH4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=H_m3}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MNH5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=H_m3}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=H_y}
C {lab_pin.sym} 820 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNB2a L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=b2}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {light load on the dynamic qb node} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPB2a L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 420 630 0 0 {name=l43 sig_type=std_logic lab=b2}
C {lab_pin.sym} 420 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNB2b L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l45 sig_type=std_logic lab=clk_div2}
C {lab_pin.sym} 780 600 0 0 {name=l46 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 630 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {drives the /4 flop and the div2 wire} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPB2b L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l50 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 630 0 0 {name=l51 sig_type=std_logic lab=clk_div2}
C {lab_pin.sym} 1220 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MPQ1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l54 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 20 930 0 0 {name=l55 sig_type=std_logic lab=Q_m1}
C {lab_pin.sym} 20 900 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MPQ2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l57 sig_type=std_logic lab=Q_m1}
C {lab_pin.sym} 380 900 0 0 {name=l58 sig_type=std_logic lab=clk_div2}
C {lab_pin.sym} 420 930 0 0 {name=l59 sig_type=std_logic lab=Q_x}
C {lab_pin.sym} 420 900 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNQ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l61 sig_type=std_logic lab=Q_x}
C {lab_pin.sym} 780 900 0 0 {name=l62 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 820 930 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPQ3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l66 sig_type=std_logic lab=clk_div2}
C {lab_pin.sym} 1220 930 0 0 {name=l67 sig_type=std_logic lab=Q_y}
C {lab_pin.sym} 1220 900 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNQ2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l69 sig_type=std_logic lab=Q_y}
C {lab_pin.sym} 1580 900 0 0 {name=l70 sig_type=std_logic lab=Q_x}
C {lab_pin.sym} 1620 930 0 0 {name=l71 sig_type=std_logic lab=Q_m2}
C {lab_pin.sym} 1620 900 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MNQ3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l73 sig_type=std_logic lab=Q_m2}
C {lab_pin.sym} 1980 900 0 0 {name=l74 sig_type=std_logic lab=clk_div2}
C {lab_pin.sym} 2020 930 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPQ4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l78 sig_type=std_logic lab=Q_y}
C {lab_pin.sym} 20 1230 0 0 {name=l79 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 20 1200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNQ4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l81 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 380 1200 0 0 {name=l82 sig_type=std_logic lab=clk_div2}
C {lab_pin.sym} 420 1230 0 0 {name=l83 sig_type=std_logic lab=Q_m3}
C {lab_pin.sym} 420 1200 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNQ5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l85 sig_type=std_logic lab=Q_m3}
C {lab_pin.sym} 780 1200 0 0 {name=l86 sig_type=std_logic lab=Q_y}
C {lab_pin.sym} 820 1230 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNB4a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l89 sig_type=std_logic lab=b4}
C {lab_pin.sym} -20 1500 0 0 {name=l90 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 20 1530 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPB4a L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l94 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 420 1530 0 0 {name=l95 sig_type=std_logic lab=b4}
C {lab_pin.sym} 420 1500 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNB4b L=0.15 W=3.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l97 sig_type=std_logic lab=clk_div4}
C {lab_pin.sym} 780 1500 0 0 {name=l98 sig_type=std_logic lab=b4}
C {lab_pin.sym} 820 1530 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l100 sig_type=std_logic lab=vss}
T {drives 16 word flop clocks in the two deserializers (about 85 fF)} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPB4b L=0.15 W=6.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l102 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1220 1530 0 0 {name=l103 sig_type=std_logic lab=clk_div4}
C {lab_pin.sym} 1220 1500 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {capa.sym} 0 1800 0 0 {name=Cw1 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 0 1770 0 0 {name=l105 sig_type=std_logic lab=clk_div2}
C {lab_pin.sym} 0 1830 0 0 {name=l106 sig_type=std_logic lab=vss}
T {div2 route to both deserializers} 40 1840 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=Cw2 m=1 value=25f lvs_ignore=open}
C {lab_pin.sym} 400 1770 0 0 {name=l107 sig_type=std_logic lab=clk_div4}
C {lab_pin.sym} 400 1830 0 0 {name=l108 sig_type=std_logic lab=vss}
T {div4 route to both deserializers} 440 1840 0 0 0.2 0.2 {}
