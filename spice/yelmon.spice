* yelmon top level

.subckt yelmon VDD VSS IIN IREF CLK RST TEST TSEL BIT

* input path
xtestsrc VDD VSS IIN IIN_INT TEST TSEL VBP VBPC MI_X yelmon_testsrc
xcore VDD VSS IREF VBP VBPC VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM yelmon_core
xsupport VDD VSS VBP VBNC IIN_INT IGATE MI_X MO_X MO_G STEER SUM VSS DACON DACONB HOLD HOLD
+ VBPB yelmon_support
xbias VDD VSS VBPB VBPC IB1 IB2 VCM1 VCM2 yelmon_bias

* loop filter and integrators
xota1 VDD VSS VCM1 SUM OUT1 IB1 yelmon_ota1
xfilter SUM OUT1 S2 OUT2 RST RSTB VDD VSS yelmon_loopfilter
xota2 VDD VSS VCM2 S2 OUT2 IB2 yelmon_ota2

* quantizer and DAC drive
xlatch VDD VSS VCM2 OUT2 CLKS RST Q QB yelmon_latch
xrzdrv VDD VSS CLK RST Q CLKS DACON DACONB BIT RSTB yelmon_rzdrv

* estimated wire loads of the nets that cross blocks
* SUM runs from the core array to OTA1 and C1, about 200 um of Metal2
xw_sum SUM VSS cparasitic c=40f
xw_iin IIN_INT VSS cparasitic c=40f
xw_vbp VBP VSS cparasitic c=80f
xw_vbpc VBPC VSS cparasitic c=60f
xw_out1 OUT1 VSS cparasitic c=30f
xw_out2 OUT2 VSS cparasitic c=20f
xw_vcm1 VCM1 VSS cparasitic c=30f
xw_vcm2 VCM2 VSS cparasitic c=40f
xw_clk CLK VSS cparasitic c=20f
xw_clks CLKS VSS cparasitic c=20f
xw_dacon DACON VSS cparasitic c=30f
xw_daconb DACONB VSS cparasitic c=30f
xw_q Q VSS cparasitic c=10f
xw_rst RST VSS cparasitic c=40f
xw_rstb RSTB VSS cparasitic c=40f

.ends yelmon
