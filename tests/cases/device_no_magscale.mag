magic
tech sky130A
<< ndiffc >>
rect -61 -119 -27 57
<< end >>
