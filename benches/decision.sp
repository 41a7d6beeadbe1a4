Boadex winner decision and clear

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include benches/analog_top.inc

.param qe = 4.1081e-12

* wake-up as the sequencer runs it
ven_b en_b 0 0
vrst_csa_b rst_csa_b 0 pwl(0 0 2u 0 2.001u {vdd})
vrst_amp_b rst_amp_b 0 pwl(0 0 3u 0 3.001u {vdd})
vunmask_b unmask_b 0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0)

* clear: released at each event, raised at the held peak of the 5000 e- event,
* then a 1 us clear at rest
vclear_b clear_b 0 pwl(0 0
+ 6.02u 0 6.021u {vdd} 7.7u {vdd} 7.701u 0
+ 8.02u 0 8.021u {vdd} 9.7u {vdd} 9.701u 0
+ 10.02u 0 10.021u {vdd} 11.7u {vdd} 11.701u 0
+ 12.02u 0 12.021u {vdd} 14.7u {vdd} 14.701u 0
+ 15.02u 0 15.021u {vdd} 17u {vdd} 17.001u 0
+ 19u 0 19.001u {vdd} 20u {vdd} 20.001u 0 21u 0 21.001u {vdd})

* an event alone against the dummy
ia in0 0 exp(0 {3000*qe} 6u 1n 6u 40n)

* 3000 e- against 2400 e- at once
ib2 in2 0 exp(0 {3000*qe} 8u 1n 8u 40n)
ib3 in3 0 exp(0 {2400*qe} 8u 1n 8u 40n)

* a larger pulse overtaking a smaller earlier one
ic1 in1 0 exp(0 {1500*qe} 10u 1n 10u 40n)
ic0 in0 0 exp(0 {4000*qe} 10.1u 1n 10.1u 40n)

* a smaller pulse after the held peak of a larger one
id0 in0 0 exp(0 {3000*qe} 12u 1n 12u 40n)
id1 in1 0 exp(0 {2400*qe} 12.4u 1n 12.4u 40n)

* 5000 e- event, cleared at its held peak
ie2 in2 0 exp(0 {5000*qe} 15u 1n 15u 40n)

.save i(vdet0) i(vdet1) i(vdet2) i(vdet3)
.save v(hit0) v(hit1) v(hit2) v(hit3) v(idle) v(xdut.hold) v(xdut.vref_pdh)
.save v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.dummy)

.tran 1n 21.8u

.control
run

* dark currents
meas tran idark0 find i(vdet0) at=1u
meas tran idark1 find i(vdet1) at=1u
meas tran idark2 find i(vdet2) at=1u
meas tran idark3 find i(vdet3) at=1u
let ipa0 = idark0*1e12
let ipa1 = idark1*1e12
let ipa2 = idark2*1e12
let ipa3 = idark3*1e12
echo "idark_pa0 = $&ipa0"
echo "idark_pa1 = $&ipa1"
echo "idark_pa2 = $&ipa2"
echo "idark_pa3 = $&ipa3"

* largest of the other inputs, for the margin of channels 0 and 2
let o0 = v(xdut.out0)
let o1 = v(xdut.out1)
let o2 = v(xdut.out2)
let o3 = v(xdut.out3)
let od = v(xdut.dummy)
let m13 = (o1 + o3 + abs(o1 - o3))/2
let m13d = (m13 + od + abs(m13 - od))/2
let rest0 = (m13d + o2 + abs(m13d - o2))/2
let m01 = (o0 + o1 + abs(o0 - o1))/2
let m01d = (m01 + od + abs(m01 - od))/2
let rest2 = (m01d + o3 + abs(m01d - o3))/2
let lead0 = o0 - rest0
let lead2 = o2 - rest2

* valid hit patterns
let lo0 = v(hit0) lt 0.9
let lo1 = v(hit1) lt 0.9
let lo2 = v(hit2) lt 0.9
let lo3 = v(hit3) lt 0.9
let loi = v(idle) lt 0.9
let valid0 = o0*0 + (v(hit0) gt 0.9)*lo1*lo2*lo3*loi
let valid2 = o0*0 + (v(hit2) gt 0.9)*lo0*lo1*lo3*loi

* time from a 20 mV lead to a valid hit
meas tran lead_a when lead0=0.02 rise=1 from=6u to=6.6u
meas tran hit_a when valid0=0.5 rise=last from=6u to=6.6u
meas tran lead_b when lead2=0.02 rise=1 from=8u to=8.6u
meas tran hit_b when valid2=0.5 rise=last from=8u to=8.6u
meas tran lead_c when lead0=0.02 rise=1 from=10.1u to=10.7u
meas tran hit_c when valid0=0.5 rise=last from=10u to=10.7u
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

* hit at the later, smaller peak against the channel whose peak is held
meas tran d_top0 max v(xdut.out0) from=12u to=12.4u
meas tran d_hold find v(xdut.hold) at=12.65u
meas tran d_h0 find v(hit0) at=12.65u
meas tran d_h1 find v(hit1) at=12.65u
let d_err = (d_hold - d_top0)*1e3
echo "late_hold_error_mv = $&d_err"
let held_channel_named = 0
if d_h0 > 0.9 & d_h1 < 0.9
  let held_channel_named = 1
end
echo "held_channel_named = $&held_channel_named"

* clear at the held peak and at rest: channel outputs, hits and the hold
meas tran c0 find v(xdut.out0) at=16.99u
meas tran c1 find v(xdut.out1) at=16.99u
meas tran c3 find v(xdut.out3) at=16.99u
meas tran cd find v(xdut.dummy) at=16.99u
let s0 = abs(o0 - c0)
let s1 = abs(o1 - c1)
let s3 = abs(o3 - c3)
let sd = abs(od - cd)
meas tran p0 max s0 from=17u to=18.5u
meas tran p1 max s1 from=17u to=18.5u
meas tran p3 max s3 from=17u to=18.5u
meas tran r0 find v(xdut.out0) at=19.99u
meas tran r1 find v(xdut.out1) at=19.99u
meas tran r2 find v(xdut.out2) at=19.99u
meas tran r3 find v(xdut.out3) at=19.99u
let t0s = abs(o0 - r0)
let t1s = abs(o1 - r1)
let t2s = abs(o2 - r2)
let t3s = abs(o3 - r3)
meas tran q0 max t0s from=20u to=21.5u
meas tran q1 max t1s from=20u to=21.5u
meas tran q2 max t2s from=20u to=21.5u
meas tran q3 max t3s from=20u to=21.5u
let clear_step_mv = p0
if p1 > clear_step_mv
  let clear_step_mv = p1
end
if p3 > clear_step_mv
  let clear_step_mv = p3
end
if q0 > clear_step_mv
  let clear_step_mv = q0
end
if q1 > clear_step_mv
  let clear_step_mv = q1
end
if q2 > clear_step_mv
  let clear_step_mv = q2
end
if q3 > clear_step_mv
  let clear_step_mv = q3
end
let clear_step_mv = clear_step_mv*1e3
echo "clear_step_mv = $&clear_step_mv"

* hits during the clears, other than the event's own channel
meas tran f0 max v(hit0) from=17u to=18.5u
meas tran f1 max v(hit1) from=17u to=18.5u
meas tran f3 max v(hit3) from=17u to=18.5u
meas tran g0 max v(hit0) from=20u to=21.5u
meas tran g1 max v(hit1) from=20u to=21.5u
meas tran g2 max v(hit2) from=20u to=21.5u
meas tran g3 max v(hit3) from=20u to=21.5u
let clear_hits = 0
if f0 > 0.9 | f1 > 0.9 | f3 > 0.9 | g0 > 0.9 | g1 > 0.9 | g2 > 0.9 | g3 > 0.9
  let clear_hits = 1
end
echo "clear_hits = $&clear_hits"

* hold against its own reference at the end of each clear
meas tran ref_e find v(xdut.vref_pdh) at=17.2u
let herr_e = v(xdut.hold) - ref_e
meas tran he find herr_e at=17.2u
meas tran hr find v(xdut.hold) at=20.99u
meas tran ref_r find v(xdut.vref_pdh) at=20.99u
let clear_hold_mv = (hr - ref_r)*1e3
let clear_peak_hold_mv = he*1e3
echo "clear_hold_mv = $&clear_hold_mv"
echo "clear_peak_hold_mv = $&clear_peak_hold_mv"
let herr_abs = abs(herr_e)
meas tran t_clear when herr_abs=5m fall=last from=17u to=18.5u
let clear_ns = (t_clear - 17u)*1e9
echo "clear_ns = $&clear_ns"
.endc
.end
