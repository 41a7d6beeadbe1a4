v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Boadex bias} 0 -260 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 25 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable inverter} 225 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNREF L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {iref diode, 10 uA, long L} 425 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=iref}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNMAS L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {10 uA to pmos master} 625 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=nmas}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=iref}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MSMAS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable switch} 825 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=pb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=nmas}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNREP L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {10 uA, csa input replica} 1025 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l21 lab=nrep}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=iref}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSREP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable switch} 1225 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=in_rep}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=nrep}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPMAS L=1 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA, 1 uA a finger, Vov 0.2 V} 1425 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=vdd_sw}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=cmas}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MCMAS L=0.5 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1625 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=cmas}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=pc}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l35 lab=pb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPUP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {power-down pull-up} 1825 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=pb}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNPC L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {2.5 uA} 25 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l41 lab=npc}
C {devices/lab_pin.sym} -20 150 0 0 {name=l42 lab=iref}
C {devices/lab_pin.sym} 20 180 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=MSPC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable switch} 225 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 120 0 0 {name=l45 lab=pc}
C {devices/lab_pin.sym} 180 150 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 220 180 0 0 {name=l47 lab=npc}
C {devices/lab_pin.sym} 220 150 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 150 0 0 {name=MPPC L=1.5 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {weak diode, 1 V below vdd} 425 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 120 0 0 {name=l49 lab=vdd_sw}
C {devices/lab_pin.sym} 380 150 0 0 {name=l50 lab=pc}
C {devices/lab_pin.sym} 420 180 0 0 {name=l51 lab=pc}
C {devices/lab_pin.sym} 420 150 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MPUC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {power-down pull-up} 625 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 120 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 580 150 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 620 180 0 0 {name=l55 lab=pc}
C {devices/lab_pin.sym} 620 150 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 150 0 0 {name=MPCSA0 L=1 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA out} 825 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 120 0 0 {name=l57 lab=vdd_sw}
C {devices/lab_pin.sym} 780 150 0 0 {name=l58 lab=pb}
C {devices/lab_pin.sym} 820 180 0 0 {name=l59 lab=ccsa0}
C {devices/lab_pin.sym} 820 150 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 150 0 0 {name=MCCSA0 L=0.5 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1025 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l61 lab=ccsa0}
C {devices/lab_pin.sym} 980 150 0 0 {name=l62 lab=pc}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l63 lab=ib_csa0}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MDCSA0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1225 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l65 lab=ib_csa0}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l66 lab=enb}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 150 0 0 {name=MPCSA1 L=1 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA out} 1425 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l69 lab=vdd_sw}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l70 lab=pb}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l71 lab=ccsa1}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 150 0 0 {name=MCCSA1 L=0.5 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1625 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l73 lab=ccsa1}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l74 lab=pc}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l75 lab=ib_csa1}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MDCSA1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1825 90 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l77 lab=ib_csa1}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l78 lab=enb}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPCSA2 L=1 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA out} 25 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l81 lab=vdd_sw}
C {devices/lab_pin.sym} -20 300 0 0 {name=l82 lab=pb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l83 lab=ccsa2}
C {devices/lab_pin.sym} 20 300 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MCCSA2 L=0.5 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 225 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 270 0 0 {name=l85 lab=ccsa2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l86 lab=pc}
C {devices/lab_pin.sym} 220 330 0 0 {name=l87 lab=ib_csa2}
C {devices/lab_pin.sym} 220 300 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MDCSA2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 425 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l89 lab=ib_csa2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l90 lab=enb}
C {devices/lab_pin.sym} 420 330 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MPCSA3 L=1 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {10 uA out} 625 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 270 0 0 {name=l93 lab=vdd_sw}
C {devices/lab_pin.sym} 580 300 0 0 {name=l94 lab=pb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l95 lab=ccsa3}
C {devices/lab_pin.sym} 620 300 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MCCSA3 L=0.5 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 825 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 270 0 0 {name=l97 lab=ccsa3}
C {devices/lab_pin.sym} 780 300 0 0 {name=l98 lab=pc}
C {devices/lab_pin.sym} 820 330 0 0 {name=l99 lab=ib_csa3}
C {devices/lab_pin.sym} 820 300 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MDCSA3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1025 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l101 lab=ib_csa3}
C {devices/lab_pin.sym} 980 300 0 0 {name=l102 lab=enb}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MPSHP0 L=1 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {2 uA out} 1225 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l105 lab=vdd_sw}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l106 lab=pb}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l107 lab=cshp0}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=MCSHP0 L=0.5 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1425 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l109 lab=cshp0}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l110 lab=pc}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l111 lab=ib_shp0}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MDSHP0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1625 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l113 lab=ib_shp0}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l114 lab=enb}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MPSHP1 L=1 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {2 uA out} 1825 240 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l117 lab=vdd_sw}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l118 lab=pb}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l119 lab=cshp1}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MCSHP1 L=0.5 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 25 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 420 0 0 {name=l121 lab=cshp1}
C {devices/lab_pin.sym} -20 450 0 0 {name=l122 lab=pc}
C {devices/lab_pin.sym} 20 480 0 0 {name=l123 lab=ib_shp1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MDSHP1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 225 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 420 0 0 {name=l125 lab=ib_shp1}
C {devices/lab_pin.sym} 180 450 0 0 {name=l126 lab=enb}
C {devices/lab_pin.sym} 220 480 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 220 450 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 450 0 0 {name=MPSHP2 L=1 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {2 uA out} 425 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 420 0 0 {name=l129 lab=vdd_sw}
C {devices/lab_pin.sym} 380 450 0 0 {name=l130 lab=pb}
C {devices/lab_pin.sym} 420 480 0 0 {name=l131 lab=cshp2}
C {devices/lab_pin.sym} 420 450 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 450 0 0 {name=MCSHP2 L=0.5 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 625 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 420 0 0 {name=l133 lab=cshp2}
C {devices/lab_pin.sym} 580 450 0 0 {name=l134 lab=pc}
C {devices/lab_pin.sym} 620 480 0 0 {name=l135 lab=ib_shp2}
C {devices/lab_pin.sym} 620 450 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MDSHP2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 825 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 420 0 0 {name=l137 lab=ib_shp2}
C {devices/lab_pin.sym} 780 450 0 0 {name=l138 lab=enb}
C {devices/lab_pin.sym} 820 480 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 820 450 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 450 0 0 {name=MPSHP3 L=1 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {2 uA out} 1025 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l141 lab=vdd_sw}
C {devices/lab_pin.sym} 980 450 0 0 {name=l142 lab=pb}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l143 lab=cshp3}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 450 0 0 {name=MCSHP3 L=0.5 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1225 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l145 lab=cshp3}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l146 lab=pc}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l147 lab=ib_shp3}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MDSHP3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1425 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l149 lab=ib_shp3}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l150 lab=enb}
C {devices/lab_pin.sym} 1420 480 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1420 450 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 450 0 0 {name=MPAMP0 L=1 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA out} 1625 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l153 lab=vdd_sw}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l154 lab=pb}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l155 lab=camp0}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 450 0 0 {name=MCAMP0 L=0.5 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1825 390 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l157 lab=camp0}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l158 lab=pc}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l159 lab=ib_amp0}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MDAMP0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 25 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l161 lab=ib_amp0}
C {devices/lab_pin.sym} -20 600 0 0 {name=l162 lab=enb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MPAMP1 L=1 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA out} 225 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l165 lab=vdd_sw}
C {devices/lab_pin.sym} 180 600 0 0 {name=l166 lab=pb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l167 lab=camp1}
C {devices/lab_pin.sym} 220 600 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MCAMP1 L=0.5 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 425 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l169 lab=camp1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l170 lab=pc}
C {devices/lab_pin.sym} 420 630 0 0 {name=l171 lab=ib_amp1}
C {devices/lab_pin.sym} 420 600 0 0 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MDAMP1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 625 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 570 0 0 {name=l173 lab=ib_amp1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l174 lab=enb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 620 600 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPAMP2 L=1 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA out} 825 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 570 0 0 {name=l177 lab=vdd_sw}
C {devices/lab_pin.sym} 780 600 0 0 {name=l178 lab=pb}
C {devices/lab_pin.sym} 820 630 0 0 {name=l179 lab=camp2}
C {devices/lab_pin.sym} 820 600 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MCAMP2 L=0.5 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1025 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l181 lab=camp2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l182 lab=pc}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l183 lab=ib_amp2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MDAMP2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1225 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l185 lab=ib_amp2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l186 lab=enb}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 600 0 0 {name=MPAMP3 L=1 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA out} 1425 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l189 lab=vdd_sw}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l190 lab=pb}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l191 lab=camp3}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MCAMP3 L=0.5 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1625 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l193 lab=camp3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l194 lab=pc}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l195 lab=ib_amp3}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MDAMP3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1825 540 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l197 lab=ib_amp3}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l198 lab=enb}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 750 0 0 {name=MPLS L=1 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA out} 25 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 720 0 0 {name=l201 lab=vdd_sw}
C {devices/lab_pin.sym} -20 750 0 0 {name=l202 lab=pb}
C {devices/lab_pin.sym} 20 780 0 0 {name=l203 lab=cls}
C {devices/lab_pin.sym} 20 750 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 750 0 0 {name=MCLS L=0.5 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 225 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 720 0 0 {name=l205 lab=cls}
C {devices/lab_pin.sym} 180 750 0 0 {name=l206 lab=pc}
C {devices/lab_pin.sym} 220 780 0 0 {name=l207 lab=ib_ls}
C {devices/lab_pin.sym} 220 750 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MDLS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 425 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 720 0 0 {name=l209 lab=ib_ls}
C {devices/lab_pin.sym} 380 750 0 0 {name=l210 lab=enb}
C {devices/lab_pin.sym} 420 780 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 420 750 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 750 0 0 {name=MPWTA L=1 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA out} 625 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 720 0 0 {name=l213 lab=vdd_sw}
C {devices/lab_pin.sym} 580 750 0 0 {name=l214 lab=pb}
C {devices/lab_pin.sym} 620 780 0 0 {name=l215 lab=cwta}
C {devices/lab_pin.sym} 620 750 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 750 0 0 {name=MCWTA L=0.5 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 825 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 720 0 0 {name=l217 lab=cwta}
C {devices/lab_pin.sym} 780 750 0 0 {name=l218 lab=pc}
C {devices/lab_pin.sym} 820 780 0 0 {name=l219 lab=ib_wta}
C {devices/lab_pin.sym} 820 750 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 750 0 0 {name=MDWTA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1025 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l221 lab=ib_wta}
C {devices/lab_pin.sym} 980 750 0 0 {name=l222 lab=enb}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 750 0 0 {name=MPPDH L=1 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {5 uA out} 1225 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l225 lab=vdd_sw}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l226 lab=pb}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l227 lab=cpdh}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 750 0 0 {name=MCPDH L=0.5 W=5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1425 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l229 lab=cpdh}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l230 lab=pc}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l231 lab=ib_pdh}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=MDPDH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1625 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l233 lab=ib_pdh}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l234 lab=enb}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l236 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 750 0 0 {name=RVST L=274 model=res_high_po_0p35 spiceprefix=X mult=1}
T {283k, VREF_S at 0.22 of vdd_in, so it follows neither vdd nor the resistor corner} 1825 690 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 720 0 0 {name=l237 lab=vdd_in_sw}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l239 lab=vs_raw}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l240 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 900 0 0 {name=RVS L=75.5 model=res_high_po_0p35 spiceprefix=X mult=1}
T {78k, 0.40 V into the buffer} 225 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 870 0 0 {name=l245 lab=vs_raw}
C {devices/lab_pin.sym} 200 930 0 0 {name=l246 lab=vss}
C {devices/lab_pin.sym} 180 900 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CVS model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {noise filter, tau 30 ns with 61k} 425 840 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 400 870 0 0 {name=l248 lab=vs_raw}
C {devices/lab_pin.sym} 400 930 0 0 {name=l249 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=MDVS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 625 990 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1020 0 0 {name=l287 lab=vref_s}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l288 lab=enb}
C {devices/lab_pin.sym} 620 1080 0 0 {name=l289 lab=vss}
C {devices/lab_pin.sym} 620 1050 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1050 0 0 {name=RBLT L=86.8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {90k, half of vdd_in, so VBL follows neither vdd nor the resistor corner} 825 990 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 800 1020 0 0 {name=l291 lab=vdd_in_sw}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l292 lab=vb_raw}
C {devices/lab_pin.sym} 780 1050 0 0 {name=l293 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1050 0 0 {name=RBL L=86.8 model=res_high_po_0p35 spiceprefix=X mult=1}
T {90k, 0.90 V into the buffer} 1225 990 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1200 1020 0 0 {name=l299 lab=vb_raw}
C {devices/lab_pin.sym} 1200 1080 0 0 {name=l300 lab=vss}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l301 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1050 0 0 {name=CBL model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
T {RC filter, tau 45 ns with 45k} 1425 990 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1400 1020 0 0 {name=l302 lab=vb_raw}
C {devices/lab_pin.sym} 1400 1080 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1050 0 0 {name=RPDT L=181.0 model=res_high_po_0p35 spiceprefix=X mult=1}
T {185k, divider at 0.48 of vdd_in} 1625 990 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1600 1020 0 0 {name=l304 lab=vdd_in_sw}
C {devices/lab_pin.sym} 1600 1080 0 0 {name=l305 lab=vref_pdh}
C {devices/lab_pin.sym} 1580 1050 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1200 0 0 {name=RPD L=166.4 model=res_high_po_0p35 spiceprefix=X mult=1}
T {170k, 0.86 V} 25 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l312 lab=vref_pdh}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l314 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CPD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {filter, tau 40 ns} 225 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l315 lab=vref_pdh}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPREP L=0.5 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {csa input copy, 5 uA a finger} 425 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l317 lab=vdd_in}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l318 lab=in_rep}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l319 lab=s_rep}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l320 lab=vdd_in}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1200 0 0 {name=RSH L=28 model=res_high_po_0p35 spiceprefix=X mult=1}
T {level shift at 10 uA} 625 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l321 lab=s_rep}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l322 lab=in_rep}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MSMF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable switch, nA only} 825 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l324 lab=s_rep}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l325 lab=enb}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l326 lab=s_mf}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l327 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MFR0 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 1 of 12, 1.7 nA, body on vdd_in like Mf} 1025 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l328 lab=s_mf}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l329 lab=g_rep}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l330 lab=g_rep}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l331 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MFR1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 2 of 12} 1225 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l332 lab=s_mf}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l333 lab=g_rep}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l334 lab=g_rep}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l335 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MFR2 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 3 of 12} 1425 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 1170 0 0 {name=l336 lab=s_mf}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l337 lab=g_rep}
C {devices/lab_pin.sym} 1420 1230 0 0 {name=l338 lab=g_rep}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l339 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MFR3 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 4 of 12} 1625 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l340 lab=s_mf}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l341 lab=g_rep}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l342 lab=g_rep}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l343 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=MFR4 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 5 of 12} 1825 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l344 lab=s_mf}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l345 lab=g_rep}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l346 lab=g_rep}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l347 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1350 0 0 {name=MFR5 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 6 of 12} 25 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l348 lab=s_mf}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l349 lab=g_rep}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l350 lab=g_rep}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l351 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1350 0 0 {name=MFR6 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 7 of 12} 225 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l352 lab=s_mf}
C {devices/lab_pin.sym} 180 1350 0 0 {name=l353 lab=g_rep}
C {devices/lab_pin.sym} 220 1380 0 0 {name=l354 lab=g_rep}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l355 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1350 0 0 {name=MFR7 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 8 of 12} 425 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l356 lab=s_mf}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l357 lab=g_rep}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l358 lab=g_rep}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l359 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1350 0 0 {name=MFR8 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 9 of 12} 625 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l360 lab=s_mf}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l361 lab=g_rep}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l362 lab=g_rep}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l363 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1350 0 0 {name=MFR9 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 10 of 12} 825 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l364 lab=s_mf}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l365 lab=g_rep}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l366 lab=g_rep}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l367 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1350 0 0 {name=MFR10 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 11 of 12} 1025 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l368 lab=s_mf}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l369 lab=g_rep}
C {devices/lab_pin.sym} 1020 1380 0 0 {name=l370 lab=g_rep}
C {devices/lab_pin.sym} 1020 1350 0 0 {name=l371 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1350 0 0 {name=MFR11 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf copy, unit 12 of 12} 1225 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l372 lab=s_mf}
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l373 lab=g_rep}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l374 lab=g_rep}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l375 lab=vdd_in}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1350 0 0 {name=MDGR L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {clamp, released late so g_rep rises from below} 1425 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 1320 0 0 {name=l376 lab=g_rep}
C {devices/lab_pin.sym} 1380 1350 0 0 {name=l377 lab=enb_late}
C {devices/lab_pin.sym} 1420 1380 0 0 {name=l378 lab=vss}
C {devices/lab_pin.sym} 1420 1350 0 0 {name=l379 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1350 0 0 {name=MPNA L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {1 uA} 1625 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1320 0 0 {name=l380 lab=vdd_sw}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l381 lab=pb}
C {devices/lab_pin.sym} 1620 1380 0 0 {name=l382 lab=cna}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l383 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1350 0 0 {name=MCNA L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 1825 1290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=l384 lab=cna}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l385 lab=pc}
C {devices/lab_pin.sym} 1820 1380 0 0 {name=l386 lab=nna}
C {devices/lab_pin.sym} 1820 1350 0 0 {name=l387 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNNA L=1 W=21 nf=50 mult=1 model=nfet_01v8 spiceprefix=X}
T {50 fingers of 0.42} 25 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l388 lab=nna}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l389 lab=nna}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l390 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l391 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MNS1 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {20 nA} 225 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l392 lab=g_rep}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l393 lab=nna}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l394 lab=vss}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l395 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MPT2 L=1 W=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tail 4 uA on vdd_in, so vgmf follows the CSA supply alone} 425 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l396 lab=vdd_in}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l397 lab=ptf}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l398 lab=tf}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l399 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=MPF1 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {long pair, low systematic offset} 625 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l400 lab=tf}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l401 lab=g_rep}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l402 lab=af1}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l403 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MPF2 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matches MPF1, unity feedback} 825 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l404 lab=tf}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l405 lab=vgmf}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l406 lab=vgmf}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l407 lab=vdd_in}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MNF1 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror load} 1025 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l408 lab=af1}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l409 lab=af1}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l410 lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l411 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNF2 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches MNF1} 1225 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l412 lab=vgmf}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l413 lab=af1}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l414 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l415 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MDGM L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 1425 1440 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l416 lab=vgmf}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l417 lab=enb}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l418 lab=vss}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l419 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MHDR L=0.15 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {standard vt header, cuts lvt leakage when off} 2025 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=lh1 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=lh2 lab=enb}
C {devices/lab_pin.sym} 2020 30 0 0 {name=lh3 lab=vdd_sw}
C {devices/lab_pin.sym} 2020 0 0 0 {name=lh4 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 0 0 0 {name=RDLY L=96 model=res_high_po_0p35 spiceprefix=X mult=1}
T {100k, clamp release 60 ns after enable} 2225 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=ld1 lab=enb}
C {devices/lab_pin.sym} 2200 30 0 0 {name=ld2 lab=enb_late}
C {devices/lab_pin.sym} 2180 0 0 0 {name=ld3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CDLY model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
T {0.5 pF, delay with RDLY} 2425 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=ld4 lab=enb_late}
C {devices/lab_pin.sym} 2400 30 0 0 {name=ld5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MHIN L=0.15 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {vdd_in header for the dividers, under 1 mV drop at 15 uA} 2625 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=lhi1 lab=vdd_in}
C {devices/lab_pin.sym} 2580 0 0 0 {name=lhi2 lab=enb}
C {devices/lab_pin.sym} 2620 30 0 0 {name=lhi3 lab=vdd_in_sw}
C {devices/lab_pin.sym} 2620 0 0 0 {name=lhi4 lab=vdd_in}
T {VBL buffer} 0 1580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=MBLT L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {tail 10 uA, iref copy} 25 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1670 0 0 {name=lw1 lab=blt}
C {devices/lab_pin.sym} -20 1700 0 0 {name=lw2 lab=iref}
C {devices/lab_pin.sym} 20 1730 0 0 {name=lw3 lab=vss}
C {devices/lab_pin.sym} 20 1700 0 0 {name=lw4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1700 0 0 {name=MBLI1 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, weak inversion} 225 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1670 0 0 {name=lw5 lab=bla}
C {devices/lab_pin.sym} 180 1700 0 0 {name=lw6 lab=vb_raw}
C {devices/lab_pin.sym} 220 1730 0 0 {name=lw7 lab=blt}
C {devices/lab_pin.sym} 220 1700 0 0 {name=lw8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1700 0 0 {name=MBLI2 L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches MBLI1} 425 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1670 0 0 {name=lw9 lab=blb}
C {devices/lab_pin.sym} 380 1700 0 0 {name=lw10 lab=vbl}
C {devices/lab_pin.sym} 420 1730 0 0 {name=lw11 lab=blt}
C {devices/lab_pin.sym} 420 1700 0 0 {name=lw12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1700 0 0 {name=MBLPA L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode, 5 uA} 625 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1670 0 0 {name=lw13 lab=vdd_sw}
C {devices/lab_pin.sym} 580 1700 0 0 {name=lw14 lab=bla}
C {devices/lab_pin.sym} 620 1730 0 0 {name=lw15 lab=bla}
C {devices/lab_pin.sym} 620 1700 0 0 {name=lw16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1700 0 0 {name=MBLPO L=0.5 W=16 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {8 units, sources 80 uA at wake-up} 825 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1670 0 0 {name=lw17 lab=vdd_sw}
C {devices/lab_pin.sym} 780 1700 0 0 {name=lw18 lab=bla}
C {devices/lab_pin.sym} 820 1730 0 0 {name=lw19 lab=vbl}
C {devices/lab_pin.sym} 820 1700 0 0 {name=lw20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1700 0 0 {name=MBLPB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode, 5 uA} 1025 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 1670 0 0 {name=lw21 lab=vdd_sw}
C {devices/lab_pin.sym} 980 1700 0 0 {name=lw22 lab=blb}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=lw23 lab=blb}
C {devices/lab_pin.sym} 1020 1700 0 0 {name=lw24 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1700 0 0 {name=MBLPC L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit copy to the sink mirror} 1225 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=lw25 lab=vdd_sw}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=lw26 lab=blb}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=lw27 lab=blc}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=lw28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=MBLNC L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {diode, 5 uA} 1425 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 1670 0 0 {name=lw29 lab=blc}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=lw30 lab=blc}
C {devices/lab_pin.sym} 1420 1730 0 0 {name=lw31 lab=vss}
C {devices/lab_pin.sym} 1420 1700 0 0 {name=lw32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1700 0 0 {name=MBLNO L=1 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {8 units, 40 uA static} 1625 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1670 0 0 {name=lw33 lab=vbl}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=lw34 lab=blc}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=lw35 lab=vss}
C {devices/lab_pin.sym} 1620 1700 0 0 {name=lw36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1700 0 0 {name=CBLO model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {5 pF, load pole stays dominant with the filters off} 1825 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1800 1670 0 0 {name=lw37 lab=vbl}
C {devices/lab_pin.sym} 1800 1730 0 0 {name=lw38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1700 0 0 {name=MDBL L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {power-down clamp} 2025 1640 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2020 1670 0 0 {name=lw39 lab=vbl}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=lw40 lab=enb}
C {devices/lab_pin.sym} 2020 1730 0 0 {name=lw41 lab=vss}
C {devices/lab_pin.sym} 2020 1700 0 0 {name=lw42 lab=vss}
T {VREF_S buffer, on vdd_in so that a vdd step stays out of the shapers} 0 1830 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MHVS L=0.15 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {vdd_in header of the VREF_S buffer, apart from the dividers' so that its surge leaves VBL} 2825 -60 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=lhv1 lab=vdd_in}
C {devices/lab_pin.sym} 2780 0 0 0 {name=lhv2 lab=enb}
C {devices/lab_pin.sym} 2820 30 0 0 {name=lhv3 lab=vdd_in_vs}
C {devices/lab_pin.sym} 2820 0 0 0 {name=lhv4 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1950 0 0 {name=MVST L=1 W=10 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tail 10 uA from the vdd_in diode} 25 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 1920 0 0 {name=lw43 lab=vdd_in_vs}
C {devices/lab_pin.sym} -20 1950 0 0 {name=lw44 lab=ptf}
C {devices/lab_pin.sym} 20 1980 0 0 {name=lw45 lab=vst}
C {devices/lab_pin.sym} 20 1950 0 0 {name=lw46 lab=vdd_in_vs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1950 0 0 {name=MVSI1 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {input pair, weak inversion} 425 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 1920 0 0 {name=lw51 lab=vst}
C {devices/lab_pin.sym} 380 1950 0 0 {name=lw52 lab=vs_raw}
C {devices/lab_pin.sym} 420 1980 0 0 {name=lw53 lab=vsb}
C {devices/lab_pin.sym} 420 1950 0 0 {name=lw54 lab=vdd_in_vs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1950 0 0 {name=MVSI2 L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matches MVSI1} 625 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 1920 0 0 {name=lw55 lab=vst}
C {devices/lab_pin.sym} 580 1950 0 0 {name=lw56 lab=vref_s}
C {devices/lab_pin.sym} 620 1980 0 0 {name=lw57 lab=vsa}
C {devices/lab_pin.sym} 620 1950 0 0 {name=lw58 lab=vdd_in_vs}
C {sky130_fd_pr/nfet_01v8.sym} 800 1950 0 0 {name=MVSNA L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {diode, 5 uA} 825 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 820 1920 0 0 {name=lw59 lab=vsa}
C {devices/lab_pin.sym} 780 1950 0 0 {name=lw60 lab=vsa}
C {devices/lab_pin.sym} 820 1980 0 0 {name=lw61 lab=vss}
C {devices/lab_pin.sym} 820 1950 0 0 {name=lw62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1950 0 0 {name=MVSNC L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit copy to the source mirror} 1025 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=lw63 lab=vsc}
C {devices/lab_pin.sym} 980 1950 0 0 {name=lw64 lab=vsa}
C {devices/lab_pin.sym} 1020 1980 0 0 {name=lw65 lab=vss}
C {devices/lab_pin.sym} 1020 1950 0 0 {name=lw66 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1950 0 0 {name=MVSPC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode, 5 uA} 1225 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 1920 0 0 {name=lw67 lab=vdd_in_vs}
C {devices/lab_pin.sym} 1180 1950 0 0 {name=lw68 lab=vsc}
C {devices/lab_pin.sym} 1220 1980 0 0 {name=lw69 lab=vsc}
C {devices/lab_pin.sym} 1220 1950 0 0 {name=lw70 lab=vdd_in_vs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1950 0 0 {name=MVSPO L=1 W=40 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {10 units, sources 100 uA at wake-up} 1425 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1420 1920 0 0 {name=lw71 lab=vdd_in_vs}
C {devices/lab_pin.sym} 1380 1950 0 0 {name=lw72 lab=vsc}
C {devices/lab_pin.sym} 1420 1980 0 0 {name=lw73 lab=vref_s}
C {devices/lab_pin.sym} 1420 1950 0 0 {name=lw74 lab=vdd_in_vs}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1950 0 0 {name=MVSNB L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {diode, 5 uA} 1625 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1620 1920 0 0 {name=lw75 lab=vsb}
C {devices/lab_pin.sym} 1580 1950 0 0 {name=lw76 lab=vsb}
C {devices/lab_pin.sym} 1620 1980 0 0 {name=lw77 lab=vss}
C {devices/lab_pin.sym} 1620 1950 0 0 {name=lw78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1950 0 0 {name=MVSNO L=2 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
T {10 units, sinks the Mz surge at wake-up} 1825 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1820 1920 0 0 {name=lw79 lab=vref_s}
C {devices/lab_pin.sym} 1780 1950 0 0 {name=lw80 lab=vsb}
C {devices/lab_pin.sym} 1820 1980 0 0 {name=lw81 lab=vss}
C {devices/lab_pin.sym} 1820 1950 0 0 {name=lw82 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1950 0 0 {name=CVSO model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
T {5 pF, load pole stays dominant with the filters off} 2025 1890 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2000 1920 0 0 {name=lw83 lab=vref_s}
C {devices/lab_pin.sym} 2000 1980 0 0 {name=lw84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MNTF L=2 W=3.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {4 uA for the follower tail} 25 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 2070 0 0 {name=lt1 lab=ntf}
C {devices/lab_pin.sym} -20 2100 0 0 {name=lt2 lab=iref}
C {devices/lab_pin.sym} 20 2130 0 0 {name=lt3 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=lt4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=MSTF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable switch} 225 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 2070 0 0 {name=lt5 lab=ptf}
C {devices/lab_pin.sym} 180 2100 0 0 {name=lt6 lab=en}
C {devices/lab_pin.sym} 220 2130 0 0 {name=lt7 lab=ntf}
C {devices/lab_pin.sym} 220 2100 0 0 {name=lt8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2100 0 0 {name=MPTD L=1 W=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode on vdd_in for the tail} 425 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 420 2070 0 0 {name=lt9 lab=vdd_in}
C {devices/lab_pin.sym} 380 2100 0 0 {name=lt10 lab=ptf}
C {devices/lab_pin.sym} 420 2130 0 0 {name=lt11 lab=ptf}
C {devices/lab_pin.sym} 420 2100 0 0 {name=lt12 lab=vdd_in}
C {sky130_fd_pr/pfet_01v8.sym} 600 2100 0 0 {name=MPUT L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {power-down pull-up} 625 2040 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 620 2070 0 0 {name=lt13 lab=vdd_in}
C {devices/lab_pin.sym} 580 2100 0 0 {name=lt14 lab=en}
C {devices/lab_pin.sym} 620 2130 0 0 {name=lt15 lab=ptf}
C {devices/lab_pin.sym} 620 2100 0 0 {name=lt16 lab=vdd_in}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vref_s}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vbl}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vref_pdh}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vgmf}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ib_csa0}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ib_csa1}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=ib_csa2}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=ib_csa3}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=ib_shp0}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=ib_shp1}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=ib_shp2}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=ib_shp3}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=ib_amp0}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=ib_amp1}
C {devices/opin.sym} -400 640 0 0 {name=p17 lab=ib_amp2}
C {devices/opin.sym} -400 680 0 0 {name=p18 lab=ib_amp3}
C {devices/opin.sym} -400 720 0 0 {name=p19 lab=ib_ls}
C {devices/opin.sym} -400 760 0 0 {name=p20 lab=ib_wta}
C {devices/opin.sym} -400 800 0 0 {name=p21 lab=ib_pdh}
C {devices/iopin.sym} -400 840 0 0 {name=p24 lab=vdd_in}
C {devices/iopin.sym} -400 860 0 0 {name=p22 lab=vdd}
C {devices/iopin.sym} -400 880 0 0 {name=p23 lab=vss}
