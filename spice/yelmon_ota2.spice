* yelmon second integrator OTA

.subckt yelmon_ota2 VDD VSS INP INN OUT IB2

* bias reference diode, 6.2 uA in from IB2
xmb0 IB2 IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* tail, six units for 37.5 uA
xmt1 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt2 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt3 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt4 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt5 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmt6 TAIL IB2 VSS VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair
* Keep the gate area small, because S2 sees the pair through R2 parallel Rz2 (28.6 kOhm) and
* its capacitance sets a pole near the loop's crossover. L = 0.6 um leaves the tail 0.085 V
* at slow, below its Vdsat, where it carries about 16% less.
xm1 DM INP TAIL VSS sg13_lv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2 OUT INN TAIL VSS sg13_lv_nmos w=8u l=0.6u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* mirror load
* The width centres the systematic offset, about -4.8 mV at slow and +4.6 mV at fast, where
* the mirror node sits 0.1 V below and above VCM2.
xm3 DM DM VDD VDD sg13_lv_pmos w=3.9u l=1u as=1.326p ad=1.326p ps=8.48u pd=8.48u
xm4 OUT DM VDD VDD sg13_lv_pmos w=3.9u l=1u as=1.326p ad=1.326p ps=8.48u pd=8.48u

* output compensation, 0.27 pF
* Rz2 of 60 kOhm raises the impedance at S2, so the pole of the pair's gate capacitance drops.
* This capacitor keeps the margin near 65 degrees at slow.
xcc OUT VSS cap_cmim w=13.4u l=13.4u

.ends yelmon_ota2
