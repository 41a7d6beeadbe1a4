Boadex supply rejection

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include benches/analog_top.inc

.param qe = 4.1081e-12

* The .ac analyses need the operating point with the restores open, and the
* operating point of the analog top needs gmin stepping. KLU halves its time.
.option klu

* at rest: enabled, restores open, hits unmasked, clear low
ven_b en_b 0 dc 0
vrst_csa_b rst_csa_b 0 dc {vdd}
vrst_amp_b rst_amp_b 0 dc {vdd}
vunmask_b unmask_b 0 dc 0
vclear_b clear_b 0 dc {vdd}

* signal on channel 0: ac for the transfer, 3000 e- at 13.5 us for the gain
isig0 in0 0 dc 0 exp(0 {3000*qe} 13.5u 1n 13.5u 40n) ac 0

.control
save v(vdd) v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.dummy) v(idle)

* operating point, the rest state that a wake-up settles to
op
let vsup = v(vdd)
let vhi = vsup + 0.02
set supply_low = "$&vsup"
set supply_high = "$&vhi"
echo "vdd_v = $&vsup"

* ripple on vdd from 1 kHz to 1 MHz
alter @vdut[acmag] = 1
ac dec 10 1k 1meg
alter @vdut[acmag] = 0
let supply_out_ripple = 0
let supply_lead_ripple = 0
foreach k 0 1 2 3
  let out_gain = mag(v(xdut.out{$k}))
  let lead_gain = mag(v(xdut.dummy) - v(xdut.out{$k}))
  let out_worst = vecmax(out_gain)
  let lead_worst = vecmax(lead_gain)
  echo "out{$k}_ripple = $&out_worst"
  echo "lead{$k}_ripple = $&lead_worst"
  let supply_out_ripple = (out_worst gt supply_out_ripple)*out_worst + (out_worst le supply_out_ripple)*supply_out_ripple
  let supply_lead_ripple = (lead_worst gt supply_lead_ripple)*lead_worst + (lead_worst le supply_lead_ripple)*supply_lead_ripple
end
let dummy_gain = mag(v(xdut.dummy))
let dummy_worst = vecmax(dummy_gain)
echo "dummy_ripple = $&dummy_worst"
echo "supply_out_ripple = $&supply_out_ripple"
echo "supply_lead_ripple = $&supply_lead_ripple"

* vdd_in and signal transfers to out0, from 100 Hz to 1 GHz
alter @vsup_in[acmag] = 1
ac dec 20 100 1g
alter @vsup_in[acmag] = 0
let hs = v(xdut.out0)
set supply_plot = $curplot
alter @isig0[acmag] = 1
ac dec 20 100 1g
alter @isig0[acmag] = 0
let hq = v(xdut.out0)
let f = real(frequency)

* input charge per microvolt of vdd_in at the peak of the signal transfer
let hq_mag = mag(hq)
meas ac hq_peak max hq_mag
meas ac f_peak max_at hq_mag
let ratio = mag({$supply_plot}.hs)/hq_mag
meas ac ratio_peak find ratio at=f_peak
let vdd_in_e_per_uv = ratio_peak/(2*pi*f_peak)/1.602177e-19*1e-6
let f_peak_khz = f_peak/1e3
echo "f_peak_khz = $&f_peak_khz"
echo "vdd_in_e_per_uv = $&vdd_in_e_per_uv"

* output noise of 1 nV/rtHz on vdd_in, added in power over frequency
let power = mag({$supply_plot}.hs)^2
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let band = df*(power[1,n-1] + power[0,n-2])/2
let vdd_in_out_v = 1e-9*sqrt(mean(band)*length(band))
let vdd_in_out_uv = vdd_in_out_v*1e6
set vdd_in_noise = "$&vdd_in_out_v"
echo "vdd_in_out_uv_per_nv = $&vdd_in_out_uv"

* 20 mV step on vdd, up at 2 us and down at 8 us
alter @vdut[pwl] = [ 0 $supply_low 2u $supply_low 2.1u $supply_high 8u $supply_high 8.1u $supply_low ]
tran 2n 14.3u 0 20n

* baselines and dummy at rest
let top = v(xdut.out0)
foreach k 1 2 3
  let top = (v(xdut.out{$k}) gt top)*v(xdut.out{$k}) + (v(xdut.out{$k}) le top)*top
end
let lead = v(xdut.dummy) - top
meas tran lead_rest find lead at=1.9u
meas tran lead_min min lead from=2u to=13.4u
meas tran lead_at min_at lead from=2u to=13.4u
meas tran idle_min min v(idle) from=2u to=13.4u
let lead_rest_mv = lead_rest*1e3
let lead_min_mv = lead_min*1e3
let lead_at_us = lead_at*1e6
let supply_lead_ratio = lead_min/lead_rest
echo "lead_rest_mv = $&lead_rest_mv"
echo "lead_min_mv = $&lead_min_mv"
echo "lead_min_at_us = $&lead_at_us"
echo "idle_min_v = $&idle_min"
echo "supply_lead_ratio = $&supply_lead_ratio"

* every output 5 us after each edge against rest, and its largest excursion
let supply_settle_mv = 0
foreach node out0 out1 out2 out3 dummy
  meas tran rest find v(xdut.{$node}) at=1.9u
  meas tran after_up find v(xdut.{$node}) at=7.1u
  meas tran after_down find v(xdut.{$node}) at=13.1u
  meas tran high max v(xdut.{$node}) from=2u to=13.4u
  meas tran low min v(xdut.{$node}) from=2u to=13.4u
  let up_mv = (after_up - rest)*1e3
  let down_mv = (after_down - rest)*1e3
  let swing_up_mv = (high - rest)*1e3
  let swing_down_mv = (low - rest)*1e3
  echo "{$node}_after_up_mv = $&up_mv"
  echo "{$node}_after_down_mv = $&down_mv"
  echo "{$node}_high_mv = $&swing_up_mv"
  echo "{$node}_low_mv = $&swing_down_mv"
  let size = max(abs(up_mv), abs(down_mv))
  let supply_settle_mv = (size gt supply_settle_mv)*size + (size le supply_settle_mv)*supply_settle_mv
end
echo "supply_settle_mv = $&supply_settle_mv"

* gain of channel 0 and the ENC of 1 nV/rtHz on vdd_in
meas tran base find v(xdut.out0) at=13.49u
meas tran peak max v(xdut.out0) from=13.5u to=14.3u
let volt_per_e = (peak - base)/3000
let gain_mv_per_ke = volt_per_e*1e6
let vdd_in_enc_per_nv = $vdd_in_noise/volt_per_e
echo "gain_mv_per_ke = $&gain_mv_per_ke"
echo "vdd_in_enc_per_nv = $&vdd_in_enc_per_nv"
.endc
.end
