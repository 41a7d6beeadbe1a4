* Boadex analog top

.subckt boadex_analog in0 in1 in2 in3 peak_out hit0 hit1 hit2 hit3 idle
+ raw0 raw1 raw2 raw3 raw4 track en pdh_clear iref rst_csa rst_amp unmask vdd_in vdd vss

* bias and references
xbias iref en vref_s vbl vref_pdh vgmf ib_csa0 ib_csa1 ib_csa2 ib_csa3
+ ib_shp0 ib_shp1 ib_shp2 ib_shp3 ib_amp0 ib_amp1 ib_amp2 ib_amp3 ib_ls ib_wta ib_pdh vdd_in vdd vss boadex_bias

* channels
xch0 in0 out0 rst_csa rst_amp vref_s vbl vgmf ib_csa0 ib_shp0 ib_amp0 vdd_in vdd vss boadex_channel
xch1 in1 out1 rst_csa rst_amp vref_s vbl vgmf ib_csa1 ib_shp1 ib_amp1 vdd_in vdd vss boadex_channel
xch2 in2 out2 rst_csa rst_amp vref_s vbl vgmf ib_csa2 ib_shp2 ib_amp2 vdd_in vdd vss boadex_channel
xch3 in3 out3 rst_csa rst_amp vref_s vbl vgmf ib_csa3 ib_shp3 ib_amp3 vdd_in vdd vss boadex_channel

* dummy level: a copy of the channel amplifier on VBL raised by the offset
* Its input capacitors return to vss, where the channels' shaper output Y
* sits in ac, because the shaper holds Y on VREF_S and VREF_S is taken off vdd.
xls vbl vbl_dummy en vdd_in vdd vss boadex_level_shift
xdummy vss dummy rst_amp vbl_dummy ib_ls vdd vss boadex_amp

* winner-take-all, multiplexer and hold
xwta out0 out1 out2 out3 dummy unmask ib_wta hit0 hit1 hit2 hit3 idle
+ raw0 raw1 raw2 raw3 raw4 vdd vss boadex_wta_core
xmux out0 out1 out2 out3 dummy raw0 raw1 raw2 raw3 raw4 pdh_in vdd vss boadex_mux
xpdh pdh_in pdh_clear vref_pdh ib_pdh hold peak_out track vdd vss boadex_pdh

* wire estimates: channel outputs and the dummy run to the WTA core and the mux
cw_out0 out0 vss 60f
cw_out1 out1 vss 60f
cw_out2 out2 vss 60f
cw_out3 out3 vss 60f
cw_dummy dummy vss 60f
cw_pdh pdh_in vss 40f

* wire estimates: raw flags, track and clear to and from the held-channel latch
cw_raw0 raw0 vss 30f
cw_raw1 raw1 vss 30f
cw_raw2 raw2 vss 30f
cw_raw3 raw3 vss 30f
cw_raw4 raw4 vss 30f
cw_track track vss 30f
cw_pdh_clear pdh_clear vss 30f

* wire estimates: shared lines across the four channels
cw_vbl vbl vss 100f
cw_vgmf vgmf vss 80f
cw_vref_s vref_s vss 80f
cw_rst_csa rst_csa vss 60f
cw_rst_amp rst_amp vss 60f
.ends
