# The transmission-gate swap switch did not open in test mode

With TEST high the swap switch's PMOS has its gate at VDD. The photocurrent, with nowhere to go, lifted
the IIN pin to about 0.19 V above VDD, and the PMOS then passed it into the input node: 1 uA at the pin
added 1 uA to the input at tt, and 198 uA of 200 uA passed (174 uA at fast). The NMOS switch that came
before had its gate at VSS in test mode and passed nothing. The case was found by working test mode
through the changed input path, with a diode standing in for the photodiode.

Fix: a 1/0.13 um NMOS shunts the pin to VSS while TEST is high, so the pin stays near 0.16 V with
200 uA and both halves of the switch stay off. The switch's NMOS went from 10/0.5 to 2/0.13 um, because
the longer device, with its lower threshold, leaked about 240 nA from the input node into the pin in
test mode at fast. With 0 and 200 uA at the pin in test mode the summing-node current now differs by
0.004 nA at tt and 0.4 nA at fast, and the shunt leaks 1.5 nA out of the pin in normal mode at fast.
These figures come from operating points of the test source, core, support and bias cells with SUM
held at VCM1.
