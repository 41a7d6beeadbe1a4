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
* then a 1 us clear at rest, then released at each two-pulse case
vclear_b clear_b 0 pwl(0 0
+ 6.02u 0 6.021u {vdd} 7.7u {vdd} 7.701u 0
+ 8.02u 0 8.021u {vdd} 9.7u {vdd} 9.701u 0
+ 10.02u 0 10.021u {vdd} 11.7u {vdd} 11.701u 0
+ 12.02u 0 12.021u {vdd} 14.7u {vdd} 14.701u 0
+ 15.02u 0 15.021u {vdd} 17u {vdd} 17.001u 0
+ 19u 0 19.001u {vdd} 20u {vdd} 20.001u 0 21u 0 21.001u {vdd} 21.7u {vdd} 21.701u 0
+ 22.02u 0 22.021u {vdd} 24.1u {vdd} 24.101u 0
+ 25.02u 0 25.021u {vdd} 27.3u {vdd} 27.301u 0
+ 28.02u 0 28.021u {vdd} 30.1u {vdd} 30.101u 0
+ 31.02u 0 31.021u {vdd} 33.1u {vdd} 33.101u 0)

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

* a larger pulse 600 ns and 800 ns after a smaller one
if1 in1 0 exp(0 {2400*qe} 22u 1n 22u 40n)
if0 in0 0 exp(0 {3000*qe} 22.6u 1n 22.6u 40n)
ig3 in3 0 exp(0 {2400*qe} 25u 1n 25u 40n)
ig2 in2 0 exp(0 {3000*qe} 25.8u 1n 25.8u 40n)

* a later pulse that passes the held value by 1% and 4% of full scale near its peak
ih1 in1 0 exp(0 {2400*qe} 28u 1n 28u 40n)
ih3 in3 0 exp(0 {2450*qe} 28.6u 1n 28.6u 40n)
ii0 in0 0 exp(0 {2400*qe} 31u 1n 31u 40n)
ii2 in2 0 exp(0 {2600*qe} 31.6u 1n 31.6u 40n)

.save i(vdet0) i(vdet1) i(vdet2) i(vdet3)
.save v(hit0) v(hit1) v(hit2) v(hit3) v(idle) v(xdut.hold) v(xdut.vref_pdh)
.save v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.dummy)
.save v(held0) v(held1) v(held2) v(track)

* KLU solver
.option klu
.tran 1n 33.2u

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
meas tran lead_f when lead0=0.02 rise=1 from=22.6u to=23.2u
meas tran hit_f when valid0=0.5 rise=last from=22.6u to=23.2u
meas tran lead_g when lead2=0.02 rise=1 from=25.8u to=26.4u
meas tran hit_g when valid2=0.5 rise=last from=25.8u to=26.4u
let twta_a = (hit_a - lead_a)*1e9
let twta_b = (hit_b - lead_b)*1e9
let twta_c = (hit_c - lead_c)*1e9
let twta_f = (hit_f - lead_f)*1e9
let twta_g = (hit_g - lead_g)*1e9
echo "twta_alone_ns = $&twta_a"
echo "twta_pair_ns = $&twta_b"
echo "twta_overtake_ns = $&twta_c"
echo "twta_later600_ns = $&twta_f"
echo "twta_later800_ns = $&twta_g"
let twta_ns = twta_a
if twta_b > twta_ns
  let twta_ns = twta_b
end
if twta_c > twta_ns
  let twta_ns = twta_c
end
if twta_f > twta_ns
  let twta_ns = twta_f
end
if twta_g > twta_ns
  let twta_ns = twta_g
end
if twta_ns < 0
  let twta_ns = 0
end
echo "twta_ns = $&twta_ns"

* full scale: rise of out2 for the 5000 e- event
meas tran fs_base find v(xdut.out2) at=14.99u
meas tran fs_top max v(xdut.out2) from=15u to=16.5u
let fs_mv = (fs_top - fs_base)*1e3
let held_tol_mv = fs_mv/100
echo "full_scale_mv = $&fs_mv"

* held code 1.5 us after the last onset of each case, against the named
* channel's own peak since the release (the dummy level for code 4)
let cases_ok = 1
let releases = vector(8)
let reads = vector(8)
let releases[0] = 6.02e-6
let reads[0] = 7.5e-6
let releases[1] = 8.02e-6
let reads[1] = 9.5e-6
let releases[2] = 10.02e-6
let reads[2] = 11.6e-6
let releases[3] = 12.02e-6
let reads[3] = 13.9e-6
let releases[4] = 22.02e-6
let reads[4] = 24.09e-6
let releases[5] = 25.02e-6
let reads[5] = 27.29e-6
let releases[6] = 28.02e-6
let reads[6] = 30.09e-6
let releases[7] = 31.02e-6
let reads[7] = 33.09e-6
let n = 0
foreach label alone pair overtake smaller400 larger600 larger800 plus50 plus200
  let t0 = releases[n]
  let t1 = reads[n]
  meas tran k0 find v(held0) at=$&t1
  meas tran k1 find v(held1) at=$&t1
  meas tran k2 find v(held2) at=$&t1
  meas tran kh find v(xdut.hold) at=$&t1
  meas tran kd find v(xdut.dummy) at=$&t1
  meas tran kp0 max v(xdut.out0) from=$&t0 to=$&t1
  meas tran kp1 max v(xdut.out1) from=$&t0 to=$&t1
  meas tran kp2 max v(xdut.out2) from=$&t0 to=$&t1
  meas tran kp3 max v(xdut.out3) from=$&t0 to=$&t1
  let code = (k0 gt 0.9) + 2*(k1 gt 0.9) + 4*(k2 gt 0.9)
  let named = 1000
  if code = 0
    let named = kp0
  end
  if code = 1
    let named = kp1
  end
  if code = 2
    let named = kp2
  end
  if code = 3
    let named = kp3
  end
  if code = 4
    let named = kd
  end
  let err_mv = (kh - named)*1e3
  if abs(err_mv) > held_tol_mv
    let cases_ok = 0
  end
  echo "held_code_$label = $&code"
  echo "held_error_mv_$label = $&err_mv"
  let n = n + 1
end

* held code 4 at rest after a clear
meas tran rc0 find v(held0) at=21.6u
meas tran rc1 find v(held1) at=21.6u
meas tran rc2 find v(held2) at=21.6u
let rest_code = (rc0 gt 0.9) + 2*(rc1 gt 0.9) + 4*(rc2 gt 0.9)
echo "held_code_rest = $&rest_code"
if rest_code <> 4
  let cases_ok = 0
end
let held_channel_named = cases_ok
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
