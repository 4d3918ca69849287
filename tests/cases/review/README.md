# Review decks for the degenerated current sources

degenerated_cells.py writes the proposed core, support, test-source and bias cells into build/review/proposed from the present generator. run_deck.py runs one deck at a corner on the present, the proposed or the built cells (variant `built`: the cells in spice/ with the proposed ports), in its own folder under build/review/runs, and prints the deck's figures.

| Deck | Figures |
|---|---|
| dc_points.sp | node voltages, unit ratios and bias currents at 0 to 200 uA |
| steer_sweep.sp | DAC current against a forced steering node |
| dac_headroom.sp | VBPC, the DAC unit's and the test units' drops against vdss, and the select switches' currents |
| test_reading.sp | static test-mode reading from the mirror output and the DAC |
| noise_split.sp | the noise bench with the supply current printed |
| mirror_eq_loop_split.sp, gate_loop_split.sp | the loop benches on either circuit |

Placeholders in braces (TEST, TSEL, IPD, IDEAL) are given on the command line as `name=value`.

The decks ran against the circuit before the change (commit ec9bc43), where "present" meant that
circuit and "proposed" the cells written from it. The generator has since taken the change, so
degenerated_cells.py no longer applies to it, and the decks are kept as the record of the review's
runs.
