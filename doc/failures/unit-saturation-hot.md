# The units' PMOS left saturation at ss, 1.08 V and 105 C

The gate_loop bench runs every corner at -40, 27 and 105 C. At ss, 1.08 V and 105 C it printed no
phase margin, because its operating-point check failed: SUM carried 3.204 uA at 0 uA in, 2.5% above
the 3.125 uA that the pedestal should give.

Cause: the pedestal units, without cascodes, carried 12.87 uA each against the reference's 12.49 uA.
VBPC came from a replica at the cascode's own current density under 130 kOhm, a drop that does not
follow the PMOS's saturation voltage as it rises with temperature. The reference's 128/8 PMOS had
0.108 V across it against 0.20 V needed, so VBP sat where a triode device passes 12.5 uA, and the
saturated pedestal units passed more. With the units' resistor at 0.22 V the stack had no room for
both the device and the cascode at that corner.

Fix: the units' resistor is 14.5 kOhm (0.18 V at tt), and VBPC comes from a 2.4/2 replica at twice
the cascode's current density under 112 kOhm, whose extra gate drop grows with temperature. At ss,
1.08 V and 105 C SUM then errs by 0.5% at 0 uA in, and the bench reports its margin (66.7 degrees at
the worst of the slow corner's six cases). The in-band noise on the schematic rose from 5.92 to
6.15 nA at tt.

A slip came with it: the 2.5 uA replica that feeds the VBNC diode kept its 88 kOhm resistor, sized
for the 0.22 V drop, so it carried 2.27 uA, VBPB fell with it, and every plain copy ran 10% low (the
supply bench read 366 uA and OTA1's margin fell to 67.8 degrees at tt). Its resistor now scales with
the units' (70 kOhm, 0.5/140 um), and the supply bench reads 398.4 uA.
