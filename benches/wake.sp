Boadex wake-up from power-down across the restore release phase

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include benches/analog_top.inc
.include benches/reference.inc

.param qe = 4.1081e-12

* The sequencer releases the CSA restores on the first clock edge more than
* 2.0 us after en, so with a 10 MHz clock the release falls anywhere from
* 2.0 to 2.1 us after en. The amplifier restores open 1 us later and the hits
* are unmasked 0.5 us after that. Each run starts from the powered-down
* operating point with 100 pA on every input, the least dark current.
.param ten = 1u
.param trel = 2.00u
.param t1 = {ten + trel}
.param t2 = {ten + trel + 1u}
.param t3 = {ten + trel + 1.5u}
.param tev = {ten + 10.2u}

ven_b en_b 0 pwl(0 {vdd} {ten} {vdd} {ten + 1n} 0)
vrst_csa_b rst_csa_b 0 pwl(0 0 {t1} 0 {t1 + 1n} {vdd})
vrst_amp_b rst_amp_b 0 pwl(0 0 {t2} 0 {t2 + 1n} {vdd})
vunmask_b unmask_b 0 pwl(0 {vdd} {t3} {vdd} {t3 + 1n} 0)

* a 3000 e- event on channel 0 10.2 us after en, clear released 20 ns after
* its onset and raised again 2 us later
ia in0 0 exp(0 {3000*qe} {tev} 1n {tev} 40n)
vclear_b clear_b 0 pwl(0 0 {tev + 20n} 0 {tev + 21n} {vdd} {tev + 2u} {vdd} {tev + 2.001u} 0)

.save v(hit0) v(hit1) v(hit2) v(hit3) v(idle) v(held0) v(held1) v(held2)
.save v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.dummy)
.save v(rout1) v(rdummy) i(vdet0) i(vdet1) i(vdet2) i(vdet3) i(vrdet1)

* Step pacing: edges every 20 ns from en until the event's code is read, and
* free steps of up to 0.5 us before en and while the macro rests after the event
vpace pace 0 pulse(0 1 {ten - 20n} 20n 20n 20n 80n 150)
rpace pace 0 1meg

.tran 10n 42u 0 0.5u

.control
let settle_worst = 0
let dummy_alone = 1
let event_selects = 1
let n = 0
foreach rel 2.00 2.02 2.03
  if n > 0
    let relv = $rel*1e-6
    alterparam trel = $&relv
    reset
  end
  * 100 pA on every input of the macro and of the reference; reset undoes it
  altermod ddark600 is=100p
  run
  let n = n + 1
  let t_en = 1e-6
  let t_ev = t_en + 10.2e-6

  meas tran idark0 find i(vdet0) at=0.9u
  meas tran idark1 find i(vdet1) at=0.9u
  meas tran idark2 find i(vdet2) at=0.9u
  meas tran idark3 find i(vdet3) at=0.9u
  let ipa = idark0*1e12
  let ipa = (idark1*1e12 gt ipa)*idark1*1e12 + (idark1*1e12 le ipa)*ipa
  let ipa = (idark2*1e12 gt ipa)*idark2*1e12 + (idark2*1e12 le ipa)*ipa
  let ipa = (idark3*1e12 gt ipa)*idark3*1e12 + (idark3*1e12 le ipa)*ipa
  echo "idark_max_pa_rel$rel = $&ipa"

  * baselines against the reference's 100 pA channel, 10 us after en
  let t10 = t_en + 10e-6
  meas tran b0 find v(xdut.out0) at=$&t10
  meas tran b1 find v(xdut.out1) at=$&t10
  meas tran b2 find v(xdut.out2) at=$&t10
  meas tran b3 find v(xdut.out3) at=$&t10
  meas tran fref find v(rout1) at=$&t10
  let e = abs(b0 - fref)
  let e = (abs(b1 - fref) gt e)*abs(b1 - fref) + (abs(b1 - fref) le e)*e
  let e = (abs(b2 - fref) gt e)*abs(b2 - fref) + (abs(b2 - fref) le e)*e
  let e = (abs(b3 - fref) gt e)*abs(b3 - fref) + (abs(b3 - fref) le e)*e
  let settle = e*1e3
  echo "settle_mv_rel$rel = $&settle"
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
  echo "dummy_alone_rel$rel = $&alone"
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
  echo "event_selects_rel$rel = $&selects"
  if selects < event_selects
    let event_selects = selects
  end

  * the dummy's lead over the highest baseline 10 us after en
  meas tran bd find v(xdut.dummy) at=$&t10
  let top = (b0 gt b1)*b0 + (b0 le b1)*b1
  let top = (b2 gt top)*b2 + (b2 le top)*top
  let top = (b3 gt top)*b3 + (b3 le top)*top
  let lead = (bd - top)*1e3
  echo "dummy_lead_mv_rel$rel = $&lead"
end
echo "settle_mv = $&settle_worst"
echo "dummy_alone = $&dummy_alone"
echo "event_selects = $&event_selects"
.endc
.end
