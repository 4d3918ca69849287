* yelmon second integrator OTA

.subckt yelmon_ota2 VDD VSS INP INN OUT IB2

* bias reference diode, 12.5 uA in from IB2
xmb0a IB2 IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb0b IB2 IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail, 6 units of 6.25 uA
xmt1 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt2 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt3 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt4 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt5 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt6 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair
xm1 DM INP TAIL VSS sg13_lv_nmos w=16u l=0.6u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
xm2 OUT INN TAIL VSS sg13_lv_nmos w=16u l=0.6u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u

* mirror load
xm3 DM DM VDD VDD sg13_lv_pmos w=4.2u l=1u as=1.428p ad=1.428p ps=9.08u pd=9.08u
xm4 OUT DM VDD VDD sg13_lv_pmos w=4.2u l=1u as=1.428p ad=1.428p ps=9.08u pd=9.08u

* output compensation
xcc OUT VSS cap_cmim w=8u l=8u

.ends yelmon_ota2
