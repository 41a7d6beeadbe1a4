v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CR-RC shaper} -400 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {ib diode, 2 uA} 30 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MB2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {1 uA to pmos reference} 250 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 240 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {pmos reference, 1 uA per um} 470 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 30 0 0 {name=l9 lab=pb}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=MT1 L=4 W=1.0 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {CR resistor tail, one source so its noise is common mode} 690 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 30 0 0 {name=l13 lab=tm1}
C {devices/lab_pin.sym} 640 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 0 0 0 {name=MI1A L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide lvt pair, weak inversion} 910 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 30 0 0 {name=l17 lab=d1}
C {devices/lab_pin.sym} 860 0 0 0 {name=l18 lab=vrf}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 lab=s1a}
C {devices/lab_pin.sym} 900 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MI1B L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide lvt pair, weak inversion} 1130 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l23 lab=s1b}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 0 0 0 {name=R1A L=222.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration half, sets Gm} 1350 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l25 lab=tm1}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l26 lab=s1a}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 0 0 0 {name=R1B L=222.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration half, sets Gm} 1570 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 -30 0 0 {name=l28 lab=tm1}
C {devices/lab_pin.sym} 1540 30 0 0 {name=l29 lab=s1b}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 170 0 0 {name=MN1A L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt mirror, pair drain headroom} 30 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 140 0 0 {name=l31 lab=d1}
C {devices/lab_pin.sym} -20 170 0 0 {name=l32 lab=d1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l33 lab=n1a}
C {devices/lab_pin.sym} 20 170 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 170 0 0 {name=MN1B L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt mirror, pair drain headroom} 250 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 140 0 0 {name=l35 lab=x}
C {devices/lab_pin.sym} 200 170 0 0 {name=l36 lab=d1}
C {devices/lab_pin.sym} 240 200 0 0 {name=l37 lab=n1b}
C {devices/lab_pin.sym} 240 170 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 170 0 0 {name=RN1A L=350 model=res_high_po_0p35 spiceprefix=X mult=1}
T {mirror degeneration, 0.1 V} 470 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 140 0 0 {name=l39 lab=n1a}
C {devices/lab_pin.sym} 440 200 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 420 170 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 170 0 0 {name=RN1B L=350 model=res_high_po_0p35 spiceprefix=X mult=1}
T {mirror degeneration, 0.1 V} 690 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 140 0 0 {name=l42 lab=n1b}
C {devices/lab_pin.sym} 660 200 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 640 170 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 170 0 0 {name=MT2 L=4 W=6 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {RC transconductor tail, one source so its noise is common mode} 910 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 200 0 0 {name=l45 lab=tm2}
C {devices/lab_pin.sym} 860 170 0 0 {name=l46 lab=pb}
C {devices/lab_pin.sym} 900 140 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 900 170 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 170 0 0 {name=MI2A L=0.5 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide lvt pair, weak inversion} 1130 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l49 lab=d2}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l50 lab=vrf}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l51 lab=s2a}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 170 0 0 {name=MI2B L=0.5 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide lvt pair, weak inversion} 1350 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l53 lab=y}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l54 lab=x}
C {devices/lab_pin.sym} 1340 140 0 0 {name=l55 lab=s2b}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 170 0 0 {name=R2A L=31.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration half, sets Gm} 1570 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l57 lab=tm2}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l58 lab=s2a}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 340 0 0 {name=R2B L=31.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration half, sets Gm} 30 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 310 0 0 {name=l60 lab=tm2}
C {devices/lab_pin.sym} 0 370 0 0 {name=l61 lab=s2b}
C {devices/lab_pin.sym} -20 340 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 340 0 0 {name=MN2A L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt mirror, pair drain headroom} 250 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 310 0 0 {name=l63 lab=d2}
C {devices/lab_pin.sym} 200 340 0 0 {name=l64 lab=d2}
C {devices/lab_pin.sym} 240 370 0 0 {name=l65 lab=n2a}
C {devices/lab_pin.sym} 240 340 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 340 0 0 {name=MN2B L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt mirror, pair drain headroom} 470 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 310 0 0 {name=l67 lab=y}
C {devices/lab_pin.sym} 420 340 0 0 {name=l68 lab=d2}
C {devices/lab_pin.sym} 460 370 0 0 {name=l69 lab=n2b}
C {devices/lab_pin.sym} 460 340 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 340 0 0 {name=RN2A L=33 model=res_high_po_0p35 spiceprefix=X mult=1}
T {mirror degeneration, 0.1 V} 690 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 310 0 0 {name=l71 lab=n2a}
C {devices/lab_pin.sym} 660 370 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 640 340 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 340 0 0 {name=RN2B L=33 model=res_high_po_0p35 spiceprefix=X mult=1}
T {mirror degeneration, 0.1 V} 910 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 310 0 0 {name=l74 lab=n2b}
C {devices/lab_pin.sym} 880 370 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 860 340 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 340 0 0 {name=MT3 L=4 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {RC resistor tail, one source so its noise is common mode} 1130 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l77 lab=tm3}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l78 lab=pb}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 340 0 0 {name=MI3A L=0.5 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide lvt pair, weak inversion} 1350 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 370 0 0 {name=l81 lab=d3}
C {devices/lab_pin.sym} 1300 340 0 0 {name=l82 lab=vrf}
C {devices/lab_pin.sym} 1340 310 0 0 {name=l83 lab=s3a}
C {devices/lab_pin.sym} 1340 340 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 340 0 0 {name=MI3B L=0.5 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide lvt pair, weak inversion} 1570 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l85 lab=y}
C {devices/lab_pin.sym} 1520 340 0 0 {name=l86 lab=y}
C {devices/lab_pin.sym} 1560 310 0 0 {name=l87 lab=s3b}
C {devices/lab_pin.sym} 1560 340 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 510 0 0 {name=R3A L=47.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration half, sets Gm} 30 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 480 0 0 {name=l89 lab=tm3}
C {devices/lab_pin.sym} 0 540 0 0 {name=l90 lab=s3a}
C {devices/lab_pin.sym} -20 510 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 510 0 0 {name=R3B L=47.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {degeneration half, sets Gm} 250 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 480 0 0 {name=l92 lab=tm3}
C {devices/lab_pin.sym} 220 540 0 0 {name=l93 lab=s3b}
C {devices/lab_pin.sym} 200 510 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 510 0 0 {name=MN3A L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt mirror, pair drain headroom} 470 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 480 0 0 {name=l95 lab=d3}
C {devices/lab_pin.sym} 420 510 0 0 {name=l96 lab=d3}
C {devices/lab_pin.sym} 460 540 0 0 {name=l97 lab=n3a}
C {devices/lab_pin.sym} 460 510 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 510 0 0 {name=MN3B L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {lvt mirror, pair drain headroom} 690 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 480 0 0 {name=l99 lab=y}
C {devices/lab_pin.sym} 640 510 0 0 {name=l100 lab=d3}
C {devices/lab_pin.sym} 680 540 0 0 {name=l101 lab=n3b}
C {devices/lab_pin.sym} 680 510 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 510 0 0 {name=RN3A L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
T {mirror degeneration, 0.1 V} 910 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 480 0 0 {name=l103 lab=n3a}
C {devices/lab_pin.sym} 880 540 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 860 510 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 510 0 0 {name=RN3B L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
T {mirror degeneration, 0.1 V} 1130 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l106 lab=n3b}
C {devices/lab_pin.sym} 1100 540 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 510 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {C2 over 1 pF for kT/C} 1350 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l109 lab=y}
C {devices/lab_pin.sym} 1320 540 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 510 0 0 {name=MSX L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {X clamp, nfet at 0.4 V} 1570 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 480 0 0 {name=l111 lab=x}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l112 lab=rst}
C {devices/lab_pin.sym} 1560 540 0 0 {name=l113 lab=vrf}
C {devices/lab_pin.sym} 1560 510 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 680 0 0 {name=RVR L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {reference filter, its noise reaches out x 25} 30 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 650 0 0 {name=l115 lab=vref_s}
C {devices/lab_pin.sym} 0 710 0 0 {name=l116 lab=vrf}
C {devices/lab_pin.sym} -20 680 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 680 0 0 {name=CVR model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {filter corner below the amp servo corner} 250 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 650 0 0 {name=l118 lab=vrf}
C {devices/lab_pin.sym} 220 710 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 680 0 0 {name=MSVR L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {filter bypass until the amplifier restore opens} 470 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 650 0 0 {name=l120 lab=vref_s}
C {devices/lab_pin.sym} 420 680 0 0 {name=l121 lab=rst_ref}
C {devices/lab_pin.sym} 460 710 0 0 {name=l122 lab=vrf}
C {devices/lab_pin.sym} 460 680 0 0 {name=l123 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=l124 lab=x}
C {devices/opin.sym} -400 40 0 0 {name=l125 lab=y}
C {devices/ipin.sym} -400 80 0 0 {name=l126 lab=rst}
C {devices/ipin.sym} -400 100 0 0 {name=l131 lab=rst_ref}
C {devices/ipin.sym} -400 120 0 0 {name=l127 lab=vref_s}
C {devices/ipin.sym} -400 160 0 0 {name=l128 lab=ib}
C {devices/iopin.sym} -400 200 0 0 {name=l129 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=l130 lab=vss}
