* Reference: bias, a 600 pA and a 100 pA channel and the dummy on a supply of
* their own, enabled with every restore open from the start. Its operating
* point is the final baseline that the macro must reach after wake-up.
vrsup rvdd 0 {vdd}
vrsup_in rvdd_in 0 {vdd_in}
vrdet0 rdet0 0 -1
vrdet1 rdet1 0 -1
drdark0 rdet0 rin0 ddark600 temp=27
drdark1 rdet1 rin1 ddark100 temp=27
crdet0 rin0 0 3p
crdet1 rin1 0 3p
iriref 0 riref 10u
criref riref 0 1p
xrdrv_en 0 0 0 rvdd rvdd ren sky130_fd_sc_hd__inv_1
xrdrv_rst rvdd 0 0 rvdd rvdd rrst sky130_fd_sc_hd__inv_1
xrbias riref ren rvref_s rvbl rvref_pdh rvgmf rib_csa0 rib_csa1 rib_csa2 rib_csa3
+ rib_shp0 rib_shp1 rib_shp2 rib_shp3 rib_amp0 rib_amp1 rib_amp2 rib_amp3 rib_ls rib_wta rib_pdh rvdd_in rvdd 0 boadex_bias
xrch0 rin0 rout0 rrst rrst rvref_s rvbl rvgmf rib_csa0 rib_shp0 rib_amp0 rvdd_in rvdd 0 boadex_channel
xrch1 rin1 rout1 rrst rrst rvref_s rvbl rvgmf rib_csa1 rib_shp1 rib_amp1 rvdd_in rvdd 0 boadex_channel
xrls rvbl rvbl_dummy ren rvdd_in rvdd 0 boadex_level_shift
xrdummy 0 rdummy rrst rvbl_dummy rib_ls rvdd 0 boadex_amp
crout0 rout0 0 60f
crout1 rout1 0 60f
crdummy rdummy 0 60f

* Unused reference branches end in diodes like the blocks that they feed
xrl_csa2 rib_csa2 rib_csa2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_csa3 rib_csa3 rib_csa3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_shp2 rib_shp2 rib_shp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_shp3 rib_shp3 rib_shp3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_amp2 rib_amp2 rib_amp2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_amp3 rib_amp3 rib_amp3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_wta rib_wta rib_wta 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_pdh rib_pdh rib_pdh 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
