* Analog top in its bench environment

* supplies
vdut vdd 0 {vdd}
vsup_in vdd_in 0 {vdd_in}
vdrv vdrv 0 {vdd}

* detector inputs: 3 pF, dark current from the detector bias
.model ddark600 d is=600p cjo=0 tnom=27
.model ddark100 d is=100p cjo=0 tnom=27
vdet0 det0 0 -1
vdet1 det1 0 -1
vdet2 det2 0 -1
vdet3 det3 0 -1
ddark0 det0 in0 ddark600 temp=27
ddark1 det1 in1 ddark100 temp=27
ddark2 det2 in2 ddark600 temp=27
ddark3 det3 in3 ddark100 temp=27
cdet0 in0 0 3p
cdet1 in1 0 3p
cdet2 in2 0 3p
cdet3 in3 0 3p

* reference current
iiref 0 iref 10u
ciref iref 0 1p

* digital inputs through kit inverters, from the complements that the deck drives
xdrv_en en_b 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
xdrv_rst_csa rst_csa_b 0 0 vdrv vdrv rst_csa sky130_fd_sc_hd__inv_1
xdrv_rst_amp rst_amp_b 0 0 vdrv vdrv rst_amp sky130_fd_sc_hd__inv_1
xdrv_unmask unmask_b 0 0 vdrv vdrv unmask sky130_fd_sc_hd__inv_1
xdrv_clear clear_b 0 0 vdrv vdrv clear sky130_fd_sc_hd__inv_1

* macro without its sequencer, with the held-channel latch
xdut in0 in1 in2 in3 peak_out hit0 hit1 hit2 hit3 idle
+ raw0 raw1 raw2 raw3 raw4 track en pdh_clear iref rst_csa rst_amp unmask vdd_in vdd 0 boadex_analog
xheld raw0 raw1 raw2 raw3 raw4 track clear unmask held0 held1 held2 pdh_clear vdd 0 boadex_held
cpeak peak_out 0 2p

* digital outputs into kit inverters
xld_hit0 hit0 0 0 vdrv vdrv hit0_b sky130_fd_sc_hd__inv_1
xld_hit1 hit1 0 0 vdrv vdrv hit1_b sky130_fd_sc_hd__inv_1
xld_hit2 hit2 0 0 vdrv vdrv hit2_b sky130_fd_sc_hd__inv_1
xld_hit3 hit3 0 0 vdrv vdrv hit3_b sky130_fd_sc_hd__inv_1
xld_idle idle 0 0 vdrv vdrv idle_b sky130_fd_sc_hd__inv_1
cld_hit0 hit0 0 20f
cld_hit1 hit1 0 20f
cld_hit2 hit2 0 20f
cld_hit3 hit3 0 20f
cld_idle idle 0 20f
xld_held0 held0 0 0 vdrv vdrv held0_b sky130_fd_sc_hd__inv_1
xld_held1 held1 0 0 vdrv vdrv held1_b sky130_fd_sc_hd__inv_1
xld_held2 held2 0 0 vdrv vdrv held2_b sky130_fd_sc_hd__inv_1
cld_held0 held0 0 20f
cld_held1 held1 0 20f
cld_held2 held2 0 20f
