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

The cell is 206.2 um wide and 421.9 um tall (86,983 um^2). Each transistor unit is one row that
spans the array's width, so every unit sees the same horizontal gradient, and the vertical order sets
the matching. The source resistors stand side by side in one row above the transistors, where the
horizontal order sets the matching.

| Block | Rows, bottom to top | Matching |
|---|---|---|
| Input mirror, NMOS, 120/10 units with 100/2 cascodes | dummy, mi1 to mi4, mo, mi5 to mi8, dummy | the output unit mo sits at the centroid of the eight input units |
| Current sources, PMOS, two parallel 64/8 halves (ng=10 each) a unit, 20/2 cascodes | dummy, 16 halves, dummy | each unit's two halves sit point-symmetric about the array's centre, so all eight units share one centroid |
| Source resistors, two rppd 2/56 halves in series a unit and two dummy halves, standing along y in one row above the n-well at a 3.5 um pitch | left to right: dummy, dac1a, ped1a, dac2a, dac3a, refa, dac4a, ped2a, dac5a, dac5b, ped2b, dac4b, refb, dac3b, dac2b, ped1b, dac1b, dummy | each unit's b half sits at the mirror position of its a half, so all eight units have the row's centre as their centroid |

The PMOS halves alternate between an a half and a b half up the array, and the second eight rows
repeat the first eight in reverse, so the unit of row k has its other half in row 17 - k. Both
halves of a unit have their sources on the unit's source node (ref_s, dac1_s and so on) and their
drains on its cascode node (ref_c, dac1_c and so on), so LVS and the finger merge see one device of
20 fingers. The cascodes of the reference and the DAC units sit beside their b halves. The pedestal
units have no cascode and drain straight into IIN_INT, and a dummy cascode shorted to VDD stands
beside each pedestal b half to keep the cascode column the same in every second row. Every row of
matched units has a one-finger dummy at each end, and a full dummy row closes each array at the top
and the bottom. Dummies have gate, source and drain on the rail.

Each unit's resistor is two halves in series. The a half runs from VDD to the unit's mid node
(ref_r, dac1_r and so on), and the b half from the mid node to the source node. The a halves stand
in the left half of the row and the b halves in the right half, in reverse order. Counting the left
dummy as column 0, the unit in column k has its other half in column 17 - k. The dummy halves at the ends give dac1a and dac1b the
same neighbours as the inner halves. The tops of the a halves and of the left dummy sit on a
metal-1 plate that joins the VDD spine at the left edge. Below the row, a metal-2 bar joins the
bottom ends of each unit's two halves. The bars are nested, with the outer units lowest, and every
bottom end reaches its own bar through a metal-1 stub. The top end of each b half rises in metal 1
to a level of its own and taps its unit's source trunk in the first channel through a metal-2 bar.
Both ends of each dummy are on VDD. The right dummy's top reaches the plate through a metal-2 bar
above the row, and both dummies' bottoms reach the spine through a metal-2 bar below the nested
bars.

A substrate tie (ptap) or a well tie (ntap) runs under every row and carries the row's rail, so no N+
area is farther than 5.9 um from a tie (LU.b allows 20 um). Metal 1 joins each device's strips to the
tie below or to metal-2 bars across the device. Each net has one metal-3 trunk in one of two channels.
The first, between the units and the cascodes, holds the gate lines IGATE and VBP, the sensed drains
MI_X and MO_X, the eight source nodes and the six cascode nodes. Every input unit's bottom-drain bar
taps MI_X. The second channel holds the cascode gates and the outputs. The poly resistor that joins
IREF and VBP sits above the n-well at the right, below the source trunks' taps. Ports are labelled
on metal 3 at the top of their trunks, and VSS and VDD on the metal-1 spines at the left edge.

## Checks

| Check | Result | Run |
|---|---|---|
| Kit DRC (KLayout deck) | 0 errors | `signoff run signoff/core.toml` |
| LVS against spice/yelmon_core.spice | 51 devices and 13 ports match, the two dummy resistors among them | the same |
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
joins each such net to an end of its own resistor, which it finds as the resistor whose ends both
couple to the body, taking the one whose weaker end couples most. It takes a signal end before a
supply. Every half's body joins its unit's mid node, the two dummies' bodies join VDD, and the tie
resistor's body joins IREF. The dummy resistors are kept, because they carry no current with both
ends on VDD. Every capacitance of the extraction is kept, except a body's coupling to the very net it
joins. signoff/core.toml simulates Magic's netlist as it is.

| Figure | Netlist | tt | slow | fast |
|---|---|---|---|---|
| mirror_ratio_change (%) | Magic's extraction, `signoff run signoff/core.toml` | 0.0201 | 0.0201 | 0.0490 |

The transfer bench ran once on the merged extraction at tt with no mismatch samples
(`signoff sim signoff/yelmon.toml transfer --corner tt --samples 0 -j 1 --out build/signoff/transfer_tt`).
The other cells were simulated from their schematics. The other corners and the mismatch rows were
not run.

| Figure | Merged extraction, tt | Specification's limit |
|---|---|---|
| gain_error_pct (%FS) | -0.390 | met |
| offset_pct (%FS) | 0.0148 | met |
| test_current_lo_pct (%FS) | -0.0134 | met |
| test_current_hi_pct (%FS) | -0.171 | met |
