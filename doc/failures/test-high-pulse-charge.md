# The 180 uA test reading used the pulse charge of the 20 uA test state

The transfer bench measured the DAC charge per pulse once in test mode, with TSEL low, and divided the
summing-node current of both test states by it. The charge is not the same in the two states. With
TSEL low, the eight 20 uA units of the high test current have no drain path: they sit on the gate
line with source and drain at VDD, so their whole channel tunnels into it. VBP then loses 142 nA out
of the reference diode against 92 nA with TSEL high, and the reference unit carries 12.358 uA against
12.408 uA at tt (12.091 against 12.238 uA at fast, operating points of the core and test source).
The density at 180 uA was therefore read 0.40% high at tt, about +0.41% FS, and test_current_high
printed +0.153% FS where the circuit gives -0.256% FS.

Fix: the transfer bench now reads every case from OUT1 on the first integrator, with the pulse charge
of that same case, so no charge is carried from one case to another.

The -0.256% FS that remains is an error of the normal mode, not of the test source. The external
input is absolute, while the gate current of every device on VBP in normal mode (32 nA at tt, 127 nA
at fast) comes out of the reference diode and lowers the DAC current below IREF by 0.26% at tt and
1.0% at fast. The external input then reads high by that fraction of its share of the density. The
test currents are copies of the same gate line, track the DAC current to 0.02%, and do not see it.
From the operating points, the gate line gives -0.23% FS of the -0.256% FS at tt. At fast the row
reads -1.11% FS, of which -0.90% FS comes from the gate line and -0.20% FS from the swap switch's gate
current into the input node (0.40 uA at 180 uA in normal mode). Under mismatch at tt the row reads -0.371 to -0.131% FS
(mean -0.251, sigma 0.040, 30 samples), against +0.025 to +0.261% FS from the old bench.

This is still open. It needs a change in the core (a gate line whose tunnelling current does not
pass through the reference diode), not in the bench.
