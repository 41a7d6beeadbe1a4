Boadex channel peaking time and gain

.include spice/boadex_channel.spice

* supplies
vdd vdd 0 {vdd}
vsup_in vdd_in 0 {vdd_in}
vdrv vdrv 0 {vdd}

* enable and restores through kit inverters
ven_n en_n 0 dc 0
xen en_n 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
vrc_n rc_n 0 pwl(0 0 0.5u 0 0.502u {vdd})
xrc rc_n 0 0 vdrv vdrv rst_csa sky130_fd_sc_hd__inv_1
vra_n ra_n 0 pwl(0 0 2u 0 2.002u {vdd})
xra ra_n 0 0 vdrv vdrv rst_amp sky130_fd_sc_hd__inv_1

* reference current into the bias block
iiref 0 iref dc 10u
ciref iref 0 1p
xbias iref en vref_s vbl vref_pdh vgmf ib_csa0 ib_csa1 ib_csa2 ib_csa3
+ ib_shp0 ib_shp1 ib_shp2 ib_shp3 ib_amp0 ib_amp1 ib_amp2 ib_amp3 ib_ls ib_wta ib_pdh vdd_in vdd 0 boadex_bias

.include benches/channel_load.inc

* detector 0: 3 pF, 600 pA dark current, 3000 e- with the LSO decay at 12 us
.model ddark600 d(is=600p cjo=0 n=1 tnom=27)
vdet vdet 0 -1
ddark0 vdet kd0 ddark600 temp=27
vdk0 in0 kd0 0
cdet0 in0 0 3p
isig0 in0 0 dc 0 exp(0 12.32n 12u 1n 12u 40n) ac 1

* channel 0 and its load
xch in0 out0 rst_csa rst_amp vref_s vbl vgmf ib_csa0 ib_shp0 ib_amp0 vdd_in vdd 0 boadex_channel

.control
save out0 in0 xch.csa xch.x xch.y vdk0#branch
op
let idark_pa0 = 1e12*i(vdk0)
let in_v = v(in0)
let csa_v = v(xch.csa)
echo "idark_pa0 = $&idark_pa0"
echo "in_v = $&in_v"
echo "csa_v = $&csa_v"

tran 1n 12.8u 0 4n

* baseline after the restores, then the event
meas tran base10 find v(out0) at=10u
meas tran base find v(out0) at=11.99u
let baseline_drift_mv = 1000*abs(base10 - base)
echo "baseline_drift_mv = $&baseline_drift_mv"
meas tran vpk max v(out0) from=12u to=12.8u
meas tran tpk max_at v(out0) from=12u to=12.8u
let tpeak_ns = (tpk - 12u)*1e9
let gain_mv_per_ke = (vpk - base)*1000/3
echo "tpeak_ns = $&tpeak_ns"
echo "gain_mv_per_ke = $&gain_mv_per_ke"
meas tran x0 find v(xch.x) at=11.99u
meas tran xpk max v(xch.x) from=12u to=12.8u
meas tran y0 find v(xch.y) at=11.99u
meas tran ypk min v(xch.y) from=12u to=12.8u
meas tran typk min_at v(xch.y) from=12u to=12.8u

* CSA rise, 10 to 90 percent of its step
* The CSA output still creeps up on the dark current (Mf takes microseconds to carry it), so
* its slope before the event is taken out first.
meas tran ca find v(xch.csa) at=11.8u
meas tran c0 find v(xch.csa) at=11.99u
let slope = (c0 - ca)/0.19u
let csa_step = v(xch.csa) - c0 - slope*(time - 11.99u)
meas tran cpk max csa_step from=12u to=12.4u
let c10 = 0.1*cpk
let c90 = 0.9*cpk
meas tran t10 when csa_step=c10 rise=1 from=12u
meas tran t90 when csa_step=c90 rise=1 from=12u
let csa_rise_ns = (t90 - t10)*1e9
echo "csa_rise_ns = $&csa_rise_ns"

* amplifier closed-loop bandwidth, restores open
alter @vrc_n[pwl] = [ 0 1.8 1 1.8 ]
alter @vra_n[pwl] = [ 0 1.8 1 1.8 ]
ac dec 20 1k 1g
let gmid = abs(v(out0)/v(xch.y))
meas ac gmax max gmid
let g3 = gmax/sqrt(2)
meas ac f3 when gmid=g3 fall=last
let amp_bw_mhz = f3/1e6
let amp_gain = gmax
echo "amp_bw_mhz = $&amp_bw_mhz"
echo "amp_gain = $&amp_gain"
.endc

.end
