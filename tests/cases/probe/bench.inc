* bench fragment
vsup vdd 0 {vdd}
.subckt load a b
C1 a b 1p
.ends
xdut in out bias vdd 0 top
xload out 0 load
