# Wide single-finger MOS gives nonsense currents

A 160 um PMOS drawn as one finger carried 0.48 uA, while eight 20 um copies at the same bias carried
177 uA. The PSP model of the kit misbehaves far outside its per-finger width range.

Fix: every wide device is drawn with fingers of at most 10 um (ng), and its as, ad, ps and pd follow the
kit's own formulas for several fingers.
