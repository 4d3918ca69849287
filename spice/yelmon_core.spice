* yelmon converter core
* Written by spice/generate_core.py; change the script, not this file.
.subckt yelmon_core VDD VSS IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM

* reference unit, 12.5 uA at 0.25 V overdrive; two 60/10 devices in series give 1200 um^2,
* and the 85/2 cascode is 170 um^2 so that the pedestal copy can stay a twin
xrefa ref_m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xrefb ref_c VBP ref_m VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xrefc IREF VBPC ref_c VDD sg13_lv_pmos w=85u l=2u ng=10
+ as=18.7p ad=16.15p ps=106.4u pd=88.8u
* join IREF and VBP, the unit's gate line
xtie IREF VBP VSS rppd w=2u l=1u

* DAC units, twins of the reference unit
xdac1a dac1_m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac1b dac1_c VBP dac1_m VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac1c STEER VBPC dac1_c VDD sg13_lv_pmos w=85u l=2u ng=10
+ as=18.7p ad=16.15p ps=106.4u pd=88.8u
xdac2a dac2_m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac2b dac2_c VBP dac2_m VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac2c STEER VBPC dac2_c VDD sg13_lv_pmos w=85u l=2u ng=10
+ as=18.7p ad=16.15p ps=106.4u pd=88.8u
xdac3a dac3_m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac3b dac3_c VBP dac3_m VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac3c STEER VBPC dac3_c VDD sg13_lv_pmos w=85u l=2u ng=10
+ as=18.7p ad=16.15p ps=106.4u pd=88.8u
xdac4a dac4_m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac4b dac4_c VBP dac4_m VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac4c STEER VBPC dac4_c VDD sg13_lv_pmos w=85u l=2u ng=10
+ as=18.7p ad=16.15p ps=106.4u pd=88.8u
xdac5a dac5_m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac5b dac5_c VBP dac5_m VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xdac5c STEER VBPC dac5_c VDD sg13_lv_pmos w=85u l=2u ng=10
+ as=18.7p ad=16.15p ps=106.4u pd=88.8u

* pedestal, two twins of a DAC unit into the mirror input, 25 uA that the mirror divides to 3.125 uA
* The mirror never runs below 25 uA, so its input units stay above their zero-Vgs current at fast
* (about 2.5 uA each, the long NMOS threshold near 0.08 V at 105 C), where an empty mirror
* leaves its output unit carrying about 0.5 uA of its own.
xped1a ped1_m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xped1b ped1_c VBP ped1_m VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xped1c IIN_INT VBPC ped1_c VDD sg13_lv_pmos w=85u l=2u ng=10
+ as=18.7p ad=16.15p ps=106.4u pd=88.8u
xped2a ped2_m VBP VDD VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xped2b ped2_c VBP ped2_m VDD sg13_lv_pmos w=60u l=10u ng=10
+ as=13.2p ad=11.4p ps=76.4u pd=63.8u
xped2c IIN_INT VBPC ped2_c VDD sg13_lv_pmos w=85u l=2u ng=10
+ as=18.7p ad=16.15p ps=106.4u pd=88.8u

* mirror input, eight units of 25 uA at full scale; bottoms 120/10 (Vdsat 0.15 V at tt), cascodes 100/2
* The cascode drains take the input current and the bottoms' gates hang on IGATE, which the
* support cell drives.
xmi1 MI_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi1c IIN_INT VBNC MI_X VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi2 mi2_x IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi2c IIN_INT VBNC mi2_x VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi3 mi3_x IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi3c IIN_INT VBNC mi3_x VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi4 mi4_x IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi4c IIN_INT VBNC mi4_x VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi5 mi5_x IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi5c IIN_INT VBNC mi5_x VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi6 mi6_x IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi6c IIN_INT VBNC mi6_x VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi7 mi7_x IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi7c IIN_INT VBNC mi7_x VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi8 mi8_x IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi8c IIN_INT VBNC mi8_x VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u

* mirror output unit, Iin/8 out of SUM, its 40/2 cascode on the equalizer
xmo MO_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmoc SUM MO_G MO_X VSS sg13_lv_nmos w=40u l=2u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u

.ends yelmon_core
