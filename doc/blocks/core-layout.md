# Core layout

The drawn cell, yelmon_core, holds the matched devices of the converter: the input mirror's eight
input units and its output unit with their cascodes, and the eight PMOS current-source units (the
reference, five DAC units and two pedestal units) with their cascodes. layout/core.py draws it with the
kit's PCells and writes build/gds/yelmon_core.gds. Its schematic, spice/yelmon_core.spice, is the LVS
reference. The support circuits stay in the schematic cell yelmon_support.

![Core layout](../core_layout.png)

The picture shows diffusion, poly, the n-well and the first three metals, written by layout/picture.py
from the GDS of the same script.

## Floor plan

The cell is 200 um wide and 356 um tall. Each unit is one row that spans the array's width, so every
unit sees the same horizontal gradient, and the vertical order sets the matching.

| Block | Rows, bottom to top | Matching |
|---|---|---|
| Input mirror, NMOS, 120/10 units with 100/2 cascodes | dummy, mi1 to mi4, mo, mi5 to mi8, dummy | the output unit mo sits at the centroid of the eight input units |
| Current sources, PMOS, two 60/10 halves in series under an 85/2 cascode | dummy, 16 halves, dummy | each unit's two halves sit point-symmetric about the array's centre, so all eight units share one centroid |

The PMOS halves alternate between a top half (source on VDD) and a bottom half (source on the unit's
middle node) up the array, and the second eight rows repeat the first eight in reverse, so the unit of
row k has its other half in row 17 - k. The cascodes sit beside the bottom halves. Every row of matched
units has a one-finger dummy at each end, and a full dummy row closes each array at the top and the
bottom. Dummies have gate, source and drain on the rail.

A substrate tie (ptap) or a well tie (ntap) runs under every row and carries the row's rail, so no N+
area is farther than 5.9 um from a tie (LU.b allows 20 um). Metal 1 joins each device's strips to the
tie below or to metal-2 bars across the device. Each net has one metal-3 trunk in one of two channels:
the first, between the units and the cascodes, holds the gate lines IGATE and VBP, the sensed drains
MI_X and MO_X and the PMOS middle nodes. The second holds the cascode gates and the outputs. The
poly resistor that joins IREF and VBP sits above the n-well. Ports are labelled on metal 3 at the top of
their trunks, and VSS and VDD on the metal-1 spines at the left edge.

## Checks

| Check | Result | Run |
|---|---|---|
| Kit DRC (KLayout deck) | 0 errors | `signoff run signoff/core.toml` |
| LVS against spice/yelmon_core.spice | match, 142 shorted dummies dropped | the same |
| LU.b, every part of N+ within 20 um of a tie | worst 5.86 um | `make rules` (layout/rules.py) |
| Wide-metal spacing | 0 violations, nearest wide pair 0.65 um on Metal1 | the same |

## Extracted netlist in the whole-circuit benches

Magic writes one device a finger, 574 with the dummies. ngspice then spends most of a run on the
core's fingers, and a transfer run at tt took more than 8 minutes instead of 2. For the benches of
signoff/yelmon.toml, layout/merge_fingers.py joins the parallel fingers of each device back into one
multi-finger device with the summed junction areas, as the schematic writes it, and drops the shorted
dummies. Every capacitance of the extraction is kept. The kit's model gives the same current for one
120/10 device of 12 fingers as for twelve 10/10 devices, and its mismatch scales with the total gate
area, so the merge changes neither the nominal figures nor the spread. Magic also gives the poly
resistor's body a net of its own, coupled to IREF, VBP and VSS by 0.4 fF in all and with no DC path.
ngspice's transient operating point of the loop bench failed on it, so the script joins that net to
IREF, the resistor end it couples to most. signoff/core.toml simulates Magic's netlist as it is.

| Figure | Netlist | tt | slow | fast |
|---|---|---|---|---|
| mirror_ratio_change (%) | schematic, CI run before the core was drawn | 0.020 | 0.020 | 0.037 |
| mirror_ratio_change (%) | Magic's extraction, signoff/core.toml | 0.0202 | 0.0202 | 0.0466 |
| mirror_ratio_change (%) | merged extraction, signoff/yelmon.toml | 0.0202 | 0.0202 | 0.0465 |

The extracted figures come from the `.ci/run` that the README's results table gives. The rise at fast
from 0.037 to 0.047% came with the follower's current shaping in the support cell, not with the layout:
before that change the same core.toml bench on Magic's netlist gave 0.0370% at fast, as the schematic.
