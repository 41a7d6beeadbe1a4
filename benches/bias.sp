Boadex bias block

* supplies and enable driver
vdd vdd 0 {vdd}
vsup_in vdd_in 0 {vdd_in}
vdrv vdrv 0 {vdd}
vena ena 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
xdrv ena 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1

* reference current, not from vdd
iiref 0 iref dc 10u
ciref iref 0 1p

x1 iref en vref_s vbl vref_pdh vgmf ib_csa0 ib_csa1 ib_csa2 ib_csa3
+ ib_shp0 ib_shp1 ib_shp2 ib_shp3 ib_amp0 ib_amp1 ib_amp2 ib_amp3 ib_ls ib_wta ib_pdh vdd_in vdd 0 boadex_bias

* receiving diodes, 2.5 uA a finger
vm_csa0 ib_csa0 d_csa0 0
vm_csa1 ib_csa1 d_csa1 0
vm_csa2 ib_csa2 d_csa2 0
vm_csa3 ib_csa3 d_csa3 0
xl_csa2 d_csa2 d_csa2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
xl_csa3 d_csa3 d_csa3 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
vm_shp0 ib_shp0 d_shp0 0
vm_shp1 ib_shp1 d_shp1 0
vm_shp2 ib_shp2 d_shp2 0
vm_shp3 ib_shp3 d_shp3 0
xl_shp0 d_shp0 d_shp0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp1 d_shp1 d_shp1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp2 d_shp2 d_shp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp3 d_shp3 d_shp3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm_amp0 ib_amp0 d_amp0 0
vm_amp1 ib_amp1 d_amp1 0
vm_amp2 ib_amp2 d_amp2 0
vm_amp3 ib_amp3 d_amp3 0
vm_ls ib_ls d_ls 0
vm_wta ib_wta d_wta 0
vm_pdh ib_pdh d_pdh 0
xl_amp0 d_amp0 d_amp0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xl_amp1 d_amp1 d_amp1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xl_amp2 d_amp2 d_amp2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xl_amp3 d_amp3 d_amp3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xl_ls d_ls d_ls 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xl_wta d_wta d_wta 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xl_pdh d_pdh d_pdh 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32

* reference loads: Mf and Mz gates of the two other channels, four shapers, five amplifiers, pdh buffer
cgmf vgmf 0 0.125p
cvrefs vref_s 0 1p
cvbl vbl 0 0.3p
cvpdh vref_pdh 0 0.1p

* filter capacitors behind their bypass switches, closed as during wake-up
* Five amplifier filters (four channels and the level shifter) hang on vbl, four shaper filters on vref_s.
xbyp 0 0 0 vdrv vdrv byp sky130_fd_sc_hd__inv_1
xbypb byp 0 0 vdrv vdrv bypb sky130_fd_sc_hd__inv_1
.subckt vbl_filter vbl byp bypb vss vdd
xn vbl byp f vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vbl bypb f vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc f vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
.ends
.subckt vref_s_filter vref_s byp vss
xn vref_s byp f vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc f vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
.ends
xfbl0 vbl byp bypb 0 vdd vbl_filter
xfbl1 vbl byp bypb 0 vdd vbl_filter
xfbl2 vbl byp bypb 0 vdd vbl_filter
xfbl3 vbl byp bypb 0 vdd vbl_filter
xfbl4 vbl byp bypb 0 vdd vbl_filter
xfvs0 vref_s byp 0 vref_s_filter
xfvs1 vref_s byp 0 vref_s_filter
xfvs2 vref_s byp 0 vref_s_filter
xfvs3 vref_s byp 0 vref_s_filter

* shaper reference load step, 3 uA out then in
iload vref_s 0 pwl(0 0 3u 0 3.01u 3u 3.5u 3u 3.51u -3u 4u -3u 4.01u 0)

* channels 0 and 1 as real CSAs on their own supply, restore open, X on the shaper reference
* They end ib_csa0 and ib_csa1 and show where Mf sits on the dark current.
* Their supply is kept apart so that the bias current can be read alone.
vddc vddc 0 {vdd_in}
xrst vdrv 0 0 vdrv vdrv rst sky130_fd_sc_hd__inv_1
.model ddark600 d(is=600p cjo=0 n=1 tnom=27)
.model ddark100 d(is=100p cjo=0 n=1 tnom=27)
vdet vdet 0 -1
ddark600 vdet in600 ddark600 temp=27
ddark100 vdet in100 ddark100 temp=27
cin600 in600 0 3p
cin100 in100 0 3p
xcsa0 in600 out600 vref_s rst vgmf d_csa0 vddc 0 boadex_csa
xcsa1 in100 out100 vref_s rst vgmf d_csa1 vddc 0 boadex_csa

.control
save vdd#branch vsup_in#branch vddc#branch vdd en in600 out600 in100 out100 vref_s vbl vref_pdh vgmf x1.in_rep
+ ib_csa0 ib_csa1 ib_csa2 ib_csa3 ib_shp0 ib_shp1 ib_shp2 ib_shp3
+ ib_amp0 ib_amp1 ib_amp2 ib_amp3 ib_ls ib_wta ib_pdh
+ vm_csa0#branch vm_csa1#branch vm_csa2#branch vm_csa3#branch
+ vm_shp0#branch vm_shp1#branch vm_shp2#branch vm_shp3#branch
+ vm_amp0#branch vm_amp1#branch vm_amp2#branch vm_amp3#branch
+ vm_ls#branch vm_wta#branch vm_pdh#branch

* operate enabled, check mf
op
let vgmf_op = v(vgmf)
let in_rep = v(x1.in_rep)
let out_in_600_mv = 1000*(v(out600) - v(in600))
let out_in_100_mv = 1000*(v(out100) - v(in100))
let in600_v = v(in600)
let in100_v = v(in100)
let csa0_ua = -1e6*vddc#branch/2
let idark600_pa = 1e12*abs(@ddark600[id])
let idark100_pa = 1e12*abs(@ddark100[id])
echo "vgmf_op_v = $&vgmf_op"
echo "in_rep_v = $&in_rep"
echo "in600_v = $&in600_v"
echo "in100_v = $&in100_v"
echo "csa_supply_ua = $&csa0_ua"
echo "out_in_600pa_mv = $&out_in_600_mv"
echo "out_in_100pa_mv = $&out_in_100_mv"
echo "idark600_pa = $&idark600_pa"
echo "idark100_pa = $&idark100_pa"

* power down, enable at 1 us, load step on vref_s
tran 2n 4.5u
meas tran ipd avg vdd#branch from=0.5u to=0.95u
meas tran ipd_in avg vsup_in#branch from=0.5u to=0.95u
let pd_ua = -1e6*(ipd + ipd_in)
echo "pd_ua = $&pd_ua"
let half = v(vdd)[0]/2
meas tran ten when v(en)=$&half rise=1
meas tran idd avg vdd#branch from=2.8u to=2.95u
meas tran idd_in avg vsup_in#branch from=2.8u to=2.95u
let idd_ua = -1e6*(idd + idd_in)
let idd_in_ua = -1e6*idd_in

* output values and settling to 1 mV of the value at 2.95 us
let bias_settle_us = 0
foreach n vgmf vref_s vbl vref_pdh
  meas tran vfin find v($n) at=2.95u
  let err = abs(v($n) - vfin) - 1m
  meas tran tlast when err=0 cross=last from=1u to=2.95u
  let tsettle = (tlast - ten)*1e6
  echo "{$n}_v = $&vfin"
  echo "settle_{$n}_us = $&tsettle"
  let bias_settle_us = (tsettle gt bias_settle_us)*tsettle + (tsettle le bias_settle_us)*bias_settle_us
end
let iout = 0
foreach n csa0 csa1 csa2 csa3 shp0 shp1 shp2 shp3 amp0 amp1 amp2 amp3 ls wta pdh
  meas tran vfin find v(ib_$n) at=2.95u
  meas tran ifin find vm_{$n}#branch at=2.95u
  let iua = ifin*1e6
  let iout = iout + iua
  let err = abs(v(ib_$n) - vfin) - 1m
  meas tran tlast when err=0 cross=last from=1u to=2.95u
  let tsettle = (tlast - ten)*1e6
  echo "ib_{$n}_ua = $&iua"
  echo "settle_ib_{$n}_us = $&tsettle"
  let bias_settle_us = (tsettle gt bias_settle_us)*tsettle + (tsettle le bias_settle_us)*bias_settle_us
end
echo "bias_settle_us = $&bias_settle_us"
let own_ua = idd_ua - iout
echo "idd_ua = $&idd_ua"
echo "idd_in_ua = $&idd_in_ua"
echo "own_ua = $&own_ua"

* shaper reference under 3 uA either way
meas tran vsrc find v(vref_s) at=3.45u
meas tran vsnk find v(vref_s) at=3.95u
meas tran vrest find v(vref_s) at=2.95u
let vref_s_source_mv = 1000*(vsrc - vrest)
let vref_s_sink_mv = 1000*(vsnk - vrest)
meas tran vmin min v(vref_s) from=3u to=4.5u
meas tran vmax max v(vref_s) from=3u to=4.5u
let vref_s_step_mv = 1000*max(vmax - vrest, vrest - vmin)
echo "vref_s_3ua_out_mv = $&vref_s_source_mv"
echo "vref_s_3ua_in_mv = $&vref_s_sink_mv"
echo "vref_s_step_mv = $&vref_s_step_mv"
.endc
.end
