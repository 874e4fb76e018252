v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -300 420 -300 {lab=vdd}
N 420 -300 820 -300 {lab=vdd}
N 420 -300 420 -230 {lab=vdd}
N 820 -300 820 -230 {lab=vdd}
N 420 -170 420 -100 {lab=out_n}
N 420 -100 420 -30 {lab=out_n}
N 240 -100 300 -100 {lab=out_n}
N 300 -100 420 -100 {lab=out_n}
N 820 -170 820 -100 {lab=out_p}
N 820 -100 820 -30 {lab=out_p}
N 820 -100 940 -100 {lab=out_p}
N 940 -100 980 -100 {lab=out_p}
N 460 0 520 0 {lab=in_p}
N 720 0 780 0 {lab=in_n}
N 420 30 420 70 {lab=source_p}
N 420 70 420 190 {lab=source_p}
N 420 190 420 370 {lab=source_p}
N 420 70 620 70 {lab=source_p}
N 420 190 620 190 {lab=source_p}
N 820 30 820 130 {lab=source_n}
N 820 130 820 250 {lab=source_n}
N 820 250 820 370 {lab=source_n}
N 620 130 820 130 {lab=source_n}
N 620 250 820 250 {lab=source_n}
N 280 300 320 300 {lab=ibias}
N 320 300 320 340 {lab=ibias}
N 320 340 320 400 {lab=ibias}
N 220 340 220 370 {lab=ibias}
N 220 340 320 340 {lab=ibias}
N 320 340 760 340 {lab=ibias}
N 760 340 760 400 {lab=ibias}
N 760 400 780 400 {lab=ibias}
N 260 400 320 400 {lab=ibias}
N 320 400 380 400 {lab=ibias}
N 100 600 150 600 {lab=vss}
N 150 600 220 600 {lab=vss}
N 220 600 420 600 {lab=vss}
N 420 600 440 600 {lab=vss}
N 440 600 560 600 {lab=vss}
N 560 600 820 600 {lab=vss}
N 820 600 1100 600 {lab=vss}
N 150 -200 150 0 {lab=vss}
N 150 0 150 400 {lab=vss}
N 150 400 150 600 {lab=vss}
N 150 -200 400 -200 {lab=vss}
N 1100 -200 1100 0 {lab=vss}
N 1100 0 1100 400 {lab=vss}
N 1100 400 1100 600 {lab=vss}
N 840 -200 1100 -200 {lab=vss}
N 150 0 300 0 {lab=vss}
N 300 0 420 0 {lab=vss}
N 820 0 940 0 {lab=vss}
N 940 0 1100 0 {lab=vss}
N 300 -40 300 0 {lab=vss}
N 940 -40 940 0 {lab=vss}
N 150 400 220 400 {lab=vss}
N 220 430 220 600 {lab=vss}
N 420 430 420 600 {lab=vss}
N 420 400 440 400 {lab=vss}
N 440 400 440 600 {lab=vss}
N 560 220 600 220 {lab=vss}
N 560 220 560 600 {lab=vss}
N 820 430 820 600 {lab=vss}
N 820 400 1100 400 {lab=vss}
C {ipin.sym} 520 0 0 1 {name=p1 lab=in_p}
C {ipin.sym} 720 0 0 0 {name=p2 lab=in_n}
C {opin.sym} 980 -100 0 0 {name=p3 lab=out_p}
C {opin.sym} 240 -100 0 1 {name=p4 lab=out_n}
C {ipin.sym} 280 300 0 0 {name=p5 lab=ibias}
C {iopin.sym} 100 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} 100 600 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -200 0 0 {name=R2[3:0] L=4.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 820 -200 0 1 {name=R1[3:0] L=4.53 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 1 {name=M3 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 100 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 220 0 0 {name=R3[3:0] L=5.74 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 1 {name=M0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M1 L=0.5 W=8 nf=2 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M2 L=0.5 W=8 nf=2 mult=24 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 300 -70 0 0 {name=Cw2 m=1 value=10f lvs_ignore=open}
C {capa.sym} 940 -70 0 0 {name=Cw1 m=1 value=10f lvs_ignore=open}
T {R2 load 330 ohm, 4 segments of 1.41 x 4.53,
output CM near 1.47 V, pole above 2.5 GHz} 440 -280 0 0 0.2 0.2 {}
T {R1 load 330 ohm, 4 segments of 1.41 x 4.53} 860 -280 0 0 0.2 0.2 {}
T {Each resistor is drawn as parallel segments rather than one instance with m, because ngspice
drops m on the kit fixed-width resistor two subcircuit levels down.} 100 660 0 0 0.2 0.2 {}
T {M3, M4 input pair, gm about 7 mS at 1 mA,
wide for headroom at 1.2 V input CM} 500 -80 0 0 0.2 0.2 {}
T {C1 Cs 1.27 pF, zero near 313 MHz,
5 dB of peaking at 750 MHz} 850 70 0 0 0.2 0.2 {}
T {R3 Rs 400 ohm, 4 segments of 1.41 x 5.74,
DC gain -1.5 dB, boost ratio about 2.4} 850 190 0 0 0.2 0.2 {}
T {M0 bias diode, 20 uA,
unit of the tail mirrors} 160 450 0 0 0.2 0.2 {}
T {M1 split tail, 48 units, 1 mA} 450 440 0 0 0.2 0.2 {}
T {M2 split tail, 48 units, 1 mA} 850 440 0 0 0.2 0.2 {}
T {Cw1, Cw2 wire estimate,
route to limiter and injector} 960 -50 0 0 0.2 0.2 {}
