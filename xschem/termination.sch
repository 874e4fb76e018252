v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -700 0 0 {name=p1 lab=in_p}
C {ipin.sym} -200 -670 0 0 {name=p2 lab=in_n}
C {iopin.sym} -200 -640 0 0 {name=p3 lab=vdd}
C {iopin.sym} -200 -610 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -500 0 0 {name=R1 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 0 -470 0 0 {name=l2 lab=tap}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 -500 0 0 {name=R2 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -530 0 0 {name=l4 lab=in_p}
C {lab_pin.sym} 80 -470 0 0 {name=l5 lab=tap}
C {lab_pin.sym} 60 -500 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 -500 0 0 {name=R3 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -530 0 0 {name=l7 lab=in_p}
C {lab_pin.sym} 160 -470 0 0 {name=l8 lab=tap}
C {lab_pin.sym} 140 -500 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 -500 0 0 {name=R4 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -530 0 0 {name=l10 lab=in_p}
C {lab_pin.sym} 240 -470 0 0 {name=l11 lab=tap}
C {lab_pin.sym} 220 -500 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 -500 0 0 {name=R5 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -530 0 0 {name=l13 lab=in_p}
C {lab_pin.sym} 320 -470 0 0 {name=l14 lab=tap}
C {lab_pin.sym} 300 -500 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -500 0 0 {name=R6 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -530 0 0 {name=l16 lab=in_p}
C {lab_pin.sym} 400 -470 0 0 {name=l17 lab=tap}
C {lab_pin.sym} 380 -500 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 -500 0 0 {name=R7 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -530 0 0 {name=l19 lab=in_p}
C {lab_pin.sym} 480 -470 0 0 {name=l20 lab=tap}
C {lab_pin.sym} 460 -500 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 -500 0 0 {name=R8 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -530 0 0 {name=l22 lab=in_p}
C {lab_pin.sym} 560 -470 0 0 {name=l23 lab=tap}
C {lab_pin.sym} 540 -500 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 -500 0 0 {name=R9 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -530 0 0 {name=l25 lab=in_p}
C {lab_pin.sym} 640 -470 0 0 {name=l26 lab=tap}
C {lab_pin.sym} 620 -500 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 -500 0 0 {name=R10 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -530 0 0 {name=l28 lab=in_p}
C {lab_pin.sym} 720 -470 0 0 {name=l29 lab=tap}
C {lab_pin.sym} 700 -500 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -500 0 0 {name=R11 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -530 0 0 {name=l31 lab=in_p}
C {lab_pin.sym} 800 -470 0 0 {name=l32 lab=tap}
C {lab_pin.sym} 780 -500 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 -500 0 0 {name=R12 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -530 0 0 {name=l34 lab=in_p}
C {lab_pin.sym} 880 -470 0 0 {name=l35 lab=tap}
C {lab_pin.sym} 860 -500 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 -500 0 0 {name=R13 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -530 0 0 {name=l37 lab=in_p}
C {lab_pin.sym} 960 -470 0 0 {name=l38 lab=tap}
C {lab_pin.sym} 940 -500 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 -500 0 0 {name=R14 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -530 0 0 {name=l40 lab=in_p}
C {lab_pin.sym} 1040 -470 0 0 {name=l41 lab=tap}
C {lab_pin.sym} 1020 -500 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 -500 0 0 {name=R15 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -530 0 0 {name=l43 lab=in_p}
C {lab_pin.sym} 1120 -470 0 0 {name=l44 lab=tap}
C {lab_pin.sym} 1100 -500 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -500 0 0 {name=R16 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -530 0 0 {name=l46 lab=in_p}
C {lab_pin.sym} 1200 -470 0 0 {name=l47 lab=tap}
C {lab_pin.sym} 1180 -500 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -300 0 0 {name=R17 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l49 lab=in_n}
C {lab_pin.sym} 0 -270 0 0 {name=l50 lab=tap}
C {lab_pin.sym} -20 -300 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 80 -300 0 0 {name=R18 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -330 0 0 {name=l52 lab=in_n}
C {lab_pin.sym} 80 -270 0 0 {name=l53 lab=tap}
C {lab_pin.sym} 60 -300 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 -300 0 0 {name=R19 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 160 -330 0 0 {name=l55 lab=in_n}
C {lab_pin.sym} 160 -270 0 0 {name=l56 lab=tap}
C {lab_pin.sym} 140 -300 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 -300 0 0 {name=R20 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -330 0 0 {name=l58 lab=in_n}
C {lab_pin.sym} 240 -270 0 0 {name=l59 lab=tap}
C {lab_pin.sym} 220 -300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 -300 0 0 {name=R21 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 320 -330 0 0 {name=l61 lab=in_n}
C {lab_pin.sym} 320 -270 0 0 {name=l62 lab=tap}
C {lab_pin.sym} 300 -300 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -300 0 0 {name=R22 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l64 lab=in_n}
C {lab_pin.sym} 400 -270 0 0 {name=l65 lab=tap}
C {lab_pin.sym} 380 -300 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 -300 0 0 {name=R23 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 480 -330 0 0 {name=l67 lab=in_n}
C {lab_pin.sym} 480 -270 0 0 {name=l68 lab=tap}
C {lab_pin.sym} 460 -300 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 -300 0 0 {name=R24 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 560 -330 0 0 {name=l70 lab=in_n}
C {lab_pin.sym} 560 -270 0 0 {name=l71 lab=tap}
C {lab_pin.sym} 540 -300 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 -300 0 0 {name=R25 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -330 0 0 {name=l73 lab=in_n}
C {lab_pin.sym} 640 -270 0 0 {name=l74 lab=tap}
C {lab_pin.sym} 620 -300 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 -300 0 0 {name=R26 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -330 0 0 {name=l76 lab=in_n}
C {lab_pin.sym} 720 -270 0 0 {name=l77 lab=tap}
C {lab_pin.sym} 700 -300 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 -300 0 0 {name=R27 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -330 0 0 {name=l79 lab=in_n}
C {lab_pin.sym} 800 -270 0 0 {name=l80 lab=tap}
C {lab_pin.sym} 780 -300 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 880 -300 0 0 {name=R28 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 880 -330 0 0 {name=l82 lab=in_n}
C {lab_pin.sym} 880 -270 0 0 {name=l83 lab=tap}
C {lab_pin.sym} 860 -300 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 -300 0 0 {name=R29 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -330 0 0 {name=l85 lab=in_n}
C {lab_pin.sym} 960 -270 0 0 {name=l86 lab=tap}
C {lab_pin.sym} 940 -300 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 -300 0 0 {name=R30 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -330 0 0 {name=l88 lab=in_n}
C {lab_pin.sym} 1040 -270 0 0 {name=l89 lab=tap}
C {lab_pin.sym} 1020 -300 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 -300 0 0 {name=R31 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -330 0 0 {name=l91 lab=in_n}
C {lab_pin.sym} 1120 -270 0 0 {name=l92 lab=tap}
C {lab_pin.sym} 1100 -300 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -300 0 0 {name=R32 L=0.59 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l94 lab=in_n}
C {lab_pin.sym} 1200 -270 0 0 {name=l95 lab=tap}
C {lab_pin.sym} 1180 -300 0 0 {name=l96 lab=vss}
T {Each leg is 16 segments of res_high_po 0.69 x 0.59 um in parallel. A segment is 800 ohm, about half of it in the heads, so a leg is 50 ohm. Short narrow segments keep the head share high, and the poly CD shift then works against the sheet corners.} 0 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l97 lab=tap}
C {lab_pin.sym} 0 -70 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -130 0 0 {name=l99 lab=tap}
C {lab_pin.sym} 80 -70 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -100 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -130 0 0 {name=l101 lab=tap}
C {lab_pin.sym} 160 -70 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -100 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -130 0 0 {name=l103 lab=tap}
C {lab_pin.sym} 240 -70 0 0 {name=l104 lab=vss}
T {4 x 30 x 30 um, 7.2 pF. The centre tap stays within 30 ohm of vss at 750 MHz for common-mode noise.} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 100 0 0 {name=RB1 L=6.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 0 130 0 0 {name=l106 lab=upper1}
C {lab_pin.sym} -20 100 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 80 100 0 0 {name=RB2 L=6.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 80 70 0 0 {name=l108 lab=upper1}
C {lab_pin.sym} 80 130 0 0 {name=l109 lab=tap}
C {lab_pin.sym} 60 100 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 160 100 0 0 {name=RB3 L=6.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 160 70 0 0 {name=l111 lab=tap}
C {lab_pin.sym} 160 130 0 0 {name=l112 lab=lower1}
C {lab_pin.sym} 140 100 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 240 100 0 0 {name=RB4 L=6.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 240 70 0 0 {name=l114 lab=lower1}
C {lab_pin.sym} 240 130 0 0 {name=l115 lab=lower2}
C {lab_pin.sym} 220 100 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 100 0 0 {name=RB5 L=6.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 0 {name=l117 lab=lower2}
C {lab_pin.sym} 320 130 0 0 {name=l118 lab=lower3}
C {lab_pin.sym} 300 100 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 100 0 0 {name=RB6 L=6.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l120 lab=lower3}
C {lab_pin.sym} 400 130 0 0 {name=l121 lab=lower4}
C {lab_pin.sym} 380 100 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 480 100 0 0 {name=RB7 L=6.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 480 70 0 0 {name=l123 lab=lower4}
C {lab_pin.sym} 480 130 0 0 {name=l124 lab=lower5}
C {lab_pin.sym} 460 100 0 0 {name=l125 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 560 100 0 0 {name=RB8 L=6.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 560 70 0 0 {name=l126 lab=lower5}
C {lab_pin.sym} 560 130 0 0 {name=l127 lab=lower6}
C {lab_pin.sym} 540 100 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 100 0 0 {name=RB9 L=6.8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 70 0 0 {name=l129 lab=lower6}
C {lab_pin.sym} 640 130 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l131 lab=vss}
T {Common-mode bias from 2 over 7 units of 50 kohm. It sits at 1.40 V with 78 kohm Thevenin at tt, so a DC-coupled TX anywhere in 1.2 to 1.5 V overrides it to within 1 mV and carries at most 4 uA of it.} 0 0 0 0 0.2 0.2 {}
