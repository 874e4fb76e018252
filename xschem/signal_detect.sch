v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -800 340 -800 {lab=vdd}
N 340 -800 700 -800 {lab=vdd}
N 700 -800 1820 -800 {lab=vdd}
N 1820 -800 2020 -800 {lab=vdd}
N 2020 -800 2160 -800 {lab=vdd}
N 2160 -800 2220 -800 {lab=vdd}
N 2220 -800 2420 -800 {lab=vdd}
N 2420 -800 2480 -800 {lab=vdd}
N 2480 -800 2920 -800 {lab=vdd}
N 2920 -800 2960 -800 {lab=vdd}
N 2960 -800 3120 -800 {lab=vdd}
N 3120 -800 3160 -800 {lab=vdd}
N 340 -650 340 -800 {lab=vdd}
N 700 -650 700 -800 {lab=vdd}
N 1820 270 1820 -800 {lab=vdd}
N 2020 270 2020 -800 {lab=vdd}
N 2220 -630 2220 -800 {lab=vdd}
N 2420 -630 2420 -800 {lab=vdd}
N 2220 -600 2160 -600 {lab=vdd}
N 2160 -600 2160 -800 {lab=vdd}
N 2420 -600 2480 -600 {lab=vdd}
N 2480 -600 2480 -800 {lab=vdd}
N 2920 -230 2920 -800 {lab=vdd}
N 2920 -200 2960 -200 {lab=vdd}
N 2960 -200 2960 -800 {lab=vdd}
N 3120 -230 3120 -800 {lab=vdd}
N 3120 -200 3160 -200 {lab=vdd}
N 3160 -200 3160 -800 {lab=vdd}
N 40 700 60 700 {lab=vss}
N 60 700 160 700 {lab=vss}
N 160 700 200 700 {lab=vss}
N 200 700 240 700 {lab=vss}
N 240 700 400 700 {lab=vss}
N 400 700 520 700 {lab=vss}
N 520 700 560 700 {lab=vss}
N 560 700 640 700 {lab=vss}
N 640 700 800 700 {lab=vss}
N 800 700 1040 700 {lab=vss}
N 1040 700 1340 700 {lab=vss}
N 1340 700 1860 700 {lab=vss}
N 1860 700 2060 700 {lab=vss}
N 2060 700 2120 700 {lab=vss}
N 2120 700 2160 700 {lab=vss}
N 2160 700 2260 700 {lab=vss}
N 2260 700 2320 700 {lab=vss}
N 2320 700 2460 700 {lab=vss}
N 2460 700 2620 700 {lab=vss}
N 2620 700 2660 700 {lab=vss}
N 2660 700 2920 700 {lab=vss}
N 2920 700 2960 700 {lab=vss}
N 2960 700 3120 700 {lab=vss}
N 3120 700 3160 700 {lab=vss}
N 3160 700 3200 700 {lab=vss}
N 320 -620 320 -740 {lab=vss}
N 320 -740 60 -740 {lab=vss}
N 60 -740 60 700 {lab=vss}
N 720 -620 720 -740 {lab=vss}
N 720 -740 320 -740 {lab=vss}
N 340 -300 400 -300 {lab=vss}
N 400 -300 400 700 {lab=vss}
N 700 -300 640 -300 {lab=vss}
N 640 -300 640 700 {lab=vss}
N 240 -210 240 700 {lab=vss}
N 800 -210 800 700 {lab=vss}
N 160 530 160 700 {lab=vss}
N 160 500 200 500 {lab=vss}
N 200 500 200 700 {lab=vss}
N 520 530 520 700 {lab=vss}
N 520 500 560 500 {lab=vss}
N 560 500 560 700 {lab=vss}
N 2120 530 2120 700 {lab=vss}
N 2120 500 2160 500 {lab=vss}
N 2160 500 2160 700 {lab=vss}
N 2620 530 2620 700 {lab=vss}
N 2620 500 2660 500 {lab=vss}
N 2660 500 2660 700 {lab=vss}
N 1080 -170 1040 -170 {lab=vss}
N 1040 -170 1040 -50 {lab=vss}
N 1040 -50 1040 700 {lab=vss}
N 1080 -50 1040 -50 {lab=vss}
N 1380 -170 1340 -170 {lab=vss}
N 1340 -170 1340 70 {lab=vss}
N 1340 70 1340 700 {lab=vss}
N 1380 70 1340 70 {lab=vss}
N 1820 300 1860 300 {lab=vss}
N 1860 300 1860 700 {lab=vss}
N 2020 300 2060 300 {lab=vss}
N 2060 300 2060 700 {lab=vss}
N 2220 300 2260 300 {lab=vss}
N 2260 300 2260 700 {lab=vss}
N 2420 300 2460 300 {lab=vss}
N 2460 300 2460 700 {lab=vss}
N 2420 150 2460 150 {lab=vss}
N 2460 150 2460 300 {lab=vss}
N 2320 -10 2320 700 {lab=vss}
N 3200 -10 3200 700 {lab=vss}
N 2920 30 2920 700 {lab=vss}
N 2920 0 2960 0 {lab=vss}
N 2960 0 2960 700 {lab=vss}
N 3120 30 3120 700 {lab=vss}
N 3120 0 3160 0 {lab=vss}
N 3160 0 3160 700 {lab=vss}
N 340 -590 340 -400 {lab=amp_n}
N 340 -400 340 -330 {lab=amp_n}
N 340 -400 940 -400 {lab=amp_n}
N 940 -400 940 10 {lab=amp_n}
N 940 10 1100 10 {lab=amp_n}
N 1100 10 1100 -20 {lab=amp_n}
N 1100 10 1250 10 {lab=amp_n}
N 1250 10 1250 70 {lab=amp_n}
N 700 -590 700 -480 {lab=amp_p}
N 700 -480 700 -330 {lab=amp_p}
N 700 -480 1000 -480 {lab=amp_p}
N 1000 -480 1250 -480 {lab=amp_p}
N 1250 -480 1250 -290 {lab=amp_p}
N 1000 -480 1000 -200 {lab=amp_p}
N 1000 -200 1100 -200 {lab=amp_p}
N 340 -270 340 -200 {lab=amp_tail}
N 340 -200 520 -200 {lab=amp_tail}
N 520 -200 700 -200 {lab=amp_tail}
N 700 -200 700 -270 {lab=amp_tail}
N 520 -200 520 470 {lab=amp_tail}
N 200 -300 240 -300 {lab=in_p}
N 240 -300 300 -300 {lab=in_p}
N 240 -300 240 -270 {lab=in_p}
N 840 -300 800 -300 {lab=in_n}
N 800 -300 740 -300 {lab=in_n}
N 800 -300 800 -270 {lab=in_n}
N 40 440 120 440 {lab=ibias}
N 120 440 160 440 {lab=ibias}
N 160 440 480 440 {lab=ibias}
N 480 440 2080 440 {lab=ibias}
N 2080 440 2580 440 {lab=ibias}
N 120 440 120 500 {lab=ibias}
N 160 440 160 470 {lab=ibias}
N 480 440 480 500 {lab=ibias}
N 2080 440 2080 500 {lab=ibias}
N 2580 440 2580 500 {lab=ibias}
N 1100 -140 1100 -110 {lab=amp_cm}
N 1100 -110 1100 -80 {lab=amp_cm}
N 1100 -110 1400 -110 {lab=amp_cm}
N 1400 -140 1400 -110 {lab=amp_cm}
N 1400 -110 1400 -20 {lab=amp_cm}
N 1400 -20 1400 40 {lab=amp_cm}
N 1400 -20 1500 -20 {lab=amp_cm}
N 1500 -20 1500 220 {lab=amp_cm}
N 1500 220 2180 220 {lab=amp_cm}
N 2180 220 2380 220 {lab=amp_cm}
N 2180 220 2180 300 {lab=amp_cm}
N 2380 220 2380 300 {lab=amp_cm}
N 1250 -230 1250 -200 {lab=rect_p}
N 1250 -200 1400 -200 {lab=rect_p}
N 1400 -200 1780 -200 {lab=rect_p}
N 1780 -200 1780 300 {lab=rect_p}
N 1250 130 1250 160 {lab=rect_n}
N 1250 160 1400 160 {lab=rect_n}
N 1400 160 1400 100 {lab=rect_n}
N 1400 160 1980 160 {lab=rect_n}
N 1980 160 1980 300 {lab=rect_n}
N 1820 330 1820 380 {lab=peak}
N 1820 380 2020 380 {lab=peak}
N 2020 380 2120 380 {lab=peak}
N 2120 380 2220 380 {lab=peak}
N 2220 380 2420 380 {lab=peak}
N 2420 380 2420 330 {lab=peak}
N 2020 330 2020 380 {lab=peak}
N 2220 330 2220 380 {lab=peak}
N 2120 380 2120 470 {lab=peak}
N 2420 270 2420 180 {lab=hyst}
N 2420 120 2420 80 {lab=detect}
N 2420 80 2220 80 {lab=detect}
N 2220 -570 2220 -100 {lab=detect}
N 2220 -100 2220 80 {lab=detect}
N 2220 80 2220 270 {lab=detect}
N 2220 -100 2320 -100 {lab=detect}
N 2320 -100 2880 -100 {lab=detect}
N 2320 -100 2320 -70 {lab=detect}
N 2880 -200 2880 -100 {lab=detect}
N 2880 -100 2880 0 {lab=detect}
N 2260 -600 2320 -600 {lab=thresh}
N 2320 -600 2380 -600 {lab=thresh}
N 2420 -570 2420 -540 {lab=thresh}
N 2420 -540 2320 -540 {lab=thresh}
N 2320 -540 2320 -600 {lab=thresh}
N 2420 -540 2620 -540 {lab=thresh}
N 2620 -540 2620 470 {lab=thresh}
N 2920 -170 2920 -100 {lab=detect_b}
N 2920 -100 2920 -30 {lab=detect_b}
N 2920 -100 2980 -100 {lab=detect_b}
N 2980 -100 3080 -100 {lab=detect_b}
N 2980 -100 2980 -300 {lab=detect_b}
N 2980 -300 2380 -300 {lab=detect_b}
N 2380 -300 2380 150 {lab=detect_b}
N 3080 -200 3080 -100 {lab=detect_b}
N 3080 -100 3080 0 {lab=detect_b}
N 3120 -170 3120 -100 {lab=sd}
N 3120 -100 3120 -30 {lab=sd}
N 3120 -100 3200 -100 {lab=sd}
N 3200 -100 3260 -100 {lab=sd}
N 3200 -100 3200 -70 {lab=sd}
C {ipin.sym} 200 -300 0 0 {name=p1 lab=in_p}
C {ipin.sym} 840 -300 0 1 {name=p2 lab=in_n}
C {opin.sym} 3260 -100 0 0 {name=p3 lab=sd}
C {ipin.sym} 40 440 0 0 {name=p4 lab=ibias}
C {iopin.sym} 40 -800 0 1 {name=p5 lab=vdd}
C {iopin.sym} 40 700 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 1 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 -620 0 0 {name=R1 L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -620 0 1 {name=R2 L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 140 500 0 0 {name=M0 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M3 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 240 -240 0 0 {name=Cw1 m=1 value=10f lvs_ignore=open}
C {capa.sym} 800 -240 0 0 {name=Cw2 m=1 value=10f lvs_ignore=open}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -170 0 0 {name=R3 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -50 0 0 {name=R4 L=50 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -260 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 100 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 -170 0 0 {name=R5 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1400 70 0 0 {name=R6 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=M6 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M9 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 500 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=MP1 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -600 0 1 {name=MP2 L=0.5 W=5.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -40 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MP3 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 3200 -40 0 0 {name=Cw3 m=1 value=20f lvs_ignore=open}
T {R1, R2 load 29 kohm, 0.35 x 28, gain 5.5,
output CM near 1.2 V at tt, pole near 600 MHz} 380 -700 0 0 0.2 0.2 {}
T {M1, M2 preamplifier pair, 4/0.15,
about 6 fF on each CTLE output} 420 -360 0 0 0.2 0.2 {}
T {M0 bias diode, 20 uA,
unit of every mirror} 180 560 0 0 0.2 0.2 {}
T {M3 preamplifier tail, 2 units, 40 uA} 560 560 0 0 0.2 0.2 {}
T {Cw1, Cw2 wire estimate,
route from the ctle nodes} 140 -200 0 0 0.2 0.2 {}
T {R3, R4 369 kohm, 0.35 x 50, take the common mode
without loading the 29 kohm outputs} 960 -560 0 0 0.2 0.2 {}
T {C2, C3 coupling 0.52 pF, 16 x 16. With R5, R6 the corner is 1.2 MHz,
so an idle line and every DC offset read zero, and 85 % of the level
is left after 31 equal bits} 1280 -400 0 0 0.2 0.2 {}
T {R5, R6 bias 258 kohm, 0.35 x 35, hold the
follower gates at the gate voltage of M6 and M7} 1440 -60 0 0 0.2 0.2 {}
T {M4, M5 followers, 4/0.5: peak follows the
higher gate, so the rectifier is full wave} 1560 260 0 0 0.2 0.2 {}
T {M6 reference, as wide as M4 and M5 together,
19 uA at zero signal against 15 uA from MP2.
M9 rectifier tail, 2 units, 40 uA} 1900 560 0 0 0.2 0.2 {}
T {M7 hysteresis, 2/0.5, adds a quarter to the
reference while sd is low, so sd releases
about 20 % below its threshold. M8 its switch} 2480 160 0 0 0.2 0.2 {}
T {MP2 threshold current about 15 uA, 5.5/8 of the
20 uA that M10 sinks from MP1. sd asserts once M6 and M7
can carry less than this, at 80 mVppd of PRBS7 at tt} 2500 -700 0 0 0.2 0.2 {}
T {C1 0.1 pF, 7 x 7, averages the M6 drain
over many bits, release about 35 ns} 2340 -180 0 0 0.2 0.2 {}
T {MP3, M11 inverter, trips near vdd/2, where M6 and MP2
are both saturated. Long L limits the crossover
current while the M6 drain slews} 2760 -400 0 0 0.2 0.2 {}
T {MP4, M12 drive sd to the logic's synchroniser.
Cw3 wire estimate, route to the logic} 3000 80 0 0 0.2 0.2 {}
