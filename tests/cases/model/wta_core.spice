* winner-take-all cell 0 and the dummy cell, extracted form with split fingers
.subckt boadex_wta_core in0 in1 in2 in3 in4 unmask ib hit0 hit1 hit2 hit3 hit4 raw0 raw1 raw2 raw3 raw4 vdd vss
X1 n0 vg s0 s0 sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X2 s0 vg n0 s0 sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X3 n4 vg s4 s4 sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=2
X4 in0 s0 vss sky130_fd_pr__res_high_po_0p35 l=5
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X6 vc pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
Cw0 c0 d0 4.8e-16
.ends
