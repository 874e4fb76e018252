v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 420 -100 420 -30 {lab=inj_p}
N 340 -100 420 -100 {lab=inj_p}
N 820 -100 820 -30 {lab=inj_n}
N 820 -100 900 -100 {lab=inj_n}
N 460 0 520 0 {lab=ctl_p}
N 720 0 780 0 {lab=ctl_n}
N 420 30 420 190 {lab=source_p}
N 420 190 420 370 {lab=source_p}
N 420 190 620 190 {lab=source_p}
N 820 30 820 250 {lab=source_n}
N 820 250 820 370 {lab=source_n}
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
N 150 0 150 400 {lab=vss}
N 150 400 150 600 {lab=vss}
N 150 0 420 0 {lab=vss}
N 1100 0 1100 400 {lab=vss}
N 1100 400 1100 600 {lab=vss}
N 820 0 1100 0 {lab=vss}
N 150 400 220 400 {lab=vss}
N 220 430 220 600 {lab=vss}
N 420 430 420 600 {lab=vss}
N 420 400 440 400 {lab=vss}
N 440 400 440 600 {lab=vss}
N 560 220 600 220 {lab=vss}
N 560 220 560 600 {lab=vss}
N 820 430 820 600 {lab=vss}
N 820 400 1100 400 {lab=vss}
C {ipin.sym} 520 0 0 1 {name=p1 lab=ctl_p}
C {ipin.sym} 720 0 0 0 {name=p2 lab=ctl_n}
C {opin.sym} 340 -100 0 1 {name=p3 lab=inj_p}
C {opin.sym} 900 -100 0 0 {name=p4 lab=inj_n}
C {ipin.sym} 280 300 0 0 {name=p5 lab=ibias}
C {iopin.sym} 100 -200 0 1 {name=p6 lab=vdd}
C {iopin.sym} 100 600 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 1 {name=M3 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 620 220 0 0 {name=R1[1:0] L=7.47 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 1 {name=M0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M1 L=0.5 W=15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M2 L=0.5 W=15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vdd is not used inside the injector} 140 -210 0 0 0.2 0.2 {}
T {M3, M4 steering pair,
small drain area on the ctle outputs} 500 -80 0 0 0.2 0.2 {}
T {R1 degeneration 1 kohm, 2 segments of 1.41 x 7.47,
steadies the injector gm over corners} 850 190 0 0 0.2 0.2 {}
T {Each resistor is drawn as parallel segments rather than one instance with m, because ngspice
drops m on the kit fixed-width resistor two subcircuit levels down.} 100 660 0 0 0.2 0.2 {}
T {M0 bias diode, 20 uA} 160 450 0 0 0.2 0.2 {}
T {M1 split tail, 75 uA, 150 uA full scale
gives +-51 mV at the ctle input at tt} 450 440 0 0 0.2 0.2 {}
T {M2 split tail, 75 uA} 850 440 0 0 0.2 0.2 {}
