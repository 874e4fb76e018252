v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -600 120 -600 {lab=vdd}
N 120 -600 150 -600 {lab=vdd}
N 150 -600 350 -600 {lab=vdd}
N 350 -600 380 -600 {lab=vdd}
N 380 -600 740 -600 {lab=vdd}
N 740 -600 770 -600 {lab=vdd}
N 770 -600 1250 -600 {lab=vdd}
N 120 -480 120 -600 {lab=vdd}
N 380 -480 380 -600 {lab=vdd}
N 120 -450 150 -450 {lab=vdd}
N 150 -450 150 -600 {lab=vdd}
N 380 -450 350 -450 {lab=vdd}
N 350 -450 350 -600 {lab=vdd}
N 740 -480 740 -600 {lab=vdd}
N 740 -450 770 -450 {lab=vdd}
N 770 -450 770 -600 {lab=vdd}
N 1250 -600 1250 -530 {lab=vdd}
N 120 -420 120 -350 {lab=dio}
N 120 -350 120 -180 {lab=dio}
N 80 -450 80 -350 {lab=dio}
N 80 -350 120 -350 {lab=dio}
N 120 -350 440 -350 {lab=dio}
N 440 -350 440 -450 {lab=dio}
N 440 -450 420 -450 {lab=dio}
N 380 -420 380 -250 {lab=gate}
N 380 -250 380 -180 {lab=gate}
N 380 -250 680 -250 {lab=gate}
N 680 -250 680 -450 {lab=gate}
N 680 -450 700 -450 {lab=gate}
N 120 -120 120 -60 {lab=tail}
N 120 -60 250 -60 {lab=tail}
N 250 -60 380 -60 {lab=tail}
N 380 -60 380 -120 {lab=tail}
N 250 -60 250 120 {lab=tail}
N -200 300 190 300 {lab=iref}
N 190 300 460 300 {lab=iref}
N 460 300 460 -150 {lab=iref}
N 460 -150 420 -150 {lab=iref}
N 190 300 190 150 {lab=iref}
N 190 150 210 150 {lab=iref}
N 80 -150 40 -150 {lab=fb}
N 40 -150 40 -20 {lab=fb}
N 40 -20 1000 -20 {lab=fb}
N 1000 -20 1100 -20 {lab=fb}
N 1100 -20 1250 -20 {lab=fb}
N 1000 -120 1000 -20 {lab=fb}
N 1000 -20 1000 120 {lab=fb}
N 1100 -120 1100 -20 {lab=fb}
N 1250 -110 1250 -20 {lab=fb}
N 1250 -470 1250 -410 {lab=ff1}
N 1250 -350 1250 -290 {lab=ff2}
N 1250 -230 1250 -170 {lab=ff3}
N 740 -420 740 -300 {lab=vring}
N 740 -300 1000 -300 {lab=vring}
N 1000 -300 1100 -300 {lab=vring}
N 1100 -300 1400 -300 {lab=vring}
N 1400 -300 1600 -300 {lab=vring}
N 1600 -300 1800 -300 {lab=vring}
N 1000 -300 1000 -180 {lab=vring}
N 1100 -300 1100 -180 {lab=vring}
N 1400 -300 1400 -100 {lab=vring}
N 1400 -100 1430 -100 {lab=vring}
N 1600 -300 1600 -180 {lab=vring}
N 1600 -120 1600 50 {lab=cd}
N -200 700 150 700 {lab=vss}
N 150 700 250 700 {lab=vss}
N 250 700 280 700 {lab=vss}
N 280 700 350 700 {lab=vss}
N 350 700 960 700 {lab=vss}
N 960 700 1000 700 {lab=vss}
N 1000 700 1200 700 {lab=vss}
N 1200 700 1500 700 {lab=vss}
N 1500 700 1550 700 {lab=vss}
N 1550 700 1670 700 {lab=vss}
N 120 -150 150 -150 {lab=vss}
N 150 -150 150 700 {lab=vss}
N 380 -150 350 -150 {lab=vss}
N 350 -150 350 700 {lab=vss}
N 250 150 280 150 {lab=vss}
N 280 150 280 700 {lab=vss}
N 250 180 250 700 {lab=vss}
N 1000 180 1000 700 {lab=vss}
N 980 -150 960 -150 {lab=vss}
N 960 -150 960 150 {lab=vss}
N 960 150 960 700 {lab=vss}
N 980 150 960 150 {lab=vss}
N 1230 -500 1200 -500 {lab=vss}
N 1200 -500 1200 -380 {lab=vss}
N 1200 -380 1200 -260 {lab=vss}
N 1200 -260 1200 -140 {lab=vss}
N 1200 -140 1200 700 {lab=vss}
N 1230 -380 1200 -380 {lab=vss}
N 1230 -260 1200 -260 {lab=vss}
N 1230 -140 1200 -140 {lab=vss}
N 1470 -130 1500 -130 {lab=vss}
N 1500 -130 1500 -100 {lab=vss}
N 1500 -100 1500 -70 {lab=vss}
N 1500 -70 1500 700 {lab=vss}
N 1470 -100 1500 -100 {lab=vss}
N 1470 -70 1500 -70 {lab=vss}
N 1580 -150 1550 -150 {lab=vss}
N 1550 -150 1550 700 {lab=vss}
N 1640 20 1670 20 {lab=vss}
N 1670 20 1670 50 {lab=vss}
N 1670 50 1670 80 {lab=vss}
N 1670 80 1670 700 {lab=vss}
N 1640 50 1670 50 {lab=vss}
N 1640 80 1670 80 {lab=vss}
C {iopin.sym} -200 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} 1800 -300 0 0 {name=p2 lab=vring}
C {iopin.sym} -200 300 0 1 {name=p3 lab=iref}
C {iopin.sym} -200 700 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=MLOADD L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 1 {name=MLOADO L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -150 0 0 {name=MINFB L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 1 {name=MINREF L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 230 150 0 0 {name=MTAIL L=2 W=1 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -450 0 0 {name=MPASS L=0.35 W=800 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -150 0 0 {name=RTOP L=41.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 150 0 0 {name=RBOT L=32.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -150 0 0 {name=CFF model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -500 0 0 {name=RFF1 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -380 0 0 {name=RFF2 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -260 0 0 {name=RFF3 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 -140 0 0 {name=RFF4 L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -100 0 0 {name=CDEC L=2 W=10 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 -150 0 0 {name=RDAMP L=1 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1620 50 0 0 {name=CDAMP L=10 W=10 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {MLOADD, MLOADO pfet mirror 2/0.5 on vdd, so the pass gate follows vdd
and the pass Vsg holds through a supply step} -180 -820 0 0 0.2 0.2 {}
T {MINFB, MINREF lvt 20/0.5 in 4 fingers, near weak
inversion at 6 uA, so with iref (0.69 to 0.72 V) as
common mode the tail keeps 0.18 V at ff} -180 -300 0 0 0.2 0.2 {}
T {MTAIL 10 units of 1/2 on iref, 11.7 uA at tt,
slews the 1.4 pF pass gate at about 5 mV/ns} 300 360 0 0 0.2 0.2 {}
T {MPASS 800/0.35 in 80 fingers, 0.6 to 0.8 mA with 0.21 V
from vdd to vring at ss (1.71 V, 125 C) and 0.15 V at tt
at 1.71 V; its 1.4 pF of gate sets the dominant pole} 560 -820 0 0 0.2 0.2 {}
T {RTOP 41.5 um, RBOT 32.7 um of high_po, 20 uA, set vring to
(RTOP + RBOT) / RBOT of v(iref) less the feed-forward: 1.50 (ss)
to 1.58 V (ff). 43.6 um reached 1.62 V at ff and left the ff
ring 0.48 %/100 mV at 1.71 V. xhigh_po is avoided, because its
voltage coefficient gives the operating point false roots} 820 240 0 0 0.2 0.2 {}
T {CFF MIM 6x6, 76 fF across RTOP, zero at 50 MHz,
about 14 degrees more phase margin} 860 -80 0 0 0.2 0.2 {}
T {RFF1 to RFF4 4 x 220 um, 0.88 Mohm from vdd into fb, take
0.046 of vdd off vring. Without them the clock rose 0.17 (ss)
to 0.41 (ff) %/100 mV with vdd, from the bias block's
outputs (0.8 to 1.2 %/100 mV of current) less the clock buffers' load} 1290 -560 0 0 0.2 0.2 {}
T {CDEC 5 x 10/2 MOS cap, 0.77 pF
at the pass drain for the ring's
edges, at most 2.6 mV pp of ripple} 1330 120 0 0 0.2 0.2 {}
T {RDAMP 1 kohm, CDAMP 20 x 10/10,
15.5 pF: 1 mS on vring above
10 MHz damps the output pole
with no DC current} 1700 -160 0 0 0.2 0.2 {}
