* two resistors side by side, whose floating bodies couple more to each other than to their own ends
.subckt pair VDD VSS S1 S2
X0 VDD S1 VSS rppd l=135u w=2u b=0
X1 VDD S2 VSS rppd l=135u w=2u b=0
Cw0 VDD body1 8e-17
Cw1 S1 body1 1.2e-16
Cw2 VSS body1 3.3e-14
Cw3 body1 body2 1.1e-15
Cw4 VDD body2 8e-17
Cw5 S2 body2 1.2e-16
Cw6 VSS body2 3.3e-14
Rfloat0 body1 0 1e15
Rfloat1 body2 0 1e15
.ends pair
