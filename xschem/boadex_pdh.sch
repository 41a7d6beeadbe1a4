v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Boadex peak detect and hold} 0 -260 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ib_pdh diode, 5 uA unit} 25 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MT1 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {half tail, 10 uA} 225 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=s1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MT2 L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {half tail, 10 uA} 425 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=s2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=RDEG L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration, sets loop bandwidth} 625 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=s1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=s2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1 L=1 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair, headroom at 0.85 V} 825 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l16 lab=a}
C {devices/lab_pin.sym} 780 0 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=s1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2 L=1 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches M1} 1025 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l20 lab=b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l22 lab=s2}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MBD L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode, lvt for M2 headroom} 1225 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l24 lab=b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MOFF L=1 W=4.15 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {4% over MBD, centres the pedestal} 1425 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l28 lab=a}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l29 lab=b}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MA L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {standard vt, no charge tail in hold} 1625 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l32 lab=a}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l33 lab=a}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MC1 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {charging device, unit 1 of 2} 1825 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l36 lab=hold}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MC2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {charging device, unit 2 of 2} 25 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 180 0 0 {name=l40 lab=hold}
C {devices/lab_pin.sym} -20 150 0 0 {name=l41 lab=a}
C {devices/lab_pin.sym} 20 120 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 150 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 150 0 0 {name=MPCL L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds charging device off in clear} 225 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 180 0 0 {name=l44 lab=a}
C {devices/lab_pin.sym} 180 150 0 0 {name=l45 lab=clearb}
C {devices/lab_pin.sym} 220 120 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 220 150 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {clear inverter} 425 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 180 0 0 {name=l48 lab=clearb}
C {devices/lab_pin.sym} 380 150 0 0 {name=l49 lab=clear}
C {devices/lab_pin.sym} 420 120 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 420 150 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clear inverter} 625 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 120 0 0 {name=l52 lab=clearb}
C {devices/lab_pin.sym} 580 150 0 0 {name=l53 lab=clear}
C {devices/lab_pin.sym} 620 180 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 150 0 0 {name=CH1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {hold unit 1 of 4} 825 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 120 0 0 {name=l56 lab=hold}
C {devices/lab_pin.sym} 800 180 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 150 0 0 {name=CH2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {hold unit 2 of 4} 1025 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l58 lab=hold}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 150 0 0 {name=CH3 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {hold unit 3 of 4} 1225 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l60 lab=hold}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=CH4 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {hold unit 4 of 4} 1425 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l62 lab=hold}
C {devices/lab_pin.sym} 1400 180 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MSN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clear switch, 2k with MSP} 1625 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l64 lab=hold}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l65 lab=clear}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l66 lab=vbuf}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 150 0 0 {name=MSP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt half conducts near 0.85 V} 1825 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l68 lab=hold}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l69 lab=clearb}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l70 lab=vbuf}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRT L=2 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
T {buffer tail, 15 uA, clear slew} 25 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l72 lab=rt}
C {devices/lab_pin.sym} -20 300 0 0 {name=l73 lab=ib}
C {devices/lab_pin.sym} 20 330 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MR1 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {buffer input, long L against DIBL offset} 225 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l76 lab=r1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l77 lab=vref}
C {devices/lab_pin.sym} 220 330 0 0 {name=l78 lab=rt}
C {devices/lab_pin.sym} 220 300 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MR2 L=2 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unity feedback} 425 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l80 lab=vbuf}
C {devices/lab_pin.sym} 380 300 0 0 {name=l81 lab=vbuf}
C {devices/lab_pin.sym} 420 330 0 0 {name=l82 lab=rt}
C {devices/lab_pin.sym} 420 300 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MRP1 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {long L, small systematic offset} 625 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 330 0 0 {name=l84 lab=r1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l85 lab=r1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MRP2 L=4 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {long L, small systematic offset} 825 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 330 0 0 {name=l88 lab=vbuf}
C {devices/lab_pin.sym} 780 300 0 0 {name=l89 lab=r1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CBUF model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {stable with clear open} 1025 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l92 lab=vbuf}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MSF L=0.5 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt follower, range at 0.85 V} 1225 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l95 lab=hold}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l96 lab=peak}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MSFI L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {follower sink, 10 uA} 1425 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l98 lab=peak}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l99 lab=ib}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MTK L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {track sense, lvt trips far below MA} 25 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 480 0 0 {name=l102 lab=tk}
C {devices/lab_pin.sym} -20 450 0 0 {name=l103 lab=a}
C {devices/lab_pin.sym} 20 420 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 20 450 0 0 {name=l105 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MTS L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {track threshold sink, about 1.2 uA} 225 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 420 0 0 {name=l106 lab=tk}
C {devices/lab_pin.sym} 180 450 0 0 {name=l107 lab=ib}
C {devices/lab_pin.sym} 220 480 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 220 450 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MTC L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {track low in clear and power-down} 425 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 420 0 0 {name=l110 lab=tk}
C {devices/lab_pin.sym} 380 450 0 0 {name=l111 lab=clear}
C {devices/lab_pin.sym} 420 480 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 420 450 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MTP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {track inverter} 625 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 480 0 0 {name=l114 lab=tkb}
C {devices/lab_pin.sym} 580 450 0 0 {name=l115 lab=tk}
C {devices/lab_pin.sym} 620 420 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 620 450 0 0 {name=l117 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MTN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {track inverter} 825 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 420 0 0 {name=l118 lab=tkb}
C {devices/lab_pin.sym} 780 450 0 0 {name=l119 lab=tk}
C {devices/lab_pin.sym} 820 480 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 820 450 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=MTP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {track driver} 1025 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l122 lab=track}
C {devices/lab_pin.sym} 980 450 0 0 {name=l123 lab=tkb}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MTN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {track driver} 1225 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l126 lab=track}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l127 lab=tkb}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l129 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=clear}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ib}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=hold}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=peak}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=track}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
