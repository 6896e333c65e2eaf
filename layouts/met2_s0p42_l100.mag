magic
tech sky130A
timestamp 1
<< checkpaint >>
rect -630 -630 10630 756
<< metal2 >>
rect 0 112 10000 126
rect 0 56 10000 70
rect 0 0 10000 14
<< labels >>
rlabel metal2 0 0 0 14 0 line1_a
rlabel metal2 10000 0 10000 14 0 line1_b
rlabel metal2 0 56 0 70 0 line2_a
rlabel metal2 10000 56 10000 70 0 line2_b
rlabel metal2 0 112 0 126 0 line3_a
rlabel metal2 10000 112 10000 126 0 line3_b
<< end >>
