* Levels

.subckt top a y vdd vss
xm0 a y vdd vss middle
xm1 a y vdd vss middle
.ends

.subckt middle a y vdd vss
xt a y vdd vss tiny
xg a y vdd vss gates
cw a vss 30f
.ends
