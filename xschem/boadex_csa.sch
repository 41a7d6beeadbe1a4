v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier} -400 -250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=240 nf=48 mult=1 model=pfet_01v8 spiceprefix=X}
T {input, 240 uA for gm near 3 mS} 30 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=fold}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 0 0 0 {name=M2 L=4 W=84 nf=28 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {fold sink, 28 x ib, low gm and 1/f} 250 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=fold}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 lab=ibf}
C {devices/lab_pin.sym} 240 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {fold cascode, lvt for headroom} 470 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=vcnf}
C {devices/lab_pin.sym} 460 30 0 0 {name=l11 lab=fold}
C {devices/lab_pin.sym} 460 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=M4 L=2 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
T {load, 8 x 5 uA, large area for 1/f} 690 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 30 0 0 {name=l13 lab=pc}
C {devices/lab_pin.sym} 640 0 0 0 {name=l14 lab=pbf}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 0 0 0 {name=M5 L=0.5 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {load cascode} 910 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 30 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 860 0 0 0 {name=l18 lab=vcp}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l19 lab=pc}
C {devices/lab_pin.sym} 900 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M6 L=4 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {ib diode, 10 uA, finger of M2} 1130 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l21 lab=ib}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 0 0 0 {name=M7 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {5 uA to load reference} 1350 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l25 lab=pb}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l26 lab=ibf}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 0 0 0 {name=M8 L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {load reference, 5 uA} 1570 -50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l29 lab=pb}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1560 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 170 0 0 {name=M9 L=4 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {5 uA to load cascode bias} 30 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 140 0 0 {name=l33 lab=vcp}
C {devices/lab_pin.sym} -20 170 0 0 {name=l34 lab=ibf}
C {devices/lab_pin.sym} 20 200 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 170 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 170 0 0 {name=M10 L=1.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak diode, sets load Vsd} 250 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 200 0 0 {name=l37 lab=vcp}
C {devices/lab_pin.sym} 200 170 0 0 {name=l38 lab=vcp}
C {devices/lab_pin.sym} 240 140 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 240 170 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 170 0 0 {name=M11 L=1.5 W=0.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {fold cascode bias from the vcp mirror, so that M3 is on before the load M4 at wake-up; W 1.5 times M10 keeps vcnf at 1.05 V at slow} 470 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 200 0 0 {name=l41 lab=vcn}
C {devices/lab_pin.sym} 420 170 0 0 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 460 140 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 460 170 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 170 0 0 {name=M12 L=4 W=0.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {diode, fold near 0.35 V keeps M3 saturated from the restore level up} 690 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 140 0 0 {name=l45 lab=vcn}
C {devices/lab_pin.sym} 640 170 0 0 {name=l46 lab=vcn}
C {devices/lab_pin.sym} 680 200 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 680 170 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 880 170 0 0 {name=RIB L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sink gate filter, ib noise x 28} 910 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 140 0 0 {name=l49 lab=ib}
C {devices/lab_pin.sym} 880 200 0 0 {name=l50 lab=ibf}
C {devices/lab_pin.sym} 860 170 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 170 0 0 {name=CIB model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
T {corner near 25 kHz, its R noise falls as 1/C in the pulse band} 1130 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l52 lab=ibf}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 170 0 0 {name=MSIB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {filter bypass while restoring} 1350 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 140 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l55 lab=rst}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l56 lab=ibf}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 170 0 0 {name=RPB L=4000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {load gate filter, 3.6 MOhm: its noise falls as 1/sqrt(R) in the pulse band} 1570 120 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l58 lab=pb}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l59 lab=pbf}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 340 0 0 {name=CPB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF, larger slows the wake-up until the CSA hangs} 30 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 310 0 0 {name=l61 lab=pbf}
C {devices/lab_pin.sym} 0 370 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 340 0 0 {name=MSPB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {bypass, lvt pfet half for high pb at ff} 250 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 370 0 0 {name=l63 lab=pb}
C {devices/lab_pin.sym} 200 340 0 0 {name=l64 lab=rstb}
C {devices/lab_pin.sym} 240 310 0 0 {name=l65 lab=pbf}
C {devices/lab_pin.sym} 240 340 0 0 {name=l66 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 340 0 0 {name=RVC L=4000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {cascode gate filter, 3.6 MOhm: its noise falls as 1/sqrt(R) in the pulse band} 470 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 310 0 0 {name=l67 lab=vcn}
C {devices/lab_pin.sym} 440 370 0 0 {name=l68 lab=vcnf}
C {devices/lab_pin.sym} 420 340 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 340 0 0 {name=CVC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {0.8 pF, larger slows the wake-up until the CSA hangs} 690 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 310 0 0 {name=l70 lab=vcnf}
C {devices/lab_pin.sym} 660 370 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 340 0 0 {name=MSVC L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {filter bypass while restoring} 910 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 310 0 0 {name=l72 lab=vcn}
C {devices/lab_pin.sym} 860 340 0 0 {name=l73 lab=rst}
C {devices/lab_pin.sym} 900 370 0 0 {name=l74 lab=vcnf}
C {devices/lab_pin.sym} 900 340 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 340 0 0 {name=MSVCP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {bypass, lvt half near 1 V} 1130 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l76 lab=vcn}
C {devices/lab_pin.sym} 1080 340 0 0 {name=l77 lab=rstb}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l78 lab=vcnf}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 340 0 0 {name=CF model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cf, one 3.5 um unit} 1350 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l80 lab=in}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l81 lab=out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 340 0 0 {name=MF L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mf, saturated on dark current, L = 8 for a Mz ratio within 2%} 1570 290 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 370 0 0 {name=l82 lab=in}
C {devices/lab_pin.sym} 1520 340 0 0 {name=l83 lab=vgmf}
C {devices/lab_pin.sym} 1560 310 0 0 {name=l84 lab=out}
C {devices/lab_pin.sym} 1560 340 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 510 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {restore, low R against rs} 30 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 480 0 0 {name=l86 lab=in}
C {devices/lab_pin.sym} -20 510 0 0 {name=l87 lab=rst}
C {devices/lab_pin.sym} 20 540 0 0 {name=l88 lab=rs}
C {devices/lab_pin.sym} 20 510 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 510 0 0 {name=MRP L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {restore, lvt half} 250 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 540 0 0 {name=l90 lab=in}
C {devices/lab_pin.sym} 200 510 0 0 {name=l91 lab=rstb}
C {devices/lab_pin.sym} 240 480 0 0 {name=l92 lab=rs}
C {devices/lab_pin.sym} 240 510 0 0 {name=l93 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 510 0 0 {name=MRD L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {restore diode, fast pull-up after power-down} 470 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 540 0 0 {name=l94 lab=rs}
C {devices/lab_pin.sym} 420 510 0 0 {name=l95 lab=rs}
C {devices/lab_pin.sym} 460 480 0 0 {name=l96 lab=out}
C {devices/lab_pin.sym} 460 510 0 0 {name=l97 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 660 510 0 0 {name=RRST L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
T {restore R, both directions, margin when closed} 690 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 480 0 0 {name=l98 lab=rs}
C {devices/lab_pin.sym} 660 540 0 0 {name=l99 lab=out}
C {devices/lab_pin.sym} 640 510 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 510 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {restore inverter} 910 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 540 0 0 {name=l101 lab=rstb}
C {devices/lab_pin.sym} 860 510 0 0 {name=l102 lab=rst}
C {devices/lab_pin.sym} 900 480 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 900 510 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 510 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {restore inverter} 1130 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l105 lab=rstb}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 1120 540 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1120 510 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 510 0 0 {name=MZ1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 1 of Mf} 1350 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 540 0 0 {name=l109 lab=x}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l110 lab=vgmf}
C {devices/lab_pin.sym} 1340 480 0 0 {name=l111 lab=out}
C {devices/lab_pin.sym} 1340 510 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 510 0 0 {name=MZ2 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 2 of Mf} 1570 460 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 540 0 0 {name=l113 lab=x}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l114 lab=vgmf}
C {devices/lab_pin.sym} 1560 480 0 0 {name=l115 lab=out}
C {devices/lab_pin.sym} 1560 510 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 680 0 0 {name=MZ3 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 3 of Mf} 30 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 710 0 0 {name=l117 lab=x}
C {devices/lab_pin.sym} -20 680 0 0 {name=l118 lab=vgmf}
C {devices/lab_pin.sym} 20 650 0 0 {name=l119 lab=out}
C {devices/lab_pin.sym} 20 680 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 680 0 0 {name=MZ4 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 4 of Mf} 250 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 710 0 0 {name=l121 lab=x}
C {devices/lab_pin.sym} 200 680 0 0 {name=l122 lab=vgmf}
C {devices/lab_pin.sym} 240 650 0 0 {name=l123 lab=out}
C {devices/lab_pin.sym} 240 680 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 680 0 0 {name=MZ5 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 5 of Mf} 470 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 710 0 0 {name=l125 lab=x}
C {devices/lab_pin.sym} 420 680 0 0 {name=l126 lab=vgmf}
C {devices/lab_pin.sym} 460 650 0 0 {name=l127 lab=out}
C {devices/lab_pin.sym} 460 680 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 680 0 0 {name=MZ6 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 6 of Mf} 690 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 710 0 0 {name=l129 lab=x}
C {devices/lab_pin.sym} 640 680 0 0 {name=l130 lab=vgmf}
C {devices/lab_pin.sym} 680 650 0 0 {name=l131 lab=out}
C {devices/lab_pin.sym} 680 680 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 680 0 0 {name=MZ7 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 7 of Mf} 910 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 710 0 0 {name=l133 lab=x}
C {devices/lab_pin.sym} 860 680 0 0 {name=l134 lab=vgmf}
C {devices/lab_pin.sym} 900 650 0 0 {name=l135 lab=out}
C {devices/lab_pin.sym} 900 680 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 680 0 0 {name=MZ8 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 8 of Mf} 1130 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1120 710 0 0 {name=l137 lab=x}
C {devices/lab_pin.sym} 1080 680 0 0 {name=l138 lab=vgmf}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l139 lab=out}
C {devices/lab_pin.sym} 1120 680 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 680 0 0 {name=MZ9 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 9 of Mf} 1350 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1340 710 0 0 {name=l141 lab=x}
C {devices/lab_pin.sym} 1300 680 0 0 {name=l142 lab=vgmf}
C {devices/lab_pin.sym} 1340 650 0 0 {name=l143 lab=out}
C {devices/lab_pin.sym} 1340 680 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1540 680 0 0 {name=MZ10 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 10 of Mf} 1570 630 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1560 710 0 0 {name=l145 lab=x}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l146 lab=vgmf}
C {devices/lab_pin.sym} 1560 650 0 0 {name=l147 lab=out}
C {devices/lab_pin.sym} 1560 680 0 0 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 850 0 0 {name=MZ11 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 11 of Mf} 30 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 880 0 0 {name=l149 lab=x}
C {devices/lab_pin.sym} -20 850 0 0 {name=l150 lab=vgmf}
C {devices/lab_pin.sym} 20 820 0 0 {name=l151 lab=out}
C {devices/lab_pin.sym} 20 850 0 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 850 0 0 {name=MZ12 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 12 of Mf} 250 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 240 880 0 0 {name=l153 lab=x}
C {devices/lab_pin.sym} 200 850 0 0 {name=l154 lab=vgmf}
C {devices/lab_pin.sym} 240 820 0 0 {name=l155 lab=out}
C {devices/lab_pin.sym} 240 850 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 850 0 0 {name=MZ13 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 13 of Mf} 470 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 880 0 0 {name=l157 lab=x}
C {devices/lab_pin.sym} 420 850 0 0 {name=l158 lab=vgmf}
C {devices/lab_pin.sym} 460 820 0 0 {name=l159 lab=out}
C {devices/lab_pin.sym} 460 850 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 850 0 0 {name=MZ14 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 14 of Mf} 690 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 680 880 0 0 {name=l161 lab=x}
C {devices/lab_pin.sym} 640 850 0 0 {name=l162 lab=vgmf}
C {devices/lab_pin.sym} 680 820 0 0 {name=l163 lab=out}
C {devices/lab_pin.sym} 680 850 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 850 0 0 {name=MZ15 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {Mz, copy 15 of Mf} 910 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 880 0 0 {name=l165 lab=x}
C {devices/lab_pin.sym} 860 850 0 0 {name=l166 lab=vgmf}
C {devices/lab_pin.sym} 900 820 0 0 {name=l167 lab=out}
C {devices/lab_pin.sym} 900 850 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 850 0 0 {name=CZ1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 1 of Cf} 1130 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 820 0 0 {name=l169 lab=out}
C {devices/lab_pin.sym} 1100 880 0 0 {name=l170 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 850 0 0 {name=CZ2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 2 of Cf} 1350 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l171 lab=out}
C {devices/lab_pin.sym} 1320 880 0 0 {name=l172 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 850 0 0 {name=CZ3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 3 of Cf} 1570 800 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l173 lab=out}
C {devices/lab_pin.sym} 1540 880 0 0 {name=l174 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1020 0 0 {name=CZ4 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 4 of Cf} 30 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 990 0 0 {name=l175 lab=out}
C {devices/lab_pin.sym} 0 1050 0 0 {name=l176 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1020 0 0 {name=CZ5 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 5 of Cf} 250 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 990 0 0 {name=l177 lab=out}
C {devices/lab_pin.sym} 220 1050 0 0 {name=l178 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1020 0 0 {name=CZ6 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 6 of Cf} 470 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 990 0 0 {name=l179 lab=out}
C {devices/lab_pin.sym} 440 1050 0 0 {name=l180 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1020 0 0 {name=CZ7 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 7 of Cf} 690 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 990 0 0 {name=l181 lab=out}
C {devices/lab_pin.sym} 660 1050 0 0 {name=l182 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1020 0 0 {name=CZ8 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 8 of Cf} 910 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 990 0 0 {name=l183 lab=out}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l184 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1020 0 0 {name=CZ9 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 9 of Cf} 1130 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1100 990 0 0 {name=l185 lab=out}
C {devices/lab_pin.sym} 1100 1050 0 0 {name=l186 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1020 0 0 {name=CZ10 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 10 of Cf} 1350 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1320 990 0 0 {name=l187 lab=out}
C {devices/lab_pin.sym} 1320 1050 0 0 {name=l188 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 1020 0 0 {name=CZ11 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 11 of Cf} 1570 970 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1540 990 0 0 {name=l189 lab=out}
C {devices/lab_pin.sym} 1540 1050 0 0 {name=l190 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1190 0 0 {name=CZ12 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 12 of Cf} 30 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 0 1160 0 0 {name=l191 lab=out}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l192 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 1190 0 0 {name=CZ13 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 13 of Cf} 250 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1160 0 0 {name=l193 lab=out}
C {devices/lab_pin.sym} 220 1220 0 0 {name=l194 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1190 0 0 {name=CZ14 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 14 of Cf} 470 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 440 1160 0 0 {name=l195 lab=out}
C {devices/lab_pin.sym} 440 1220 0 0 {name=l196 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1190 0 0 {name=CZ15 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
T {Cz, copy 15 of Cf} 690 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 660 1160 0 0 {name=l197 lab=out}
C {devices/lab_pin.sym} 660 1220 0 0 {name=l198 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 880 1190 0 0 {name=MSPBN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {bypass, nfet half, pb near 0.47 V at ss} 910 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 900 1160 0 0 {name=l207 lab=pb}
C {devices/lab_pin.sym} 860 1190 0 0 {name=l208 lab=rst}
C {devices/lab_pin.sym} 900 1220 0 0 {name=l209 lab=pbf}
C {devices/lab_pin.sym} 900 1190 0 0 {name=l210 lab=vss}
C {devices/iopin.sym} -400 0 0 0 {name=l199 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=l200 lab=out}
C {devices/opin.sym} -400 80 0 0 {name=l201 lab=x}
C {devices/ipin.sym} -400 120 0 0 {name=l202 lab=rst}
C {devices/ipin.sym} -400 160 0 0 {name=l203 lab=vgmf}
C {devices/ipin.sym} -400 200 0 0 {name=l204 lab=ib}
C {devices/iopin.sym} -400 240 0 0 {name=l205 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=l206 lab=vss}
