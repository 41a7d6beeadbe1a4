magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1400 -1400 1400 1400
<< pwell >>
rect -200 -200 200 200
<< ndiffc >>
rect -80 -50 -50 50
rect 50 -50 80 50
<< polycont >>
rect -20 -110 20 -80
<< psubdiffcont >>
rect -180 -150 -150 150
<< viali >>
rect -80 -50 -50 50
rect 50 -50 80 50
rect -20 -110 20 -80
rect -180 -150 -150 150
<< metal1 >>
rect -86 -56 -44 56
rect 44 -56 86 56
rect -26 -80 26 -74
rect -26 -110 -20 -80
rect 20 -110 26 -80
rect -26 -116 26 -110
rect -186 -156 -144 156
<< end >>
