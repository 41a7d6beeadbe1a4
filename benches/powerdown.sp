Boadex wake-up after a power-down of 2 ms between frames

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include benches/analog_top.inc
.include benches/reference.inc

.param qe = 4.1081e-12

* The macro starts awake with every restore open and the hits unmasked. en
* falls at 1 us, and the sequencer's outputs return to power-down at once:
* the restores close and the hits are masked. en rises 2 ms later, and the
* sequencer releases the CSA restores 2.02 us after it. 600 pA flows from
* every input, the most dark current, and 100 pA in a second run.
.param toff = 1u
.param ten = {toff + 2000u}
.param t1 = {ten + 2.02u}
.param t2 = {ten + 3.02u}
.param t3 = {ten + 3.52u}
.param tev = {ten + 10.2u}

ven_b en_b 0 pwl(0 0 {toff} 0 {toff + 1n} {vdd} {ten} {vdd} {ten + 1n} 0)
vrst_csa_b rst_csa_b 0 pwl(0 {vdd} {toff} {vdd} {toff + 1n} 0 {t1} 0 {t1 + 1n} {vdd})
vrst_amp_b rst_amp_b 0 pwl(0 {vdd} {toff} {vdd} {toff + 1n} 0 {t2} 0 {t2 + 1n} {vdd})
vunmask_b unmask_b 0 pwl(0 0 {toff} 0 {toff + 1n} {vdd} {t3} {vdd} {t3 + 1n} 0)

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
.save v(rout0) v(rout1) v(rdummy) i(vdet0) i(vdet1) i(vdet2) i(vdet3) v(in0) v(xdut.xch0.csa)

.tran 10n 2042u 0 0.5u

.control
let settle_worst = 0
let dummy_alone = 1
let event_selects = 1
let n = 0
foreach dark 600 100
  if n > 0
    reset
  end
  * reset undoes this: one dark current on every input of the macro and of
  * the reference
  if $dark = 600
    altermod ddark100 is=600p
  else
    altermod ddark600 is=100p
  end
  run
  let n = n + 1
  let t_en = 2001e-6
  let t_ev = t_en + 10.2e-6

  meas tran idark0 find i(vdet0) at=0.9u
  meas tran idark1 find i(vdet1) at=0.9u
  let ipa0 = idark0*1e12
  let ipa1 = idark1*1e12
  echo "idark_pa0_dark$dark = $&ipa0"
  echo "idark_pa1_dark$dark = $&ipa1"
  meas tran in0_en find v(in0) at=$&t_en
  echo "in0_at_en_v_dark$dark = $&in0_en"

  * baselines against the reference's channel of the same dark current,
  * 10 us after en
  let t10 = t_en + 10e-6
  meas tran b0 find v(xdut.out0) at=$&t10
  meas tran b1 find v(xdut.out1) at=$&t10
  meas tran b2 find v(xdut.out2) at=$&t10
  meas tran b3 find v(xdut.out3) at=$&t10
  if $dark = 600
    meas tran fref find v(rout0) at=$&t10
  else
    meas tran fref find v(rout1) at=$&t10
  end
  let e = abs(b0 - fref)
  let e = (abs(b1 - fref) gt e)*abs(b1 - fref) + (abs(b1 - fref) le e)*e
  let e = (abs(b2 - fref) gt e)*abs(b2 - fref) + (abs(b2 - fref) le e)*e
  let e = (abs(b3 - fref) gt e)*abs(b3 - fref) + (abs(b3 - fref) le e)*e
  let settle = e*1e3
  echo "settle_mv_dark$dark = $&settle"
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
  echo "dummy_alone_dark$dark = $&alone"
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
  echo "event_selects_dark$dark = $&selects"
  if selects < event_selects
    let event_selects = selects
  end

  meas tran bd find v(xdut.dummy) at=$&t10
  let top = (b0 gt b1)*b0 + (b0 le b1)*b1
  let top = (b2 gt top)*b2 + (b2 le top)*top
  let top = (b3 gt top)*b3 + (b3 le top)*top
  let lead = (bd - top)*1e3
  echo "dummy_lead_mv_dark$dark = $&lead"
end
echo "settle_mv = $&settle_worst"
echo "dummy_alone = $&dummy_alone"
echo "event_selects = $&event_selects"
.endc
.end
