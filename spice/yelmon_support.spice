* yelmon core support circuits
* Written by spice/generate_core.py; change the script, not this file.
.subckt yelmon_support VDD VSS VBP VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM DUMP
+ DACON DACONB HOLD HOLD_SENSE VBPB

* steering pair, short and wide so the steering node stays near 0.58 V at slow
* The dump switch drains into HOLD, which the amplifier below holds at SUM.
xsws SUM DACONB STEER VDD sg13_lv_pmos w=100u l=0.3u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xswd HOLD DACON STEER VDD sg13_lv_pmos w=100u l=0.3u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u
xcsteer STEER VSS cparasitic c=30f

* dump node held at the level of SUM
* With the dump node at ground the steering node sat one source-gate drop above ground in the
* dump state. At fast that is below SUM, so the node rose 51 mV at each pulse and the charge
* for the rise went to the dump (1.7% of the pulse). Both switches now see the same drain
* voltage, so the node stays put. The pair senses SUM itself because the cell has no VCM1.
* tail, a short 2.5 uA copy
xdht dump_tail VBPB VDD VDD sg13_lv_pmos w=2.5u l=4u ng=1
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
* pair in its own well, for headroom at slow
* The pair senses the held node through HOLD_SENSE, which every netlist joins to HOLD outside
* the cell, so that the loop bench can open the loop there.
xdhp1 dump_load HOLD_SENSE dump_tail dump_tail sg13_lv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdhp2 dump_gate SUM dump_tail dump_tail sg13_lv_pmos w=4u l=1u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
* load mirror 2/2, long to halve the offset: 9.6 mV at 3 sigma against 20.8 mV at 2/0.5
xdhn1 dump_load dump_load VSS VSS sg13_lv_nmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdhn2 dump_gate dump_load VSS VSS sg13_lv_nmos w=2u l=2u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* standing 2.5 uA into the dump node
* Feed the node while the pulse is on, when the switch brings it nothing. Without it the sink
* pulled the dump node to -0.26 V during each pulse.
xdhb HOLD VBPB VDD VDD sg13_lv_pmos w=2.5u l=4u ng=1
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
* sink, short and wide for the 65 uA of the dump state at a low gate voltage
xdhs HOLD dump_gate DUMP VSS sg13_lv_nmos w=50u l=0.5u ng=10
+ as=11p ad=9.5p ps=64.4u pd=53.8u
* Miller capacitor, 0.1 pF, with a 40 kOhm rppd in series
* While the pulse is on, the sink carries only the standing 2.5 uA, and its gm puts the
* capacitor's right-half-plane zero near twice the unity-gain frequency: 55 degrees of margin
* at tt. The resistor, above 1/gm of the sink in both states, moves the zero into the left
* half plane.
xdhc dump_gate dump_zero cap_cmim w=8.16u l=8.16u
xdhr dump_zero HOLD VSS rppd w=0.5u l=76.92u

* cascode gate bias, a 2.5 uA degenerated copy of a unit into a 1.15/4 NMOS diode, about 0.46 V at tt
* The long diode keeps the mirror bottoms 0.2 V or more from their knee, where the equalizer's
* 6 mV systematic offset varied with current and gave -79 dBc of static second harmonic. Its width
* sets the sink's bow, which the loop model shows as second harmonic: 1/4 gave a curvature of 0.158,
* 0.212 and 0.114 per A at tt, slow and fast, 1.15/4 gives 0.056, 0.141 and -0.041.
xnbr VDD nb_s VSS rppd w=0.5u l=140u
xnb VBNC VBP nb_s VDD sg13_lv_pmos w=25.6u l=8u ng=4
+ as=6.784p ad=4.864p ps=40.52u pd=27.12u
xnbd VBNC VBNC VSS VSS sg13_lv_nmos w=1.15u l=4u ng=1
+ as=0.391p ad=0.391p ps=2.98u pd=2.98u
xcvbnc VBNC VSS cparasitic c=30f

* bias line for the plain copies, a 2.5 uA twin of the VBNC diode into a PMOS diode
* The diode has the current density of the undegenerated reference that these copies were sized
* against, so VBPB sits where that reference held VBP and each copy keeps its current.
xnbt VBPB VBNC VSS VSS sg13_lv_nmos w=1.15u l=4u ng=1
+ as=0.391p ad=0.391p ps=2.98u pd=2.98u
xpba pb_m VBPB VDD VDD sg13_lv_pmos w=12.5u l=10u ng=2
+ as=4.25p ad=2.375p ps=26.36u pd=13.26u
xpbb VBPB VBPB pb_m VDD sg13_lv_pmos w=12.5u l=10u ng=2
+ as=4.25p ad=2.375p ps=26.36u pd=13.26u

* gate-line driver: a source follower from the input node charges IGATE (about 100 pF of gate)
* from VDD, and its Vgs lifts the cascode drains 0.29 V (fast) to 0.37 V (slow) above IGATE at 100 uA
xgf VDD IIN_INT IGATE VSS sg13_lv_nmos w=30u l=10u ng=3
+ as=7.2p ad=7.2p ps=41.44u pd=41.44u

* follower sink, 7.5 uA from a 1.25 uA copy into its own wide diode, six times narrower
* Wide and long so that it stays near saturation with IGATE at 0.07 V at fast. A 3/2 sink on
* VBNC sat in triode there, and its current followed IGATE into the follower's Vgs.
xgba gb_m VBPB VDD VDD sg13_lv_pmos w=6u l=10u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xgbb gbias VBPB gb_m VDD sg13_lv_pmos w=6u l=10u ng=1
+ as=2.04p ad=2.04p ps=12.68u pd=12.68u
xgd gbias gbias VSS VSS sg13_lv_nmos w=160u l=10u ng=16
+ as=33.4p ad=30.4p ps=186.7u pd=166.1u
xgs IGATE gbias VSS VSS sg13_lv_nmos w=960u l=10u ng=96
+ as=185.4p ad=182.4p ps=1017u pd=996.5u

* follower current shaping, a sink share inversely proportional to the mirror current
* The body effect lifts the follower's Vgs with IGATE, and Cff carried that bend into the input
* as second harmonic. gx sees a replica unit's gate voltage at 15 uA against IGATE, so six times
* its current joins the sink in inverse proportion to the mirror current, the Vgs falls slightly
* as IGATE rises, and Cff's current cancels the bend of the input node's other capacitance.
* The 25 kOhm resistor keeps this positive feedback below the follower's gm near zero input,
* where it still costs the gate-line loop about 3 degrees.
xgta gt_m VBPB VDD VDD sg13_lv_pmos w=3u l=10u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgtb gtop VBPB gt_m VDD sg13_lv_pmos w=3u l=10u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgtd gtop gtop gmid VSS sg13_lv_nmos w=10u l=10u ng=1
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xgtr gmid gmid VSS VSS sg13_lv_nmos w=5u l=10u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgx gx_d gtop gx_s VSS sg13_lv_nmos w=5u l=10u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
xgxr gx_s IGATE VSS rhigh w=1u l=18.38u
xgxp gx_d gx_d VDD VDD sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgxm gbias gx_d VDD VDD sg13_lv_pmos w=4u l=4u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* feedforward capacitor, 30 pF over the array
* IIN_INT integrates the loop error and IGATE is a second pole at the follower's gm over 100 pF.
* The capacitor makes a zero above that pole. With the current shaping, whose positive feedback
* lowers the follower's effective gm near zero input, 25 pF left 58.8 degrees at ff and -40 C;
* 30 pF gives 62.1 there. It also sets the balance of the shaping's cancellation: 37.5 pF gave
* 65.5 degrees but only -81.7 dBc of second harmonic at tt, against -84.2 with 30 pF.
xcff IIN_INT IGATE cap_cmim w=141.4u l=141.4u

* mirror Vds equalizer: drives the output cascode gate so that the output bottom device sits at
* the drain voltage of the first input unit, where the plain cascode's output resistance
* (gm*ro near 40) would give about 0.3% over the output range
xeqta eqt_m VBPB VDD VDD sg13_lv_pmos w=12u l=10u ng=2
+ as=4.08p ad=2.28p ps=25.36u pd=12.76u
xeqtb eq_s VBPB eqt_m VDD sg13_lv_pmos w=12u l=10u ng=2
+ as=4.08p ad=2.28p ps=25.36u pd=12.76u
xeqp1 eq_d MI_X eq_s VDD sg13_lv_pmos w=4u l=10u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xeqp2 MO_G MO_X eq_s VDD sg13_lv_pmos w=4u l=10u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xeqn1 eq_d eq_d VSS VSS sg13_lv_nmos w=4u l=10u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xeqn2 MO_G eq_d VSS VSS sg13_lv_nmos w=4u l=10u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Hold the cascode gate with 1 pF. SUM steps by about 60 mV at each DAC edge, and through the
* cascode's overlap capacitance they pulled the 2.5 uA equalizer's output so far that the output
* current averaged 7.5% low at 20 uA in the running loop.
xcmog MO_G VSS cap_cmim w=25.82u l=25.82u

.ends yelmon_support
