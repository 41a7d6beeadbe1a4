* gates, gate netlist
.subckt gates a y vdd vss
x0 a vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
x1 n1 a vss vss vdd vdd y sky130_fd_sc_hd__nand2_1
.ends
