* yelmon StrongARM comparator with SR latch
.subckt yelmon_latch VDD VSS INP INN CLKS RST Q QB

* tail switch, 2 um so its drop stays small beside the 0.16 V overdrive of the pair at slow
XMT TAIL CLKS VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, L = 0.4 um brings the threshold to 0.39 V at slow (0.52 V at minimum length)
* Only 1 um wide, because the gate charge drawn at each strobe (1.6 fC) kicks both inputs.
XM1 XP INP TAIL VSS sg13_lv_nmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 XN INN TAIL VSS sg13_lv_nmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS regeneration pair, minimum length for speed
XM3 SETB RESETB XP VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 RESETB SETB XN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS regeneration pair, minimum length for speed
XM5 SETB RESETB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 RESETB SETB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge switches, small because the whole low half of CLKS is available
XM7 SETB CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 RESETB CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 XP CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 XN CLKS VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters isolate the regeneration nodes from the state-dependent SR gate load
* Equal sizes on both sides keep the comparator free of a systematic offset.
XI1N SET SETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P SET SETB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N RESET RESETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P RESET RESETB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* local reset inverter
XI3N RSTN RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3P RSTN RST VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* Q = not(RESET or RST or QB), so RST clears Q whatever the comparator does
* PMOS 2 um against the three-high stack, Q then rises in 250 ps (10 to 90%) into about 15 fF
XN11 Q RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN12 Q RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN13 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP11 N1 RESET VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP12 N2 RST N1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP13 Q QB N2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* QB = not(SET and RSTN or Q), so RST also holds QB high
* NMOS 1 um in the two-high stack, PMOS 1 um and the series Q device 1.5 um
XN14 QB SET N3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN15 N3 RSTN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN16 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP14 N4 SET VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP15 N4 RSTN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP16 QB Q N4 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends yelmon_latch
