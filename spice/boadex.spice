* Boadex macro

.subckt boadex in0 in1 in2 in3 peak_out hit0 hit1 hit2 hit3 idle ready en clk clear iref vdd vss
xana in0 in1 in2 in3 peak_out hit0 hit1 hit2 hit3 idle en clear iref
+ rst_csa rst_amp unmask vdd vss boadex_analog
xseq clk en rst_csa rst_amp unmask ready vdd vss boadex_seq
.ends
