* yelmon loop filter

.subckt yelmon_loopfilter SUM OUT1 S2 OUT2 RST RSTB VDD VSS

* C1, 15 pF in six 2.5 pF plates, bottom plates on OUT1
xc1a SUM OUT1 cap_cmim w=40.82u l=40.82u
xc1b SUM OUT1 cap_cmim w=40.82u l=40.82u
xc1c SUM OUT1 cap_cmim w=40.82u l=40.82u
xc1d SUM OUT1 cap_cmim w=40.82u l=40.82u
xc1e SUM OUT1 cap_cmim w=40.82u l=40.82u
xc1f SUM OUT1 cap_cmim w=40.82u l=40.82u

* SUM load, 1 pF
* Hold SUM against the DAC's edges. OTA1's output looks like about 1 kOhm for the first 2 ns, so
* each edge moved SUM and OUT1 together by 50 to 70 mV. More than 1 pF loads OTA1's output stage
* through C1 and costs its margin at fast.
xcs SUM VSS cap_cmim w=25.82u l=25.82u

* R2, 100 kOhm in five 20 kOhm rppd units
* Draw every unit at the minimum width of 0.5 um. The strips' capacitance to the substrate
* loads S2, and at 1 um width it cost the second integrator about 10 degrees at 50 MHz.
xr2a OUT1 R2A VSS rppd w=0.5u l=39.12u
xr2b R2A R2B VSS rppd w=0.5u l=39.12u
xr2c R2B R2C VSS rppd w=0.5u l=39.12u
xr2d R2C R2D VSS rppd w=0.5u l=39.12u
xr2e R2D S2 VSS rppd w=0.5u l=39.12u

* Rz2, 60 kOhm in three units of the same kind
* Keep Rz2 in rppd. Its Rz2*C2 product sets the loop zero, and rhigh's temperature
* coefficient would move that zero out of the stable range at fast.
* Rz2 is 1.5 times the ideal-loop value of 40 kOhm, because OTA2 delivers only 0.79 to 0.85
* of the zero's step, and an effective r below about 1.3 made runs of 6 at fast.
xrz2a S2 RZA VSS rppd w=0.5u l=39.12u
xrz2b RZA RZB VSS rppd w=0.5u l=39.12u
xrz2c RZB C2T VSS rppd w=0.5u l=39.12u

* C2, 2 pF in two 1 pF plates, bottom plates on OUT2
xc2a C2T OUT2 cap_cmim w=25.82u l=25.82u
xc2b C2T OUT2 cap_cmim w=25.82u l=25.82u

* reset switch across C1
xs1n SUM RST OUT1 VSS sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1p SUM RSTB OUT1 VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset switch across C2
xs2n C2T RST OUT2 VSS sg13_lv_nmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2p C2T RSTB OUT2 VDD sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends yelmon_loopfilter
