* yelmon test-mode input source
* Written by spice/generate_core.py; change the script, not this file.
.subckt yelmon_testsrc VDD VSS IIN IIN_INT TEST TSEL VBP VBPC MI_X

* mode inverters
xit_n TESTB TEST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xit_p TESTB TEST VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second inverter, the PMOS switch's gate
xid_n TESTD TESTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xid_p TESTD TESTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* swap switch, a transmission gate on while TEST is low
* The PMOS carries the current once the input node sits above 0.5 V. The NMOS serves the low
* input node at fast and low current. It is small because its gate tunnels into the input (200 um^2
* of NMOS gate at VDD leaked about 1 uA at fast), and of minimum length because a 10/0.5 um device
* leaked about 240 nA from the input node into the pin in test mode at fast.
xswp IIN_INT TESTD IIN VDD sg13_lv_pmos w=100u l=0.13u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xswn IIN_INT TESTB IIN VSS sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pin shunt, on in test mode
* Hold IIN near VSS while the swap switch is open. Left alone, the photocurrent lifts the pin above
* VDD and the switch's PMOS, its gate at VDD, conducts it into the input node. A minimum-length
* device has the highest threshold, so it leaks 1.5 nA in normal mode at fast.
xshunt IIN TEST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* test-unit gate line, on VBP in test mode and on VDD otherwise
* On VBP the units would hold about two thirds of its gate area. Their gate tunnelling current
* would come out of the reference diode in normal mode and lower the DAC current against IREF
* by about 0.8% at tt.
* In test mode every current is a copy of the same line, so the leakage cancels in the density.
xtgn VBT TEST VBP VSS sg13_lv_nmos w=10u l=0.13u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
* The PMOS is 2/1 because a 10/0.13 device, off at Vgs = 0 in normal mode, leaked 34 nA from the
* parked line into VBP at fast and lowered every copy of VBP by 0.27% against IREF.
xtgp VBT TESTB VBP VDD sg13_lv_pmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtgu VBT TEST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 20 uA units, DAC units scaled by 1.6 in resistor and device width at the same finger width,
* so the test currents keep 1.6 and 14.4 times IREF
xtlra VDD tl_r VSS rppd w=3.205u l=56u
xtlrb tl_r tl_s VSS rppd w=3.205u l=56u
xtl tl_c VBT tl_s VDD sg13_lv_pmos w=204.8u l=8u ng=32
+ as=40.83p ad=38.91p ps=230.4u pd=217u
xtlc tl_o VBPC tl_c VDD sg13_lv_pmos w=32u l=2u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xth1ra VDD th1_r VSS rppd w=3.205u l=56u
xth1rb th1_r th1_s VSS rppd w=3.205u l=56u
xth1 th1_c VBT th1_s VDD sg13_lv_pmos w=204.8u l=8u ng=32
+ as=40.83p ad=38.91p ps=230.4u pd=217u
xth1c th_o VBPC th1_c VDD sg13_lv_pmos w=32u l=2u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xth2ra VDD th2_r VSS rppd w=3.205u l=56u
xth2rb th2_r th2_s VSS rppd w=3.205u l=56u
xth2 th2_c VBT th2_s VDD sg13_lv_pmos w=204.8u l=8u ng=32
+ as=40.83p ad=38.91p ps=230.4u pd=217u
xth2c th_o VBPC th2_c VDD sg13_lv_pmos w=32u l=2u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xth3ra VDD th3_r VSS rppd w=3.205u l=56u
xth3rb th3_r th3_s VSS rppd w=3.205u l=56u
xth3 th3_c VBT th3_s VDD sg13_lv_pmos w=204.8u l=8u ng=32
+ as=40.83p ad=38.91p ps=230.4u pd=217u
xth3c th_o VBPC th3_c VDD sg13_lv_pmos w=32u l=2u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xth4ra VDD th4_r VSS rppd w=3.205u l=56u
xth4rb th4_r th4_s VSS rppd w=3.205u l=56u
xth4 th4_c VBT th4_s VDD sg13_lv_pmos w=204.8u l=8u ng=32
+ as=40.83p ad=38.91p ps=230.4u pd=217u
xth4c th_o VBPC th4_c VDD sg13_lv_pmos w=32u l=2u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xth5ra VDD th5_r VSS rppd w=3.205u l=56u
xth5rb th5_r th5_s VSS rppd w=3.205u l=56u
xth5 th5_c VBT th5_s VDD sg13_lv_pmos w=204.8u l=8u ng=32
+ as=40.83p ad=38.91p ps=230.4u pd=217u
xth5c th_o VBPC th5_c VDD sg13_lv_pmos w=32u l=2u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xth6ra VDD th6_r VSS rppd w=3.205u l=56u
xth6rb th6_r th6_s VSS rppd w=3.205u l=56u
xth6 th6_c VBT th6_s VDD sg13_lv_pmos w=204.8u l=8u ng=32
+ as=40.83p ad=38.91p ps=230.4u pd=217u
xth6c th_o VBPC th6_c VDD sg13_lv_pmos w=32u l=2u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xth7ra VDD th7_r VSS rppd w=3.205u l=56u
xth7rb th7_r th7_s VSS rppd w=3.205u l=56u
xth7 th7_c VBT th7_s VDD sg13_lv_pmos w=204.8u l=8u ng=32
+ as=40.83p ad=38.91p ps=230.4u pd=217u
xth7c th_o VBPC th7_c VDD sg13_lv_pmos w=32u l=2u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
xth8ra VDD th8_r VSS rppd w=3.205u l=56u
xth8rb th8_r th8_s VSS rppd w=3.205u l=56u
xth8 th8_c VBT th8_s VDD sg13_lv_pmos w=204.8u l=8u ng=32
+ as=40.83p ad=38.91p ps=230.4u pd=217u
xth8c th_o VBPC th8_c VDD sg13_lv_pmos w=32u l=2u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u

* select switches into the mirror's bottom drains: 20 uA with TEST, 160 uA more with TEST and TSEL
* MI_X sits near 0.2 V, so NMOS switches pass the current with their gates at VDD and the units
* keep their headroom. A PMOS switch would need its source near 0.7 V at slow. The input
* cascodes carry only the pedestal in test mode.
xsl tl_o TEST MI_X VSS sg13_lv_nmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsh1 th_o TEST th_s VSS sg13_lv_nmos w=20u l=0.5u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
xsh2 th_s TSEL MI_X VSS sg13_lv_nmos w=20u l=0.5u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u

.ends yelmon_testsrc
