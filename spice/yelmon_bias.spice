* yelmon bias

.subckt yelmon_bias VDD VSS VBP VBPC IB1 IB2 VCM1 VCM2

* OTA bias currents, 12.5 uA each
* twins of the DAC reference unit and its cascode, so they carry its current at every corner
xmib1a ib1m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
xmib1b ib1x VBP ib1m VDD sg13_lv_pmos w=60u l=10u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
xmib1c IB1 VBPC ib1x VDD sg13_lv_pmos w=85u l=2u ng=10 as=18.7p ad=16.15p ps=106.4u pd=88.8u
xmib2a ib2m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
xmib2b ib2x VBP ib2m VDD sg13_lv_pmos w=60u l=10u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
xmib2c IB2 VBPC ib2x VDD sg13_lv_pmos w=85u l=2u ng=10 as=18.7p ad=16.15p ps=106.4u pd=88.8u

* PMOS cascode gate bias
* quarter-width copy of the reference stack, about 3 uA
xmcqa cqm VBP VDD VDD sg13_lv_pmos w=15u l=10u as=5.1p ad=5.1p ps=30.7u pd=30.7u
xmcqb cq VBP cqm VDD sg13_lv_pmos w=15u l=10u as=5.1p ad=5.1p ps=30.7u pd=30.7u
xmcnd cq cq VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.7u pd=8.7u
xmcnm VBPC cq VSS VSS sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.7u pd=8.7u
* weak diode: the reference stack keeps 0.08 to 0.12 V above its Vdsat at slow, tt and fast
xmcd VBPC VBPC VDD VDD sg13_lv_pmos w=1.5u l=4u as=0.51p ad=0.51p ps=3.7u pd=3.7u

* common-mode references
* rppd string of 10 kOhm units, 6 uA: VCM1 = 0.35 VDD, VCM2 = 0.45 VDD
* A fraction of VDD keeps SUM inside the mirror's range at fast and OTA1's input range at slow,
* where a PMOS gate-source drop below VDD spreads from about 0.26 to 0.60 V over the corners.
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
xrs13 s12 VCM1 VSS rppd w=1u l=38.6u
xrs14 VCM1 s14 VSS rppd w=1u l=38.6u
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
