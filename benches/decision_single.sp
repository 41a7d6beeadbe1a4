Boadex decision time for single events from 1000 to 5000 e-

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include benches/analog_top.inc

.param qe = 4.1081e-12

* wake-up as the sequencer runs it
ven_b en_b 0 0
vrst_csa_b rst_csa_b 0 pwl(0 0 2u 0 2.001u {vdd})
vrst_amp_b rst_amp_b 0 pwl(0 0 3u 0 3.001u {vdd})
vunmask_b unmask_b 0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0)

* One event alone every 3 us, the others quiet: on channel 1 (100 pA) and on
* channel 0 (600 pA). A pulse of 1500 to 2000 e- passes the dummy by 20 mV
* late on its rising edge, where its margin grows slowly. clear is released
* 20 ns after each onset and raised 2 us later.
.param t1 = 6u
.param t2 = 9u
.param t3 = 12u
.param t4 = 15u
.param t5 = 18u
.param t6 = 21u
.param t7 = 24u
.param t8 = 27u
.param t9 = 30u
ie1 in1 0 exp(0 {1000*qe} {t1} 0.5n {t1} 40n)
ie2 in1 0 exp(0 {1500*qe} {t2} 0.5n {t2} 40n)
ie3 in1 0 exp(0 {1750*qe} {t3} 0.5n {t3} 40n)
ie4 in1 0 exp(0 {2000*qe} {t4} 0.5n {t4} 40n)
ie5 in1 0 exp(0 {3000*qe} {t5} 0.5n {t5} 40n)
ie6 in0 0 exp(0 {1500*qe} {t6} 0.5n {t6} 40n)
ie7 in0 0 exp(0 {1750*qe} {t7} 0.5n {t7} 40n)
ie8 in0 0 exp(0 {2000*qe} {t8} 0.5n {t8} 40n)
ie9 in1 0 exp(0 {5000*qe} {t9} 0.5n {t9} 40n)
vclear_b clear_b 0 pwl(0 0
+ {t1+20n} 0 {t1+21n} {vdd} {t1+2u} {vdd} {t1+2.001u} 0
+ {t2+20n} 0 {t2+21n} {vdd} {t2+2u} {vdd} {t2+2.001u} 0
+ {t3+20n} 0 {t3+21n} {vdd} {t3+2u} {vdd} {t3+2.001u} 0
+ {t4+20n} 0 {t4+21n} {vdd} {t4+2u} {vdd} {t4+2.001u} 0
+ {t5+20n} 0 {t5+21n} {vdd} {t5+2u} {vdd} {t5+2.001u} 0
+ {t6+20n} 0 {t6+21n} {vdd} {t6+2u} {vdd} {t6+2.001u} 0
+ {t7+20n} 0 {t7+21n} {vdd} {t7+2u} {vdd} {t7+2.001u} 0
+ {t8+20n} 0 {t8+21n} {vdd} {t8+2u} {vdd} {t8+2.001u} 0
+ {t9+20n} 0 {t9+21n} {vdd} {t9+2u} {vdd} {t9+2.001u} 0)

.save v(hit0) v(hit1) v(hit2) v(hit3) v(idle) i(vdet0) i(vdet1)
.save v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.dummy)

* KLU solver, steps of at most 0.5 ns
.option klu
.tran 0.5n 30.7u

.control
run

meas tran idark0 find i(vdet0) at=1u
meas tran idark1 find i(vdet1) at=1u
let ipa0 = idark0*1e12
let ipa1 = idark1*1e12
echo "idark_pa0 = $&ipa0"
echo "idark_pa1 = $&ipa1"

* lead of channels 0 and 1 over the largest other input and the dummy
let o0 = v(xdut.out0)
let o1 = v(xdut.out1)
let o2 = v(xdut.out2)
let o3 = v(xdut.out3)
let od = v(xdut.dummy)
let m23 = (o2 + o3 + abs(o2 - o3))/2
let m23d = (m23 + od + abs(m23 - od))/2
let rest0 = (m23d + o1 + abs(m23d - o1))/2
let rest1 = (m23d + o0 + abs(m23d - o0))/2
let lead0 = o0 - rest0
let lead1 = o1 - rest1

* valid hit: the channel's hit high, every other hit and idle low
let lo0 = v(hit0) lt 0.9
let lo1 = v(hit1) lt 0.9
let lo2 = v(hit2) lt 0.9
let lo3 = v(hit3) lt 0.9
let loi = v(idle) lt 0.9
let valid0 = o0*0 + (v(hit0) gt 0.9)*lo1*lo2*lo3*loi
let valid1 = o0*0 + (v(hit1) gt 0.9)*lo0*lo2*lo3*loi

* time from the 20 mV lead to the last rise of a valid hit within 0.6 us of
* the onset
let twta_ns = 0
let onsets = vector(9)
let onsets[0] = 6e-6
let onsets[1] = 9e-6
let onsets[2] = 12e-6
let onsets[3] = 15e-6
let onsets[4] = 18e-6
let onsets[5] = 21e-6
let onsets[6] = 24e-6
let onsets[7] = 27e-6
let onsets[8] = 30e-6
let n = 0
foreach label ch1_1000 ch1_1500 ch1_1750 ch1_2000 ch1_3000 ch0_1500 ch0_1750 ch0_2000 ch1_5000
  let ta = onsets[n]
  let tb = onsets[n] + 0.6e-6
  if n > 4 & n < 8
    meas tran t_lead when lead0=0.02 rise=1 from=$&ta to=$&tb
    meas tran t_hit when valid0=0.5 rise=last from=$&ta to=$&tb
  else
    meas tran t_lead when lead1=0.02 rise=1 from=$&ta to=$&tb
    meas tran t_hit when valid1=0.5 rise=last from=$&ta to=$&tb
  end
  let t = (t_hit - t_lead)*1e9
  echo "twta_ns_$label = $&t"
  if t > twta_ns
    let twta_ns = t
  end
  let n = n + 1
end
echo "twta_ns = $&twta_ns"
.endc
.end
