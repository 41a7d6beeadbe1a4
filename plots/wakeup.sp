Boadex wake-up for the datasheet

.include spice/boadex_channel.spice
.include spice/boadex_analog.spice
.include spice/boadex.spice

* KLU solver
.option klu

* The sequencer's kit cells miscount at the default tolerance, so the whole
* run keeps the tighter one.
.option reltol=1e-4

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

* digital inputs through kit inverters
* en rises at 1 us. The clock runs for 60 periods, well past ready, and stops
* high because every source edge costs the whole macro small time steps.
ven_b en_b 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vclk_b clk_b 0 pulse(0 {vdd} 20n 1n 1n 49n 100n 60)
vclear_b clear_b 0 0
xdrv_en en_b 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1
xdrv_clk clk_b 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_1
xdrv_clear clear_b 0 0 vdrv vdrv clear sky130_fd_sc_hd__inv_1

* macro
xdut in0 in1 in2 in3 peak_out hit0 hit1 hit2 hit3 idle held0 held1 held2 ready en clk clear iref vdd_in vdd 0 boadex
cpeak peak_out 0 2p

* digital outputs into kit inverters
xld_hit0 hit0 0 0 vdrv vdrv hit0_b sky130_fd_sc_hd__inv_1
xld_hit1 hit1 0 0 vdrv vdrv hit1_b sky130_fd_sc_hd__inv_1
xld_hit2 hit2 0 0 vdrv vdrv hit2_b sky130_fd_sc_hd__inv_1
xld_hit3 hit3 0 0 vdrv vdrv hit3_b sky130_fd_sc_hd__inv_1
xld_idle idle 0 0 vdrv vdrv idle_b sky130_fd_sc_hd__inv_1
xld_ready ready 0 0 vdrv vdrv ready_b sky130_fd_sc_hd__inv_1
xld_held0 held0 0 0 vdrv vdrv held0_b sky130_fd_sc_hd__inv_1
xld_held1 held1 0 0 vdrv vdrv held1_b sky130_fd_sc_hd__inv_1
xld_held2 held2 0 0 vdrv vdrv held2_b sky130_fd_sc_hd__inv_1
cld_hit0 hit0 0 20f
cld_hit1 hit1 0 20f
cld_hit2 hit2 0 20f
cld_hit3 hit3 0 20f
cld_idle idle 0 20f
cld_ready ready 0 20f
cld_held0 held0 0 20f
cld_held1 held1 0 20f
cld_held2 held2 0 20f

.save v(ready) v(idle) v(xdut.rst_csa) v(xdut.rst_amp) v(xdut.unmask)
.save v(xdut.xana.out0) v(xdut.xana.out1) v(xdut.xana.out2) v(xdut.xana.out3) v(xdut.xana.dummy)

.tran 10n 14u 0 20n

.control
run

* sequencer steps after en
meas tran t_csa when v(xdut.rst_csa)=0.9 fall=1
meas tran t_amp when v(xdut.rst_amp)=0.9 fall=1
meas tran t_unmask when v(xdut.unmask)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
let csa_release_us = (t_csa - 1u)*1e6
let amp_release_us = (t_amp - 1u)*1e6
let unmask_us = (t_unmask - 1u)*1e6
let ready_us = (t_ready - 1u)*1e6
echo "csa_release_us = $&csa_release_us"
echo "amp_release_us = $&amp_release_us"
echo "unmask_us = $&unmask_us"
echo "ready_us = $&ready_us"

* write the waveforms, time from en
shell mkdir -p $ROOT/build/plots
let after_en_us = (time - 1u)*1e6
setscale after_en_us
wrdata $ROOT/build/plots/wakeup.dat v(xdut.xana.out0) v(xdut.xana.out1) v(xdut.xana.out2) v(xdut.xana.out3) v(xdut.xana.dummy) v(xdut.rst_csa) v(xdut.rst_amp) v(xdut.unmask) v(ready)
.endc

.end
