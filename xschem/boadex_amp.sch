v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Channel amplifier} -400 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ib diode, 5 uA} 30 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MT L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail, 10 uA} 250 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 240 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=M3 L=4 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair, 8x area for the dummy copy offset, long so that little of the mirror node reaches n} 470 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l9 lab=d1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=n}
C {devices/lab_pin.sym} 460 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 0 0 0 {name=M4 L=4 W=20 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair, 8x area for the dummy copy offset, long so that little of the mirror node reaches n} 690 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l13 lab=o1}
C {devices/lab_pin.sym} 640 0 0 0 {name=l14 lab=vblf}
C {devices/lab_pin.sym} 680 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 680 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 0 0 0 {name=RVB L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {VBL filter, its noise reaches out x 36} 910 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l17 lab=vbl}
C {devices/lab_pin.sym} 880 30 0 0 {name=l18 lab=vblf}
C {devices/lab_pin.sym} 860 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CVB model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {corner below the servo corner} 1130 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l20 lab=vblf}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MSVBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {filter bypass while restoring} 1350 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l22 lab=vbl}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l23 lab=rst}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l24 lab=vblf}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 0 0 0 {name=MSVBP L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {bypass, lvt half at 0.9 V, wide for the 5 pF at wake-up} 1570 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l26 lab=vbl}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l27 lab=rstb}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l28 lab=vblf}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 170 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load, density of M7, 4x area for offset} 30 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 200 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} -20 170 0 0 {name=l31 lab=d1}
C {devices/lab_pin.sym} 20 140 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 20 170 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 170 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror load, density of M7, 4x area for offset} 250 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 200 0 0 {name=l34 lab=o1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 240 140 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 240 170 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 170 0 0 {name=M7 L=0.5 W=24 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {output stage, 60 uA, holds the gain against the WTA input} 470 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 200 0 0 {name=l38 lab=out}
C {devices/lab_pin.sym} 420 170 0 0 {name=l39 lab=o1}
C {devices/lab_pin.sym} 460 140 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 460 170 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 170 0 0 {name=M8 L=1 W=24 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
T {output sink, 12 x ib} 690 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 140 0 0 {name=l42 lab=out}
C {devices/lab_pin.sym} 640 170 0 0 {name=l43 lab=ib}
C {devices/lab_pin.sym} 680 200 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 680 170 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 170 0 0 {name=CC model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {Miller cap, sets GBW} 910 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 140 0 0 {name=l46 lab=o1}
C {devices/lab_pin.sym} 880 200 0 0 {name=l47 lab=cz}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 170 0 0 {name=RZ L=2 model=res_high_po_0p35 spiceprefix=X mult=1}
T {nulling resistor, near 1/gm7} 1130 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l48 lab=cz}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 170 0 0 {name=CFB model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cfb, one unit} 1350 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 140 0 0 {name=l51 lab=n}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l52 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 170 0 0 {name=MR L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {DC feedback, weak inversion} 1570 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l53 lab=n}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l54 lab=g}
C {devices/lab_pin.sym} 1560 140 0 0 {name=l55 lab=out}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 340 0 0 {name=MRR L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {replica sets Vsg of MR} 30 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l57 lab=g}
C {devices/lab_pin.sym} -20 340 0 0 {name=l58 lab=g}
C {devices/lab_pin.sym} 20 310 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 20 340 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 340 0 0 {name=MG L=2.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {replica current, about 100 nA} 250 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 310 0 0 {name=l61 lab=g}
C {devices/lab_pin.sym} 200 340 0 0 {name=l62 lab=ib}
C {devices/lab_pin.sym} 240 370 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 240 340 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 340 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {restore, small for low charge} 470 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 310 0 0 {name=l65 lab=rs}
C {devices/lab_pin.sym} 420 340 0 0 {name=l66 lab=rst}
C {devices/lab_pin.sym} 460 370 0 0 {name=l67 lab=out}
C {devices/lab_pin.sym} 460 340 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 340 0 0 {name=MRP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {restore, lvt half conducts at 0.9 V} 690 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 370 0 0 {name=l69 lab=rs}
C {devices/lab_pin.sym} 640 340 0 0 {name=l70 lab=rstb}
C {devices/lab_pin.sym} 680 310 0 0 {name=l71 lab=out}
C {devices/lab_pin.sym} 680 340 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 340 0 0 {name=RRST L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {restore R, phase margin when closed} 910 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 310 0 0 {name=l73 lab=n}
C {devices/lab_pin.sym} 880 370 0 0 {name=l74 lab=rs}
C {devices/lab_pin.sym} 860 340 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 340 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restore inverter} 1130 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l76 lab=rstb}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l77 lab=rst}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 340 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {restore inverter} 1350 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 310 0 0 {name=l80 lab=rstb}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l81 lab=rst}
C {devices/lab_pin.sym} 1340 370 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1340 340 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 340 0 0 {name=CIN1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 1, gain from the unit count} 1570 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 310 0 0 {name=l84 lab=y}
C {devices/lab_pin.sym} 1540 370 0 0 {name=l85 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 510 0 0 {name=CIN2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 2, gain from the unit count} 30 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 480 0 0 {name=l86 lab=y}
C {devices/lab_pin.sym} 0 540 0 0 {name=l87 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 510 0 0 {name=CIN3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 3, gain from the unit count} 250 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 480 0 0 {name=l88 lab=y}
C {devices/lab_pin.sym} 220 540 0 0 {name=l89 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 510 0 0 {name=CIN4 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 4, gain from the unit count} 470 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 480 0 0 {name=l90 lab=y}
C {devices/lab_pin.sym} 440 540 0 0 {name=l91 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 510 0 0 {name=CIN5 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 5, gain from the unit count} 690 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 480 0 0 {name=l92 lab=y}
C {devices/lab_pin.sym} 660 540 0 0 {name=l93 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 510 0 0 {name=CIN6 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 6, gain from the unit count} 910 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 480 0 0 {name=l94 lab=y}
C {devices/lab_pin.sym} 880 540 0 0 {name=l95 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 510 0 0 {name=CIN7 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 7, gain from the unit count} 1130 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l96 lab=y}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l97 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 510 0 0 {name=CIN8 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 8, gain from the unit count} 1350 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l98 lab=y}
C {devices/lab_pin.sym} 1320 540 0 0 {name=l99 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 510 0 0 {name=CIN9 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 9, gain from the unit count} 1570 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l100 lab=y}
C {devices/lab_pin.sym} 1540 540 0 0 {name=l101 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 680 0 0 {name=CIN10 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 10, gain from the unit count} 30 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 650 0 0 {name=l102 lab=y}
C {devices/lab_pin.sym} 0 710 0 0 {name=l103 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 680 0 0 {name=CIN11 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 11, gain from the unit count} 250 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 650 0 0 {name=l104 lab=y}
C {devices/lab_pin.sym} 220 710 0 0 {name=l105 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 680 0 0 {name=CIN12 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 12, gain from the unit count} 470 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 650 0 0 {name=l106 lab=y}
C {devices/lab_pin.sym} 440 710 0 0 {name=l107 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 680 0 0 {name=CIN13 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 13, gain from the unit count} 690 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 650 0 0 {name=l108 lab=y}
C {devices/lab_pin.sym} 660 710 0 0 {name=l109 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 680 0 0 {name=CIN14 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 14, gain from the unit count} 910 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 650 0 0 {name=l110 lab=y}
C {devices/lab_pin.sym} 880 710 0 0 {name=l111 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 680 0 0 {name=CIN15 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 15, gain from the unit count} 1130 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 650 0 0 {name=l112 lab=y}
C {devices/lab_pin.sym} 1100 710 0 0 {name=l113 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 680 0 0 {name=CIN16 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 16, gain from the unit count} 1350 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l114 lab=y}
C {devices/lab_pin.sym} 1320 710 0 0 {name=l115 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 680 0 0 {name=CIN17 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 17, gain from the unit count} 1570 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 650 0 0 {name=l116 lab=y}
C {devices/lab_pin.sym} 1540 710 0 0 {name=l117 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=CIN18 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 18, gain from the unit count} 30 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 820 0 0 {name=l118 lab=y}
C {devices/lab_pin.sym} 0 880 0 0 {name=l119 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 850 0 0 {name=CIN19 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 19, gain from the unit count} 250 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 820 0 0 {name=l120 lab=y}
C {devices/lab_pin.sym} 220 880 0 0 {name=l121 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 850 0 0 {name=CIN20 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 20, gain from the unit count} 470 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 820 0 0 {name=l122 lab=y}
C {devices/lab_pin.sym} 440 880 0 0 {name=l123 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 850 0 0 {name=CIN21 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 21, gain from the unit count} 690 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 820 0 0 {name=l124 lab=y}
C {devices/lab_pin.sym} 660 880 0 0 {name=l125 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 850 0 0 {name=CIN22 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 22, gain from the unit count} 910 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 820 0 0 {name=l126 lab=y}
C {devices/lab_pin.sym} 880 880 0 0 {name=l127 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 850 0 0 {name=CIN23 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 23, gain from the unit count} 1130 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l128 lab=y}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l129 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 850 0 0 {name=CIN24 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 24, gain from the unit count} 1350 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l130 lab=y}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l131 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 850 0 0 {name=CIN25 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 25, gain from the unit count} 1570 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l132 lab=y}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l133 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1020 0 0 {name=CIN26 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 26, gain from the unit count} 30 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 990 0 0 {name=l134 lab=y}
C {devices/lab_pin.sym} 0 1050 0 0 {name=l135 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1020 0 0 {name=CIN27 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 27, gain from the unit count} 250 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 990 0 0 {name=l136 lab=y}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l137 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1020 0 0 {name=CIN28 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 28, gain from the unit count} 470 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 990 0 0 {name=l138 lab=y}
C {devices/lab_pin.sym} 440 1050 0 0 {name=l139 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1020 0 0 {name=CIN29 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 29, gain from the unit count} 690 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 990 0 0 {name=l140 lab=y}
C {devices/lab_pin.sym} 660 1050 0 0 {name=l141 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1020 0 0 {name=CIN30 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 30, gain from the unit count} 910 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 990 0 0 {name=l142 lab=y}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l143 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1020 0 0 {name=CIN31 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 31, gain from the unit count} 1130 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 990 0 0 {name=l144 lab=y}
C {devices/lab_pin.sym} 1100 1050 0 0 {name=l145 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1020 0 0 {name=CIN32 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 32, gain from the unit count} 1350 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 990 0 0 {name=l146 lab=y}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=l147 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1020 0 0 {name=CIN33 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 33, gain from the unit count} 1570 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 990 0 0 {name=l148 lab=y}
C {devices/lab_pin.sym} 1540 1050 0 0 {name=l149 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1190 0 0 {name=CIN34 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 34, gain from the unit count} 30 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1160 0 0 {name=l150 lab=y}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l151 lab=n}
C {devices/ipin.sym} -400 0 0 0 {name=l152 lab=y}
C {devices/opin.sym} -400 40 0 0 {name=l153 lab=out}
C {devices/ipin.sym} -400 80 0 0 {name=l154 lab=rst}
C {devices/ipin.sym} -400 120 0 0 {name=l155 lab=vbl}
C {devices/ipin.sym} -400 160 0 0 {name=l156 lab=ib}
C {devices/iopin.sym} -400 200 0 0 {name=l157 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=l158 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1360 0 0 {name=CIN35 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 35, gain from the unit count} 30 1310 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1330 0 0 {name=lcin35a lab=y}
C {devices/lab_pin.sym} 0 1390 0 0 {name=lcin35b lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1360 0 0 {name=CIN36 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 36, gain from the unit count} 250 1310 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1330 0 0 {name=lcin36a lab=y}
C {devices/lab_pin.sym} 220 1390 0 0 {name=lcin36b lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1360 0 0 {name=CIN37 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 37, gain from the unit count} 470 1310 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1330 0 0 {name=lcin37a lab=y}
C {devices/lab_pin.sym} 440 1390 0 0 {name=lcin37b lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1360 0 0 {name=CIN38 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 38, gain from the unit count} 690 1310 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1330 0 0 {name=lcin38a lab=y}
C {devices/lab_pin.sym} 660 1390 0 0 {name=lcin38b lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1360 0 0 {name=CIN39 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 39, gain from the unit count} 910 1310 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 1330 0 0 {name=lcin39a lab=y}
C {devices/lab_pin.sym} 880 1390 0 0 {name=lcin39b lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1360 0 0 {name=CIN40 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cin unit 40, gain from the unit count} 1130 1310 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 1330 0 0 {name=lcin40a lab=y}
C {devices/lab_pin.sym} 1100 1390 0 0 {name=lcin40b lab=n}
