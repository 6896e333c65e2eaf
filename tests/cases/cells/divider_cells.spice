* two-input test cells built from resistors, with the kit cells' supply ports

* Y = 0.9 A + 0.1 B, so one input alone puts Y exactly 10% of the supply from a rail
.subckt divider_follower A B VGND VNB VPB VPWR Y
R1 A Y 1k
R2 B Y 9k
.ends

* Y = (A + B) / 2, so unequal inputs put Y at mid-supply
.subckt divider_average A B VGND VNB VPB VPWR Y
R1 A Y 1k
R2 B Y 1k
.ends
