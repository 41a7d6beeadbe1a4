Boadex loop gains and operating points

.include spice/boadex_channel.spice

* Every ac analysis repeats the operating point of the macro, which needs gmin
* stepping with the amplifier restores open. KLU halves its time.
.option klu

* analog top in its bench environment, built from loop-probe copies of the
* bias, level shifter and hold cells, so that its buffers carry the macro's loads
.include build/probe/probe_bias.spice
.include build/probe/probe_pdh.spice
.include build/probe/probe_analog.spice
.include build/probe/analog_top.inc

* enable, restores and clear, shared by the macro and the channel below
ven_b en_b 0 dc 0
vrst_csa_b rst_csa_b 0 dc {vdd}
vrst_amp_b rst_amp_b 0 dc {vdd}
vunmask_b unmask_b 0 dc 0
vclear_b clear_b 0 dc {vdd}

* macro probes: series voltage and shunt current, one pair a loop
vp_vbl xdut_vbl xdut_xbias_vbl_gate dc 0 ac 0
ip_vbl 0 xdut_vbl dc 0 ac 0
vp_vref_s xdut_vref_s xdut_xbias_vref_s_gate dc 0 ac 0
ip_vref_s 0 xdut_vref_s dc 0 ac 0
vp_vgmf xdut_vgmf xdut_xbias_vgmf_gate dc 0 ac 0
ip_vgmf 0 xdut_vgmf dc 0 ac 0
vp_ls xdut_xdummy_n xdut_xdummy_gate dc 0 ac 0
ip_ls 0 xdut_xdummy_n dc 0 ac 0
vp_pdh_ref xdut_xpdh_vbuf xdut_xpdh_ref_gate dc 0 ac 0
ip_pdh_ref 0 xdut_xpdh_vbuf dc 0 ac 0

* channel loops on a bias block of their own
iiref_ch 0 iref_ch dc 10u
ciref_ch iref_ch 0 1p
xbias iref_ch en vref_s vbl vref_pdh vgmf ib_csa0 ib_csa1 ib_csa2 ib_csa3
+ ib_shp0 ib_shp1 ib_shp2 ib_shp3 ib_amp0 ib_amp1 ib_amp2 ib_amp3 ib_ls ib_wta ib_pdh vdd_in vdd 0 boadex_bias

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
vdet vdet 0 -1
ddark_ch0 vdet kd0 ddark600 temp=27
vdk0 ch_in kd0 0
cdet_ch0 ch_in 0 3p
ddark_ch1 vdet kd1 ddark600 temp=27
vdk1 px_csa kd1 0
cdet_ch1 px_csa 0 3p

* channel 0 as built, for the operating points
xch ch_in out0 rst_csa rst_amp vref_s vbl vgmf ib_csa0 ib_shp0 ib_amp0 vdd_in vdd 0 boadex_channel
* wire estimate: WTA input, mux switch and routing on out0
cwire0 out0 0 0.3p

* Channel 1 carries the loop probes. A Tian probe needs a series source inside each loop, and
* every loop closes inside a cell, so channel 1 is built from copies of the cells in which one
* input gate (M1, MI1B, MI3B, M3) comes out on a port. The build writes them from the cells.
xpc px_csa csa1 px_ota1 rst_csa vgmf ib_csa1 vdd_in 0 py_csa probe_csa
xps px_ota1 px_ota3 rst_csa rst_amp vref_s ib_shp1 vdd_in 0 py_ota1 py_ota3 probe_shaper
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
ein2 pdh_ina 0 vol = 'v(vbl) + 0.2'
ekill pdh_in2 pdh_ina hold2 hold2dc 0
rdc hold2 hold2dc 1g
cdc hold2dc 0 1
iinj 0 hold2 dc 0 ac 0
isink hold2 0 dc 1u
xpdh pdh_in2 clear2 vref_pdh ib_pdh hold2 peak2 track2 vdd 0 boadex_pdh
cpeak2 peak2 0 2p

* loop-probe copies of the cells, written by the build
.include build/probe/probe_csa.spice
.include build/probe/probe_shaper.spice
.include build/probe/probe_amp.spice

.control
save px_csa py_csa px_ota1 py_ota1 px_ota3 py_ota3 px_amp py_amp
+ vp_csa#branch vp_ota1#branch vp_ota3#branch vp_amp#branch
+ ch_in xch.csa xch.x vdk0#branch hold2
+ xdut_vbl xdut_xbias_vbl_gate xdut_vref_s xdut_xbias_vref_s_gate xdut_vgmf xdut_xbias_vgmf_gate
+ xdut_xdummy_n xdut_xdummy_gate xdut_xpdh_vbuf xdut_xpdh_ref_gate
+ vp_vbl#branch vp_vref_s#branch vp_vgmf#branch vp_ls#branch vp_pdh_ref#branch
+ vdrv i(vdet0) i(vdet1) i(vdet2) i(vdet3)

* operating points, restores open
op
let idark_pa0 = 1e12*i(vdk0)
let mf_vsd_v = v(xch.csa) - v(ch_in)
let mz_vsd_v = v(xch.csa) - v(xch.x)
let in_v = v(ch_in)
let imf = @m.xch.x1.xmf.msky130_fd_pr__pfet_01v8_lvt[id]
let imz = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let imz = imz + @m.xch.x1.xmz{$k}.msky130_fd_pr__pfet_01v8_lvt[id]
end
let mz_ratio = imz/(15*imf)
echo "idark_pa0 = $&idark_pa0"
let vsup = v(vdrv)
set supply = "$&vsup"
foreach k 0 1 2 3
  let ipa = -1e12*i(vdet{$k})
  echo "macro_idark_pa{$k} = $&ipa"
end
let vbl_v = v(xdut_vbl)
let vref_s_v = v(xdut_vref_s)
let vgmf_v = v(xdut_vgmf)
echo "vbl_v = $&vbl_v"
echo "vref_s_v = $&vref_s_v"
echo "vgmf_v = $&vgmf_v"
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
    alter vrst_csa_b dc = 0
    alter vrst_amp_b dc = 0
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

* macro loops by Tian's method, each with the restores open and clear low (run)
* and with the restores closed and clear high (rest), where the filter bypasses
* and the hold capacitor load the buffers
set probes = ( vbl vref_s vgmf ls pdh_ref )
set pxs = ( xdut_vbl xdut_vref_s xdut_vgmf xdut_xdummy_n xdut_xpdh_vbuf )
set pys = ( xdut_xbias_vbl_gate xdut_xbias_vref_s_gate xdut_xbias_vgmf_gate xdut_xdummy_gate xdut_xpdh_ref_gate )
set index = 0
foreach name vbl_buffer vref_s_buffer vgmf_buffer level_shift pdh_ref
  let next = $index + 1
  set index = "$&next"
  set probe = $probes[$index]
  set px = $pxs[$index]
  set py = $pys[$index]
  set worst = 1000
  foreach closed 0 1
    if $closed > 0
      alter vrst_csa_b dc = 0
      alter vrst_amp_b dc = 0
      alter vclear_b dc = 0
      set state = rest
    else
      alter vrst_csa_b dc = $supply
      alter vrst_amp_b dc = $supply
      alter vclear_b dc = $supply
      set state = run
    end
    alter vp_{$probe} acmag = 1
    ac dec 20 10 1g
    let tv = -v({$px})/v({$py})
    set first = $curplot
    alter vp_{$probe} acmag = 0
    alter ip_{$probe} acmag = 1
    ac dec 20 10 1g
    alter ip_{$probe} acmag = 0
    let ti = -(i(vp_{$probe}) - 1)/i(vp_{$probe})
    let tv = {$first}.tv
    let loopgain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = vdb(loopgain)
    let phase_deg = 180 + 180/pi*cph(loopgain)
    let dc_db = gain_db[0]
    meas ac fc when gain_db=0 cross=last
    meas ac pm find phase_deg at=fc
    let pm_deg = pm - 360*floor((pm + 180)/360)
    let fc_khz = fc/1e3
    echo "{$name}_{$state}_pm_deg = $&pm_deg"
    echo "{$name}_{$state}_fc_khz = $&fc_khz"
    echo "{$name}_{$state}_dc_db = $&dc_db"
    let w = $worst
    if pm_deg < w
      set worst = "$&pm_deg"
    end
  end
  echo "{$name}_pm_deg = $worst"
end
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
