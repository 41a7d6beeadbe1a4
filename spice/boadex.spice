* Boadex macro

.subckt boadex in0 in1 in2 in3 peak_out hit0 hit1 hit2 hit3 idle held0 held1 held2
+ ready en clk clear iref vdd_in vdd vss
xana in0 in1 in2 in3 peak_out hit0 hit1 hit2 hit3 idle
+ raw0 raw1 raw2 raw3 raw4 track en pdh_clear iref rst_csa rst_amp unmask vdd_in vdd vss boadex_analog
xseq clk en rst_csa rst_amp unmask ready vdd vss boadex_seq
xheld raw0 raw1 raw2 raw3 raw4 track clear unmask held0 held1 held2 pdh_clear vdd vss boadex_held
.ends
