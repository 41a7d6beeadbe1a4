* Boadex channel

.subckt boadex_channel in out rst_csa rst_amp vref_s vbl vgmf ib_csa ib_shp ib_amp vdd_in vdd vss
x1 in csa x rst_csa vgmf ib_csa vdd_in vss boadex_csa
x2 x y rst_csa rst_amp vref_s ib_shp vdd_in vss boadex_shaper
x3 y out rst_amp vbl ib_amp vdd vss boadex_amp

* wire estimates, csa to shaper and shaper to amplifier
cx x vss 10f
cy y vss 10f
.ends
