Boadex baseline recovery after large pulses

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include benches/analog_top.inc

.param qe = 4.1081e-12

* wake-up as the sequencer runs it
ven_b en_b 0 0
vrst_csa_b rst_csa_b 0 pwl(0 0 2u 0 2.001u {vdd})
vrst_amp_b rst_amp_b 0 pwl(0 0 3u 0 3.001u {vdd})
vunmask_b unmask_b 0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0)

* Every channel keeps settling for about 20 us after the restores open, by up to
* 2 mV in 3 us on a 600 pA channel, so the cases start at 24 us.

* clear: released 20 ns after each event and raised before the next small one
vclear_b clear_b 0 pwl(0 0
+ 24.02u 0 24.021u {vdd} 26.5u {vdd} 26.501u 0
+ 27.02u 0 27.021u {vdd} 28.2u {vdd} 28.201u 0
+ 28.52u 0 28.521u {vdd} 29.7u {vdd} 29.701u 0
+ 30.02u 0 30.021u {vdd} 33u {vdd} 33.001u 0
+ 35.02u 0 35.021u {vdd} 36.2u {vdd} 36.201u 0
+ 36.52u 0 36.521u {vdd})

* full scale, then 750 e- 3 us later: channel 0 (600 pA) and channel 1 (100 pA)
ifull0 in0 0 exp(0 {5000*qe} 24u 1n 24u 40n)
ifull1 in1 0 exp(0 {5000*qe} 25.5u 1n 25.5u 40n)
ismall0 in0 0 exp(0 {750*qe} 27u 1n 27u 40n)
ismall1 in1 0 exp(0 {750*qe} 28.5u 1n 28.5u 40n)

* ten times full scale, then 750 e- 5 us later: channel 2 (600 pA) and channel 3 (100 pA)
iover2 in2 0 exp(0 {50000*qe} 30u 1n 30u 40n)
iover3 in3 0 exp(0 {50000*qe} 31.5u 1n 31.5u 40n)
iafter2 in2 0 exp(0 {750*qe} 35u 1n 35u 40n)
iafter3 in3 0 exp(0 {750*qe} 36.5u 1n 36.5u 40n)

.save i(vdet0) i(vdet1) i(vdet2) i(vdet3)
.save v(hit0) v(hit1) v(hit2) v(hit3) v(idle) v(xdut.hold) v(xdut.dummy)
.save v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3)

* KLU solver
.option klu
.tran 1n 37.3u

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

* valid hit patterns
let lo0 = v(hit0) lt 0.9
let lo1 = v(hit1) lt 0.9
let lo2 = v(hit2) lt 0.9
let lo3 = v(hit3) lt 0.9
let loi = v(idle) lt 0.9
let valid0 = (v(hit0) gt 0.9)*lo1*lo2*lo3*loi
let valid1 = (v(hit1) gt 0.9)*lo0*lo2*lo3*loi
let valid2 = (v(hit2) gt 0.9)*lo0*lo1*lo3*loi
let valid3 = (v(hit3) gt 0.9)*lo0*lo1*lo2*loi
let hits = 4 - lo0 - lo1 - lo2 - lo3

* Each case gives the large pulse's time, the small event's time and the channel.
* The shift is the baseline just before the small event against the one just
* before the large pulse. The small event is named when its own hit is valid
* within 600 ns of the event and no other hit rises there, and it is held when
* the hold 300 ns after the channel's peak is within 5 mV of that peak.
let recovery_fullscale_mv = 0
let recovery_overload_mv = 0
let recovery_named = 1
set cases = ( full0 full1 over2 over3 )
set bigs = ( 24 25.5 30 31.5 )
set smalls = ( 27 28.5 35 36.5 )
set channels = ( 0 1 2 3 )
set quiet_channels = ( 2 3 )
foreach index 1 2 3 4
  set case = $cases[$index]
  set big = $bigs[$index]
  set small = $smalls[$index]
  set channel = $channels[$index]
  let t_big = ($big - 0.01)*1e-6
  let t_small = ($small - 0.01)*1e-6
  let t_end = ($small + 0.6)*1e-6

  * baseline shift
  meas tran base_big find v(xdut.out{$channel}) at=$&t_big
  meas tran base_small find v(xdut.out{$channel}) at=$&t_small
  let shift_mv = (base_small - base_big)*1e3
  echo "{$case}_shift_mv = $&shift_mv"

  * Over the full-scale cases, channels 2 and 3 are still quiet and show the
  * drift that the pulse did not cause.
  if $index < 3
    set quiet = $quiet_channels[$index]
    meas tran quiet_big find v(xdut.out{$quiet}) at=$&t_big
    meas tran quiet_small find v(xdut.out{$quiet}) at=$&t_small
    let quiet_drift_mv = (quiet_small - quiet_big)*1e3
    echo "{$case}_quiet_drift_mv = $&quiet_drift_mv"
  end

  * named and held at the small event's peak
  meas tran peak max v(xdut.out{$channel}) from=$&t_small to=$&t_end
  meas tran t_peak max_at v(xdut.out{$channel}) from=$&t_small to=$&t_end
  let t_held = t_peak + 300e-9
  meas tran hit_ok max valid{$channel} from=$&t_small to=$&t_end
  let stray = hits - (v(hit{$channel}) gt 0.9)
  meas tran stray_hits max stray from=$&t_small to=$&t_end
  meas tran held_v find v(xdut.hold) at=$&t_held
  let amplitude_mv = (peak - base_small)*1e3
  let held_error_mv = (held_v - peak)*1e3
  let named = (hit_ok gt 0.5)*(stray_hits lt 0.5)
  let held = abs(held_error_mv) le 5
  echo "{$case}_amplitude_mv = $&amplitude_mv"
  echo "{$case}_held_error_mv = $&held_error_mv"
  echo "{$case}_named = $&named"
  echo "{$case}_held = $&held"
  let recovery_named = recovery_named*named*held

  * worst shift of each kind
  let size = abs(shift_mv)
  if $index < 3
    let recovery_fullscale_mv = (size gt recovery_fullscale_mv)*size + (size le recovery_fullscale_mv)*recovery_fullscale_mv
  else
    let recovery_overload_mv = (size gt recovery_overload_mv)*size + (size le recovery_overload_mv)*recovery_overload_mv
  end
end
echo "recovery_fullscale_mv = $&recovery_fullscale_mv"
echo "recovery_overload_mv = $&recovery_overload_mv"
echo "recovery_named = $&recovery_named"
.endc
.end
