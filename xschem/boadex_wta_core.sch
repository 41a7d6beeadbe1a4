v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Winner-take-all core} 0 -300 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {ib diode, 5 uA} 30 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MBP L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {pmos bias branch, 5 uA} 230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPB L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {pmos bias diode, 5 uA} 430 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=pb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MT L=1 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {tail 10 uA} 630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=vc}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=pb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MREP L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {rest current 2.5 uA} 830 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=vg}
C {devices/lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=ib}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RREP L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {replica of the input resistor} 1030 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l21 lab=in4}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l22 lab=srep}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MCGR L=2 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {replica common gate, sets vg} 1230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l24 lab=srep}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=vg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=vg}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l27 lab=srep}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPDP L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, 0.1 uA} 1430 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 lab=pd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MPDN L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pd high once ib is cut} 1630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l32 lab=pd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=R0 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {V-to-I, 5.5 kOhm: 3.6 uA for a 20 mV lead, and less offset from the mirrors} 30 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 270 0 0 {name=l42 lab=in0}
C {devices/lab_pin.sym} 0 330 0 0 {name=l43 lab=s0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MCG0 L=2 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {common gate, own well, weak inversion, area for offset} 230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l45 lab=s0}
C {devices/lab_pin.sym} 220 330 0 0 {name=l46 lab=n0}
C {devices/lab_pin.sym} 180 300 0 0 {name=l47 lab=vg}
C {devices/lab_pin.sym} 220 300 0 0 {name=l48 lab=s0}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN0 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 430 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l49 lab=n0}
C {devices/lab_pin.sym} 420 330 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l51 lab=n0}
C {devices/lab_pin.sym} 420 300 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MO0 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 630 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l53 lab=v0}
C {devices/lab_pin.sym} 620 330 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l55 lab=n0}
C {devices/lab_pin.sym} 620 300 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MA0 L=2 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA input, wide for large events, area for offset} 830 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 270 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 820 330 0 0 {name=l58 lab=v0}
C {devices/lab_pin.sym} 780 300 0 0 {name=l59 lab=vc}
C {devices/lab_pin.sym} 820 300 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MW0 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA output, takes the tail} 1030 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l61 lab=vc}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l62 lab=d0}
C {devices/lab_pin.sym} 980 300 0 0 {name=l63 lab=v0}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MPD0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l65 lab=n0}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l67 lab=pd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MD0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1430 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l69 lab=d0}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l71 lab=d0}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MC0 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1630 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l73 lab=c0}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l75 lab=d0}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MR0 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {half-tail reference, 5 uA} 1830 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l78 lab=c0}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l79 lab=pb}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=ML0 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds c high with the bias off} 2030 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l82 lab=c0}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MI1N0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 30 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 420 0 0 {name=l85 lab=w0}
C {devices/lab_pin.sym} 20 480 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} -20 450 0 0 {name=l87 lab=c0}
C {devices/lab_pin.sym} 20 450 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=MI1P0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 230 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 420 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 220 480 0 0 {name=l90 lab=w0}
C {devices/lab_pin.sym} 180 450 0 0 {name=l91 lab=c0}
C {devices/lab_pin.sym} 220 450 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MI2N0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 430 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 420 0 0 {name=l93 lab=wb0}
C {devices/lab_pin.sym} 420 480 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 380 450 0 0 {name=l95 lab=w0}
C {devices/lab_pin.sym} 420 450 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MI2P0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 630 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 420 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 620 480 0 0 {name=l98 lab=wb0}
C {devices/lab_pin.sym} 580 450 0 0 {name=l99 lab=w0}
C {devices/lab_pin.sym} 620 450 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MI3N0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 830 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 420 0 0 {name=l101 lab=raw0}
C {devices/lab_pin.sym} 820 480 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 780 450 0 0 {name=l103 lab=wb0}
C {devices/lab_pin.sym} 820 450 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=MI3P0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 1030 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l106 lab=raw0}
C {devices/lab_pin.sym} 980 450 0 0 {name=l107 lab=wb0}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MNAN0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1230 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l109 lab=hb0}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l110 lab=x0}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l111 lab=w0}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MNBN0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1430 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l113 lab=x0}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l115 lab=unmask}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MNAP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1630 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l118 lab=hb0}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l119 lab=w0}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=MNBP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1830 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l122 lab=hb0}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l123 lab=unmask}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=MI4N0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2030 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l125 lab=hit0}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l127 lab=hb0}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 450 0 0 {name=MI4P0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2230 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 420 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l130 lab=hit0}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l131 lab=hb0}
C {devices/lab_pin.sym} 2220 450 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 750 0 0 {name=R1 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {V-to-I, 5.5 kOhm: 3.6 uA for a 20 mV lead, and less offset from the mirrors} 30 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 720 0 0 {name=l133 lab=in1}
C {devices/lab_pin.sym} 0 780 0 0 {name=l134 lab=s1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 750 0 0 {name=MCG1 L=2 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {common gate, own well, weak inversion, area for offset} 230 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 720 0 0 {name=l136 lab=s1}
C {devices/lab_pin.sym} 220 780 0 0 {name=l137 lab=n1}
C {devices/lab_pin.sym} 180 750 0 0 {name=l138 lab=vg}
C {devices/lab_pin.sym} 220 750 0 0 {name=l139 lab=s1}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MN1 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 430 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 720 0 0 {name=l140 lab=n1}
C {devices/lab_pin.sym} 420 780 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 380 750 0 0 {name=l142 lab=n1}
C {devices/lab_pin.sym} 420 750 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=MO1 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 630 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 720 0 0 {name=l144 lab=v1}
C {devices/lab_pin.sym} 620 780 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 580 750 0 0 {name=l146 lab=n1}
C {devices/lab_pin.sym} 620 750 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 750 0 0 {name=MA1 L=2 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA input, wide for large events, area for offset} 830 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 720 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 820 780 0 0 {name=l149 lab=v1}
C {devices/lab_pin.sym} 780 750 0 0 {name=l150 lab=vc}
C {devices/lab_pin.sym} 820 750 0 0 {name=l151 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 750 0 0 {name=MW1 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA output, takes the tail} 1030 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l152 lab=vc}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l153 lab=d1}
C {devices/lab_pin.sym} 980 750 0 0 {name=l154 lab=v1}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l155 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1230 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l156 lab=n1}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l158 lab=pd}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=MD1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1430 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l160 lab=d1}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l162 lab=d1}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=MC1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1630 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l164 lab=c1}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l166 lab=d1}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l167 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 750 0 0 {name=MR1 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {half-tail reference, 5 uA} 1830 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l169 lab=c1}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l170 lab=pb}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l171 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=ML1 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds c high with the bias off} 2030 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l173 lab=c1}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l175 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MI1N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 30 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l176 lab=w1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} -20 900 0 0 {name=l178 lab=c1}
C {devices/lab_pin.sym} 20 900 0 0 {name=l179 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MI1P1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 230 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 870 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 220 930 0 0 {name=l181 lab=w1}
C {devices/lab_pin.sym} 180 900 0 0 {name=l182 lab=c1}
C {devices/lab_pin.sym} 220 900 0 0 {name=l183 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MI2N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 430 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l184 lab=wb1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 380 900 0 0 {name=l186 lab=w1}
C {devices/lab_pin.sym} 420 900 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MI2P1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 630 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 870 0 0 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 620 930 0 0 {name=l189 lab=wb1}
C {devices/lab_pin.sym} 580 900 0 0 {name=l190 lab=w1}
C {devices/lab_pin.sym} 620 900 0 0 {name=l191 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MI3N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 830 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 870 0 0 {name=l192 lab=raw1}
C {devices/lab_pin.sym} 820 930 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 780 900 0 0 {name=l194 lab=wb1}
C {devices/lab_pin.sym} 820 900 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MI3P1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 1030 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l197 lab=raw1}
C {devices/lab_pin.sym} 980 900 0 0 {name=l198 lab=wb1}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l199 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNAN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1230 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l200 lab=hb1}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l201 lab=x1}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l202 lab=w1}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MNBN1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1430 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 870 0 0 {name=l204 lab=x1}
C {devices/lab_pin.sym} 1420 930 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1380 900 0 0 {name=l206 lab=unmask}
C {devices/lab_pin.sym} 1420 900 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MNAP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1630 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l209 lab=hb1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l210 lab=w1}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l211 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MNBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1830 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l213 lab=hb1}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l214 lab=unmask}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l215 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MI4N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2030 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l216 lab=hit1}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l218 lab=hb1}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l219 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 900 0 0 {name=MI4P1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2230 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 870 0 0 {name=l220 lab=vdd}
C {devices/lab_pin.sym} 2220 930 0 0 {name=l221 lab=hit1}
C {devices/lab_pin.sym} 2180 900 0 0 {name=l222 lab=hb1}
C {devices/lab_pin.sym} 2220 900 0 0 {name=l223 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=R2 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {V-to-I, 5.5 kOhm: 3.6 uA for a 20 mV lead, and less offset from the mirrors} 30 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l224 lab=in2}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l225 lab=s2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MCG2 L=2 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {common gate, own well, weak inversion, area for offset} 230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l227 lab=s2}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l228 lab=n2}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l229 lab=vg}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l230 lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN2 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 430 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l231 lab=n2}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l232 lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l233 lab=n2}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MO2 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 630 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l235 lab=v2}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l237 lab=n2}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MA2 L=2 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA input, wide for large events, area for offset} 830 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l240 lab=v2}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l241 lab=vc}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l242 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MW2 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA output, takes the tail} 1030 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l243 lab=vc}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l244 lab=d2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l245 lab=v2}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l247 lab=n2}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l249 lab=pd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MD2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1430 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l251 lab=d2}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l252 lab=vss}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l253 lab=d2}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MC2 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1630 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l255 lab=c2}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l257 lab=d2}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MR2 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {half-tail reference, 5 uA} 1830 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l260 lab=c2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l261 lab=pb}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l262 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=ML2 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds c high with the bias off} 2030 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l264 lab=c2}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l266 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MI1N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 30 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l267 lab=w2}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l268 lab=vss}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l269 lab=c2}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l270 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1350 0 0 {name=MI1P2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 230 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l272 lab=w2}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l273 lab=c2}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l274 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1350 0 0 {name=MI2N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 430 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l275 lab=wb2}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l276 lab=vss}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l277 lab=w2}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1350 0 0 {name=MI2P2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 630 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l280 lab=wb2}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l281 lab=w2}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l282 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1350 0 0 {name=MI3N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 830 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l283 lab=raw2}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l284 lab=vss}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l285 lab=wb2}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l286 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1350 0 0 {name=MI3P2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 1030 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l288 lab=raw2}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l289 lab=wb2}
C {devices/lab_pin.sym} 1020 1350 0 0 {name=l290 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1350 0 0 {name=MNAN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1230 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l291 lab=hb2}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l292 lab=x2}
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l293 lab=w2}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1350 0 0 {name=MNBN2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1430 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l295 lab=x2}
C {devices/lab_pin.sym} 1420 1380 0 0 {name=l296 lab=vss}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l297 lab=unmask}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l298 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1350 0 0 {name=MNAP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1630 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1320 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 1620 1380 0 0 {name=l300 lab=hb2}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l301 lab=w2}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l302 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1350 0 0 {name=MNBP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1830 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 1820 1380 0 0 {name=l304 lab=hb2}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l305 lab=unmask}
C {devices/lab_pin.sym} 1820 1350 0 0 {name=l306 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1350 0 0 {name=MI4N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2030 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1320 0 0 {name=l307 lab=hit2}
C {devices/lab_pin.sym} 2020 1380 0 0 {name=l308 lab=vss}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l309 lab=hb2}
C {devices/lab_pin.sym} 2020 1350 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1350 0 0 {name=MI4P2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2230 1290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1320 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 2220 1380 0 0 {name=l312 lab=hit2}
C {devices/lab_pin.sym} 2180 1350 0 0 {name=l313 lab=hb2}
C {devices/lab_pin.sym} 2220 1350 0 0 {name=l314 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1650 0 0 {name=R3 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {V-to-I, 5.5 kOhm: 3.6 uA for a 20 mV lead, and less offset from the mirrors} 30 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1620 0 0 {name=l315 lab=in3}
C {devices/lab_pin.sym} 0 1680 0 0 {name=l316 lab=s3}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1650 0 0 {name=MCG3 L=2 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {common gate, own well, weak inversion, area for offset} 230 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1620 0 0 {name=l318 lab=s3}
C {devices/lab_pin.sym} 220 1680 0 0 {name=l319 lab=n3}
C {devices/lab_pin.sym} 180 1650 0 0 {name=l320 lab=vg}
C {devices/lab_pin.sym} 220 1650 0 0 {name=l321 lab=s3}
C {sky130_fd_pr/nfet_01v8.sym} 400 1650 0 0 {name=MN3 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 430 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1620 0 0 {name=l322 lab=n3}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l324 lab=n3}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l325 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1650 0 0 {name=MO3 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 630 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1620 0 0 {name=l326 lab=v3}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l327 lab=vss}
C {devices/lab_pin.sym} 580 1650 0 0 {name=l328 lab=n3}
C {devices/lab_pin.sym} 620 1650 0 0 {name=l329 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1650 0 0 {name=MA3 L=2 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA input, wide for large events, area for offset} 830 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l330 lab=vdd}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l331 lab=v3}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l332 lab=vc}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l333 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1650 0 0 {name=MW3 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA output, takes the tail} 1030 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l334 lab=vc}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l335 lab=d3}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l336 lab=v3}
C {devices/lab_pin.sym} 1020 1650 0 0 {name=l337 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1650 0 0 {name=MPD3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1230 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1620 0 0 {name=l338 lab=n3}
C {devices/lab_pin.sym} 1220 1680 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 1180 1650 0 0 {name=l340 lab=pd}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1650 0 0 {name=MD3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1430 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1620 0 0 {name=l342 lab=d3}
C {devices/lab_pin.sym} 1420 1680 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 1380 1650 0 0 {name=l344 lab=d3}
C {devices/lab_pin.sym} 1420 1650 0 0 {name=l345 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1650 0 0 {name=MC3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1630 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1620 0 0 {name=l346 lab=c3}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l347 lab=vss}
C {devices/lab_pin.sym} 1580 1650 0 0 {name=l348 lab=d3}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l349 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1650 0 0 {name=MR3 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {half-tail reference, 5 uA} 1830 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1620 0 0 {name=l350 lab=vdd}
C {devices/lab_pin.sym} 1820 1680 0 0 {name=l351 lab=c3}
C {devices/lab_pin.sym} 1780 1650 0 0 {name=l352 lab=pb}
C {devices/lab_pin.sym} 1820 1650 0 0 {name=l353 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1650 0 0 {name=ML3 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds c high with the bias off} 2030 1590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1620 0 0 {name=l354 lab=vdd}
C {devices/lab_pin.sym} 2020 1680 0 0 {name=l355 lab=c3}
C {devices/lab_pin.sym} 1980 1650 0 0 {name=l356 lab=vss}
C {devices/lab_pin.sym} 2020 1650 0 0 {name=l357 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MI1N3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 30 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l358 lab=w3}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l360 lab=c3}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l361 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MI1P3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 230 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l363 lab=w3}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l364 lab=c3}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l365 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MI2N3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 430 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l366 lab=wb3}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l368 lab=w3}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l369 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MI2P3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 630 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l370 lab=vdd}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l371 lab=wb3}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l372 lab=w3}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l373 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MI3N3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 830 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l374 lab=raw3}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l376 lab=wb3}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l377 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1800 0 0 {name=MI3P3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 1030 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1770 0 0 {name=l378 lab=vdd}
C {devices/lab_pin.sym} 1020 1830 0 0 {name=l379 lab=raw3}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l380 lab=wb3}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l381 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNAN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1230 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l382 lab=hb3}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l383 lab=x3}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l384 lab=w3}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l385 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MNBN3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1430 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1770 0 0 {name=l386 lab=x3}
C {devices/lab_pin.sym} 1420 1830 0 0 {name=l387 lab=vss}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l388 lab=unmask}
C {devices/lab_pin.sym} 1420 1800 0 0 {name=l389 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=MNAP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1630 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l390 lab=vdd}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l391 lab=hb3}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l392 lab=w3}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l393 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1800 0 0 {name=MNBP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1830 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1770 0 0 {name=l394 lab=vdd}
C {devices/lab_pin.sym} 1820 1830 0 0 {name=l395 lab=hb3}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l396 lab=unmask}
C {devices/lab_pin.sym} 1820 1800 0 0 {name=l397 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MI4N3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2030 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l398 lab=hit3}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l399 lab=vss}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l400 lab=hb3}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l401 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1800 0 0 {name=MI4P3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2230 1740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l402 lab=vdd}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l403 lab=hit3}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l404 lab=hb3}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l405 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2100 0 0 {name=R4 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {V-to-I, 5.5 kOhm: 3.6 uA for a 20 mV lead, and less offset from the mirrors} 30 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 2070 0 0 {name=l406 lab=in4}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l407 lab=s4}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l408 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2100 0 0 {name=MCG4 L=2 W=32 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {common gate, own well, weak inversion, area for offset} 230 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2070 0 0 {name=l409 lab=s4}
C {devices/lab_pin.sym} 220 2130 0 0 {name=l410 lab=n4}
C {devices/lab_pin.sym} 180 2100 0 0 {name=l411 lab=vg}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l412 lab=s4}
C {sky130_fd_pr/nfet_01v8.sym} 400 2100 0 0 {name=MN4 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 430 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l413 lab=n4}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l414 lab=vss}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l415 lab=n4}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l416 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2100 0 0 {name=MO4 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror, long L and area for offset} 630 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2070 0 0 {name=l417 lab=v4}
C {devices/lab_pin.sym} 620 2130 0 0 {name=l418 lab=vss}
C {devices/lab_pin.sym} 580 2100 0 0 {name=l419 lab=n4}
C {devices/lab_pin.sym} 620 2100 0 0 {name=l420 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2100 0 0 {name=MA4 L=2 W=64 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA input, wide for large events, area for offset} 830 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l421 lab=vdd}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l422 lab=v4}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l423 lab=vc}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l424 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2100 0 0 {name=MW4 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {WTA output, takes the tail} 1030 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2070 0 0 {name=l425 lab=vc}
C {devices/lab_pin.sym} 1020 2130 0 0 {name=l426 lab=d4}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l427 lab=v4}
C {devices/lab_pin.sym} 1020 2100 0 0 {name=l428 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MPD4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1230 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l429 lab=n4}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l430 lab=vss}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l431 lab=pd}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l432 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=MD4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1430 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2070 0 0 {name=l433 lab=d4}
C {devices/lab_pin.sym} 1420 2130 0 0 {name=l434 lab=vss}
C {devices/lab_pin.sym} 1380 2100 0 0 {name=l435 lab=d4}
C {devices/lab_pin.sym} 1420 2100 0 0 {name=l436 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MC4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {comparator mirror} 1630 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l437 lab=c4}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l438 lab=vss}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l439 lab=d4}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l440 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2100 0 0 {name=MR4 L=1 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {half-tail reference, 5 uA} 1830 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l441 lab=vdd}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=l442 lab=c4}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=l443 lab=pb}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=l444 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=ML4 L=16 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds c high with the bias off} 2030 2040 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l445 lab=vdd}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l446 lab=c4}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l447 lab=vss}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l448 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=MI1N4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 30 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2220 0 0 {name=l449 lab=w4}
C {devices/lab_pin.sym} 20 2280 0 0 {name=l450 lab=vss}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l451 lab=c4}
C {devices/lab_pin.sym} 20 2250 0 0 {name=l452 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 2250 0 0 {name=MI1P4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 230 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 2220 0 0 {name=l453 lab=vdd}
C {devices/lab_pin.sym} 220 2280 0 0 {name=l454 lab=w4}
C {devices/lab_pin.sym} 180 2250 0 0 {name=l455 lab=c4}
C {devices/lab_pin.sym} 220 2250 0 0 {name=l456 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2250 0 0 {name=MI2N4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum inverter} 430 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 2220 0 0 {name=l457 lab=wb4}
C {devices/lab_pin.sym} 420 2280 0 0 {name=l458 lab=vss}
C {devices/lab_pin.sym} 380 2250 0 0 {name=l459 lab=w4}
C {devices/lab_pin.sym} 420 2250 0 0 {name=l460 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2250 0 0 {name=MI2P4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum inverter} 630 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 2220 0 0 {name=l461 lab=vdd}
C {devices/lab_pin.sym} 620 2280 0 0 {name=l462 lab=wb4}
C {devices/lab_pin.sym} 580 2250 0 0 {name=l463 lab=w4}
C {devices/lab_pin.sym} 620 2250 0 0 {name=l464 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2250 0 0 {name=MI3N4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 830 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 2220 0 0 {name=l465 lab=raw4}
C {devices/lab_pin.sym} 820 2280 0 0 {name=l466 lab=vss}
C {devices/lab_pin.sym} 780 2250 0 0 {name=l467 lab=wb4}
C {devices/lab_pin.sym} 820 2250 0 0 {name=l468 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2250 0 0 {name=MI3P4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {raw driver, mux select load} 1030 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 2220 0 0 {name=l469 lab=vdd}
C {devices/lab_pin.sym} 1020 2280 0 0 {name=l470 lab=raw4}
C {devices/lab_pin.sym} 980 2250 0 0 {name=l471 lab=wb4}
C {devices/lab_pin.sym} 1020 2250 0 0 {name=l472 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2250 0 0 {name=MNAN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1230 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 2220 0 0 {name=l473 lab=hb4}
C {devices/lab_pin.sym} 1220 2280 0 0 {name=l474 lab=x4}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l475 lab=w4}
C {devices/lab_pin.sym} 1220 2250 0 0 {name=l476 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2250 0 0 {name=MNBN4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mask gate, stacked pair} 1430 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 2220 0 0 {name=l477 lab=x4}
C {devices/lab_pin.sym} 1420 2280 0 0 {name=l478 lab=vss}
C {devices/lab_pin.sym} 1380 2250 0 0 {name=l479 lab=unmask}
C {devices/lab_pin.sym} 1420 2250 0 0 {name=l480 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2250 0 0 {name=MNAP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1630 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 2220 0 0 {name=l481 lab=vdd}
C {devices/lab_pin.sym} 1620 2280 0 0 {name=l482 lab=hb4}
C {devices/lab_pin.sym} 1580 2250 0 0 {name=l483 lab=w4}
C {devices/lab_pin.sym} 1620 2250 0 0 {name=l484 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2250 0 0 {name=MNBP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mask gate} 1830 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 2220 0 0 {name=l485 lab=vdd}
C {devices/lab_pin.sym} 1820 2280 0 0 {name=l486 lab=hb4}
C {devices/lab_pin.sym} 1780 2250 0 0 {name=l487 lab=unmask}
C {devices/lab_pin.sym} 1820 2250 0 0 {name=l488 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2250 0 0 {name=MI4N4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2030 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 2220 0 0 {name=l489 lab=hit4}
C {devices/lab_pin.sym} 2020 2280 0 0 {name=l490 lab=vss}
C {devices/lab_pin.sym} 1980 2250 0 0 {name=l491 lab=hb4}
C {devices/lab_pin.sym} 2020 2250 0 0 {name=l492 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2250 0 0 {name=MI4P4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {hit driver, inverter and 20 fF} 2230 2190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 2220 0 0 {name=l493 lab=vdd}
C {devices/lab_pin.sym} 2220 2280 0 0 {name=l494 lab=hit4}
C {devices/lab_pin.sym} 2180 2250 0 0 {name=l495 lab=hb4}
C {devices/lab_pin.sym} 2220 2250 0 0 {name=l496 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CC0 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {2 pF to vdd with CC1, damps the winner loop at ff} 2430 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=lcc1 lab=vc}
C {devices/lab_pin.sym} 2400 30 0 0 {name=lcc2 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CC1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {second unit, the kit's generator stops at 30 um} 2630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=lcc3 lab=vc}
C {devices/lab_pin.sym} 2600 30 0 0 {name=lcc4 lab=vdd}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=in3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=in4}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=unmask}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=ib}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=hit0}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=hit1}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=hit2}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=hit3}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=hit4}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=raw0}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=raw1}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=raw2}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=raw3}
C {devices/opin.sym} -400 640 0 0 {name=p17 lab=raw4}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -400 720 0 0 {name=p19 lab=vss}
