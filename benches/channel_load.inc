* Channel 0 under the macro's load

* other channels' front-end bias outputs end in diodes as they would in the macro
xl_csa1 ib_csa1 ib_csa1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_csa2 ib_csa2 ib_csa2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_csa3 ib_csa3 ib_csa3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp1 ib_shp1 ib_shp1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp2 ib_shp2 ib_shp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_shp3 ib_shp3 ib_shp3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* resting channels: their amplifiers hold out1 to out3 at VBL
xa1 vref_s out1 rst_amp vbl ib_amp1 vdd 0 boadex_amp
xa2 vref_s out2 rst_amp vbl ib_amp2 vdd 0 boadex_amp
xa3 vref_s out3 rst_amp vbl ib_amp3 vdd 0 boadex_amp
xls vbl vbl_dummy en vdd_in vdd 0 boadex_level_shift
xdummy 0 dummy rst_amp vbl_dummy ib_ls vdd 0 boadex_amp

* unmasked, clear released
vload_n load_n 0 dc 0
xunmask load_n 0 0 vdrv vdrv unmask sky130_fd_sc_hd__inv_1
xclear vdrv 0 0 vdrv vdrv clear sky130_fd_sc_hd__inv_1

* next stages: WTA core, multiplexer and hold
xwta out0 out1 out2 out3 dummy unmask ib_wta hit0 hit1 hit2 hit3 idle
+ raw0 raw1 raw2 raw3 raw4 vdd 0 boadex_wta_core
xmux out0 out1 out2 out3 dummy raw0 raw1 raw2 raw3 raw4 pdh_in vdd 0 boadex_mux
xpdh pdh_in clear vref_pdh ib_pdh hold peak track vdd 0 boadex_pdh
cpeak peak 0 2p
cl_hit0 hit0 0 20f
cl_idle idle 0 20f

* track flag into the held-channel latch
xld_track 0 0 track 0 0 vdrv vdrv open_code sky130_fd_sc_hd__nor3b_1
cl_track track 0 20f

* wire estimates as in the analog top
cw_out0 out0 0 60f
cw_out1 out1 0 60f
cw_out2 out2 0 60f
cw_out3 out3 0 60f
cw_dummy dummy 0 60f
cw_pdh pdh_in 0 40f
