magic
tech sky130A
magscale 1 2
timestamp 1
<< checkpaint >>
rect -5000 -5000 9000 9000
<< metal1 >>
rect 0 0 200 100
use part  P0
timestamp 1
transform 0 -1 1000 1 0 0
box 0 0 100 400
<< labels >>
rlabel metal1 -300 0 -200 100 0 a
<< properties >>
string FIXED_BBOX -900 -900 900 900
<< end >>
