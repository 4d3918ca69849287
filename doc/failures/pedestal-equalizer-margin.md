# The pedestal equalizer had 40 degrees of phase margin

The first loop-gain bench of the pedestal's Vds equalizer gave 40 degrees at tt, 43 at slow and 44 at
fast, with a crossover near 3.5 MHz: its cascode gate had no hold capacitor. A 1 pF hold capacitor, as
on the mirror's, raised it to 79 to 82 degrees. The pedestal path with its equalizer was removed later,
when the pedestal moved into the mirror (see the note on the empty mirror at fast).
