v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -560 900 -560 {lab=vdd}
N 900 -560 900 -520 {lab=vdd}
N 900 -460 900 -400 {lab=load_top}
N 140 -400 300 -400 {lab=load_top}
N 300 -400 580 -400 {lab=load_top}
N 580 -400 700 -400 {lab=load_top}
N 700 -400 900 -400 {lab=load_top}
N 900 -400 1100 -400 {lab=load_top}
N 1100 -400 1220 -400 {lab=load_top}
N 1220 -400 1500 -400 {lab=load_top}
N 1500 -400 1660 -400 {lab=load_top}
N 140 -400 140 -360 {lab=load_top}
N 300 -400 300 -360 {lab=load_top}
N 580 -400 580 -360 {lab=load_top}
N 700 -400 700 -360 {lab=load_top}
N 1100 -400 1100 -360 {lab=load_top}
N 1220 -400 1220 -360 {lab=load_top}
N 1500 -400 1500 -360 {lab=load_top}
N 1660 -400 1660 -360 {lab=load_top}
N 140 -300 140 -260 {lab=out_n}
N 300 -300 300 -260 {lab=out_n}
N 580 -300 580 -260 {lab=out_n}
N 700 -300 700 -260 {lab=out_n}
N 1100 -300 1100 -260 {lab=out_p}
N 1220 -300 1220 -260 {lab=out_p}
N 1500 -300 1500 -260 {lab=out_p}
N 1660 -300 1660 -260 {lab=out_p}
N 140 -260 300 -260 {lab=out_n}
N 300 -260 580 -260 {lab=out_n}
N 580 -260 700 -260 {lab=out_n}
N 700 -260 700 -100 {lab=out_n}
N 700 -100 700 -30 {lab=out_n}
N 240 -100 300 -100 {lab=out_n}
N 300 -100 700 -100 {lab=out_n}
N 1100 -260 1220 -260 {lab=out_p}
N 1220 -260 1500 -260 {lab=out_p}
N 1500 -260 1660 -260 {lab=out_p}
N 1100 -260 1100 -100 {lab=out_p}
N 1100 -100 1100 -30 {lab=out_p}
N 1100 -100 1220 -100 {lab=out_p}
N 1220 -100 1260 -100 {lab=out_p}
N 740 0 800 0 {lab=in_p}
N 1000 0 1060 0 {lab=in_n}
N 700 30 700 100 {lab=tail}
N 700 100 900 100 {lab=tail}
N 900 100 1100 100 {lab=tail}
N 1100 30 1100 100 {lab=tail}
N 900 100 900 270 {lab=tail}
N 760 200 800 200 {lab=ibias}
N 800 200 800 240 {lab=ibias}
N 800 240 800 300 {lab=ibias}
N 700 240 700 270 {lab=ibias}
N 700 240 800 240 {lab=ibias}
N 740 300 800 300 {lab=ibias}
N 800 300 860 300 {lab=ibias}
N 40 500 100 500 {lab=vss}
N 100 500 680 500 {lab=vss}
N 680 500 700 500 {lab=vss}
N 700 500 900 500 {lab=vss}
N 900 500 920 500 {lab=vss}
N 920 500 1720 500 {lab=vss}
N 100 -490 100 -330 {lab=vss}
N 100 -330 100 -200 {lab=vss}
N 100 -200 100 0 {lab=vss}
N 100 0 100 500 {lab=vss}
N 100 -490 880 -490 {lab=vss}
N 100 -330 120 -330 {lab=vss}
N 280 -330 280 -200 {lab=vss}
N 600 -330 640 -330 {lab=vss}
N 640 -330 680 -330 {lab=vss}
N 640 -330 640 -200 {lab=vss}
N 100 -200 280 -200 {lab=vss}
N 280 -200 640 -200 {lab=vss}
N 1720 -330 1720 -200 {lab=vss}
N 1720 -200 1720 0 {lab=vss}
N 1720 0 1720 500 {lab=vss}
N 1680 -330 1720 -330 {lab=vss}
N 1120 -330 1160 -330 {lab=vss}
N 1160 -330 1200 -330 {lab=vss}
N 1160 -330 1160 -200 {lab=vss}
N 1160 -200 1520 -200 {lab=vss}
N 1520 -200 1720 -200 {lab=vss}
N 1520 -330 1520 -200 {lab=vss}
N 100 0 300 0 {lab=vss}
N 300 0 700 0 {lab=vss}
N 1100 0 1220 0 {lab=vss}
N 1220 0 1720 0 {lab=vss}
N 300 -40 300 0 {lab=vss}
N 1220 -40 1220 0 {lab=vss}
N 680 300 700 300 {lab=vss}
N 680 300 680 500 {lab=vss}
N 700 330 700 500 {lab=vss}
N 900 330 900 500 {lab=vss}
N 900 300 920 300 {lab=vss}
N 920 300 920 500 {lab=vss}
C {ipin.sym} 800 0 0 1 {name=p1 lab=in_p}
C {ipin.sym} 1000 0 0 0 {name=p2 lab=in_n}
C {opin.sym} 1260 -100 0 0 {name=p3 lab=out_p}
C {opin.sym} 240 -100 0 1 {name=p4 lab=out_n}
C {ipin.sym} 760 200 0 0 {name=p5 lab=ibias}
C {iopin.sym} 40 -560 0 1 {name=p6 lab=vdd}
C {iopin.sym} 40 500 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -490 0 0 {name=R1[15:0] L=4.70 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 140 -330 0 0 {name=R3[0] L=4.87 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -330 0 0 {name=R3[1] L=4.87 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 580 -330 0 1 {name=R3[2] L=4.87 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 -330 0 0 {name=R3[3] L=4.87 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 -330 0 1 {name=R2[0] L=4.87 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 -330 0 0 {name=R2[1] L=4.87 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -330 0 1 {name=R2[2] L=4.87 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1660 -330 0 1 {name=R2[3] L=4.87 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 1 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M3 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 1 {name=M0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 300 0 0 {name=M1 L=0.5 W=8 nf=2 mult=47 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1220 -70 0 0 {name=Cw1 m=1 value=10f lvs_ignore=open}
C {capa.sym} 300 -70 0 0 {name=Cw2 m=1 value=10f lvs_ignore=open}
T {R1 common load 85 ohm, 16 segments of 1.41 x 4.70,
drops 0.17 V so the output CM suits the slicers} 920 -610 0 0 0.2 0.2 {}
T {R3 load 350 ohm, 4 segments of 1.41 x 4.87,
gain 2.8 and 1.3 Vppd fully switched at tt} 140 -470 0 0 0.2 0.2 {}
T {R2 load 350 ohm, 4 segments of 1.41 x 4.87} 1240 -470 0 0 0.2 0.2 {}
T {Each resistor is drawn as parallel segments rather than one instance with m, because ngspice
drops m on the kit fixed-width resistor two subcircuit levels down.} 40 560 0 0 0.2 0.2 {}
T {R2 and R3 are drawn one segment a symbol, because xschem makes a bus of an unnamed net
that joins vector instances only.} 40 620 0 0 0.2 0.2 {}
T {M2, M3 input pair, gm about 9 mS at 1 mA} 780 -60 0 0 0.2 0.2 {}
T {M0 bias diode, 20 uA,
unit of the tail mirror} 520 350 0 0 0.2 0.2 {}
T {M1 tail, 94 units of the diode, 2 mA} 940 340 0 0 0.2 0.2 {}
T {Cw1, Cw2 wire estimate,
local output route} 1240 -50 0 0 0.2 0.2 {}
