magic
tech nokit
magscale 1 2
timestamp 1
<< checkpaint >>
rect -1260 -1260 1660 2660
<< metal2 >>
rect 0 0 400 1000
use bitcell  bitcell_0
timestamp 1
transform 1 0 0 0 1 1000
box 0 0 400 200
use bitcell  bitcell_1
timestamp 1
transform 1 0 0 0 -1 1400
box 0 0 400 200
<< labels >>
rlabel metal2 10 10 10 10 0 a
<< end >>
