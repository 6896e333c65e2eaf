magic
tech sky130A
timestamp 1
<< checkpaint >>
rect -630 -630 20630 756
<< metal2 >>
rect 0 112 20000 126
rect 0 56 20000 70
rect 0 0 20000 14
<< labels >>
rlabel metal2 0 0 0 14 0 line1_a
rlabel metal2 20000 0 20000 14 0 line1_b
rlabel metal2 0 56 0 70 0 line2_a
rlabel metal2 20000 56 20000 70 0 line2_b
rlabel metal2 0 112 0 126 0 line3_a
rlabel metal2 20000 112 20000 126 0 line3_b
<< end >>
