Boadex shaped pulse for the datasheet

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
isig0 in0 0 dc 0 exp(0 12.32n 12u 1n 12u 40n)

* channel 0 and its load
xch in0 out0 rst_csa rst_amp vref_s vbl vgmf ib_csa0 ib_shp0 ib_amp0 vdd_in vdd 0 boadex_channel

.save out0 vdd raw0
.tran 1n 13u 0 4n

.control
run

* peak and gain for the caption
meas tran base find v(out0) at=11.99u
meas tran vpk max v(out0) from=12u to=12.8u
meas tran tpk max_at v(out0) from=12u to=12.8u
let tpeak_ns = (tpk - 12u)*1e9
let gain_mv_per_ke = (vpk - base)*1000/3
echo "tpeak_ns = $&tpeak_ns"
echo "gain_mv_per_ke = $&gain_mv_per_ke"

* step at out0 when the multiplexer hands the hold's input from the dummy to channel 0
meas tran t_raw when v(raw0)=0.9 rise=1 from=12u
let raw0_rise_ns = (t_raw - 12u)*1e9
let t_before = t_raw - 2n
let t_after = t_raw + 10n
meas tran v_before find v(out0) at=$&t_before
meas tran v_low min v(out0) from=$&t_raw to=$&t_after
let switch_step_mv = 1000*(v_before - v_low)
echo "raw0_rise_ns = $&raw0_rise_ns"
echo "switch_step_mv = $&switch_step_mv"

* write the pulse under a name that carries the supply, so corners run side by side
let supply_mv = floor(v(vdd)[0]*1000 + 0.5)
echo "supply_mv = $&supply_mv"
shell mkdir -p $ROOT/build/plots
let pulse_mv = 1000*(v(out0) - base)
wrdata $ROOT/build/plots/pulse_{$&supply_mv}.dat pulse_mv
.endc

.end
