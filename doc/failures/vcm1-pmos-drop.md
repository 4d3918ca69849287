# VCM1 from a PMOS drop leaves the mirror's range at slow

VCM1 was planned one PMOS gate-source drop below VDD. A diode sized for 0.43 V at tt gives 0.30 V at slow
and 0.58 V at fast (bench vcm1_drop), so SUM would sit below the mirror's 0.35 V at slow, and the
ripple takes it lower still.

Fix: VCM1 and VCM2 are taps of an rppd string across the supply, at 0.35 and 0.45 of VDD (0.378, 0.420
and 0.462 V for VCM1 at slow, tt and fast). The lowest and highest SUM voltage of the loop run are rows of
the project.
