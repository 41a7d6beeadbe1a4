Boadex channel noise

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

* detector 0: 3 pF, 600 pA dark current, 3000 e- with the LSO decay at 12 us for the gain
.model ddark600 d(is=600p cjo=0 n=1 tnom=27)
vdet vdet 0 -1
ddark0 vdet kd0 ddark600 temp=27
vdk0 in0 kd0 0
cdet0 in0 0 3p
isig0 in0 0 dc 0 exp(0 12.32n 12u 1n 12u 40n) ac 1

* dark-current source alone, read through a transimpedance, for its 2qI check
vdetn vdetn 0 -1
ddarkn vdetn kn ddark600 temp=27
vkn kn 0 dc 0.7 ac 0
hkn hkn 0 vkn 1e9

* channel 0 and its load
xch in0 out0 rst_csa rst_amp vref_s vbl vgmf ib_csa0 ib_shp0 ib_amp0 vdd_in vdd 0 boadex_channel

.control
save out0 xch.y vdk0#branch vkn#branch
op
let idark_pa0 = 1e12*i(vdk0)
echo "idark_pa0 = $&idark_pa0"

* dark-current noise against 2qI from 1 kHz to 1 MHz
let ikn = -i(vkn)
set opplot = $curplot
save all
noise v(hkn) vkn dec 10 1k 1meg 1
let dark_noise_ratio = (onoise_total/1e9)^2/(2*1.602177e-19*{$opplot}.ikn*(1e6 - 1e3))
echo "dark_noise_ratio = $&dark_noise_ratio"
delete all
save out0 xch.y vdk0#branch

* gain from the 3000 e- event
tran 1n 12.8u 0 4n
meas tran base find v(out0) at=11.99u
meas tran vpk max v(out0) from=12u to=12.8u
let volt_per_e = (vpk - base)/3000
let gain_mv_per_ke = volt_per_e*1e6
echo "gain_mv_per_ke = $&gain_mv_per_ke"
set tranplot = $curplot

* output noise with the restores open, with each device's part
alter @vrc_n[pwl] = [ 0 1.8 1 1.8 ]
alter @vra_n[pwl] = [ 0 1.8 1 1.8 ]
* .noise keeps nothing under a save list, so lift it here
save all
noise v(out0) isig0 dec 20 100 1g 1
let total = onoise_total

* sum the parts of each block in power
* The lists name every device of the cell netlists and must follow them. What is left over
* is the bias block and the bench.
let part = 0
foreach name onoise_total.m.xch.x1.xm1.msky130_fd_pr__pfet_01v8 onoise_total.m.xch.x1.xm2.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xch.x1.xm3.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xch.x1.xm4.msky130_fd_pr__pfet_01v8
+ onoise_total.m.xch.x1.xm5.msky130_fd_pr__pfet_01v8 onoise_total.m.xch.x1.xm6.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xch.x1.xm7.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xch.x1.xm8.msky130_fd_pr__pfet_01v8
+ onoise_total.m.xch.x1.xm9.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xch.x1.xm10.msky130_fd_pr__pfet_01v8 onoise_total.m.xch.x1.xm11.msky130_fd_pr__pfet_01v8 onoise_total.m.xch.x1.xm12.msky130_fd_pr__nfet_01v8
+ onoise_total_r.xch.x1.xrib.x0.rbody onoise_total_r.xch.x1.xrib.x0.rhead onoise_total.m.xch.x1.xmsib.msky130_fd_pr__nfet_01v8 onoise_total_r.xch.x1.xrpb.x0.rbody onoise_total_r.xch.x1.xrpb.x0.rhead
+ onoise_total.m.xch.x1.xmspb.msky130_fd_pr__pfet_01v8_lvt onoise_total_r.xch.x1.xrvc.x0.rbody onoise_total_r.xch.x1.xrvc.x0.rhead onoise_total.m.xch.x1.xmsvc.msky130_fd_pr__nfet_01v8
+ onoise_total.m.xch.x1.xmsvcp.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmf.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmrn.msky130_fd_pr__nfet_01v8 onoise_total.m.xch.x1.xmrp.msky130_fd_pr__pfet_01v8_lvt
+ onoise_total.m.xch.x1.xmrd.msky130_fd_pr__pfet_01v8_lvt onoise_total_r.xch.x1.xrrst.x0.rbody onoise_total_r.xch.x1.xrrst.x0.rhead onoise_total.m.xch.x1.xmip.msky130_fd_pr__pfet_01v8
+ onoise_total.m.xch.x1.xmin.msky130_fd_pr__nfet_01v8 onoise_total.m.xch.x1.xmz1.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz2.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz3.msky130_fd_pr__pfet_01v8_lvt
+ onoise_total.m.xch.x1.xmz4.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz5.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz6.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz7.msky130_fd_pr__pfet_01v8_lvt
+ onoise_total.m.xch.x1.xmz8.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz9.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz10.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz11.msky130_fd_pr__pfet_01v8_lvt
+ onoise_total.m.xch.x1.xmz12.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz13.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz14.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x1.xmz15.msky130_fd_pr__pfet_01v8_lvt
  let part = part + {$name}^2
end
let csa2 = part
let part = 0
foreach name onoise_total.m.xch.x2.xmb1.msky130_fd_pr__nfet_01v8 onoise_total.m.xch.x2.xmb2.msky130_fd_pr__nfet_01v8 onoise_total.m.xch.x2.xmb3.msky130_fd_pr__pfet_01v8 onoise_total.m.xch.x2.xmt1.msky130_fd_pr__pfet_01v8
+ onoise_total.m.xch.x2.xmi1a.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x2.xmi1b.msky130_fd_pr__pfet_01v8_lvt onoise_total_r.xch.x2.xr1a.x0.rbody onoise_total_r.xch.x2.xr1a.x0.rhead onoise_total_r.xch.x2.xr1b.x0.rbody
+ onoise_total_r.xch.x2.xr1b.x0.rhead onoise_total.m.xch.x2.xmn1a.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xch.x2.xmn1b.msky130_fd_pr__nfet_01v8_lvt onoise_total_r.xch.x2.xrn1a.x0.rbody onoise_total_r.xch.x2.xrn1a.x0.rhead
+ onoise_total_r.xch.x2.xrn1b.x0.rbody onoise_total_r.xch.x2.xrn1b.x0.rhead onoise_total.m.xch.x2.xmt2.msky130_fd_pr__pfet_01v8 onoise_total.m.xch.x2.xmi2a.msky130_fd_pr__pfet_01v8_lvt
+ onoise_total.m.xch.x2.xmi2b.msky130_fd_pr__pfet_01v8_lvt onoise_total_r.xch.x2.xr2a.x0.rbody onoise_total_r.xch.x2.xr2a.x0.rhead onoise_total_r.xch.x2.xr2b.x0.rbody onoise_total_r.xch.x2.xr2b.x0.rhead
+ onoise_total.m.xch.x2.xmn2a.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xch.x2.xmn2b.msky130_fd_pr__nfet_01v8_lvt onoise_total_r.xch.x2.xrn2a.x0.rbody onoise_total_r.xch.x2.xrn2a.x0.rhead onoise_total_r.xch.x2.xrn2b.x0.rbody
+ onoise_total_r.xch.x2.xrn2b.x0.rhead onoise_total.m.xch.x2.xmt3.msky130_fd_pr__pfet_01v8 onoise_total.m.xch.x2.xmi3a.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x2.xmi3b.msky130_fd_pr__pfet_01v8_lvt
+ onoise_total_r.xch.x2.xr3a.x0.rbody onoise_total_r.xch.x2.xr3a.x0.rhead onoise_total_r.xch.x2.xr3b.x0.rbody onoise_total_r.xch.x2.xr3b.x0.rhead onoise_total.m.xch.x2.xmn3a.msky130_fd_pr__nfet_01v8_lvt
+ onoise_total.m.xch.x2.xmn3b.msky130_fd_pr__nfet_01v8_lvt onoise_total_r.xch.x2.xrn3a.x0.rbody onoise_total_r.xch.x2.xrn3a.x0.rhead onoise_total_r.xch.x2.xrn3b.x0.rbody onoise_total_r.xch.x2.xrn3b.x0.rhead
+ onoise_total.m.xch.x2.xmsx.msky130_fd_pr__nfet_01v8 onoise_total_r.xch.x2.xrvr.x0.rbody onoise_total_r.xch.x2.xrvr.x0.rhead onoise_total.m.xch.x2.xmsvr.msky130_fd_pr__nfet_01v8
  let part = part + {$name}^2
end
let shaper2 = part
let part = 0
foreach name onoise_total.m.xch.x3.xmb1.msky130_fd_pr__nfet_01v8 onoise_total.m.xch.x3.xmt.msky130_fd_pr__nfet_01v8 onoise_total.m.xch.x3.xm3.msky130_fd_pr__nfet_01v8_lvt onoise_total.m.xch.x3.xm4.msky130_fd_pr__nfet_01v8_lvt
+ onoise_total_r.xch.x3.xrvb.x0.rbody onoise_total_r.xch.x3.xrvb.x0.rhead onoise_total.m.xch.x3.xmsvbn.msky130_fd_pr__nfet_01v8 onoise_total.m.xch.x3.xmsvbp.msky130_fd_pr__pfet_01v8_lvt
+ onoise_total.m.xch.x3.xm5.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x3.xm6.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x3.xm7.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x3.xm8.msky130_fd_pr__nfet_01v8
+ onoise_total_r.xch.x3.xrz.x0.rbody onoise_total_r.xch.x3.xrz.x0.rhead onoise_total.m.xch.x3.xmr.msky130_fd_pr__pfet_01v8_lvt onoise_total.m.xch.x3.xmrr.msky130_fd_pr__pfet_01v8_lvt
+ onoise_total.m.xch.x3.xmg.msky130_fd_pr__nfet_01v8 onoise_total.m.xch.x3.xmrn.msky130_fd_pr__nfet_01v8 onoise_total.m.xch.x3.xmrp.msky130_fd_pr__pfet_01v8_lvt onoise_total_r.xch.x3.xrrst.x0.rbody
+ onoise_total_r.xch.x3.xrrst.x0.rhead onoise_total.m.xch.x3.xmip.msky130_fd_pr__pfet_01v8 onoise_total.m.xch.x3.xmin.msky130_fd_pr__nfet_01v8
  let part = part + {$name}^2
end
let amp2 = part
let det2 = onoise_total_ddark0^2
let bias2 = total^2 - csa2 - shaper2 - amp2 - det2

* ENC is an estimate from .noise: output rms noise over the transient gain per electron
let volt_per_e = {$tranplot}.volt_per_e
let enc_e = total/volt_per_e
let enc_csa_e = sqrt(csa2)/volt_per_e
let enc_shaper_e = sqrt(shaper2)/volt_per_e
let enc_amp_e = sqrt(amp2)/volt_per_e
let enc_detector_e = sqrt(det2)/volt_per_e
let enc_bias_e = sqrt(abs(bias2))/volt_per_e
let noise_mv = 1000*total
echo "noise_mv = $&noise_mv"
* enc_e is an estimate from .noise, as ngspice devices are silent in transient
echo "enc_e = $&enc_e"
echo "enc_csa_e = $&enc_csa_e"
echo "enc_shaper_e = $&enc_shaper_e"
echo "enc_amp_e = $&enc_amp_e"
echo "enc_detector_e = $&enc_detector_e"
echo "enc_bias_e = $&enc_bias_e"

.endc

.end
