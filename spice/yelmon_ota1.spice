* yelmon first integrator OTA

.subckt yelmon_ota1 VDD VSS INP INN OUT IB1

* bias reference diode, 12.5 uA in from IB1
xmb0 IB1 IB1 VSS VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* tail and output source gate bias, 12.5 uA through a PMOS diode
* Keep the copy narrower than the reference diode, because its drain sits near 0.77 V and
* drain-induced barrier lowering adds about 20% at L = 1 um.
xmb1 VBT IB1 VSS VSS sg13_lv_nmos w=4.2u l=1u as=1.428p ad=1.428p ps=9.08u pd=9.08u
xmb2 VBT VBT VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.2p ad=6.8p ps=62.04u pd=41.36u

* NMOS cascode gate bias
* Set VBNC with a cascode replica over a triode device, so that the folding nodes track the
* sinks' Vdsat over the corners.
xmb3 VBNC VBT VDD VDD sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb4 VBNC VBNC NCX VSS sg13_lv_nmos w=1.25u l=0.3u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb5 NCX VBNC VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS cascode gate bias
xmb6 VBPC IB1 VSS VSS sg13_lv_nmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb7 VBPC VBPC PCX VDD sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmb8 PCX VBPC VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail, 65 uA
xmt TAIL VBT VDD VDD sg13_lv_pmos w=210u l=1u ng=21 as=37.4p ad=34p ps=227.5u pd=206.8u

* input pair
* Use a wide pair near weak inversion, so that the source-gate drop stays below 0.5 V at slow.
* Its wells are tied to the tail node to remove the body effect. INN drives the mirror side,
* so that the first stage is non-inverting from INN and the output stage inverts.
xm1 FA INN TAIL TAIL sg13_lv_pmos w=120u l=0.5u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u
xm2 FB INP TAIL TAIL sg13_lv_pmos w=120u l=0.5u ng=12 as=23.8p ad=20.4p ps=144.8u pd=124.1u

* folding current sinks, about 48 uA each
xm3 FA IB1 VSS VSS sg13_lv_nmos w=21u l=1u ng=4 as=5.355p ad=3.57p ps=33.54u pd=22.36u
xm4 FB IB1 VSS VSS sg13_lv_nmos w=21u l=1u ng=4 as=5.355p ad=3.57p ps=33.54u pd=22.36u

* NMOS cascodes
xm5 MD VBNC FA VSS sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u
xm6 Y VBNC FB VSS sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.4p ps=41.36u pd=20.68u

* low-voltage cascode mirror load, about 16 uA each at rest
xm7 PA MD VDD VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm8 PB MD VDD VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm9 MD VBPC PA VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm10 Y VBPC PB VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* output source, 79 uA
* Between pulses OUT1 sources the mirror current into C1, up to 28 uA at full scale, and the
* sink keeps the rest, 41 to 58 uA over the corners. The source is sized so that the sink's 1/gm
* then stays well below the zero resistor, and the current is taken from the tail.
xm11 OUT VBT VDD VDD sg13_lv_pmos w=250u l=1u ng=25 as=44.2p ad=40.8p ps=268.8u pd=248.2u

* output sink
* Drive the sink from Y, so that the DAC pulse is taken by a common-source NMOS whose current
* is not limited by a bias. Its length holds Y at 0.28 V at fast, 90 mV above FB, between
* pulses at half scale. A wider or shorter sink pulls Y lower, takes that cascode further below
* its Vdsat and costs loop gain and offset at fast.
xm12 OUT Y VSS VSS sg13_lv_nmos w=16u l=0.7u ng=2 as=4.08p ad=2.72p ps=24.68u pd=16.68u

* Miller compensation, 1.8 pF with a 2.7 kOhm zero resistor
* The resistor is above 1/gm of the sink in every state of the loop, so the zero stays in the
* left half plane. A larger one lets the loop gain level off above the zero and cuts the margin
* in the pulse state when cold. The capacitor is sized for the 1 pF at SUM, which loads OUT1
* through C1.
* Salicided poly (+3100 ppm/K) in series with rppd makes the resistor about 10% lower at -40 C,
* where the pair's gm and so the plateau are highest, and 12% higher at 105 C.
xcc OUT CZ cap_cmim w=34.64u l=34.64u
xrz CZ RZM VSS rsil w=0.5u l=91.2u
xrzp RZM Y VSS rppd w=1u l=5.26u

.ends yelmon_ota1
