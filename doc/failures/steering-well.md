# The steering pair in its own well moved the DAC charge

The steering pair's n-well was joined to STEER to remove its body effect. STEER fell by 75 mV at slow
(0.579 to 0.504 V), which gave the degenerated units' cascodes that much more headroom.

The DAC charge per pulse then moved: the dac_charge bench on the schematic gave -0.48, +0.56 and
-2.12% at tt, slow and fast, and the transfer bench a gain error of +2.37 %FS at fast, past the
specification's 1.5 %FS.

Cause: the gate swing of each switch couples through its channel and well capacitance into STEER,
which the well now joins, so STEER steps at every edge (7.2 mV at tt) and the cascodes' drains with it.

Fix: the pair is back in the VDD well. The cascode's headroom at slow comes from the replica VBPC
instead (0.150 V across the cascode and 0.113 V across the device at slow with STEER at 0.58 V).
