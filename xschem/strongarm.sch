v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -760 -500 -630 -500 {lab=vdd}
N -630 -500 -600 -500 {lab=vdd}
N -600 -500 -430 -500 {lab=vdd}
N -430 -500 -400 -500 {lab=vdd}
N -400 -500 -40 -500 {lab=vdd}
N -40 -500 -10 -500 {lab=vdd}
N -10 -500 120 -500 {lab=vdd}
N 120 -500 150 -500 {lab=vdd}
N 150 -500 300 -500 {lab=vdd}
N 300 -500 340 -500 {lab=vdd}
N 340 -500 660 -500 {lab=vdd}
N 660 -500 700 -500 {lab=vdd}
N 700 -500 850 -500 {lab=vdd}
N 850 -500 880 -500 {lab=vdd}
N 880 -500 1010 -500 {lab=vdd}
N 1010 -500 1040 -500 {lab=vdd}
N 1040 -500 1400 -500 {lab=vdd}
N 1400 -500 1430 -500 {lab=vdd}
N 1430 -500 1600 -500 {lab=vdd}
N 1600 -500 1630 -500 {lab=vdd}
N -760 -500 -760 800 {lab=vdd}
N -760 800 200 800 {lab=vdd}
N 200 800 230 800 {lab=vdd}
N 230 800 400 800 {lab=vdd}
N 400 800 430 800 {lab=vdd}
N 430 800 570 800 {lab=vdd}
N 570 800 600 800 {lab=vdd}
N 600 800 770 800 {lab=vdd}
N 770 800 800 800 {lab=vdd}
N -700 700 -640 700 {lab=vss}
N -640 700 -630 700 {lab=vss}
N -630 700 -600 700 {lab=vss}
N -600 700 -520 700 {lab=vss}
N -520 700 -430 700 {lab=vss}
N -430 700 -400 700 {lab=vss}
N -400 700 -120 700 {lab=vss}
N -120 700 100 700 {lab=vss}
N 100 700 330 700 {lab=vss}
N 330 700 500 700 {lab=vss}
N 500 700 540 700 {lab=vss}
N 540 700 670 700 {lab=vss}
N 670 700 900 700 {lab=vss}
N 900 700 1120 700 {lab=vss}
N 1120 700 1400 700 {lab=vss}
N 1400 700 1430 700 {lab=vss}
N 1430 700 1520 700 {lab=vss}
N 1520 700 1600 700 {lab=vss}
N 1600 700 1630 700 {lab=vss}
N 1630 700 1640 700 {lab=vss}
N 1640 700 1760 700 {lab=vss}
N 1760 700 1760 1400 {lab=vss}
N 0 1400 200 1400 {lab=vss}
N 200 1400 230 1400 {lab=vss}
N 230 1400 400 1400 {lab=vss}
N 400 1400 430 1400 {lab=vss}
N 430 1400 570 1400 {lab=vss}
N 570 1400 600 1400 {lab=vss}
N 600 1400 770 1400 {lab=vss}
N 770 1400 800 1400 {lab=vss}
N 800 1400 1000 1400 {lab=vss}
N 1000 1400 1760 1400 {lab=vss}
N -260 300 -200 300 {lab=clk}
N -200 300 460 300 {lab=clk}
N -200 300 -200 -420 {lab=clk}
N -200 -420 -100 -420 {lab=clk}
N -100 -420 60 -420 {lab=clk}
N 60 -420 940 -420 {lab=clk}
N 940 -420 1100 -420 {lab=clk}
N -100 -420 -100 -300 {lab=clk}
N -100 -300 -80 -300 {lab=clk}
N 60 -420 60 -300 {lab=clk}
N 60 -300 80 -300 {lab=clk}
N 940 -420 940 -300 {lab=clk}
N 940 -300 920 -300 {lab=clk}
N 1100 -420 1100 -300 {lab=clk}
N 1100 -300 1080 -300 {lab=clk}
N -260 100 260 100 {lab=in_p}
N 740 100 1260 100 {lab=in_n}
N 300 130 300 200 {lab=tail}
N 300 200 500 200 {lab=tail}
N 700 130 700 200 {lab=tail}
N 700 200 500 200 {lab=tail}
N 500 200 500 270 {lab=tail}
N 500 330 500 700 {lab=vss}
N 500 300 540 300 {lab=vss}
N 540 300 540 700 {lab=vss}
N 300 -100 330 -100 {lab=vss}
N 330 -100 330 100 {lab=vss}
N 300 100 330 100 {lab=vss}
N 330 100 330 700 {lab=vss}
N 700 -100 670 -100 {lab=vss}
N 670 -100 670 100 {lab=vss}
N 700 100 670 100 {lab=vss}
N 670 100 670 700 {lab=vss}
N 300 -70 300 0 {lab=x_p}
N 300 0 300 70 {lab=x_p}
N 300 0 100 0 {lab=x_p}
N 100 0 -40 0 {lab=x_p}
N -40 -270 -40 0 {lab=x_p}
N 700 -70 700 0 {lab=x_n}
N 700 0 700 70 {lab=x_n}
N 700 0 900 0 {lab=x_n}
N 900 0 1040 0 {lab=x_n}
N 1040 -270 1040 0 {lab=x_n}
N 300 -270 300 -200 {lab=o_p}
N 300 -200 300 -170 {lab=o_p}
N 300 -170 300 -130 {lab=o_p}
N 300 -170 740 -170 {lab=o_p}
N 740 -300 740 -170 {lab=o_p}
N 740 -170 740 -100 {lab=o_p}
N 120 -270 120 -200 {lab=o_p}
N 120 -200 300 -200 {lab=o_p}
N 120 -200 -120 -200 {lab=o_p}
N -120 -200 -360 -200 {lab=o_p}
N 700 -270 700 -230 {lab=o_n}
N 700 -230 700 -200 {lab=o_n}
N 700 -200 700 -130 {lab=o_n}
N 260 -230 700 -230 {lab=o_n}
N 260 -300 260 -230 {lab=o_n}
N 260 -230 260 -100 {lab=o_n}
N 880 -270 880 -200 {lab=o_n}
N 880 -200 700 -200 {lab=o_n}
N 880 -200 1120 -200 {lab=o_n}
N 1120 -200 1360 -200 {lab=o_n}
N 300 -330 300 -500 {lab=vdd}
N 300 -300 340 -300 {lab=vdd}
N 340 -300 340 -500 {lab=vdd}
N 700 -330 700 -500 {lab=vdd}
N 700 -300 660 -300 {lab=vdd}
N 660 -300 660 -500 {lab=vdd}
N 120 -330 120 -500 {lab=vdd}
N 120 -300 150 -300 {lab=vdd}
N 150 -300 150 -500 {lab=vdd}
N -40 -330 -40 -500 {lab=vdd}
N -40 -300 -10 -300 {lab=vdd}
N -10 -300 -10 -500 {lab=vdd}
N 880 -330 880 -500 {lab=vdd}
N 880 -300 850 -300 {lab=vdd}
N 850 -300 850 -500 {lab=vdd}
N 1040 -330 1040 -500 {lab=vdd}
N 1040 -300 1010 -300 {lab=vdd}
N 1010 -300 1010 -500 {lab=vdd}
N 100 0 100 120 {lab=x_p}
N 100 180 100 700 {lab=vss}
N 900 0 900 120 {lab=x_n}
N 900 180 900 700 {lab=vss}
N -120 -200 -120 -130 {lab=o_p}
N -120 -70 -120 700 {lab=vss}
N 1120 -200 1120 -130 {lab=o_n}
N 1120 -70 1120 700 {lab=vss}
N -360 -300 -360 -200 {lab=o_p}
N -360 -200 -360 0 {lab=o_p}
N -400 -270 -400 -150 {lab=r_p}
N -400 -150 -400 -30 {lab=r_p}
N -400 -330 -400 -500 {lab=vdd}
N -400 30 -400 700 {lab=vss}
N -400 -300 -430 -300 {lab=vdd}
N -430 -300 -430 -500 {lab=vdd}
N -400 0 -430 0 {lab=vss}
N -430 0 -430 700 {lab=vss}
N -400 -150 -480 -150 {lab=r_p}
N -480 -150 -560 -150 {lab=r_p}
N -480 -150 -480 400 {lab=r_p}
N -480 400 -480 1330 {lab=r_p}
N -480 400 -520 400 {lab=r_p}
N -520 400 -520 430 {lab=r_p}
N -520 490 -520 700 {lab=vss}
N -480 1330 880 1330 {lab=r_p}
N 880 1330 880 1250 {lab=r_p}
N 880 1250 840 1250 {lab=r_p}
N -560 -300 -560 -150 {lab=r_p}
N -560 -150 -560 0 {lab=r_p}
N -600 -270 -600 -150 {lab=u_p}
N -600 -150 -600 -30 {lab=u_p}
N -600 -330 -600 -500 {lab=vdd}
N -600 30 -600 700 {lab=vss}
N -600 -300 -630 -300 {lab=vdd}
N -630 -300 -630 -500 {lab=vdd}
N -600 0 -630 0 {lab=vss}
N -630 0 -630 700 {lab=vss}
N -600 -150 -680 -150 {lab=u_p}
N -680 -150 -680 400 {lab=u_p}
N -680 400 -680 950 {lab=u_p}
N -680 400 -640 400 {lab=u_p}
N -640 400 -640 430 {lab=u_p}
N -640 490 -640 700 {lab=vss}
N -680 950 160 950 {lab=u_p}
N 1360 -300 1360 -200 {lab=o_n}
N 1360 -200 1360 0 {lab=o_n}
N 1400 -270 1400 -150 {lab=r_n}
N 1400 -150 1400 -30 {lab=r_n}
N 1400 -330 1400 -500 {lab=vdd}
N 1400 30 1400 700 {lab=vss}
N 1400 -300 1430 -300 {lab=vdd}
N 1430 -300 1430 -500 {lab=vdd}
N 1400 0 1430 0 {lab=vss}
N 1430 0 1430 700 {lab=vss}
N 1400 -150 1480 -150 {lab=r_n}
N 1480 -150 1560 -150 {lab=r_n}
N 1480 -150 1480 400 {lab=r_n}
N 1480 400 1480 1170 {lab=r_n}
N 1480 400 1520 400 {lab=r_n}
N 1520 400 1520 430 {lab=r_n}
N 1520 490 1520 700 {lab=vss}
N 1480 1170 120 1170 {lab=r_n}
N 120 1170 120 1250 {lab=r_n}
N 120 1250 160 1250 {lab=r_n}
N 1560 -300 1560 -150 {lab=r_n}
N 1560 -150 1560 0 {lab=r_n}
N 1600 -270 1600 -150 {lab=u_n}
N 1600 -150 1600 -30 {lab=u_n}
N 1600 -330 1600 -500 {lab=vdd}
N 1600 30 1600 700 {lab=vss}
N 1600 -300 1630 -300 {lab=vdd}
N 1630 -300 1630 -500 {lab=vdd}
N 1600 0 1630 0 {lab=vss}
N 1630 0 1630 700 {lab=vss}
N 1600 -150 1680 -150 {lab=u_n}
N 1680 -150 1680 400 {lab=u_n}
N 1680 400 1680 950 {lab=u_n}
N 1680 400 1640 400 {lab=u_n}
N 1640 400 1640 430 {lab=u_n}
N 1640 490 1640 700 {lab=vss}
N 1680 950 840 950 {lab=u_n}
N 200 920 200 800 {lab=vdd}
N 200 950 230 950 {lab=vdd}
N 230 950 230 800 {lab=vdd}
N 200 980 200 1100 {lab=q}
N 200 1100 200 1140 {lab=q}
N 200 1140 200 1220 {lab=q}
N 200 1280 200 1400 {lab=vss}
N 200 1250 230 1250 {lab=vss}
N 230 1250 230 1400 {lab=vss}
N 200 1100 360 1100 {lab=q}
N 200 1100 0 1100 {lab=q}
N 0 1100 -200 1100 {lab=q}
N 0 1100 0 1220 {lab=q}
N 0 1280 0 1400 {lab=vss}
N 360 950 360 1100 {lab=q}
N 360 1100 360 1250 {lab=q}
N 400 920 400 800 {lab=vdd}
N 400 950 430 950 {lab=vdd}
N 430 950 430 800 {lab=vdd}
N 400 980 400 1060 {lab=qb}
N 400 1060 400 1220 {lab=qb}
N 400 1280 400 1400 {lab=vss}
N 400 1250 430 1250 {lab=vss}
N 430 1250 430 1400 {lab=vss}
N 400 1060 800 1060 {lab=qb}
N 640 950 640 1100 {lab=qb}
N 640 1100 640 1250 {lab=qb}
N 600 920 600 800 {lab=vdd}
N 600 950 570 950 {lab=vdd}
N 570 950 570 800 {lab=vdd}
N 600 980 600 1140 {lab=q}
N 600 1140 600 1220 {lab=q}
N 600 1280 600 1400 {lab=vss}
N 600 1250 570 1250 {lab=vss}
N 570 1250 570 1400 {lab=vss}
N 600 1140 200 1140 {lab=q}
N 800 920 800 800 {lab=vdd}
N 800 950 770 950 {lab=vdd}
N 770 950 770 800 {lab=vdd}
N 800 980 800 1060 {lab=qb}
N 800 1060 800 1100 {lab=qb}
N 800 1100 800 1220 {lab=qb}
N 800 1280 800 1400 {lab=vss}
N 800 1250 770 1250 {lab=vss}
N 770 1250 770 1400 {lab=vss}
N 800 1100 640 1100 {lab=qb}
N 800 1100 1000 1100 {lab=qb}
N 1000 1100 1100 1100 {lab=qb}
N 1000 1100 1000 1220 {lab=qb}
N 1000 1280 1000 1400 {lab=vss}
C {ipin.sym} -260 100 0 0 {name=p1 lab=in_p}
C {ipin.sym} 1260 100 0 1 {name=p2 lab=in_n}
C {ipin.sym} -260 300 0 0 {name=p3 lab=clk}
C {opin.sym} -200 1100 0 1 {name=p4 lab=q}
C {opin.sym} 1100 1100 0 0 {name=p5 lab=qb}
C {iopin.sym} -760 -500 0 1 {name=p6 lab=vdd}
C {iopin.sym} -700 700 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 300 0 0 {name=MT L=0.15 W=10.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 100 0 0 {name=MIp L=0.2 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 1 {name=MIn L=0.2 W=8.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -100 0 0 {name=MLp L=0.2 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 1 {name=MLn L=0.2 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -300 0 0 {name=MKp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 1 {name=MKn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MRop L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 1 {name=MRon L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -60 -300 0 0 {name=MRxp L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -300 0 1 {name=MRxn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -380 -300 0 1 {name=MPBp L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -380 0 0 1 {name=MNBp L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -580 -300 0 1 {name=MPCp L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -580 0 0 1 {name=MNCp L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -300 0 0 {name=MPBn L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MNBn L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -300 0 0 {name=MPCn L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 0 0 0 {name=MNCn L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 950 0 0 {name=MUq L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1250 0 0 {name=MDq L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 950 0 1 {name=MUqb L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 1250 0 1 {name=MDqb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 950 0 0 {name=MPHq L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 1250 0 0 {name=MNHq L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 950 0 1 {name=MPHqb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 1250 0 1 {name=MNHqb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 100 150 0 0 {name=Cw1 m=1 value=1f lvs_ignore=open}
C {capa.sym} 900 150 0 0 {name=Cw2 m=1 value=1f lvs_ignore=open}
C {capa.sym} -120 -100 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
C {capa.sym} 1120 -100 0 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
C {capa.sym} -520 460 0 0 {name=Cw5 m=1 value=1.5f lvs_ignore=open}
C {capa.sym} 1520 460 0 0 {name=Cw6 m=1 value=1.5f lvs_ignore=open}
C {capa.sym} -640 460 0 0 {name=Cw7 m=1 value=1.5f lvs_ignore=open}
C {capa.sym} 1640 460 0 0 {name=Cw8 m=1 value=1.5f lvs_ignore=open}
C {capa.sym} 0 1250 0 0 {name=Cw9 m=1 value=5f lvs_ignore=open}
C {capa.sym} 1000 1250 0 0 {name=Cw10 m=1 value=5f lvs_ignore=open}
T {MT tail 10/0.15 in 2 fingers, on hard at the clock edge
so the input pair sets the integration current,
18 ps faster at ss than 6 um} 560 320 0 0 0.2 0.2 {}
T {MIp, MIn input pair 8/0.2 in 4 fingers for a
common-centroid row, Vt sigma 3.6 mV a device,
15 fF a side while evaluating} 360 380 0 0 0.2 0.2 {}
T {MLp, MLn latch 4/0.2 in 2 fingers, Vt sigma 5.4 mV,
of which 0.3 (ss) to 0.6 (ff) reaches the input,
0.25 um length cost 24 ps at ss} 360 -60 0 0 0.2 0.2 {}
T {MKp, MKn latch pfets 1.5/0.15, on only once o falls,
at most 0.02 of their Vt shift reaches the input} 360 -340 0 0 0.2 0.2 {}
T {MRop, MRon 2/0.15 reset o within the 0.66 ns
low phase at ss, 1 um left 2 mV of hysteresis} -20 -620 0 0 0.2 0.2 {}
T {MRxp, MRxn 1.5/0.15 reset the input drains
with o, so no charge of the last decision is left} 780 -620 0 0 0.2 0.2 {}
T {MPBp, MNBp first inverter 3.36/1.68, the only load on o_p besides the latch,
sized to the drawn wiring of r_p (10 mV in 400 ps at ss)} -520 -420 0 0 0.2 0.2 {}
T {MPCp, MNCp second inverter 2.5/1.2,
drives the 4 um pull-up of q} -760 -620 0 0 0.2 0.2 {}
T {MPBn, MNBn first inverter 3.36/1.68, the only load on o_n besides the latch,
sized to the drawn wiring of r_n (10 mV in 400 ps at ss)} 1300 -420 0 0 0.2 0.2 {}
T {MPCn, MNCn second inverter 2.5/1.2,
drives the 4 um pull-up of qb} 1500 -620 0 0 0.2 0.2 {}
T {The output stage takes its gates from the inverters, never from o_p and o_n,
so the regeneration nodes carry equal loads whatever the last decision.} -400 -720 0 0 0.2 0.2 {}
T {MUq 4/0.15 in 2 fingers pulls q up into
21 fF (deserializer, bbpd, route) one
inverter after MDq, MDq 2/0.15 from r_n} -100 820 0 0 0.2 0.2 {}
T {MUqb 4/0.15, MDqb 2/0.15 mirror q} 860 820 0 0 0.2 0.2 {}
T {MPHq, MNHq, MPHqb, MNHqb keepers 0.42/0.15,
one tenth of the output stage, hold q and qb
through reset} 300 1440 0 0 0.2 0.2 {}
T {Cw1, Cw2 route on x_p, x_n} 130 200 0 0 0.2 0.2 {}
T {Cw3, Cw4 route on o_p, o_n} -100 -50 0 0 0.2 0.2 {}
T {Cw5 to Cw8 route on r and u} -560 520 0 0 0.2 0.2 {}
T {Cw9, Cw10 q and qb route
to the deserializer and bbpd} 1020 1300 0 0 0.2 0.2 {}
