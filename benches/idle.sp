Boadex dummy at rest with mismatch

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include benches/analog_top.inc

* wake-up as the sequencer runs it, clear released at 4 us
ven_b en_b 0 0
vrst_csa_b rst_csa_b 0 pwl(0 0 2u 0 2.001u {vdd})
vrst_amp_b rst_amp_b 0 pwl(0 0 3u 0 3.001u {vdd})
vunmask_b unmask_b 0 pwl(0 {vdd} 3.5u {vdd} 3.501u 0)
vclear_b clear_b 0 pwl(0 0 4u 0 4.001u {vdd})

.save i(vdet0) i(vdet1) i(vdet2) i(vdet3)
.save v(hit0) v(hit1) v(hit2) v(hit3) v(idle)
.save v(xdut.out0) v(xdut.out1) v(xdut.out2) v(xdut.out3) v(xdut.dummy)
.save v(xdut.xwta.vc) v(xdut.pdh_in)

.tran 2n 8u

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

* idle high and every hit low from 7 to 8 us
meas tran i_lo min v(idle) from=7u to=8u
meas tran h0 max v(hit0) from=7u to=8u
meas tran h1 max v(hit1) from=7u to=8u
meas tran h2 max v(hit2) from=7u to=8u
meas tran h3 max v(hit3) from=7u to=8u
let dummy_wins = 0
if i_lo > 0.9 & h0 < 0.9 & h1 < 0.9 & h2 < 0.9 & h3 < 0.9
  let dummy_wins = 1
end
echo "dummy_wins = $&dummy_wins"

* dummy margin over the highest channel baseline
meas tran b0 find v(xdut.out0) at=8u
meas tran b1 find v(xdut.out1) at=8u
meas tran b2 find v(xdut.out2) at=8u
meas tran b3 find v(xdut.out3) at=8u
meas tran bd find v(xdut.dummy) at=8u
let top = b0
if b1 > top
  let top = b1
end
if b2 > top
  let top = b2
end
if b3 > top
  let top = b3
end
let dummy_margin_mv = (bd - top)*1e3
echo "dummy_margin_mv = $&dummy_margin_mv"

* ringing at rest: the largest peak to peak in any 250 ns from 5.5 to 8 us
* The short stretches leave out the slow settling of the baselines, which the
* whole window also prints (vc_drift_mv, mux_drift_mv).
let wta_ringing_mv = 0
let mux_ringing_mv = 0
foreach start 5.5 5.75 6 6.25 6.5 6.75 7 7.25 7.5 7.75
  let stop = ($start + 0.25)*1e-6
  let begin = $start*1e-6
  meas tran vc_hi max v(xdut.xwta.vc) from=$&begin to=$&stop
  meas tran vc_lo min v(xdut.xwta.vc) from=$&begin to=$&stop
  meas tran mux_hi max v(xdut.pdh_in) from=$&begin to=$&stop
  meas tran mux_lo min v(xdut.pdh_in) from=$&begin to=$&stop
  let vc_pp = (vc_hi - vc_lo)*1e3
  let mux_pp = (mux_hi - mux_lo)*1e3
  let wta_ringing_mv = (vc_pp gt wta_ringing_mv)*vc_pp + (vc_pp le wta_ringing_mv)*wta_ringing_mv
  let mux_ringing_mv = (mux_pp gt mux_ringing_mv)*mux_pp + (mux_pp le mux_ringing_mv)*mux_ringing_mv
end
echo "wta_ringing_mv = $&wta_ringing_mv"
echo "mux_ringing_mv = $&mux_ringing_mv"
meas tran vc_top max v(xdut.xwta.vc) from=5.5u to=8u
meas tran vc_bottom min v(xdut.xwta.vc) from=5.5u to=8u
meas tran mux_top max v(xdut.pdh_in) from=5.5u to=8u
meas tran mux_bottom min v(xdut.pdh_in) from=5.5u to=8u
let vc_drift_mv = (vc_top - vc_bottom)*1e3
let mux_drift_mv = (mux_top - mux_bottom)*1e3
echo "vc_drift_mv = $&vc_drift_mv"
echo "mux_drift_mv = $&mux_drift_mv"
.endc
.end
