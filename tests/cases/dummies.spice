* a dummy resistor with both ends on VDD beside the upper half of a series pair whose top end is on VDD,
* the lower half of the pair, and the floating bodies of all three
.subckt row VDD VSS R S
X0 VDD VDD VSS rppd l=67.5u w=2u b=0
X1 VDD R VSS rppd l=67.5u w=2u b=0
X2 R S VSS rppd l=67.5u w=2u b=0
Cw0 VDD dummy 1.9e-16
Cw1 S dummy 1.5e-17
Cw2 VSS dummy 1.7e-14
Cw3 dummy upper 5.3e-16
Cw4 VDD upper 1.1e-16
Cw5 R upper 8e-17
Cw6 VSS upper 1.6e-14
Cw7 upper lower 5.3e-16
Cw8 R lower 1e-16
Cw9 S lower 8e-17
Cw10 VDD lower 5e-17
Cw11 VSS lower 1.6e-14
Rfloat0 dummy 0 1e15
Rfloat1 upper 0 1e15
Rfloat2 lower 0 1e15
.ends row
