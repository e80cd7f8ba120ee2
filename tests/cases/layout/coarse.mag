magic
tech sky130A
timestamp 0
<< checkpaint >>
rect -500 -500 500 500
<< pdiff >>
rect -134 -21 134 21
<< end >>
