Boadex held-peak linearity

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include benches/analog_top.inc

.param qe = 4.1081e-12

* wake-up as the sequencer runs it
ven_b en_b 0 0
vrst_csa_b rst_csa_b 0 pwl(0 0 2u 0 2.001u {vdd})
vrst_amp_b rst_amp_b 0 pwl(0 0 3u 0 3.001u {vdd})
vunmask_b unmask_b 0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0)

* clear released once with no event, then 20 ns after each onset, and raised
* again after the hold is read
vclear_b clear_b 0 pwl(0 0
+ 4u 0 4.001u {vdd} 5.7u {vdd} 5.701u 0
+ 6.02u 0 6.021u {vdd} 7.7u {vdd} 7.701u 0
+ 8.02u 0 8.021u {vdd} 9.7u {vdd} 9.701u 0
+ 10.02u 0 10.021u {vdd} 11.7u {vdd} 11.701u 0
+ 12.02u 0 12.021u {vdd} 13.7u {vdd} 13.701u 0
+ 14.02u 0 14.021u {vdd} 15.7u {vdd} 15.701u 0
+ 16.02u 0 16.021u {vdd} 17.7u {vdd} 17.701u 0
+ 18.02u 0 18.021u {vdd} 19.7u {vdd} 19.701u 0
+ 20.02u 0 20.021u {vdd} 21.7u {vdd} 21.701u 0
+ 22.02u 0 22.021u {vdd} 23.7u {vdd} 23.701u 0
+ 24.02u 0 24.021u {vdd} 25.7u {vdd} 25.701u 0
+ 26.02u 0 26.021u {vdd} 27.7u {vdd} 27.701u 0
+ 28.02u 0 28.021u {vdd} 29.7u {vdd} 29.701u 0
+ 30.02u 0 30.021u {vdd} 31.7u {vdd} 31.701u 0
+ 32.02u 0 32.021u {vdd} 33.7u {vdd} 33.701u 0)

* seven charges on a 600 pA channel, then on a 100 pA channel
iev0_750 in0 0 exp(0 {750*qe} 6.0u 1n 6.0u 40n)
iev0_1500 in0 0 exp(0 {1500*qe} 8.0u 1n 8.0u 40n)
iev0_2250 in0 0 exp(0 {2250*qe} 10.0u 1n 10.0u 40n)
iev0_3000 in0 0 exp(0 {3000*qe} 12.0u 1n 12.0u 40n)
iev0_3750 in0 0 exp(0 {3750*qe} 14.0u 1n 14.0u 40n)
iev0_4500 in0 0 exp(0 {4500*qe} 16.0u 1n 16.0u 40n)
iev0_5000 in0 0 exp(0 {5000*qe} 18.0u 1n 18.0u 40n)
iev1_750 in1 0 exp(0 {750*qe} 20.0u 1n 20.0u 40n)
iev1_1500 in1 0 exp(0 {1500*qe} 22.0u 1n 22.0u 40n)
iev1_2250 in1 0 exp(0 {2250*qe} 24.0u 1n 24.0u 40n)
iev1_3000 in1 0 exp(0 {3000*qe} 26.0u 1n 26.0u 40n)
iev1_3750 in1 0 exp(0 {3750*qe} 28.0u 1n 28.0u 40n)
iev1_4500 in1 0 exp(0 {4500*qe} 30.0u 1n 30.0u 40n)
iev1_5000 in1 0 exp(0 {5000*qe} 32.0u 1n 32.0u 40n)

.save i(vdet0) i(vdet1) v(peak_out) v(xdut.hold) v(xdut.out0) v(xdut.out1)

* KLU solver
.option klu
.tran 2n 34.0u

.control
run

* dark currents
meas tran idark0 find i(vdet0) at=1u
meas tran idark1 find i(vdet1) at=1u
let ipa0 = idark0*1e12
let ipa1 = idark1*1e12
echo "idark_pa0 = $&ipa0"
echo "idark_pa1 = $&ipa1"

* held peak, tracking error and overshoot of each event
let onsets = vector(14)
let onsets[0] = 6.0e-6
let onsets[1] = 8.0e-6
let onsets[2] = 10.0e-6
let onsets[3] = 12.0e-6
let onsets[4] = 14.0e-6
let onsets[5] = 16.0e-6
let onsets[6] = 18.0e-6
let onsets[7] = 20.0e-6
let onsets[8] = 22.0e-6
let onsets[9] = 24.0e-6
let onsets[10] = 26.0e-6
let onsets[11] = 28.0e-6
let onsets[12] = 30.0e-6
let onsets[13] = 32.0e-6
let charges = vector(7)
let charges[0] = 750
let charges[1] = 1500
let charges[2] = 2250
let charges[3] = 3000
let charges[4] = 3750
let charges[5] = 4500
let charges[6] = 5000
let held = vector(14)
let error = vector(14)
let overshoot = vector(14)
foreach ev 0 1 2 3 4 5 6 7 8 9 10 11 12 13
  let n = $ev
  let t0 = onsets[n]
  let th = onsets[n] + 1.5e-6
  meas tran hk find v(peak_out) at=$&th
  meas tran hh find v(xdut.hold) at=$&th
  meas tran hmax max v(xdut.hold) from=$&t0 to=$&th
  if n < 7
    meas tran top max v(xdut.out0) from=$&t0 to=$&th
  else
    meas tran top max v(xdut.out1) from=$&t0 to=$&th
  end
  let held[n] = hk
  let error[n] = (hh - top)*1e3
  let overshoot[n] = (hmax - top)*1e3
end

* straight-line fit of each channel; full scale is the fitted slope times 5000 e-
let nl_pct = 0
let worst_over = -1e3
foreach ch 0 1
  let base = 7*$ch
  let y = vector(7)
  let k = 0
  while k < 7
    let y[k] = held[base + k]
    let k = k + 1
  end
  let qm = mean(charges)
  let ym = mean(y)
  let slope = mean((charges - qm)*(y - ym))/mean((charges - qm)*(charges - qm))
  let offset = ym - slope*qm
  let full = slope*5000
  let dev = abs(y - (offset + slope*charges))
  let nl = 100*vecmax(dev)/full
  let nl_s = nl
  echo "nl_pct_ch$ch = $&nl_s"
  if nl > nl_pct
    let nl_pct = nl
  end
  let full_mv = full*1e3
  echo "full_scale_mv_ch$ch = $&full_mv"
  let k = 0
  while k < 7
    let e = error[base + k]
    let o = overshoot[base + k]
    let q = charges[k]
    let h = held[base + k]*1e3
    echo "held_mv_ch{$ch}_q$&q = $&h"
    echo "held_error_mv_ch{$ch}_q$&q = $&e"
    if o > worst_over
      let worst_over = o
    end
    let k = k + 1
  end
end
echo "nl_pct = $&nl_pct"
echo "overshoot_mv = $&worst_over"

* held amplitude of 3000 e- on the 600 pA channel, above the level held with no event
meas tran rest find v(peak_out) at=5.5u
let held3000_mv = (held[3] - rest)*1e3
echo "held3000_mv = $&held3000_mv"
.endc
.end
