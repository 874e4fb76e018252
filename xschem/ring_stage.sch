v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p1 lab=in_p}
C {ipin.sym} -300 140 0 0 {name=p2 lab=in_n}
C {opin.sym} -300 180 0 0 {name=p3 lab=out_p}
C {opin.sym} -300 220 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 260 0 0 {name=p5 lab=ictl}
C {iopin.sym} -300 300 0 0 {name=p6 lab=vring}
C {iopin.sym} -300 340 0 0 {name=p7 lab=vss}
C {iopin.sym} -300 380 0 0 {name=p8 lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MDIODE L=0.5 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l1 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 80 200 0 0 {name=l2 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 120 230 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {ictl diode, takes a quarter of the DAC sum at about 0.75 V, leaving DAC headroom at 1.71 V} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=MSTARVEN L=0.5 W=4 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 170 0 0 {name=l5 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 500 200 0 0 {name=l6 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 540 230 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {nfet starver, ratio 2 to the diode} 560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 200 0 0 {name=MLEG L=0.5 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 170 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 200 0 0 {name=l10 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 960 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {leg into the pfet mirror, ratio 1} 980 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=MPDIODE L=0.5 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 230 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1340 200 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1380 170 0 0 {name=l15 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1380 200 0 0 {name=l16 sig_type=std_logic lab=vring}
T {pfet mirror diode} 1400 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 200 0 0 {name=MSTARVEP L=0.5 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l17 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1760 200 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1800 170 0 0 {name=l19 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1800 200 0 0 {name=l20 sig_type=std_logic lab=vring}
T {pfet starver, ratio 2 to the pfet diode} 1820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MPA L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l21 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2180 200 0 0 {name=l22 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 2220 170 0 0 {name=l23 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2220 200 0 0 {name=l24 sig_type=std_logic lab=vring}
T {main inverter, wide against the starvers so the delay follows ictl (f goes as I to the 0.63 at ss)} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNA L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l25 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 80 400 0 0 {name=l26 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 120 430 0 0 {name=l27 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 120 400 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MPB L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 430 0 0 {name=l29 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 500 400 0 0 {name=l30 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 540 370 0 0 {name=l31 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 540 400 0 0 {name=l32 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=MNB L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 370 0 0 {name=l33 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 920 400 0 0 {name=l34 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 960 430 0 0 {name=l35 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 960 400 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 400 0 0 {name=MPC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 430 0 0 {name=l37 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1340 400 0 0 {name=l38 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1380 370 0 0 {name=l39 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 1380 400 0 0 {name=l40 sig_type=std_logic lab=vring}
T {latch at a sixth of the main inverter, on the starved rails so its strength follows ictl} 1400 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 400 0 0 {name=MNC L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l41 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1760 400 0 0 {name=l42 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1800 430 0 0 {name=l43 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 1800 400 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 430 0 0 {name=l45 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2180 400 0 0 {name=l46 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2220 370 0 0 {name=l47 sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2220 400 0 0 {name=l48 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l49 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 80 600 0 0 {name=l50 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 120 630 0 0 {name=l51 sig_type=std_logic lab=vbot}
C {lab_pin.sym} 120 600 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 520 600 0 0 {name=CWP m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 520 570 0 0 {name=l53 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 520 630 0 0 {name=l54 sig_type=std_logic lab=vss}
T {wire to next stage and tap, 40 um at 0.08 fF/um} 560 540 0 0 0.2 0.2 {}
C {capa.sym} 940 600 0 0 {name=CWN m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 940 570 0 0 {name=l55 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 940 630 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire to next stage and tap, 40 um at 0.08 fF/um} 980 540 0 0 0.2 0.2 {}
C {capa.sym} 1360 600 0 0 {name=CWI m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1360 570 0 0 {name=l57 sig_type=std_logic lab=ictl}
C {lab_pin.sym} 1360 630 0 0 {name=l58 sig_type=std_logic lab=vss}
T {share of the ictl trunk, 60 um} 1400 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=MSENSEA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 0 {name=l59 sig_type=std_logic lab=start}
C {lab_pin.sym} 80 800 0 0 {name=l60 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 120 830 0 0 {name=l61 sig_type=std_logic lab=stacka}
C {lab_pin.sym} 120 800 0 0 {name=l62 sig_type=std_logic lab=vss}
T {pulls start low while out_p and out_n are both high, minimum size because its gate loads the ring} 140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MSENSEB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l63 sig_type=std_logic lab=stacka}
C {lab_pin.sym} 500 800 0 0 {name=l64 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 540 830 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 800 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 800 0 0 {name=MSENSEC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 770 0 0 {name=l67 sig_type=std_logic lab=start}
C {lab_pin.sym} 920 800 0 0 {name=l68 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 960 830 0 0 {name=l69 sig_type=std_logic lab=stackb}
C {lab_pin.sym} 960 800 0 0 {name=l70 sig_type=std_logic lab=vss}
T {second stack in the opposite order, so out_p and out_n carry the same load} 980 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 800 0 0 {name=MSENSED L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 770 0 0 {name=l71 sig_type=std_logic lab=stackb}
C {lab_pin.sym} 1340 800 0 0 {name=l72 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1380 830 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 800 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 800 0 0 {name=MPULL L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 830 0 0 {name=l75 sig_type=std_logic lab=start}
C {lab_pin.sym} 1760 800 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 770 0 0 {name=l77 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1800 800 0 0 {name=l78 sig_type=std_logic lab=vring}
T {weak pull-up of about 5 uA, a seventh of one stack with both gates high, so the short overlaps of a running ring never pull start down} 1820 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=MCAP L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 770 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 800 0 0 {name=l80 sig_type=std_logic lab=start}
C {lab_pin.sym} 2220 830 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l82 sig_type=std_logic lab=vss}
T {about 9 fF a stage, so the kick holds for 1 to 3 ns} 2240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MINVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l83 sig_type=std_logic lab=kick}
C {lab_pin.sym} 80 1000 0 0 {name=l84 sig_type=std_logic lab=start}
C {lab_pin.sym} 120 1030 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1000 0 0 {name=l86 sig_type=std_logic lab=vss}
T {kick inverter} 140 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1000 0 0 {name=MINVP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l87 sig_type=std_logic lab=kick}
C {lab_pin.sym} 500 1000 0 0 {name=l88 sig_type=std_logic lab=start}
C {lab_pin.sym} 540 970 0 0 {name=l89 sig_type=std_logic lab=vring}
C {lab_pin.sym} 540 1000 0 0 {name=l90 sig_type=std_logic lab=vring}
C {sky130_fd_pr/nfet_01v8.sym} 940 1000 0 0 {name=MKICKN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 970 0 0 {name=l91 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 920 1000 0 0 {name=l92 sig_type=std_logic lab=kick}
C {lab_pin.sym} 960 1030 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1000 0 0 {name=l94 sig_type=std_logic lab=vss}
T {holds out_n low during the kick, stronger than the starved pull-up} 980 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1000 0 0 {name=MKICKP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 970 0 0 {name=l95 sig_type=std_logic lab=vring}
C {lab_pin.sym} 1340 1000 0 0 {name=l96 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1380 1030 0 0 {name=l97 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1380 1000 0 0 {name=l98 sig_type=std_logic lab=vss}
T {nfet follower holds out_p high, the same diffusion on out_p as MKICKN on out_n} 1400 940 0 0 0.2 0.2 {}
