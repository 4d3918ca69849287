* three fingers of one device, one of them with its ends swapped, a shorted dummy, a capacitor, and a
* resistor whose body Magic gives a floating net of its own
.subckt cell VDD VSS A B G
X0 A G VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=8.18n ps=5.3m w=10u l=10u pre_layout=0
X4 B G VDD VDD sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=10u pre_layout=0
X5 B G VDD VDD sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=2u pre_layout=0
Cw0 A VSS 1.5e-15
X6 A B VSS rppd l=1u w=2u b=0
Cw1 A body 7e-17
Cw2 B body 5e-17
Cw3 VSS body 2.6e-16
Rfloat0 body 0 1e15
.ends cell
