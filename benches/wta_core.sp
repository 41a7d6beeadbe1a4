WTA core decision time

* supply
vdd vdd 0 {vdd}

* unmask from a kit inverter
vlow low 0 0
xinv_unmask low 0 0 vdd vdd unmask sky130_fd_sc_hd__inv_1

* core bias current, as the bias block delivers it
iib vdd ib_wta dc 6u
cib ib_wta 0 1p

* channel baseline and the dummy level 28 mV above it
vbl vbl 0 0.9
vdummy src4 0 0.928

* channel pulses on VBL: CR-RC shape peaking 250 ns after onset, 65 mV per 1000 e-
.param tau = 250n
.func crrc(t0, amp) {amp*max(time - t0, 0)/tau*exp(1 - max(time - t0, 0)/tau)}

* 3000 e- alone at 4 us, 3000 e- against 2400 e- at 6 us,
* 4000 e- overtaking an earlier 1500 e- at 8.1 us
bin0 src0 0 v = v(vbl) + crrc(4u, 0.195) + crrc(6u, 0.195) + crrc(8.1u, 0.26)
bin1 src1 0 v = v(vbl) + crrc(6u, 0.156) + crrc(8u, 0.0975)
ein2 src2 0 vbl 0 1
ein3 src3 0 vbl 0 1

* Drive each input through the channel amplifier's output impedance, which
* is 2 to 3 kOhm from 0.1 to 10 MHz with its feedback closed, and the wire
* estimate of the analog top. The leads are taken at the pins.
xrs0 src0 in0 0 sky130_fd_pr__res_high_po_0p35 L=2.5
xrs1 src1 in1 0 sky130_fd_pr__res_high_po_0p35 L=2.5
xrs2 src2 in2 0 sky130_fd_pr__res_high_po_0p35 L=2.5
xrs3 src3 in3 0 sky130_fd_pr__res_high_po_0p35 L=2.5
xrs4 src4 in4 0 sky130_fd_pr__res_high_po_0p35 L=2.5
cw0 in0 0 60f
cw1 in1 0 60f
cw2 in2 0 60f
cw3 in3 0 60f
cw4 in4 0 60f

xwta in0 in1 in2 in3 in4 unmask ib_wta hit0 hit1 hit2 hit3 hit4 raw0 raw1 raw2 raw3 raw4 vdd 0 boadex_wta_core

* hit loads: a kit inverter and 20 fF each
xl0 hit0 0 0 vdd vdd nc0 sky130_fd_sc_hd__inv_1
xl1 hit1 0 0 vdd vdd nc1 sky130_fd_sc_hd__inv_1
xl2 hit2 0 0 vdd vdd nc2 sky130_fd_sc_hd__inv_1
xl3 hit3 0 0 vdd vdd nc3 sky130_fd_sc_hd__inv_1
xl4 hit4 0 0 vdd vdd nc4 sky130_fd_sc_hd__inv_1
cl0 hit0 0 20f
cl1 hit1 0 20f
cl2 hit2 0 20f
cl3 hit3 0 20f
cl4 hit4 0 20f

.control
save hit0 hit1 hit2 hit3 hit4 in0 in1 in4 vbl
tran 0.5n 9.5u

* dummy holds the win before the first event
meas tran rest_dummy min v(hit4) from=3.5u to=4u
meas tran rest_hit0 max v(hit0) from=3.5u to=4u
let dummy_wins = 0
if rest_dummy > 0.9 & rest_hit0 < 0.9
  let dummy_wins = 1
end
echo "dummy_wins = $&dummy_wins"

* lead of channel 0 over the larger of channel 1 and the dummy
let other = (v(in1) + v(in4) + abs(v(in1) - v(in4)))/2
let lead0 = v(in0) - other
let valid0 = (v(hit0) gt 0.9)*(v(hit1) lt 0.9)*(v(hit2) lt 0.9)*(v(hit3) lt 0.9)*(v(hit4) lt 0.9)

* time from a 20 mV lead to a valid hit
meas tran lead_a when lead0=0.02 rise=1 from=4u to=4.6u
meas tran hit_a when valid0=0.5 rise=last from=4u to=4.6u
meas tran lead_b when lead0=0.02 rise=1 from=6u to=6.6u
meas tran hit_b when valid0=0.5 rise=last from=6u to=6.6u
meas tran lead_c when lead0=0.02 rise=1 from=8.1u to=8.7u
meas tran hit_c when valid0=0.5 rise=last from=8u to=8.7u
let twta_a = (hit_a - lead_a)*1e9
let twta_b = (hit_b - lead_b)*1e9
let twta_c = (hit_c - lead_c)*1e9
echo "twta_alone_ns = $&twta_a"
echo "twta_pair_ns = $&twta_b"
echo "twta_overtake_ns = $&twta_c"
let twta_ns = twta_a
if twta_b > twta_ns
  let twta_ns = twta_b
end
if twta_c > twta_ns
  let twta_ns = twta_c
end
if twta_ns < 0
  let twta_ns = 0
end
echo "twta_ns = $&twta_ns"
.endc
.end
