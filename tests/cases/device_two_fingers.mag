magic
tech sky130A
magscale 1 2
<< ndiffc >>
rect -113 -88 -79 88
rect -17 -88 17 88
rect 79 -88 113 88
<< polycont >>
rect 31 138 65 172
rect -65 -172 -31 -138
<< metal1 >>
rect -119 -100 -73 100
<< end >>
