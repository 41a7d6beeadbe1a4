Boadex whole macro with its sequencer

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include spice/boadex.spice

.param qe = 4.1081e-12

* KLU solver, about twice as fast on the whole macro
.option klu

* The sequencer's kit cells miscount at the default tolerance, so the run
* starts tight and relaxes once the clock has stopped. It is tight again from
* each event's onset until its hold has stopped charging, and from the second
* wake-up to the end. At the default tolerance the two-pulse cases held a wrong
* peak and code, the hits took up to 70 ns, and at slow the held code changed
* after the second wake-up with every latch input steady.
.option reltol=1e-4
.param ten = 1u

* supplies
vdut vdd 0 {vdd}
vsup_in vdd_in 0 {vdd_in}
vdrv vdrv 0 {vdd}

* detector inputs: 3 pF, dark current from the detector bias
.model ddark600 d is=600p cjo=0 tnom=27
.model ddark100 d is=100p cjo=0 tnom=27
vdet0 det0 0 -1
vdet1 det1 0 -1
vdet2 det2 0 -1
vdet3 det3 0 -1
ddark0 det0 in0 ddark600 temp=27
ddark1 det1 in1 ddark100 temp=27
ddark2 det2 in2 ddark600 temp=27
ddark3 det3 in3 ddark100 temp=27
cdet0 in0 0 3p
cdet1 in1 0 3p
cdet2 in2 0 3p
cdet3 in3 0 3p

* events with the LSO decay
iwake0 in0 0 exp(0 {3000*qe} 11.2u 1n 11.2u 40n)
ifun1 in1 0 exp(0 {5000*qe} 53u 1n 53u 40n)
ifun2a in2 0 exp(0 {3000*qe} 56u 1n 56u 40n)
ifun2b in3 0 exp(0 {2400*qe} 56u 1n 56u 40n)
ifun3 in3 0 exp(0 {750*qe} 59u 1n 59u 40n)
ifun4a in0 0 exp(0 {1500*qe} 62u 1n 62u 40n)
ifun4b in1 0 exp(0 {4000*qe} 62.1u 1n 62.1u 40n)
ifun5a in0 0 exp(0 {4000*qe} 65u 1n 65u 40n)
ifun5b in2 0 exp(0 {3000*qe} 65u 1n 65u 40n)
ifun6a in1 0 exp(0 {2400*qe} 68u 1n 68u 40n)
ifun6b in3 0 exp(0 {2600*qe} 68.6u 1n 68.6u 40n)
ifun7a in0 0 exp(0 {3000*qe} 71u 1n 71u 40n)
ifun7b in2 0 exp(0 {2400*qe} 71.4u 1n 71.4u 40n)

* Step pacing. These sources drive nothing, and their edges hold the time
* step to 8 ns from 50 ns before each event until its held code is read. At
* steps of 2 to 20 ns the cross-coupled kit gates of the held-channel latch
* changed state with every input steady, probably because the charge on
* their nodes is below the step control's charge tolerance.
vpace0 pace0 0 pulse(0 1 11.15u 8n 8n 8n 32n 49)
vpace1 pace1 0 pulse(0 1 52.95u 8n 8n 8n 32n 49)
vpace2 pace2 0 pulse(0 1 55.95u 8n 8n 8n 32n 49)
vpace3 pace3 0 pulse(0 1 58.95u 8n 8n 8n 32n 49)
vpace4 pace4 0 pulse(0 1 61.95u 8n 8n 8n 32n 52)
vpace5 pace5 0 pulse(0 1 64.95u 8n 8n 8n 32n 49)
vpace6 pace6 0 pulse(0 1 67.95u 8n 8n 8n 32n 68)
vpace7 pace7 0 pulse(0 1 70.95u 8n 8n 8n 32n 49)
rpace0 pace0 0 1meg
rpace1 pace1 0 1meg
rpace2 pace2 0 1meg
rpace3 pace3 0 1meg
rpace4 pace4 0 1meg
rpace5 pace5 0 1meg
rpace6 pace6 0 1meg
rpace7 pace7 0 1meg

* reference current
iiref 0 iref 10u
ciref iref 0 1p

* digital inputs through kit inverters
* en falls at 73 us with clear low and the last event held, and rises at 74 us.
ven_b en_b 0 pwl(0 {vdd} {ten} {vdd} {ten+1n} 0 73u 0 73.001u {vdd} 74u {vdd} 74.001u 0)
vclk_b clk_b clk_b2 pulse(0 {vdd} 20n 1n 1n 49n 100n 60)
vclk_b2 clk_b2 0 pulse(0 {vdd} 73.92u 1n 1n 49n 100n 42)
vclear_b clear_b 0 pwl(0 0
+ 11.22u 0 11.221u {vdd} 13.2u {vdd} 13.201u 0
+ 53.02u 0 53.021u {vdd} 55u {vdd} 55.001u 0
+ 56.02u 0 56.021u {vdd} 58u {vdd} 58.001u 0
+ 59.02u 0 59.021u {vdd} 61u {vdd} 61.001u 0
+ 62.02u 0 62.021u {vdd} 64u {vdd} 64.001u 0
+ 65.02u 0 65.021u {vdd} 67u {vdd} 67.001u 0
+ 68.02u 0 68.021u {vdd} 70.3u {vdd} 70.301u 0
+ 71.02u 0 71.021u {vdd})
xdrv_en en_b 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
* The clock runs for 60 periods, through power-down and wake-up, and stops high
* at 6 us, more than a microsecond after ready. The count clock is gated by then, and every source
* edge costs the whole macro several small time steps. A second burst of 42
* periods runs the wake-up after en rises again at 74 us.
xdrv_clk clk_b 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_1
xdrv_clear clear_b 0 0 vdrv vdrv clear sky130_fd_sc_hd__inv_1

* macro
xdut in0 in1 in2 in3 peak_out hit0 hit1 hit2 hit3 idle held0 held1 held2 ready en clk clear iref vdd_in vdd 0 boadex
cpeak peak_out 0 2p

* digital outputs into kit inverters
xld_hit0 hit0 0 0 vdrv vdrv hit0_b sky130_fd_sc_hd__inv_1
xld_hit1 hit1 0 0 vdrv vdrv hit1_b sky130_fd_sc_hd__inv_1
xld_hit2 hit2 0 0 vdrv vdrv hit2_b sky130_fd_sc_hd__inv_1
xld_hit3 hit3 0 0 vdrv vdrv hit3_b sky130_fd_sc_hd__inv_1
xld_idle idle 0 0 vdrv vdrv idle_b sky130_fd_sc_hd__inv_1
xld_ready ready 0 0 vdrv vdrv ready_b sky130_fd_sc_hd__inv_1
xld_held0 held0 0 0 vdrv vdrv held0_b sky130_fd_sc_hd__inv_1
xld_held1 held1 0 0 vdrv vdrv held1_b sky130_fd_sc_hd__inv_1
xld_held2 held2 0 0 vdrv vdrv held2_b sky130_fd_sc_hd__inv_1
cld_hit0 hit0 0 20f
cld_hit1 hit1 0 20f
cld_hit2 hit2 0 20f
cld_hit3 hit3 0 20f
cld_idle idle 0 20f
cld_ready ready 0 20f
cld_held0 held0 0 20f
cld_held1 held1 0 20f
cld_held2 held2 0 20f

.include benches/reference.inc

.save i(vdut) i(vsup_in) i(vdet0) i(vdet1) i(vdet2) i(vdet3)
.save v(vdd) v(vdd_in) v(en) v(ready) v(hit0) v(hit1) v(hit2) v(hit3) v(idle) v(peak_out)
.save v(held0) v(held1) v(held2)
.save v(xdut.xana.out0) v(xdut.xana.out1) v(xdut.xana.out2) v(xdut.xana.out3) v(xdut.xana.dummy)
.save v(xdut.xana.hold) v(xdut.xana.vref_s) v(xdut.xana.vbl) v(xdut.xana.vref_pdh) v(xdut.xana.vgmf)
.save v(xdut.xana.xch0.csa) v(xdut.xana.xch1.csa) v(xdut.xana.xch2.csa) v(xdut.xana.xch3.csa)
.save v(in0) v(in1) v(in2) v(in3) v(xdut.xana.xch0.x) v(xdut.xana.xch0.y) v(xdut.rst_amp) v(xdut.rst_csa) v(xdut.unmask)
.save v(rout0) v(rout1) v(rdummy)

.tran 10n 84u 0 20n

.control
* pause at each window edge and set the tolerance from the time reached,
* so that a pause that is missed only delays a change
foreach at 9u 11.15u 12u 52.95u 53.8u 55.95u 56.8u 58.95u 59.8u 61.95u 62.9u 64.95u 65.8u 67.95u 69.4u 70.95u 72.2u 73.8u 78.2u
  stop when time = $at
end
run
compose tight_from values 11.15e-6 52.95e-6 55.95e-6 58.95e-6 61.95e-6 64.95e-6 67.95e-6 70.95e-6 73.8e-6
compose tight_to values 12e-6 53.8e-6 56.8e-6 59.8e-6 62.9e-6 65.8e-6 69.4e-6 72.2e-6 84.1e-6
let now = time[length(time)-1]
while now < 83.99e-6
  let tight = 0
  let k = 0
  while k < length(tight_from)
    let lo = tight_from[k] - 1e-9
    let hi = tight_to[k] - 1e-9
    if now > lo & now < hi
      let tight = 1
    end
    let k = k + 1
  end
  if tight = 1
    option reltol=1e-4
  else
    option reltol=1e-3
  end
  resume
  let now = time[length(time)-1]
end

* dark currents
meas tran idark0 find i(vdet0) at=0.9u
meas tran idark1 find i(vdet1) at=0.9u
meas tran idark2 find i(vdet2) at=0.9u
meas tran idark3 find i(vdet3) at=0.9u
let ipa0 = idark0*1e12
let ipa1 = idark1*1e12
let ipa2 = idark2*1e12
let ipa3 = idark3*1e12
echo "idark_pa0 = $&ipa0"
echo "idark_pa1 = $&ipa1"
echo "idark_pa2 = $&ipa2"
echo "idark_pa3 = $&ipa3"

* power-down and active supply
meas tran ipd avg i(vdut) from=0.2u to=0.95u
meas tran iact avg i(vdut) from=30u to=50u
meas tran ipd_in avg i(vsup_in) from=0.2u to=0.95u
meas tran iact_in avg i(vsup_in) from=30u to=50u
let pd_ua = -(ipd + ipd_in)*1e6
meas tran vsup find v(vdd) at=1u
meas tran vsup_in find v(vdd_in) at=1u
let active_mw = -(iact*vsup + iact_in*vsup_in)*1e3
let active_in_mw = -iact_in*vsup_in*1e3
echo "active_in_mw = $&active_in_mw"
echo "pd_ua = $&pd_ua"
echo "active_mw = $&active_mw"

* wake-up timing
meas tran t_ready when v(ready)=0.9 rise=1
let ready_at_us = (t_ready - 1u)*1e6
echo "ready_at_us = $&ready_at_us"
meas tran t_amp_release when v(xdut.rst_amp)=0.9 fall=1
meas tran t_csa_release when v(xdut.rst_csa)=0.9 fall=1
meas tran t_unmask when v(xdut.unmask)=0.9 rise=1
let csa_release_us = (t_csa_release - 1u)*1e6
let amp_release_us = (t_amp_release - 1u)*1e6
let unmask_us = (t_unmask - 1u)*1e6
echo "csa_release_us = $&csa_release_us"
echo "amp_release_us = $&amp_release_us"
echo "unmask_us = $&unmask_us"

* baselines against the reference's final value, 10 us after enable
meas tran b0 find v(xdut.xana.out0) at=11u
meas tran b1 find v(xdut.xana.out1) at=11u
meas tran b2 find v(xdut.xana.out2) at=11u
meas tran b3 find v(xdut.xana.out3) at=11u
meas tran bd find v(xdut.xana.dummy) at=11u
meas tran f0 find v(rout0) at=11u
meas tran f1 find v(rout1) at=11u
meas tran fd find v(rdummy) at=11u
let e0 = abs(b0 - f0)*1e3
let e1 = abs(b1 - f1)*1e3
let e2 = abs(b2 - f0)*1e3
let e3 = abs(b3 - f1)*1e3
let settle_mv = e0
if e1 > settle_mv
  let settle_mv = e1
end
if e2 > settle_mv
  let settle_mv = e2
end
if e3 > settle_mv
  let settle_mv = e3
end
let dummy_settle_mv = abs(bd - fd)*1e3
echo "settle_mv = $&settle_mv"
echo "dummy_settle_mv = $&dummy_settle_mv"
let final_vbl_mv = f0*1e3
echo "final_baseline0_mv = $&final_vbl_mv"

* last moment each baseline was more than 10 mV from its final value
let dev0 = abs(v(xdut.xana.out0) - f0)
let dev1 = abs(v(xdut.xana.out1) - f1)
let dev2 = abs(v(xdut.xana.out2) - f0)
let dev3 = abs(v(xdut.xana.out3) - f1)
meas tran s0 when dev0=0.01 fall=last from=1u to=11u
meas tran s1 when dev1=0.01 fall=last from=1u to=11u
meas tran s2 when dev2=0.01 fall=last from=1u to=11u
meas tran s3 when dev3=0.01 fall=last from=1u to=11u
let t_settled = s0
if s1 > t_settled
  let t_settled = s1
end
if s2 > t_settled
  let t_settled = s2
end
if s3 > t_settled
  let t_settled = s3
end
if settle_mv > 10
  let t_settled = 11u
end

* dummy winning with no input, 10 us after enable
meas tran idle_at find v(idle) at=11u
meas tran h0_at find v(hit0) at=11u
meas tran h1_at find v(hit1) at=11u
meas tran h2_at find v(hit2) at=11u
meas tran h3_at find v(hit3) at=11u
let dummy_wins = 0
if idle_at > 0.9 & h0_at < 0.9 & h1_at < 0.9 & h2_at < 0.9 & h3_at < 0.9
  let dummy_wins = 1
end
echo "dummy_wins = $&dummy_wins"
meas tran t_idle when v(idle)=0.9 rise=1
let ready_us = t_ready
if t_settled > ready_us
  let ready_us = t_settled
end
if t_idle > ready_us
  let ready_us = t_idle
end
let ready_us = (ready_us - 1u)*1e6
echo "ready_us = $&ready_us"

* bias nodes within 1 mV of their own value 10 us after enable
meas tran fvs find v(xdut.xana.vref_s) at=11u
meas tran fvb find v(xdut.xana.vbl) at=11u
meas tran fvp find v(xdut.xana.vref_pdh) at=11u
meas tran fvg find v(xdut.xana.vgmf) at=11u
let dvs = abs(v(xdut.xana.vref_s) - fvs)
let dvb = abs(v(xdut.xana.vbl) - fvb)
let dvp = abs(v(xdut.xana.vref_pdh) - fvp)
let dvg = abs(v(xdut.xana.vgmf) - fvg)
meas tran tvs when dvs=1m fall=last from=1u to=11u
meas tran tvb when dvb=1m fall=last from=1u to=11u
meas tran tvp when dvp=1m fall=last from=1u to=11u
meas tran tvg when dvg=1m fall=last from=1u to=11u
let us_vs = (tvs - 1u)*1e6
let us_vb = (tvb - 1u)*1e6
let us_vp = (tvp - 1u)*1e6
let us_vg = (tvg - 1u)*1e6
echo "settle_vref_s_us = $&us_vs"
echo "settle_vbl_us = $&us_vb"
echo "settle_vref_pdh_us = $&us_vp"
echo "settle_vgmf_us = $&us_vg"

* shaper and amplifier nodes at the amplifier release and 10 us after enable
meas tran x_rel find v(xdut.xana.xch0.x) at=$&t_amp_release
meas tran y_rel find v(xdut.xana.xch0.y) at=$&t_amp_release
meas tran o_rel find v(xdut.xana.out0) at=$&t_amp_release
meas tran x_end find v(xdut.xana.xch0.x) at=11u
meas tran y_end find v(xdut.xana.xch0.y) at=11u
echo "x0_release_v = $&x_rel"
echo "y0_release_v = $&y_rel"
echo "out0_release_v = $&o_rel"
echo "x0_10us_v = $&x_end"
echo "y0_10us_v = $&y_end"
echo "out0_10us_v = $&b0"

* CSA output above its input through the quiet stretch
let m0 = v(xdut.xana.xch0.csa) - v(in0)
let m1 = v(xdut.xana.xch1.csa) - v(in1)
let m2 = v(xdut.xana.xch2.csa) - v(in2)
let m3 = v(xdut.xana.xch3.csa) - v(in3)
meas tran m0lo min m0 from=13u to=53u
meas tran m1lo min m1 from=13u to=53u
meas tran m2lo min m2 from=13u to=53u
meas tran m3lo min m3 from=13u to=53u
meas tran m0hi max m0 from=13u to=53u
meas tran m1hi max m1 from=13u to=53u
meas tran m2hi max m2 from=13u to=53u
meas tran m3hi max m3 from=13u to=53u
let csa_lo = m0lo
if m1lo < csa_lo
  let csa_lo = m1lo
end
if m2lo < csa_lo
  let csa_lo = m2lo
end
if m3lo < csa_lo
  let csa_lo = m3lo
end
let csa_hi = m0hi
if m1hi > csa_hi
  let csa_hi = m1hi
end
if m2hi > csa_hi
  let csa_hi = m2hi
end
if m3hi > csa_hi
  let csa_hi = m3hi
end
let csa_lo_mv = csa_lo*1e3
let csa_hi_mv = csa_hi*1e3
echo "csa_above_in_min_mv = $&csa_lo_mv"
echo "csa_above_in_max_mv = $&csa_hi_mv"

* no hit through the quiet stretch
meas tran q0 max v(hit0) from=13u to=53u
meas tran q1 max v(hit1) from=13u to=53u
meas tran q2 max v(hit2) from=13u to=53u
meas tran q3 max v(hit3) from=13u to=53u
let quiet_hits = 0
if q0 > 0.9 | q1 > 0.9 | q2 > 0.9 | q3 > 0.9
  let quiet_hits = 1
end
echo "quiet_hits = $&quiet_hits"
let misses = quiet_hits

* Sample the hits 390 ns after the winner's onset, the longest peaking time
* allowed (330 ns) plus the decision time (60 ns), as a host would. A small
* event leads the dummy most at its peak, which comes at 310 ns at slow.
* The hold and held code are read 1.5 us after the onset, and the hold is
* compared with the clear level just before the release.
let event_selects = 0
let onsets = vector(8)
let onsets[0] = 11.2e-6
let onsets[1] = 53e-6
let onsets[2] = 56e-6
let onsets[3] = 59e-6
let onsets[4] = 62.1e-6
let onsets[5] = 65e-6
let onsets[6] = 68.6e-6
let onsets[7] = 71e-6
let releases = vector(8)
let releases[0] = 11.22e-6
let releases[1] = 53.02e-6
let releases[2] = 56.02e-6
let releases[3] = 59.02e-6
let releases[4] = 62.02e-6
let releases[5] = 65.02e-6
let releases[6] = 68.02e-6
let releases[7] = 71.02e-6
let channels = vector(8)
let channels[0] = 0
let channels[1] = 1
let channels[2] = 2
let channels[3] = 3
let channels[4] = 1
let channels[5] = 0
let channels[6] = 3
let channels[7] = 0
foreach ev 0 1 2 3 4 5 6 7
  let n = $ev
  let ts = onsets[n] + 390e-9
  let th = onsets[n] + 1.5e-6
  let tc = releases[n] - 10e-9
  meas tran eh0 find v(hit0) at=$&ts
  meas tran eh1 find v(hit1) at=$&ts
  meas tran eh2 find v(hit2) at=$&ts
  meas tran eh3 find v(hit3) at=$&ts
  meas tran eid find v(idle) at=$&ts
  meas tran hold_end find v(xdut.xana.hold) at=$&th
  meas tran hold_clr find v(xdut.xana.hold) at=$&tc
  meas tran pk_end find v(peak_out) at=$&th
  meas tran pk_clr find v(peak_out) at=$&tc
  meas tran top0 max v(xdut.xana.out0) from=$&tc to=$&th
  meas tran top1 max v(xdut.xana.out1) from=$&tc to=$&th
  meas tran top2 max v(xdut.xana.out2) from=$&tc to=$&th
  meas tran top3 max v(xdut.xana.out3) from=$&tc to=$&th
  meas tran ek0 find v(held0) at=$&th
  meas tran ek1 find v(held1) at=$&th
  meas tran ek2 find v(held2) at=$&th
  let code = (ek0 gt 0.9) + 2*(ek1 gt 0.9) + 4*(ek2 gt 0.9)
  let channel = channels[n]
  let want = vector(4)*0
  let top = top0
  if channel = 0
    let want[0] = 1
  end
  if channel = 1
    let want[1] = 1
    let top = top1
  end
  if channel = 2
    let want[2] = 1
    let top = top2
  end
  if channel = 3
    let want[3] = 1
    let top = top3
  end
  let got = vector(4)*0
  let got[0] = eh0 gt 0.9
  let got[1] = eh1 gt 0.9
  let got[2] = eh2 gt 0.9
  let got[3] = eh3 gt 0.9
  let winner = -1
  let count = got[0] + got[1] + got[2] + got[3] + (eid gt 0.9)
  if count > 1
    let winner = -2
  else
    let k = 0
    while k < 4
      if got[k] > 0.5
        let winner = k
      end
      let k = k + 1
    end
    if eid > 0.9
      let winner = 4
    end
  end
  echo "winner_event$ev = $&winner"
  let named = 1
  if eid > 0.9
    let named = 0
  end
  let k = 0
  while k < 4
    if got[k] <> want[k]
      let named = 0
    end
    let k = k + 1
  end
  let herr = (hold_end - top)*1e3
  let prise = pk_end - pk_clr
  let hrise = hold_end - hold_clr
  let held = 1
  if abs(herr) > 10
    let held = 0
  end
  if prise < 0.5*hrise
    let held = 0
  end
  if n = 0
    let event_selects = named
  end
  let code_right = code eq channel
  if named = 0 | held = 0 | code_right = 0
    let misses = misses + 1
  end
  let amp_mv = (hold_end - hold_clr)*1e3
  let herr_s = herr
  echo "named_event$ev = $&named"
  echo "held_code_event$ev = $&code"
  echo "held_event$ev = $&held"
  let pk_mv = pk_end*1e3
  echo "peak_out_mv_event$ev = $&pk_mv"
  echo "hold_rise_mv_event$ev = $&amp_mv"
  echo "hold_error_mv_event$ev = $&herr_s"
end
echo "event_selects = $&event_selects"

* hits and idle stay low and held is 4 once en falls
meas tran z0 max v(hit0) from=73.01u to=74u
meas tran z1 max v(hit1) from=73.01u to=74u
meas tran z2 max v(hit2) from=73.01u to=74u
meas tran z3 max v(hit3) from=73.01u to=74u
meas tran zi max v(idle) from=73.01u to=74u
meas tran zk0 find v(held0) at=73.5u
meas tran zk1 find v(held1) at=73.5u
meas tran zk2 find v(held2) at=73.5u
let off_code = (zk0 gt 0.9) + 2*(zk1 gt 0.9) + 4*(zk2 gt 0.9)
let off_hits = 0
if z0 > 0.9 | z1 > 0.9 | z2 > 0.9 | z3 > 0.9 | zi > 0.9 | off_code <> 4
  let off_hits = 1
end
echo "powerdown_held_code = $&off_code"
echo "powerdown_hits = $&off_hits"
let misses = misses + off_hits

* wake-up again with clear low: hold at its reference before the unmask,
* held 4 after ready, and the dummy winning 10 us after en rises
meas tran t_reready when v(ready)=0.9 rise=2
let reready_us = (t_reready - 74u)*1e6
echo "rewake_ready_us = $&reready_us"
meas tran wh find v(xdut.xana.hold) at=77.3u
meas tran wr find v(xdut.xana.vref_pdh) at=77.3u
let rewake_hold_mv = (wh - wr)*1e3
echo "rewake_hold_mv = $&rewake_hold_mv"
meas tran wk0 find v(held0) at=78u
meas tran wk1 find v(held1) at=78u
meas tran wk2 find v(held2) at=78u
let wake_code = (wk0 gt 0.9) + 2*(wk1 gt 0.9) + 4*(wk2 gt 0.9)
meas tran wl0 find v(held0) at=84u
meas tran wl1 find v(held1) at=84u
meas tran wl2 find v(held2) at=84u
let last_code = (wl0 gt 0.9) + 2*(wl1 gt 0.9) + 4*(wl2 gt 0.9)
meas tran wi find v(idle) at=84u
meas tran w0 find v(hit0) at=84u
meas tran w1 find v(hit1) at=84u
meas tran w2 find v(hit2) at=84u
meas tran w3 find v(hit3) at=84u
let rewake_idle = 0
if wi > 0.9 & w0 < 0.9 & w1 < 0.9 & w2 < 0.9 & w3 < 0.9
  let rewake_idle = 1
end
echo "rewake_held_code = $&wake_code"
echo "rewake_held_code_10us = $&last_code"
echo "rewake_dummy_wins = $&rewake_idle"
let rewake_ok = 1
if abs(rewake_hold_mv) > 5 | wake_code <> 4 | last_code <> 4 | rewake_idle = 0
  let rewake_ok = 0
end
let misses = misses + 1 - rewake_ok
echo "misses = $&misses"
.endc
.end
