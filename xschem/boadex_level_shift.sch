v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Dummy offset} -400 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 30 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 0 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable inverter} 250 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 240 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=MHD L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {vdd_in header, cuts the 3 uA in power-down} 470 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l9 lab=vdd_in}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 460 30 0 0 {name=l11 lab=top}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=vdd_in}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 200 0 0 {name=RTOP1 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 1 of 32, each equal to ROFF, so the offset is exactly 1/33 of vdd_in - VBL} 1130 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l100 lab=top}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l101 lab=rt1}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 200 0 0 {name=RTOP2 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 2 of 32} 1350 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l103 lab=rt1}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l104 lab=rt2}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1540 200 0 0 {name=RTOP3 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 3 of 32} 1570 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 170 0 0 {name=l106 lab=rt2}
C {devices/lab_pin.sym} 1540 230 0 0 {name=l107 lab=rt3}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 200 0 0 {name=RTOP4 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 4 of 32} 1790 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l109 lab=rt3}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l110 lab=rt4}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1980 200 0 0 {name=RTOP5 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 5 of 32} 2010 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l112 lab=rt4}
C {devices/lab_pin.sym} 1980 230 0 0 {name=l113 lab=rt5}
C {devices/lab_pin.sym} 1960 200 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 200 0 0 {name=RTOP6 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 6 of 32} 2230 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l115 lab=rt5}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l116 lab=rt6}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2420 200 0 0 {name=RTOP7 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 7 of 32} 2450 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l118 lab=rt6}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l119 lab=rt7}
C {devices/lab_pin.sym} 2400 200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2640 200 0 0 {name=RTOP8 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 8 of 32} 2670 150 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2640 170 0 0 {name=l121 lab=rt7}
C {devices/lab_pin.sym} 2640 230 0 0 {name=l122 lab=rt8}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 370 0 0 {name=RTOP9 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 9 of 32} 1130 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l124 lab=rt8}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l125 lab=rt9}
C {devices/lab_pin.sym} 1080 370 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 370 0 0 {name=RTOP10 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 10 of 32} 1350 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 340 0 0 {name=l127 lab=rt9}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l128 lab=rt10}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1540 370 0 0 {name=RTOP11 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 11 of 32} 1570 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l130 lab=rt10}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l131 lab=rt11}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 370 0 0 {name=RTOP12 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 12 of 32} 1790 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1760 340 0 0 {name=l133 lab=rt11}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l134 lab=rt12}
C {devices/lab_pin.sym} 1740 370 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1980 370 0 0 {name=RTOP13 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 13 of 32} 2010 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 340 0 0 {name=l136 lab=rt12}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l137 lab=rt13}
C {devices/lab_pin.sym} 1960 370 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 370 0 0 {name=RTOP14 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 14 of 32} 2230 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2200 340 0 0 {name=l139 lab=rt13}
C {devices/lab_pin.sym} 2200 400 0 0 {name=l140 lab=rt14}
C {devices/lab_pin.sym} 2180 370 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2420 370 0 0 {name=RTOP15 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 15 of 32} 2450 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 340 0 0 {name=l142 lab=rt14}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l143 lab=rt15}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2640 370 0 0 {name=RTOP16 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 16 of 32} 2670 320 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2640 340 0 0 {name=l145 lab=rt15}
C {devices/lab_pin.sym} 2640 400 0 0 {name=l146 lab=rt16}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 540 0 0 {name=RTOP17 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 17 of 32} 1130 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 510 0 0 {name=l148 lab=rt16}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l149 lab=rt17}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 540 0 0 {name=RTOP18 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 18 of 32} 1350 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l151 lab=rt17}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l152 lab=rt18}
C {devices/lab_pin.sym} 1300 540 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1540 540 0 0 {name=RTOP19 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 19 of 32} 1570 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 510 0 0 {name=l154 lab=rt18}
C {devices/lab_pin.sym} 1540 570 0 0 {name=l155 lab=rt19}
C {devices/lab_pin.sym} 1520 540 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 540 0 0 {name=RTOP20 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 20 of 32} 1790 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1760 510 0 0 {name=l157 lab=rt19}
C {devices/lab_pin.sym} 1760 570 0 0 {name=l158 lab=rt20}
C {devices/lab_pin.sym} 1740 540 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1980 540 0 0 {name=RTOP21 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 21 of 32} 2010 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 510 0 0 {name=l160 lab=rt20}
C {devices/lab_pin.sym} 1980 570 0 0 {name=l161 lab=rt21}
C {devices/lab_pin.sym} 1960 540 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 540 0 0 {name=RTOP22 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 22 of 32} 2230 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2200 510 0 0 {name=l163 lab=rt21}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l164 lab=rt22}
C {devices/lab_pin.sym} 2180 540 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2420 540 0 0 {name=RTOP23 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 23 of 32} 2450 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l166 lab=rt22}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l167 lab=rt23}
C {devices/lab_pin.sym} 2400 540 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2640 540 0 0 {name=RTOP24 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 24 of 32} 2670 490 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2640 510 0 0 {name=l169 lab=rt23}
C {devices/lab_pin.sym} 2640 570 0 0 {name=l170 lab=rt24}
C {devices/lab_pin.sym} 2620 540 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1100 710 0 0 {name=RTOP25 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 25 of 32} 1130 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 680 0 0 {name=l172 lab=rt24}
C {devices/lab_pin.sym} 1100 740 0 0 {name=l173 lab=rt25}
C {devices/lab_pin.sym} 1080 710 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1320 710 0 0 {name=RTOP26 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 26 of 32} 1350 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 680 0 0 {name=l175 lab=rt25}
C {devices/lab_pin.sym} 1320 740 0 0 {name=l176 lab=rt26}
C {devices/lab_pin.sym} 1300 710 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1540 710 0 0 {name=RTOP27 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 27 of 32} 1570 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 680 0 0 {name=l178 lab=rt26}
C {devices/lab_pin.sym} 1540 740 0 0 {name=l179 lab=rt27}
C {devices/lab_pin.sym} 1520 710 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 710 0 0 {name=RTOP28 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 28 of 32} 1790 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1760 680 0 0 {name=l181 lab=rt27}
C {devices/lab_pin.sym} 1760 740 0 0 {name=l182 lab=rt28}
C {devices/lab_pin.sym} 1740 710 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1980 710 0 0 {name=RTOP29 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 29 of 32} 2010 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1980 680 0 0 {name=l184 lab=rt28}
C {devices/lab_pin.sym} 1980 740 0 0 {name=l185 lab=rt29}
C {devices/lab_pin.sym} 1960 710 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 710 0 0 {name=RTOP30 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 30 of 32} 2230 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2200 680 0 0 {name=l187 lab=rt29}
C {devices/lab_pin.sym} 2200 740 0 0 {name=l188 lab=rt30}
C {devices/lab_pin.sym} 2180 710 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2420 710 0 0 {name=RTOP31 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 31 of 32} 2450 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 680 0 0 {name=l190 lab=rt30}
C {devices/lab_pin.sym} 2420 740 0 0 {name=l191 lab=rt31}
C {devices/lab_pin.sym} 2400 710 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2640 710 0 0 {name=RTOP32 L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {RTOP unit 32 of 32} 2670 660 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2640 680 0 0 {name=l193 lab=rt31}
C {devices/lab_pin.sym} 2640 740 0 0 {name=l194 lab=vls}
C {devices/lab_pin.sym} 2620 710 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 880 0 0 0 {name=ROFF L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {9.5k unit, offset 1/33 of vdd_in - VBL, 27.3 mV at tt} 910 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l16 lab=vls}
C {devices/lab_pin.sym} 880 30 0 0 {name=l17 lab=vbl}
C {devices/lab_pin.sym} 860 0 0 0 {name=l18 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vbl}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vls}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd_in}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
