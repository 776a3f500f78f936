magic
tech sky130A
magscale 1 2
<< ndiffc >>
rect -61 -119 -27 fifty
<< end >>
