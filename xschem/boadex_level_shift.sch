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
C {sky130_fd_pr/res_high_po_1p41.sym} 660 0 0 0 {name=RTOP L=1298 model=res_high_po_1p41 spiceprefix=X mult=1}
T {299k, sets the current from vdd_in - VBL} 690 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 660 30 0 0 {name=l14 lab=vls}
C {devices/lab_pin.sym} 640 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 880 0 0 0 {name=ROFF L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
T {9.5k, offset 0.031 of vdd_in - VBL, a ratio of like resistors} 910 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l16 lab=vls}
C {devices/lab_pin.sym} 880 30 0 0 {name=l17 lab=vbl}
C {devices/lab_pin.sym} 860 0 0 0 {name=l18 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=vbl}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vls}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vdd_in}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
