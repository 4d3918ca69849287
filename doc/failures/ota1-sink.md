# The folded-cascode OTA1 could not sink the DAC pulse

A folded cascode sinks at most its folding current, and only with a large swing at its input. With a
120 uA tail and 76 uA sinks, the input pair did not steer fully, the output sank about 40 uA after
10 ns, SUM rose 60 to 185 mV, and OUT1 first jumped up through C1 before it fell.

Fix: the folded cascode drives a common-source output stage, a 63 uA PMOS source and an NMOS sink whose
current is not set by any bias, so it can take the whole pulse. A 1.5 pF Miller capacitor with a
2.4 kOhm rppd in series compensates it. OUT1 now ends the pulse 4 mV short of its ideal move, against
100 mV before. A 4 pF cap at SUM was tried as well and dropped, because in series with C1 it loaded the
output stage and took the phase margin to 40 degrees at fast.
