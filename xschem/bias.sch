v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=iref}
C {opin.sym} -300 -570 0 0 {name=p2 lab=ibias_ctle}
C {opin.sym} -300 -540 0 0 {name=p3 lab=ibias_lim}
C {opin.sym} -300 -510 0 0 {name=p4 lab=ibias_int}
C {opin.sym} -300 -480 0 0 {name=p5 lab=ibias_buf}
C {opin.sym} -300 -450 0 0 {name=p6 lab=ibias_inj}
C {opin.sym} -300 -420 0 0 {name=p7 lab=ibias_dac}
C {opin.sym} -300 -390 0 0 {name=p8 lab=ibias_sd}
C {iopin.sym} -300 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -330 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=MN2 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -30 0 0 {name=l5 lab=pgate}
C {lab_pin.sym} 100 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 140 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -200 0 0 {name=MP1 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 -230 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 100 -200 0 0 {name=l10 lab=pgate}
C {lab_pin.sym} 140 -170 0 0 {name=l11 lab=pgate}
C {lab_pin.sym} 140 -200 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=MP2 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l14 lab=pgate}
C {lab_pin.sym} 260 -170 0 0 {name=l15 lab=ibias_ctle}
C {lab_pin.sym} 260 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 -200 0 0 {name=MP3 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 340 -200 0 0 {name=l18 lab=pgate}
C {lab_pin.sym} 380 -170 0 0 {name=l19 lab=ibias_lim}
C {lab_pin.sym} 380 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=MP4 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 460 -200 0 0 {name=l22 lab=pgate}
C {lab_pin.sym} 500 -170 0 0 {name=l23 lab=ibias_int}
C {lab_pin.sym} 500 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP5 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 620 -170 0 0 {name=l27 lab=ibias_buf}
C {lab_pin.sym} 620 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=MP6 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 700 -200 0 0 {name=l30 lab=pgate}
C {lab_pin.sym} 740 -170 0 0 {name=l31 lab=ibias_inj}
C {lab_pin.sym} 740 -200 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 -200 0 0 {name=MP7 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l34 lab=pgate}
C {lab_pin.sym} 860 -170 0 0 {name=l35 lab=ibias_dac}
C {lab_pin.sym} 860 -200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=MP8 L=2 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 940 -200 0 0 {name=l40 lab=pgate}
C {lab_pin.sym} 980 -170 0 0 {name=l41 lab=ibias_sd}
C {lab_pin.sym} 980 -200 0 0 {name=l42 lab=vdd}
T {20 um / 2 um nfet diode, about 0.1 V of overdrive at 20 uA so iref sits near 0.65 V. MN2 copies it 1:1 into the pfet diode.} -40 80 0 0 0.2 0.2 {}
T {40 um / 2 um pfets, 1:1 from MP1. Long L holds the copy within 1.2 % as an output moves over 0.4 to 1.1 V, and the output stays in saturation up to 1.1 V at 1.71 V supply.} 100 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -420 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -450 0 0 {name=l37 lab=pgate}
C {lab_pin.sym} 120 -390 0 0 {name=l38 lab=vdd}
T {0.8 pF holds the mirror gate steady against switching loads.} 160 -440 0 0 0.2 0.2 {}
T {MP8 feeds the signal detect's 20 uA diode, which mirrors it into its preamplifier, rectifier and threshold.} 900 -120 0 0 0.2 0.2 {}
