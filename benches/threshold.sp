WTA threshold of channel 0 against the dummy

* supply
vdd vdd 0 {vdd}
vsup_in vdd_in 0 {vdd_in}

* enable, unmask and restore from kit inverters, restore released
vlow low 0 0
vhigh high 0 {vdd}
xinv_en low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xinv_unmask low 0 0 vdd vdd unmask sky130_fd_sc_hd__inv_1

* reference current into the bias block
iiref 0 iref dc 10u
ciref iref 0 1p
xbias iref en vref_s vbl vref_pdh vgmf ib_csa0 ib_csa1 ib_csa2 ib_csa3
+ ib_shp0 ib_shp1 ib_shp2 ib_shp3 ib_amp0 ib_amp1 ib_amp2 ib_amp3 ib_ls ib_wta ib_pdh vdd_in vdd 0 boadex_bias

* unused bias outputs end in their own diodes
xd_csa0 ib_csa0 ib_csa0 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
xd_csa1 ib_csa1 ib_csa1 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
xd_csa2 ib_csa2 ib_csa2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
xd_csa3 ib_csa3 ib_csa3 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=11.48 ps=17.22
xd_shp0 ib_shp0 ib_shp0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_shp1 ib_shp1 ib_shp1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_shp2 ib_shp2 ib_shp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_shp3 ib_shp3 ib_shp3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd_amp0 ib_amp0 ib_amp0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xd_amp1 ib_amp1 ib_amp1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xd_amp2 ib_amp2 ib_amp2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xd_amp3 ib_amp3 ib_amp3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
xd_pdh ib_pdh ib_pdh 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=2 ad=0.58 as=1.16 pd=5.16 ps=10.32
cvref_s vref_s 0 1p
cvref_pdh vref_pdh 0 0.1p
cvgmf vgmf 0 0.25p

xinv_rst high 0 0 vdd vdd rst sky130_fd_sc_hd__inv_1

* dummy level: its offset and a copy of the channel amplifier on the bias block's VBL
xls vbl vbl_dummy en vdd_in vdd 0 boadex_level_shift
xdummy 0 in4 rst vbl_dummy ib_ls vdd 0 boadex_amp

* quiet channels at VBL, channel 0 ramped across the dummy at 2 mV/us
* A transient ramp is used instead of a DC sweep, because the bias block
* falls back to a transient operating point at every DC step.
e1 in1 0 vbl 0 1
e2 in2 0 vbl 0 1
e3 in3 0 vbl 0 1
e0 base0 0 vbl 0 1
vsweep in0 base0 pwl(0 0 1u 0 29u 56m)

xwta in0 in1 in2 in3 in4 unmask ib_wta hit0 hit1 hit2 hit3 hit4 raw0 raw1 raw2 raw3 raw4 vdd 0 boadex_wta_core

* hit loads: a kit inverter and 20 fF each
xl0 hit0 0 0 vdd vdd nc0 sky130_fd_sc_hd__inv_1
xl1 hit1 0 0 vdd vdd nc1 sky130_fd_sc_hd__inv_1
xl2 hit2 0 0 vdd vdd nc2 sky130_fd_sc_hd__inv_1
xl3 hit3 0 0 vdd vdd nc3 sky130_fd_sc_hd__inv_1
xl4 hit4 0 0 vdd vdd nc4 sky130_fd_sc_hd__inv_1
cl0 hit0 0 20f
cl1 hit1 0 20f
cl2 hit2 0 20f
cl3 hit3 0 20f
cl4 hit4 0 20f

.control
save hit0 hit4 vbl vbl_dummy in0 in4
tran 20n 29u 0 50n

* channel 0 threshold and the dummy level at that instant
meas tran tcross when v(hit0)=v(hit4) cross=1 from=1u
meas tran v0 find v(in0) at=tcross
meas tran v4 find v(in4) at=tcross
meas tran vbl_v find v(vbl) at=tcross
meas tran vls_v find v(vbl_dummy) at=tcross
let excess = v0 - vbl_v
let shift = v4 - vbl_v
let offset_mv = 1000*(excess - 28m)
let offset_cell_mv = 1000*(excess - shift)
let offset_ls_mv = 1000*(shift - 28m)
let offset_source_mv = 1000*(vls_v - vbl_v)
let offset_amp_mv = 1000*(v4 - vls_v)

echo "vbl_v = $&vbl_v"
echo "offset_cell_mv = $&offset_cell_mv"
echo "offset_ls_mv = $&offset_ls_mv"
echo "offset_source_mv = $&offset_source_mv"
echo "offset_amp_mv = $&offset_amp_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
