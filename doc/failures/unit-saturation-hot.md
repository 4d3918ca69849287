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
1.08 V and 105 C the reference's PMOS keeps 0.151 V, SUM errs by 1.3% at 0 uA in, and the bench
reports its margin. The in-band noise on the schematic rose from 5.92 to 6.16 nA at tt.
