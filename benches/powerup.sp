Boadex first wake-up after the supplies come up

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include benches/analog_top.inc
.include benches/reference.inc

.param qe = 4.1081e-12

* vdd, vdd_in, iref and the digital drivers rise from 0 V in 1 us with en low
* and the restores closed, as the sequencer holds them in power-down. The
* operating point at the start is that of the unpowered macro. en rises 2, 60
* or 150 us after the ramp, with the CSA release 2.02 us later, and 600 pA
* flows from every input, the most dark current.
.param ten = 3u
.param trel = 2.02u
.param t1 = {ten + trel}
.param t2 = {ten + trel + 1u}
.param t3 = {ten + trel + 1.5u}
.param tev = {ten + 10.2u}

ven_b en_b 0 pwl(0 0 1u {vdd} {ten} {vdd} {ten + 1n} 0)
vrst_csa_b rst_csa_b 0 pwl(0 0 {t1} 0 {t1 + 1n} {vdd})
vrst_amp_b rst_amp_b 0 pwl(0 0 {t2} 0 {t2 + 1n} {vdd})
vunmask_b unmask_b 0 pwl(0 0 1u {vdd} {t3} {vdd} {t3 + 1n} 0)

* a 3000 e- event on channel 0 10.2 us after en, clear released 20 ns after
* its onset and raised again 2 us later
ia in0 0 exp(0 {3000*qe} {tev} 1n {tev} 40n)
vclear_b clear_b 0 pwl(0 0 {tev + 20n} 0 {tev + 21n} {vdd} {tev + 2u} {vdd} {tev + 2.001u} 0)

* Step pacing: edges every 20 ns from en until the event's code is read, and
* free steps of up to 0.5 us while the macro is powered down and while it
* rests after the event
vpace pace 0 pulse(0 1 {ten - 20n} 20n 20n 20n 80n 150)
rpace pace 0 1meg

.save v(hit0) v(hit1) v(hit2) v(hit3) v(idle) v(held0) v(held1) v(held2)
.save v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.dummy)
.save v(rout0) v(rdummy) i(vdet0) i(vdet1) i(vdet2) i(vdet3) v(vdd) v(in0) v(xdut.xch0.csa)

.tran 10n 192u 0 0.5u

.control
let settle_worst = 0
let dummy_alone = 1
let event_selects = 1
let n = 0
foreach after 2 60 150
  let t_en = 1e-6 + $after*1e-6
  let t_stop = t_en + 41e-6
  if n > 0
    alterparam ten = $&t_en
    reset
  end
  * reset undoes these: 600 pA on every input, and the supplies, the iref
  * source and the drivers' supply ramped from 0 V in 1 us
  altermod ddark100 is=600p
  let vs = @vdut[dc]
  let vs_in = @vsup_in[dc]
  alter vdut pwl = [ 0 0 1e-6 $&vs ]
  alter vdrv pwl = [ 0 0 1e-6 $&vs ]
  alter vsup_in pwl = [ 0 0 1e-6 $&vs_in ]
  alter iiref pwl = [ 0 0 1e-6 10e-6 ]
  tran 10n $&t_stop 0 0.5u
  let n = n + 1
  let t_ev = t_en + 10.2e-6

  meas tran vramp find v(vdd) at=0.5u
  meas tran idark0 find i(vdet0) at=$&t_en
  meas tran idark1 find i(vdet1) at=$&t_en
  meas tran idark2 find i(vdet2) at=$&t_en
  meas tran idark3 find i(vdet3) at=$&t_en
  let ipa = idark0*1e12
  let ipa = (idark1*1e12 lt ipa)*idark1*1e12 + (idark1*1e12 ge ipa)*ipa
  let ipa = (idark2*1e12 lt ipa)*idark2*1e12 + (idark2*1e12 ge ipa)*ipa
  let ipa = (idark3*1e12 lt ipa)*idark3*1e12 + (idark3*1e12 ge ipa)*ipa
  echo "idark_min_pa_after$after = $&ipa"
  echo "vdd_mid_ramp_v_after$after = $&vramp"
  meas tran in0_en find v(in0) at=$&t_en
  echo "in0_at_en_v_after$after = $&in0_en"

  * baselines against the reference's 600 pA channel, 10 us after en
  let t10 = t_en + 10e-6
  meas tran b0 find v(xdut.out0) at=$&t10
  meas tran b1 find v(xdut.out1) at=$&t10
  meas tran b2 find v(xdut.out2) at=$&t10
  meas tran b3 find v(xdut.out3) at=$&t10
  meas tran fref find v(rout0) at=$&t10
  let e = abs(b0 - fref)
  let e = (abs(b1 - fref) gt e)*abs(b1 - fref) + (abs(b1 - fref) le e)*e
  let e = (abs(b2 - fref) gt e)*abs(b2 - fref) + (abs(b2 - fref) le e)*e
  let e = (abs(b3 - fref) gt e)*abs(b3 - fref) + (abs(b3 - fref) le e)*e
  let settle = e*1e3
  echo "settle_mv_after$after = $&settle"
  if settle > settle_worst
    let settle_worst = settle
  end

  * the dummy alone in the win from en+10 us to en+40 us, outside the event
  * (from its onset until clear is raised again 2 us later)
  let alone = 1
  let w1a = t10
  let w1b = t_ev
  let w2a = t_ev + 2e-6
  let w2b = t_en + 40e-6
  meas tran ilo1 min v(idle) from=$&w1a to=$&w1b
  meas tran ilo2 min v(idle) from=$&w2a to=$&w2b
  if ilo1 < 0.9 | ilo2 < 0.9
    let alone = 0
  end
  foreach k 0 1 2 3
    meas tran hhi1 max v(hit$k) from=$&w1a to=$&w1b
    meas tran hhi2 max v(hit$k) from=$&w2a to=$&w2b
    if hhi1 > 0.9 | hhi2 > 0.9
      let alone = 0
    end
  end
  echo "dummy_alone_after$after = $&alone"
  if alone < dummy_alone
    let dummy_alone = alone
  end

  * the event names channel 0 390 ns after its onset, and held[2:0] reads 0
  * 1.5 us after it
  let ts = t_ev + 390e-9
  let th = t_ev + 1.5e-6
  meas tran eh0 find v(hit0) at=$&ts
  meas tran eh1 find v(hit1) at=$&ts
  meas tran eh2 find v(hit2) at=$&ts
  meas tran eh3 find v(hit3) at=$&ts
  meas tran eid find v(idle) at=$&ts
  meas tran ek0 find v(held0) at=$&th
  meas tran ek1 find v(held1) at=$&th
  meas tran ek2 find v(held2) at=$&th
  let code = (ek0 gt 0.9) + 2*(ek1 gt 0.9) + 4*(ek2 gt 0.9)
  let selects = 0
  if eh0 > 0.9 & eh1 < 0.9 & eh2 < 0.9 & eh3 < 0.9 & eid < 0.9 & code = 0
    let selects = 1
  end
  echo "event_selects_after$after = $&selects"
  if selects < event_selects
    let event_selects = selects
  end

  meas tran bd find v(xdut.dummy) at=$&t10
  let top = (b0 gt b1)*b0 + (b0 le b1)*b1
  let top = (b2 gt top)*b2 + (b2 le top)*top
  let top = (b3 gt top)*b3 + (b3 le top)*top
  let lead = (bd - top)*1e3
  echo "dummy_lead_mv_after$after = $&lead"
end
echo "settle_mv = $&settle_worst"
echo "dummy_alone = $&dummy_alone"
echo "event_selects = $&event_selects"
.endc
.end
