# Junction areas written in the wrong unit

The first bias block gave its devices as=34u, which ngspice reads as 34e-6 m^2, a million times the
intended 34 um^2. The OTA bias copies then delivered 9.97 uA instead of 12.5 uA.

Fix: junction areas are written in p (1p is 1 um^2) and perimeters in u, as the kit's own formulas give.
