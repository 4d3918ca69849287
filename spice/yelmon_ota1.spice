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
* Set VBNC with a cascode replica over a triode device, so that the folding nodes track the
* sinks' Vdsat over the corners.
xmb3 VBNC VBT VDD VDD sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmb4 VBNC VBNC NCX VSS sg13_lv_nmos w=1.25u l=0.3u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb5 NCX VBNC VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS cascode gate bias
xmb6 VBPC IB1 VSS VSS sg13_lv_nmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u
xmb7 VBPC VBPC PCX VDD sg13_lv_pmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmb8 PCX VBPC VDD VDD sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail, 120 uA
* Keep the tail wide, so that it stays saturated with INN at 0.50 V at slow and cold.
xmt TAIL VBT VDD VDD sg13_lv_pmos w=400u l=1u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* input pair
* Use a wide pair near weak inversion, so that the source-gate drop stays below 0.5 V at slow.
* Its wells are tied to the tail node to remove the body effect.
xm1 FA INP TAIL TAIL sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xm2 FB INN TAIL TAIL sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* folding current sinks, about 76 uA each
xm3 FA IB1 VSS VSS sg13_lv_nmos w=32.9u l=1u ng=6 as=7.896p ad=6.251p ps=46.75u pd=35.18u
xm4 FB IB1 VSS VSS sg13_lv_nmos w=32.9u l=1u ng=6 as=7.896p ad=6.251p ps=46.75u pd=35.18u

* NMOS cascodes
xm5 MD VBNC FA VSS sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xm6 OUT VBNC FB VSS sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* low-voltage cascode mirror load, about 16 uA each at rest
xm7 PA MD VDD VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm8 PB MD VDD VDD sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm9 MD VBPC PA VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm10 OUT VBPC PB VDD sg13_lv_pmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* output compensation, 1 pF
* Add this cap because SUM carries little capacitance of its own, and C1 alone leaves the
* output pole too high for 60 degrees.
xcc OUT VSS cap_cmim w=25.82u l=25.82u

.ends yelmon_ota1
