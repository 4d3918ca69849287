* yelmon clock, RZ gating and DAC drive
.subckt yelmon_rzdrv VDD VSS CLK RST Q CLKS DACON DACONB BIT RSTB

* clock input inverter, small so the pin sees little load
XI1N CLKN CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P CLKN CLK VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* buffered clock for the gate and the strobe
XI2N CLKD CLKN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2P CLKD CLKN VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* strobe driver for about 10 fF of latch clock gates and 10 fF of wire, edges under 100 ps
XSN CLKS CLKD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP CLKS CLKD VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* reset inverter, also drives the loop filter switch gates
XRN RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRP RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pulse gate PULSEB = not(Q and CLKD and RSTB)
* CLKD sits at the top of the stack because Q and RSTB settle long before its edge
* NMOS 1.5 um against the three-high stack
XG1N PULSEB CLKD G1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG2N G1 Q G2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG3N G2 RSTB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XG1P PULSEB CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG2P PULSEB Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG3P PULSEB RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DACON chain, three stages tapered by about 3 into the steering gate (about 0.25 pF with its wire)
XA1N PULSE PULSEB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA1P PULSE PULSEB VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XA2N DACONN PULSE VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XA2P DACONN PULSE VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u
XA3N DACON DACONN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XA3P DACON DACONN VDD VDD sg13_lv_pmos w=15u l=0.13u ng=2 as=5.1p ad=2.85p ps=31.36u pd=15.76u

* DACONB = PULSEB and DACONN, in two stages against three for DACON
* It falls one stage before DACON rises and rises one stage after DACON falls, so the lows
* overlap by about one gate delay at both edges. DACONN is used rather than DACON itself,
* which would add an inverter and the slow steering-gate edge to the trailing overlap.
* NMOS 4 um so the trailing overlap is no longer than the leading one
XB1N DACONBN PULSEB B1 VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2N B1 DACONN VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS 4 um on PULSEB, its rise sets the leading overlap equal to the trailing one
XB1P DACONBN PULSEB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS 3 um on DACONN, which never leads an edge
XB2P DACONBN DACONN VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* DACONB driver, NMOS 7 um and PMOS 21 um against 10 and 15 um in the DACON driver
* The skew delays its fall and speeds its rise, so that both steering gates are low together only
* briefly at each edge; the rzdrv bench prints the shortest overlap, 33 ps at typical.
XB3N DACONB DACONBN VSS VSS sg13_lv_nmos w=7u l=0.13u as=2.38p ad=2.38p ps=14.68u pd=14.68u
XB3P DACONB DACONBN VDD VDD sg13_lv_pmos w=21u l=0.13u ng=3 as=5.04p ad=5.04p ps=29.44u pd=29.44u

* BIT buffer, small first stage to keep the load on Q low, second sized for 25 fF
XC1N QN Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC1P QN Q VDD VDD sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XC2N BIT QN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2P BIT QN VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends yelmon_rzdrv
