Multiplexer on-resistance

* supply
vdd vdd 0 {vdd}

* selects from kit inverters, channel 0 selected
vlow low 0 0
vhigh high 0 {vdd}
xsel0 low 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_1
xsel1 high 0 0 vdd vdd sel1 sky130_fd_sc_hd__inv_1
xsel2 high 0 0 vdd vdd sel2 sky130_fd_sc_hd__inv_1
xsel3 high 0 0 vdd vdd sel3 sky130_fd_sc_hd__inv_1
xsel4 high 0 0 vdd vdd sel4 sky130_fd_sc_hd__inv_1

* channel levels
vin0 in0 0 0.9
vin1 in1 0 0.9
vin2 in2 0 0.9
vin3 in3 0 0.9
vin4 in4 0 0.928

* PDH input and a 1 uA test current out of it
cpdh out 0 50f
itest out 0 1u

xmux in0 in1 in2 in3 in4 sel0 sel1 sel2 sel3 sel4 out vdd 0 boadex_mux

.control
save in0 out

* step channel 0 across the hold range
alter vin0 dc = 0.9
op
let ron_0v9 = (v(in0) - v(out))/1e-6/1e3
set ron_0v9 = "$&ron_0v9"
alter vin0 dc = 1.1
op
let ron_1v1 = (v(in0) - v(out))/1e-6/1e3
set ron_1v1 = "$&ron_1v1"
alter vin0 dc = 1.3
op
let ron_1v3 = (v(in0) - v(out))/1e-6/1e3
set ron_1v3 = "$&ron_1v3"

* report the worst of the three
let worst = max(max($ron_0v9, $ron_1v1), $ron_1v3)
echo "ron_0v9_kohm = $ron_0v9"
echo "ron_1v1_kohm = $ron_1v1"
echo "ron_1v3_kohm = $ron_1v3"
echo "ron_max_kohm = $&worst"
.endc
.end
