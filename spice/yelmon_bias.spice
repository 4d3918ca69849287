* yelmon bias

.subckt yelmon_bias VDD VSS VBP VBPC IB1 IB2 VCM1 VCM2

* OTA bias currents, about 12.3 uA for OTA1 and 6.2 uA for OTA2
* W/L 3.15 against the VBPB diode's 0.6 at 2.5 uA, at 1/24 of its area, so the short copy carries about
* 12.3 uA. The OTAs need no better than 5%. OTA2 takes half, into one diode of its tail's unit, to
* keep the supply within its limit.
xmib1 ib1x VBP VDD VDD sg13_lv_pmos w=12.6u l=4u ng=2 as=2.394p ad=2.394p ps=14.68u pd=13.36u
xmib1c IB1 VBPC ib1x VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=3.8p ad=3.8p ps=22.12u pd=20.76u
xmib2 ib2x VBP VDD VDD sg13_lv_pmos w=6.3u l=4u ng=1 as=2.142p ad=2.142p ps=13.28u pd=13.28u
xmib2c IB2 VBPC ib2x VDD sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS cascode gate bias
* quarter copy of the VBPB diode's current density, about 3 uA
xmcq cq VBP VDD VDD sg13_lv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* The 8/4 sink stays saturated with VBPC near 0.1 V at slow.
xmcnd cq cq VSS VSS sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmcnm VBPC cq VSS VSS sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* replica of a unit's cascode at twice its current density, under 112 kOhm of rppd
* The resistor drops the units' 0.18 V and about 0.17 V more, and the replica's denser channel adds
* a drop that grows with temperature, as the unit's PMOS needs. At 200 uA in, with the DAC on SUM,
* the PMOS keeps 0.23 V at tt, 0.15 V at slow and 0.27 V at fast.
xmcr VDD mcr VSS rppd w=0.5u l=215u
xmcd VBPC VBPC mcr VDD sg13_lv_pmos w=2.4u l=2u as=0.816p ad=0.816p ps=5.88u pd=5.88u

* common-mode references
* rppd string of 10 kOhm units, 6 uA: VCM1 = 0.3625 VDD, VCM2 = 0.45 VDD
* A fraction of VDD keeps SUM inside the mirror's range at fast and OTA1's input range at slow,
* where a PMOS gate-source drop below VDD spreads from about 0.30 to 0.58 V over the corners
* (bench vcm1_drop). VCM1 sits a quarter unit above 0.35 VDD, because SUM dips about 25 mV
* below it at the end of each DAC pulse and must stay above 0.35 V at slow.
xrs1 VDD s1 VSS rppd w=1u l=38.6u
xrs2 s1 s2 VSS rppd w=1u l=38.6u
xrs3 s2 s3 VSS rppd w=1u l=38.6u
xrs4 s3 s4 VSS rppd w=1u l=38.6u
xrs5 s4 s5 VSS rppd w=1u l=38.6u
xrs6 s5 s6 VSS rppd w=1u l=38.6u
xrs7 s6 s7 VSS rppd w=1u l=38.6u
xrs8 s7 s8 VSS rppd w=1u l=38.6u
xrs9 s8 s9 VSS rppd w=1u l=38.6u
xrs10 s9 s10 VSS rppd w=1u l=38.6u
xrs11 s10 VCM2 VSS rppd w=1u l=38.6u
xrs12 VCM2 s12 VSS rppd w=1u l=38.6u
* three-quarter and quarter units either side of VCM1
xrs13 s12 VCM1 VSS rppd w=1u l=28.95u
xrs14a VCM1 s13 VSS rppd w=1u l=9.65u
xrs14 s13 s14 VSS rppd w=1u l=38.6u
xrs15 s14 s15 VSS rppd w=1u l=38.6u
xrs16 s15 s16 VSS rppd w=1u l=38.6u
xrs17 s16 s17 VSS rppd w=1u l=38.6u
xrs18 s17 s18 VSS rppd w=1u l=38.6u
xrs19 s18 s19 VSS rppd w=1u l=38.6u
xrs20 s19 VSS VSS rppd w=1u l=38.6u

* decoupling, 2 pF each against OTA1's input kickback and the latch's
xcvcm1 VCM1 VSS cap_cmim w=36.5u l=36.5u
xcvcm2 VCM2 VSS cap_cmim w=36.5u l=36.5u

.ends yelmon_bias
