* yelmon first integrator OTA

.subckt yelmon_ota1 VDD VSS INP INN OUT IB1

* bias reference diode, 12.5 uA in from IB1
xmb0 IB1 IB1 VSS VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* tail gate bias, 12.5 uA through a PMOS diode
* Keep the copy narrower than the reference diode, because its drain sits near 0.77 V and
* drain-induced barrier lowering adds about 20% at L = 1 um.
xmb1 VBT IB1 VSS VSS sg13_lv_nmos w=4.2u l=1u as=1.428p ad=1.428p ps=9.08u pd=9.08u
xmb2 VBT VBT VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.28u pd=41.52u

* NMOS cascode gate bias
xmb3 VBNC VBT VDD VDD sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb4 VBNC VBNC NCX VSS sg13_lv_nmos w=1.25u l=0.3u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb5 NCX VBNC VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS cascode gate bias
xmb6 VBPC IB1 VSS VSS sg13_lv_nmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb7 VBPC VBPC PCX VDD sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmb8 PCX VBPC VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail, 80 uA
xmt TAIL VBT VDD VDD sg13_lv_pmos w=260u l=1u ng=26 as=51.4p ad=49.4p ps=284.2u pd=270.4u

* input pair, INN on the mirror side so the first stage does not invert from INN
xm1 FA INN TAIL TAIL sg13_lv_pmos w=120u l=0.5u ng=12 as=25.4p ad=22.4p ps=142.2u pd=124.8u
xm2 FB INP TAIL TAIL sg13_lv_pmos w=120u l=0.5u ng=12 as=25.4p ad=22.4p ps=142.2u pd=124.8u

* folding current sinks, about 55 uA each
xm3 FA IB1 VSS VSS sg13_lv_nmos w=24u l=1u ng=4 as=5.4p ad=4.8p ps=32.5u pd=26.7u
xm4 FB IB1 VSS VSS sg13_lv_nmos w=24u l=1u ng=4 as=5.4p ad=4.8p ps=32.5u pd=26.7u

* NMOS cascodes
xm5 MD VBNC FA VSS sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm6 Y VBNC FB VSS sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* low-voltage cascode mirror load
xm7 PA MD VDD VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm8 PB MD VDD VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm9 MD VBPC PA VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm10 Y VBPC PB VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* output stage, 60 uA PMOS source and an NMOS sink driven from Y
xm11 OUT VBT VDD VDD sg13_lv_pmos w=200u l=1u ng=20 as=37p ad=34p ps=237u pd=220u
xm12 OUT Y VSS VSS sg13_lv_nmos w=20u l=0.5u ng=2 as=5.1p ad=3.4p ps=30.7u pd=20.7u

* Miller compensation
xcc OUT CZ cap_cmim w=31.6u l=31.6u
xrz CZ Y VSS rppd w=1u l=5u

.ends yelmon_ota1
