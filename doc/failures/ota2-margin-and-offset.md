# OTA2 phase margin and systematic offset

OTA2 had 48 degrees of phase margin without compensation, because its unity-gain frequency of 76 MHz sat
close to the pole at S2 and the mirror pole. 0.4 pF at its output gave 66 to 73 degrees. With a 2/2 um
load, the mirror node sat at 0.40 V while OUT2 was at 0.54 V, and S2 was off by 6 to 8 mV against the
bench's 5 mV operating-point check, because the gain is only about 30. A 4 um load keeps the offset
within 3.7 mV over the corners.
