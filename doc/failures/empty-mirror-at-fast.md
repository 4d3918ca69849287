# An empty input mirror leaks through its output unit at fast

The gate-line follower did not mend the fast corner at zero input. With Iin = 0 the mirror bench still
booked 3.66 uA as pedestal instead of 3.08 uA, and its ratio change at 20 uA stayed at 0.87%. At ff and
105 C a 120/10 NMOS carries about 2.5 uA at Vgs = 0 in saturation, so below about 20 uA of input no gate
voltage at or above VSS lets the eight input units run saturated: the loop pulls the input node down
and the input units into triode. The output cascode (20/2) still passes about 0.5 uA at Vgs = 0, so the
equalizer cannot pull the output unit into the same triode state, and the output unit carries its own
current into SUM. A short output cascode leaks less (30 to 80 nA) but its drain-induced barrier lowering
would make that current depend on SUM.

Fix: the pedestal comes through the mirror. Two twins of a DAC unit put 25 uA into the input node, and
the mirror divides it to the 3.125 uA pedestal, so the mirror never carries less than 25 uA and its
input units never fall below their zero-Vgs current. The separate pedestal reference, its output unit and
its equalizer are gone. A ratio error of the mirror now scales the pedestal with the signal, so it shows
as gain error and no longer as offset. At fast the mirror bench now prints a ratio change of 0.037% and
a pedestal of 3.085 uA. The extra PMOS unit adds about 1200 um^2 to VBP's gate area.
