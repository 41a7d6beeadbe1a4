Boadex channel loop gains and operating points

.include spice/boadex_channel.spice

* supplies
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* enable and restores through kit inverters, restores open
ven_n en_n 0 dc 0
xen en_n 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
vrc_n rc_n 0 dc {vdd}
xrc rc_n 0 0 vdrv vdrv rst_csa sky130_fd_sc_hd__inv_1
vra_n ra_n 0 dc {vdd}
xra ra_n 0 0 vdrv vdrv rst_amp sky130_fd_sc_hd__inv_1

* reference current into the bias block
iiref 0 iref dc 10u
ciref iref 0 1p
xbias iref en vref_s vbl vref_pdh vgmf ib_csa0 ib_csa1 ib_csa2 ib_csa3
+ ib_shp0 ib_shp1 ib_shp2 ib_shp3 ib_amp0 ib_amp1 ib_amp2 ib_amp3 ib_ls ib_wta ib_pdh vdd 0 boadex_bias

* unused bias outputs end in diodes
xl_csa2 ib_csa2 ib_csa2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_csa3 ib_csa3 ib_csa3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp2 ib_shp2 ib_shp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp3 ib_shp3 ib_shp3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_amp2 ib_amp2 ib_amp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_amp3 ib_amp3 ib_amp3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ls ib_ls ib_ls 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_wta ib_wta ib_wta 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cl_refs vref_pdh 0 0.1p

* detectors: 3 pF and 600 pA each
.model ddark600 d(is=600p cjo=0 n=1 tnom=27)
vdet vdet 0 -1
ddark0 vdet kd0 ddark600 temp=27
vdk0 in0 kd0 0
cdet0 in0 0 3p
ddark1 vdet kd1 ddark600 temp=27
vdk1 px_csa kd1 0
cdet1 px_csa 0 3p

* channel 0 as built, for the operating points
xch in0 out0 rst_csa rst_amp vref_s vbl vgmf ib_csa0 ib_shp0 ib_amp0 vdd 0 boadex_channel
* wire estimate: WTA input, mux switch and routing on out0
cwire0 out0 0 0.3p

* Channel 1 carries the loop probes. A Tian probe needs a series source inside each loop, and
* every loop closes inside a cell, so channel 1 is built from copies of the cells in which one
* input gate (M1, MI1B, MI3B, M3) comes out on a port. The build writes them from the cells.
xpc px_csa csa1 px_ota1 rst_csa vgmf ib_csa1 vdd 0 py_csa probe_csa
xps px_ota1 px_ota3 rst_csa vref_s ib_shp1 vdd 0 py_ota1 py_ota3 probe_shaper
xpa px_ota3 out1 rst_amp vbl ib_amp1 vdd 0 py_amp px_amp probe_amp
* wire estimates, as in boadex_channel, and the out1 load as on out0
cwx1 px_ota1 0 10f
cwy1 px_ota3 0 10f
cwire1 out1 0 0.3p

* probes: series voltage and shunt current, one pair a loop
vp_csa px_csa py_csa dc 0 ac 0
ip_csa 0 px_csa dc 0 ac 0
vp_ota1 px_ota1 py_ota1 dc 0 ac 0
ip_ota1 0 px_ota1 dc 0 ac 0
vp_ota3 px_ota3 py_ota3 dc 0 ac 0
ip_ota3 0 px_ota3 dc 0 ac 0
vp_amp px_amp py_amp dc 0 ac 0
ip_amp 0 px_amp dc 0 ac 0

* hold loop: fixed input, clear low and a sink on the hold node
* The return ratio comes from Blackman's formula, T = Z0/Zcl - 1 at the hold node.
* Zcl is the closed-loop impedance. Z0 is taken with the input made to follow the
* hold node in ac only (ekill gain 1), which zeroes the pair's differential drive,
* so the loop is never opened and the operating point is the real one.
xclr2 vdrv 0 0 vdrv vdrv clear2 sky130_fd_sc_hd__inv_1
ein2 in2a 0 vol = 'v(vbl) + 0.2'
ekill in2 in2a hold2 hold2dc 0
rdc hold2 hold2dc 1g
cdc hold2dc 0 1
iinj 0 hold2 dc 0 ac 0
isink hold2 0 dc 1u
xpdh in2 clear2 vref_pdh ib_pdh hold2 peak2 track2 vdd 0 boadex_pdh
cpeak2 peak2 0 2p

* loop-probe copies of the cells, written by the build
.include build/probe/probe_csa.spice
.include build/probe/probe_shaper.spice
.include build/probe/probe_amp.spice

.control
save px_csa py_csa px_ota1 py_ota1 px_ota3 py_ota3 px_amp py_amp
+ vp_csa#branch vp_ota1#branch vp_ota3#branch vp_amp#branch
+ in0 xch.csa xch.x vdk0#branch hold2

* operating points, restores open
op
let idark_pa0 = 1e12*i(vdk0)
let mf_vsd_v = v(xch.csa) - v(in0)
let mz_vsd_v = v(xch.csa) - v(xch.x)
let in_v = v(in0)
let imf = @m.xch.x1.xmf.msky130_fd_pr__pfet_01v8_lvt[id]
let imz = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let imz = imz + @m.xch.x1.xmz{$k}.msky130_fd_pr__pfet_01v8_lvt[id]
end
let mz_ratio = imz/(15*imf)
echo "idark_pa0 = $&idark_pa0"
echo "in_v = $&in_v"
echo "mf_vsd_v = $&mf_vsd_v"
echo "mz_vsd_v = $&mz_vsd_v"
echo "mz_ratio = $&mz_ratio"

* saturation margins, |vds| - |vdsat| of the devices that must stay saturated
let worst = 1
foreach d xm1.msky130_fd_pr__pfet_01v8 xm2.msky130_fd_pr__nfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8_lvt xm4.msky130_fd_pr__pfet_01v8 xm5.msky130_fd_pr__pfet_01v8
  let m = abs(@m.xch.x1.{$d}[vds]) - abs(@m.xch.x1.{$d}[vdsat])
  let worst = (m lt worst)*m + (m ge worst)*worst
end
let csa_sat_mv = 1000*worst
echo "csa_sat_mv = $&csa_sat_mv"
let worst = 1
foreach d xmt1.msky130_fd_pr__pfet_01v8 xmi1a.msky130_fd_pr__pfet_01v8_lvt xmi1b.msky130_fd_pr__pfet_01v8_lvt xmn1b.msky130_fd_pr__nfet_01v8_lvt
+ xmt2.msky130_fd_pr__pfet_01v8 xmi2a.msky130_fd_pr__pfet_01v8_lvt xmi2b.msky130_fd_pr__pfet_01v8_lvt xmn2b.msky130_fd_pr__nfet_01v8_lvt
+ xmt3.msky130_fd_pr__pfet_01v8 xmi3a.msky130_fd_pr__pfet_01v8_lvt xmi3b.msky130_fd_pr__pfet_01v8_lvt xmn3b.msky130_fd_pr__nfet_01v8_lvt
  let m = abs(@m.xch.x2.{$d}[vds]) - abs(@m.xch.x2.{$d}[vdsat])
  let worst = (m lt worst)*m + (m ge worst)*worst
end
let shaper_sat_mv = 1000*worst
echo "shaper_sat_mv = $&shaper_sat_mv"
let worst = 1
foreach d xmt.msky130_fd_pr__nfet_01v8 xm3.msky130_fd_pr__nfet_01v8_lvt xm4.msky130_fd_pr__nfet_01v8_lvt xm6.msky130_fd_pr__pfet_01v8_lvt xm7.msky130_fd_pr__pfet_01v8_lvt xm8.msky130_fd_pr__nfet_01v8
  let m = abs(@m.xch.x3.{$d}[vds]) - abs(@m.xch.x3.{$d}[vdsat])
  let worst = (m lt worst)*m + (m ge worst)*worst
end
let amp_sat_mv = 1000*worst
echo "amp_sat_mv = $&amp_sat_mv"

* loop gains by Tian's method, restores open (0), then closed (1)
foreach closed 0 1
  if $closed > 0
    alter vrc_n dc = 0
    alter vra_n dc = 0
    set loops = ( csa amp )
  else
    set loops = ( csa ota1 ota3 amp )
  end
  foreach loop $loops
    alter vp_{$loop} acmag = 1
    ac dec 20 100 1g
    let tv = -v(px_{$loop})/v(py_{$loop})
    set first = $curplot
    alter vp_{$loop} acmag = 0
    alter ip_{$loop} acmag = 1
    ac dec 20 100 1g
    alter ip_{$loop} acmag = 0
    let ti = -(i(vp_{$loop}) - 1)/i(vp_{$loop})
    let tv = {$first}.tv
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = vdb(loopgain)
    let phase_deg = 180 + 180/pi*cph(loopgain)
    meas ac fc when gain_db=0 cross=last
    meas ac pm find phase_deg at=fc
    let pm_deg = pm - 360*floor((pm + 180)/360)
    let fc_mhz = fc/1e6
    if $closed > 0
      echo "{$loop}_restore_pm_deg = $&pm_deg"
      echo "{$loop}_restore_fc_mhz = $&fc_mhz"
    else
      echo "{$loop}_pm_deg = $&pm_deg"
      echo "{$loop}_fc_mhz = $&fc_mhz"
      set pmv_{$loop} = "$&pm_deg"
    end
  end
end

* worst OTA loop of the shaper
let pm_ota1 = $pmv_ota1
let pm_ota3 = $pmv_ota3
let shaper_pm_deg = (pm_ota1 lt pm_ota3)*pm_ota1 + (pm_ota1 ge pm_ota3)*pm_ota3
echo "shaper_pm_deg = $&shaper_pm_deg"
* hold loop gain at each sink, by Blackman's formula
set pdh_worst = 1000
alter iinj acmag = 1
foreach isk 100n 1u 8u
  alter isink dc = $isk
  alter ekill gain = 0
  ac dec 20 1k 10g
  set closed = $curplot
  let zcl = hold2
  alter ekill gain = 1
  ac dec 20 1k 10g
  let tl = hold2/{$closed}.zcl - 1
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
  echo "pdh_pm_{$isk}_deg = $&pm"
  let fcm = fc/1e6
  echo "pdh_fc_{$isk}_mhz = $&fcm"
  let worst = $pdh_worst
  if pm < worst
    set pdh_worst = "$&pm"
  end
end
echo "pdh_pm_deg = $pdh_worst"
alter ekill gain = 0
.endc

.end
