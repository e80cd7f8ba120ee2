magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1000 -1000 1000 1000
<< pdiff >>
rect -93 -47 93 47
<< end >>
