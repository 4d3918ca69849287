* yelmon converter core
* Written by spice/generate_core.py; change the script, not this file.
.subckt yelmon_core VDD VSS IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM

* reference unit, 12.5 uA through 14.5 kOhm (0.18 V) and a 128/8 PMOS under a 20/2 cascode
* The resistor's drop, not the device's overdrive, sets the unit's white noise (4kT/R for large
* gm*R), and it divides the flicker noise by (1 + gm*R)^2. The reference's noise reaches the five DAC
* units coherently, so it set three quarters of the DAC's noise with the undegenerated pair.
xrefra VDD ref_r VSS rppd w=2u l=56u
xrefrb ref_r ref_s VSS rppd w=2u l=56u
xref ref_c VBP ref_s VDD sg13_lv_pmos w=128u l=8u ng=20
+ as=26.24p ad=24.32p ps=149u pd=135.6u
xrefc IREF VBPC ref_c VDD sg13_lv_pmos w=20u l=2u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
* join IREF and VBP, the unit's gate line
xtie IREF VBP VSS rppd w=2u l=1u

* DAC units, twins of the reference unit
xdac1ra VDD dac1_r VSS rppd w=2u l=56u
xdac1rb dac1_r dac1_s VSS rppd w=2u l=56u
xdac1 dac1_c VBP dac1_s VDD sg13_lv_pmos w=128u l=8u ng=20
+ as=26.24p ad=24.32p ps=149u pd=135.6u
xdac1c STEER VBPC dac1_c VDD sg13_lv_pmos w=20u l=2u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
xdac2ra VDD dac2_r VSS rppd w=2u l=56u
xdac2rb dac2_r dac2_s VSS rppd w=2u l=56u
xdac2 dac2_c VBP dac2_s VDD sg13_lv_pmos w=128u l=8u ng=20
+ as=26.24p ad=24.32p ps=149u pd=135.6u
xdac2c STEER VBPC dac2_c VDD sg13_lv_pmos w=20u l=2u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
xdac3ra VDD dac3_r VSS rppd w=2u l=56u
xdac3rb dac3_r dac3_s VSS rppd w=2u l=56u
xdac3 dac3_c VBP dac3_s VDD sg13_lv_pmos w=128u l=8u ng=20
+ as=26.24p ad=24.32p ps=149u pd=135.6u
xdac3c STEER VBPC dac3_c VDD sg13_lv_pmos w=20u l=2u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
xdac4ra VDD dac4_r VSS rppd w=2u l=56u
xdac4rb dac4_r dac4_s VSS rppd w=2u l=56u
xdac4 dac4_c VBP dac4_s VDD sg13_lv_pmos w=128u l=8u ng=20
+ as=26.24p ad=24.32p ps=149u pd=135.6u
xdac4c STEER VBPC dac4_c VDD sg13_lv_pmos w=20u l=2u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u
xdac5ra VDD dac5_r VSS rppd w=2u l=56u
xdac5rb dac5_r dac5_s VSS rppd w=2u l=56u
xdac5 dac5_c VBP dac5_s VDD sg13_lv_pmos w=128u l=8u ng=20
+ as=26.24p ad=24.32p ps=149u pd=135.6u
xdac5c STEER VBPC dac5_c VDD sg13_lv_pmos w=20u l=2u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u

* pedestal, two twins of a DAC unit into the mirror input, 25 uA that the mirror divides to 3.125 uA
* The twins have no cascode, because the input node reaches 0.73 V at slow with 200 uA and leaves
* them about 0.35 V. The resistor keeps their output resistance high without it.
* The mirror never runs below 25 uA, so its input units stay above their zero-Vgs current at fast
* (about 2.5 uA each, the long NMOS threshold near 0.08 V at 105 C), where an empty mirror
* leaves its output unit carrying about 0.5 uA of its own.
xped1ra VDD ped1_r VSS rppd w=2u l=56u
xped1rb ped1_r ped1_s VSS rppd w=2u l=56u
xped1 IIN_INT VBP ped1_s VDD sg13_lv_pmos w=128u l=8u ng=20
+ as=26.24p ad=24.32p ps=149u pd=135.6u
xped2ra VDD ped2_r VSS rppd w=2u l=56u
xped2rb ped2_r ped2_s VSS rppd w=2u l=56u
xped2 IIN_INT VBP ped2_s VDD sg13_lv_pmos w=128u l=8u ng=20
+ as=26.24p ad=24.32p ps=149u pd=135.6u

* dummy resistor halves at the ends of the resistor row, both ends on VDD
xrdum1 VDD VDD VSS rppd w=2u l=56u
xrdum2 VDD VDD VSS rppd w=2u l=56u

* mirror input, eight units of 25 uA at full scale; bottoms 120/10 (Vdsat 0.15 V at tt), cascodes 100/2
* The cascode drains take the input current and the bottoms' gates hang on IGATE, which the
* support cell drives. The bottoms' drains are joined as MI_X, where the test units feed in.
xmi1 MI_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi1c IIN_INT VBNC MI_X VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi2 MI_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi2c IIN_INT VBNC MI_X VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi3 MI_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi3c IIN_INT VBNC MI_X VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi4 MI_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi4c IIN_INT VBNC MI_X VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi5 MI_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi5c IIN_INT VBNC MI_X VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi6 MI_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi6c IIN_INT VBNC MI_X VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi7 MI_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi7c IIN_INT VBNC MI_X VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xmi8 MI_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmi8c IIN_INT VBNC MI_X VSS sg13_lv_nmos w=100u l=2u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u

* mirror output unit, Iin/8 out of SUM, its 40/2 cascode on the equalizer
xmo MO_X IGATE VSS VSS sg13_lv_nmos w=120u l=10u ng=12
+ as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmoc SUM MO_G MO_X VSS sg13_lv_nmos w=40u l=2u ng=4
+ as=10.6p ad=7.6p ps=62.12u pd=41.52u

.ends yelmon_core
