# Core layout

The drawn cell, yelmon_core, holds the matched devices of the converter: the input mirror's eight
input units and its output unit with their cascodes, and the eight PMOS current-source units (the
reference, five DAC units and two pedestal units) with their source resistors. The reference and the
DAC units have cascodes, and the pedestal units have none. layout/core.py draws it with the kit's PCells and writes build/gds/yelmon_core.gds. Its schematic, spice/yelmon_core.spice, is the LVS
reference. The support circuits stay in the schematic cell yelmon_support.

![Core layout](../core_layout.png)

The picture shows diffusion, poly, the n-well and the first three metals. It was written by
layout/picture.py from the GDS of the same script, so you run `python3 layout/picture.py` after
`make layout` to write it again.

## Floor plan

The cell is 206.2 um wide and 384.4 um tall. Each transistor unit is one row that spans the array's
width, so every unit sees the same horizontal gradient, and the vertical order sets the matching.

| Block | Rows, bottom to top | Matching |
|---|---|---|
| Input mirror, NMOS, 120/10 units with 100/2 cascodes | dummy, mi1 to mi4, mo, mi5 to mi8, dummy | the output unit mo sits at the centroid of the eight input units |
| Current sources, PMOS, two parallel 64/8 halves (ng=10 each) a unit, 20/2 cascodes | dummy, 16 halves, dummy | each unit's two halves sit point-symmetric about the array's centre, so all eight units share one centroid |
| Source resistors, rppd 2/135, lying along x above the n-well at a 3.5 um pitch | dac1, ped1, dac2, dac3, ref, dac4, ped2, dac5 | the DAC units' centroid is 0.6 pitch from the reference, and the pedestal units' is 0.5 pitch |

The PMOS halves alternate between an a half and a b half up the array, and the second eight rows
repeat the first eight in reverse, so the unit of row k has its other half in row 17 - k. Both
halves of a unit have their sources on the unit's source node (ref_s, dac1_s and so on) and their
drains on its cascode node (ref_c, dac1_c and so on), so LVS and the finger merge see one device of
20 fingers. The cascodes of the reference and the DAC units sit beside their b halves. The pedestal
units have no cascode and drain straight into IIN_INT, and a dummy cascode shorted to VDD stands
beside each pedestal b half to keep the cascode column the same in every second row. Every row of
matched units has a one-finger dummy at each end, and a full dummy row closes each array at the top
and the bottom. Dummies have gate, source and drain on the rail.

The resistors have no dummies, so the bottom (dac1) and top (dac5) resistors see an open edge on one
side. Their left ends sit on a metal-1 plate that joins the VDD spine at the left edge. The right end
of each resistor taps its unit's source trunk at its own height.

A substrate tie (ptap) or a well tie (ntap) runs under every row and carries the row's rail, so no N+
area is farther than 5.9 um from a tie (LU.b allows 20 um). Metal 1 joins each device's strips to the
tie below or to metal-2 bars across the device. Each net has one metal-3 trunk in one of two channels.
The first, between the units and the cascodes, holds the gate lines IGATE and VBP, the sensed drains
MI_X and MO_X, the eight source nodes and the six cascode nodes. Every input unit's bottom-drain bar
taps MI_X. The second channel holds the cascode gates and the outputs. The poly resistor that joins
IREF and VBP sits above the n-well at the right, below the source resistors' taps. Ports are labelled
on metal 3 at the top of their trunks, and VSS and VDD on the metal-1 spines at the left edge.

## Checks

| Check | Result | Run |
|---|---|---|
| Kit DRC (KLayout deck) | 0 errors | `signoff run signoff/core.toml` |
| LVS against spice/yelmon_core.spice | 41 devices and 13 ports match, 142 shorted dummies dropped | the same |
| Planted fault, mirror cascode drain bar on the source bar | caught by LVS (IIN_INT shorted to MI_X, SUM to MO_X) | the same |
| LU.b, every part of N+ within 20 um of a tie | worst 5.86 um | `make rules` (layout/rules.py) |
| Wide-metal spacing | 0 violations, nearest wide pair 0.73 um on Metal1 | the same |

## Extracted netlist in the whole-circuit benches

Magic writes one device a finger, 524 with the dummies. ngspice then spends most of a run on the
core's fingers, and a transfer run at tt took more than 8 minutes instead of 2. For the benches of
signoff/yelmon.toml, layout/merge_fingers.py joins the parallel fingers of each device back into one
multi-finger device with the summed junction areas, as the schematic writes it, and drops the shorted
dummies. The two halves of a PMOS unit share every terminal, so they become the schematic's single
device of 20 fingers. The eight input units of the mirror share their drain MI_X, so their bottoms
become one 960/10 device and their cascodes one 800/2 device. The kit's model gives the same current
for one device of many fingers as for the fingers apart, and its mismatch scales with the total gate
area, so the merge changes neither the nominal figures nor the spread of the sum.

Magic also gives every poly resistor's body a net of its own, coupled only through capacitance and
with no DC path, on which ngspice's transient operating point of the loop bench failed. The script
joins each such net to the net that touches a device and couples to it most, taking a resistor end
before a supply. The eight source resistors' bodies join their own source nodes and the tie
resistor's body joins IREF. Every capacitance of the extraction is kept, except a body's coupling to
the very net it joins. signoff/core.toml simulates Magic's netlist as it is.

| Figure | Netlist | tt | slow | fast |
|---|---|---|---|---|
| mirror_ratio_change (%) | Magic's extraction, `signoff run signoff/core.toml` | 0.0201 | 0.0201 | 0.0487 |

The transfer bench ran once on the merged extraction at tt with no mismatch samples
(`signoff sim signoff/yelmon.toml transfer --corner tt --samples 0 -j 1`). The other cells were
simulated from their schematics. The other corners and the mismatch rows were not run.

| Figure | Merged extraction, tt | Specification's limit |
|---|---|---|
| gain_error_pct (%FS) | 0.51 | met |
| offset_pct (%FS) | 0.193 | met |
| test_current_lo_pct (%FS) | -0.014 | met |
| test_current_hi_pct (%FS) | -0.186 | met |
