v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Winner multiplexer} 0 -300 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {upper range off at slow, helps below 0.9 V} 30 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sel0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=in0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP0 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt carries 0.9 to 1.3 V, under 20 kOhm at slow} 230 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=selb0}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=in0}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 430 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=selb0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=sel0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MIP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 630 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 30 0 0 {name=l13 lab=selb0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=sel0}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {upper range off at slow, helps below 0.9 V} 30 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=sel1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=in1}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MP1 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt carries 0.9 to 1.3 V, under 20 kOhm at slow} 230 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 330 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 lab=selb1}
C {devices/lab_pin.sym} 220 270 0 0 {name=l23 lab=in1}
C {devices/lab_pin.sym} 220 300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 430 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 lab=selb1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 lab=sel1}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MIP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 630 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 330 0 0 {name=l29 lab=selb1}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=sel1}
C {devices/lab_pin.sym} 620 270 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {upper range off at slow, helps below 0.9 V} 30 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l34 lab=sel2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l35 lab=in2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MP2 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt carries 0.9 to 1.3 V, under 20 kOhm at slow} 230 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 630 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 180 600 0 0 {name=l38 lab=selb2}
C {devices/lab_pin.sym} 220 570 0 0 {name=l39 lab=in2}
C {devices/lab_pin.sym} 220 600 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 430 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 570 0 0 {name=l41 lab=selb2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l42 lab=sel2}
C {devices/lab_pin.sym} 420 630 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MIP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 630 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 630 0 0 {name=l45 lab=selb2}
C {devices/lab_pin.sym} 580 600 0 0 {name=l46 lab=sel2}
C {devices/lab_pin.sym} 620 570 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 620 600 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {upper range off at slow, helps below 0.9 V} 30 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 870 0 0 {name=l49 lab=out}
C {devices/lab_pin.sym} -20 900 0 0 {name=l50 lab=sel3}
C {devices/lab_pin.sym} 20 930 0 0 {name=l51 lab=in3}
C {devices/lab_pin.sym} 20 900 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=MP3 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt carries 0.9 to 1.3 V, under 20 kOhm at slow} 230 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 930 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 180 900 0 0 {name=l54 lab=selb3}
C {devices/lab_pin.sym} 220 870 0 0 {name=l55 lab=in3}
C {devices/lab_pin.sym} 220 900 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 430 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 870 0 0 {name=l57 lab=selb3}
C {devices/lab_pin.sym} 380 900 0 0 {name=l58 lab=sel3}
C {devices/lab_pin.sym} 420 930 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 420 900 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MIP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 630 840 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 930 0 0 {name=l61 lab=selb3}
C {devices/lab_pin.sym} 580 900 0 0 {name=l62 lab=sel3}
C {devices/lab_pin.sym} 620 870 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 620 900 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {upper range off at slow, helps below 0.9 V} 30 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l66 lab=sel4}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l67 lab=in4}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MP4 L=0.35 W=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {lvt carries 0.9 to 1.3 V, under 20 kOhm at slow} 230 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l70 lab=selb4}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l71 lab=in4}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 430 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l73 lab=selb4}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l74 lab=sel4}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {local select inverter, minimum size} 630 1140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l77 lab=selb4}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l78 lab=sel4}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l80 lab=vdd}
C {devices/capa.sym} 0 1500 0 0 {name=C1 value=20f}
T {wire estimate, 200 um to the PDH} 30 1440 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l82 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=in3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=in4}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=sel0}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=sel1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=sel2}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=sel3}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=sel4}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=out}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
