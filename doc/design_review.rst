Design review
=============

The plan was reviewed twice before and during the first circuit, the first circuit once on its
benches, and each later change of the architecture once apart from its design. These
tables keep each finding with its failing case, its severity, the fix, and the run that covers it. "Shown closed" means the covering
run was made on the schematic and met its limit. Figures come from the schematic at the corner named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - R1
     - Rz2 in rhigh takes r = Rz2*C2/T to 0.84 at fast, where the loop limit-cycles.
     - Fatal
     - R2 and Rz2 in rppd, Rz2*C2 = 80 ns (40 kOhm, 2 pF), R2*C2 = 200 ns (100 kOhm).
     - Loop bench at every corner, with OUT1 and OUT2 extremes. Met at tt and slow (0.00% FS), missed
       at fast (+1.46% FS), listed. The model sweep of r and the fast, hot, 1.08 V crossing are not
       run yet.
   * - R2
     - At fast the planned mirror overdrives leave the output cascode in triode at 0.35 V.
     - Fatal
     - Mirror bottoms 120/10 um (1200 um^2), cascodes 100/2 um, and a Vds equalizer on the output
       cascode's gate. VCM1 is a fraction of VDD (second review, case 2).
     - Mirror bench at every corner. Met at tt and slow. Missed at fast (ratio change 0.289%), listed.
   * - R3
     - Flicker noise of small DAC and reference units takes SNDR to 75.0 dB.
     - Serious
     - DAC and reference units 1200 um^2, pedestal chain at least 170 um^2, mirror units 1200 um^2.
     - Model bench (sndr row). Not built; listed.
   * - R4
     - A 10 MOhm shunt on the IREF source makes every bias 0.4% high.
     - Serious
     - The IREF source has 1 GOhm and 1 pF, and every bench prints the IREF current it delivered.
     - Every bench prints iref_ua; 12.500 to 12.501 uA in every run made.
   * - R5
     - Reset leaves OUT1 at VCM1, 0.13 V below its running mean, which costs -0.30% FS.
     - Serious
     - Budgeted in the function row. The model must start from the same reset state.
     - Agreement bench. Not built; listed.
   * - R6
     - The phase-margin benches have no DC operating point, so OTA1 rails and the margin flatters.
     - Serious
     - A bench-only DC servo and a balancing current. The bench prints the operating-point errors
       and prints the margin only when they are within 10 mV (output) and 5 mV (input).
     - ota1_loop and ota2_loop benches. Shown closed: 74.4 to 92.6 deg (OTA1) and 63.3 to 67.5 deg
       (OTA2) over the three corners.
   * - R7
     - The pulse is the CLK high time, so a 49/51% tester clock reads -2% FS of gain.
     - Serious
     - The datasheet requires a duty cycle of 50 +- 0.1%.
     - Transfer case with high times of 24.9 and 25.1 ns. Not built yet.
   * - R8
     - With R2*C2 = 100 ns, OUT2 leaves OTA2's range after reset.
     - Minor
     - R2*C2 = 200 ns.
     - Loop bench prints the OUT2 extremes. Agreement runs at 10% and 90% are not built.
   * - R9
     - OTA1 needs more than its budget, and a photodiode returned through VDD would read 200 uA high.
     - Minor
     - OTA1 budgeted at 180 uA; as built, with its output stage, it takes about 195 uA. The photodiode
       model returns to its own source in every bench.
     - Supply bench. Shown closed: 377.9 uA at tt against 400 uA.
   * - R10
     - A 530-clock loop run costs about 9 minutes of one core.
     - Minor
     - Benches save only what they measure. The first loop run's CPU time is in the README.
     - CI log. The first loop run at tt took 417 s of wall time in the CI run that the README's
       results give; the whole spec check took 970 s on 8 cores.
   * - R11
     - An NMOS swap switch has no drive at slow.
     - Minor
     - One NMOS of 200/1 um (L = 1 um for a low threshold), 20 fingers.
     - pin_voltage row at slow: 0.331 V at 200 uA.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 1
     - The mirror's gate line (about 100 pF) is charged by the photocurrent, and its square-root law
       puts a second harmonic into the mirrored current that the SNDR model cannot see.
     - Serious
     - None yet. Held in simulation: bench mirror_sine gives -62.9 dBc of second harmonic at 19 kHz
       at tt, against -74.5 dBc from the static transfer. A buffered or smaller gate line is needed,
       and the loop model must carry the gate-charging current.
     - Row mirror_harmonic (at most -80 dBc). Missed; listed.
   * - 2
     - VCM1 one PMOS drop below VDD falls to about 0.30 V at slow, below the mirror's range.
     - Serious
     - Held in simulation: bench vcm1_drop gives 0.30 V at slow and 0.58 V at fast for a drop sized
       for 0.43 V at tt. VCM1 and VCM2 are taps of an rppd string at 0.35 and 0.45 of VDD.
     - Rows sum_low (at least 0.35 V, every corner) and sum_high (at most 0.50 V at slow) on the loop
       bench.
   * - 3
     - The integrators' finite speed acts as excess loop delay and can use up the loop's margin.
     - Fatal
     - Held in simulation: the first whole-circuit run at tt limit-cycled with growing runs of equal
       bits. The OTAs were redesigned for speed (see the failure note on integrator lag). The loop
       model with the OTAs' simulated response is not built.
     - Loop bench at every corner; model/loop_lag.py for the budget of lags.
   * - 4
     - No bench runs test mode, and the test currents have no accuracy budget.
     - Serious
     - Test mode through the whole circuit at tt (row test_mode). The test currents are held to
       0.1% FS at 20 uA and 0.2% FS at 180 uA of the external input's reading, at every corner and
       under mismatch. The test units' gates leave VBP in normal mode.
     - Rows test_mode, test_current_low, test_current_high and their mismatch rows.

Third review
------------

The first whole circuit was reviewed on its benches. Figures are from the schematic at the corner
named, from the runs given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 3.1
     - The function row's mean error at fast (+1.46% FS) comes from the static transfer. At fast
       the transfer bench printed a pedestal of 3.72 uA, a mirror output of 2.06 uA at 20 uA and
       21.71 uA at 180 uA, and 1521 fC of DAC charge. Operating points at fast showed three causes.
       With no input the gate line fell to 6.6 mV and the equalizer could not follow, so the mirror's
       output unit carried 0.64 uA that was booked as pedestal. At 20 uA the input bottoms sat at a
       Vds of 68 mV, 8 mV from the output's, a ratio error of 4.2%. The NMOS swap switch tunnelled
       about 1 uA of gate current into the input node.
     - Serious
     - The mirror's gate line is driven by a source follower from the input node, which keeps the input
       units' drains above the gate line, and the pedestal comes through the mirror, which never runs
       below 25 uA (4.6). The swap switch is a transmission gate with a pin shunt in test mode (4.3).
       Two more causes lay in the DAC. Its pulse lost 1.7 to 2.1% of its charge to the dump node,
       because the steering node rose at each pulse: the dump node is now held at SUM. VBP's gate
       tunnelling leaves the DAC 1.1% below IREF at fast: open (section 5).
     - Transfer bench at fast: gain error +0.97% FS and offset +0.03% FS (rows gain_error_corners and
       offset_corners); mirror bench at fast: ratio change 0.037%, pedestal 3.085 uA. Loop bench at
       fast: +0.24% FS (row function). Met.
   * - 3.2
     - OTA2's gain of about 7 at fast shortens the loop zero's proportional step. The bitstream at
       half scale had runs of up to 6 equal bits at fast, and OUT1 swung from 0.35 to 0.85 V.
     - Serious
     - OTA2 stays a five-transistor OTA. Its loaded gain into Rz2 and the virtual ground at S2 is only 5
       to 7, and doubling its current raises its output conductance as much as its transconductance.
       Rz2 went from 40 to 60 kOhm, so the loop zero's step reaches the latch at about its planned size,
       a 1 pF capacitor holds SUM at the DAC's edges, OTA1's Miller capacitor is 1.8 pF, and OTA2's
       output capacitor 0.27 pF.
     - Row run_length (at most 5 equal bits at half scale): 3, 4 and 4 at tt, slow and fast. OUT1 at fast
       0.42 to 0.78 V. Rows ota1_phase_margin and ota2_phase_margin met. Met.
   * - 3.3
     - A monitor is used untrimmed over its whole range, but gain error and offset were judged at
       typical alone.
     - Serious
     - Project rows gain_error_corners and offset_corners hold the nominal gain error within
       1.5% FS and the offset within 0.5% FS at slow and fast.
     - Transfer bench: gain error -0.36% FS (slow) and +0.97% FS (fast), offset -0.08% FS (slow) and
       +0.03% FS (fast). Met.
   * - 3.4
     - The transfer bench held SUM with an ideal source in place of OTA1.
     - Serious
     - The transfer bench holds SUM with OTA1 and C1, released from the loop filter's reset, and
       reads the pulse charge and the input current from OUT1's steps, where C1 cancels.
     - Transfer bench at three corners and 30 samples. On the first circuit it agreed with the old
       bench within 0.003 to 0.04% FS where the old one was right. Met.
   * - 3.5
     - The photocurrent charged the mirror's 100 pF gate line, a second harmonic of about
       C*w*Vov*a/(8*I0), -62.9 dBc at 19 kHz. Gate tunnelling into VBP leaves the reference unit's
       drain short of IREF (12.47 uA at tt, 12.38 uA at fast), so the DAC reads low by the same ratio.
     - Serious
     - A source follower drives the mirror's gate line, with a 25 pF feedforward capacitor for its loop.
       A driver for VBP was designed and left out (section 5), so VBP's tunnelling stays open.
     - Row mirror_harmonic: -80.6 dBc at tt, -83.0 at slow, -71.8 at fast, missed at fast and listed
       (4.1). Rows test_current_high and test_current_high_mismatch carry the DAC's shortfall: missed,
       listed.
   * - 3.6
     - The two Vds equalizers are feedback amplifiers, and no bench showed their stability.
     - Serious
     - Loop-gain benches by Tian's method, the probe on a net between the support cell and the core: the
       gate-line driver (photodiode 2 and 20 pF, 20 to 200 uA) and the mirror's equalizer. The
       pedestal's equalizer left with the NMOS pedestal. The dump hold amplifier has no bench yet
       (6.1).
     - Rows gate_driver_phase_margin (66.1 to 72.6 deg) and mirror_equalizer_phase_margin (78.8 to
       82.6 deg) at every corner. Met. The dump hold amplifier is listed.
   * - 3.7
     - The 180 uA test current read +0.153% FS high against the external input at tt, cause not
       found.
     - Minor
     - Found. The old bench used the pulse charge of the TSEL = 0 state for the TSEL = 1 case, while with
       TSEL low the eight idle 20 uA units tunnel 50 nA more into VBP, which read the 180 uA case
       0.41% FS high. The bench now reads each case with its own charge. The real error, -0.27% FS at
       tt, is normal mode's DAC shortfall from VBP's tunnelling, which the absolute external input
       does not share.
     - Rows test_current_high (-0.27, -0.20 and -1.00% FS) and test_current_high_mismatch (-0.39 to
       -0.16% FS). Missed; listed.
   * - 3.8
     - The front end's noise leaves no margin for the SNDR. The noise bench (.noise, DAC once on
       the dump node and once on SUM, its share weighted by its 0.25 on-time) gave 8.1 nA rms in band
       at tt and 9.9 nA at fast for the first circuit, against 6.3 nA for the whole 75 dB. The
       reference unit's noise, which the five DAC units copy coherently, was 72% of the noise power
       with the DAC on SUM, and the mirror's output unit 55% with it on the dump node.
     - Serious
     - A noise bench (.noise of the front end with OTA1, C1 and a DC servo, DAC once on the dump node and
       once on SUM) and its row at 4.5 nA. Two attempts are recorded in the note on the front end's
       noise: more overdrive in the PMOS units (8.0 to 7.1 nA at tt), and source degeneration of the
       core's PMOS units (5.9 nA at tt, not adopted because every copy of VBP must follow).
     - Row front_end_noise: 8.05, 7.89 and 8.24 nA at tt, slow and fast. Missed; listed.

Review of the changed input path
--------------------------------

The input path was changed during the third review: a source follower drives the mirror's gate line,
with a 25 pF feedforward capacitor, the pedestal comes from two PMOS twins of a DAC unit through the
mirror, the swap switch became a transmission gate, and the support circuits moved into their own cell.
The change was reviewed apart from its design, from the specification, the plan and a description of
the change alone, and the cases below were worked on the schematic with hand decks and the project's
benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 4.1
     - A -6 dBFS sine at 19 kHz with a 2 pF photodiode gives -72.2 dBc of second harmonic at fast,
       against -80 dBc. The static transfer gives -89 dBc, so it is dynamic: the feedforward
       capacitor carries the follower's Vgs swing, which the body effect ties to the gate line, and
       the follower's sink runs in triode at fast (6.0 uA at 0.066 V, 8.0 uA at 200 uA).
     - Fatal
     - None yet. A flipped voltage follower would hold the follower's current and so its Vgs.
     - Row mirror_harmonic: -80.6 dBc at tt and -82.8 dBc at slow, missed at fast; listed.
   * - 4.2
     - With a 20 pF photodiode the input node still moves with the gate line (0.357 to 0.448 V over
       50 to 150 uA at fast), and its capacitance takes C*dV/dt from the mirrored current: -64.9 dBc
       at fast, -69.7 at tt, -72.1 at slow.
     - Serious
     - None yet. A regulated input node would hold it. The datasheet gives the harmonic for a 2 pF
       photodiode.
     - Review's hand decks only; no row. Listed.
   * - 4.3
     - In test mode the transmission gate's PMOS, its gate at VDD, passed the photocurrent: the pin
       floated to VDD + 0.19 V, and 198 of 200 uA reached the input at tt.
     - Serious
     - A 1/0.13 um NMOS shunts the pin to VSS in test mode, and the switch's NMOS became 2/0.13 um.
     - Operating points: 0 and 200 uA at the pin in test mode move the summing-node current by
       0.004 nA at tt and 0.4 nA at fast; the shunt leaks 1.5 nA in normal mode at fast.
   * - 4.4
     - The input path's own noise is 4.1 nA at tt, about 1.5 times the plan's mirror and pedestal
       budget, so with the plan's DAC figure the SNDR budget at tt has no margin against the
       second harmonic.
     - Serious
     - The noise bench now measures the DAC instead of taking the plan's figure, and its row holds
       the total to 4.5 nA. The harmonic row is not tightened.
     - Row front_end_noise. Missed; listed.
   * - 4.5
     - The function row misses at fast (+1.71% FS at 100 uA). The mirror's output in the running loop
       matches its DC value, while the DAC's charge per pulse is 2.1% below what its current gives,
       and its current 1.08% below IREF.
     - Serious
     - Two faults of the DAC, not of the changed path: the steering node's charge, mended by holding the
       dump node at SUM (section 6), and VBP's gate tunnelling (section 5, open).
     - Row function: -0.24, 0.00 and +0.24% FS at tt, slow and fast. Met.
   * - 4.6
     - The specification has a fixed NMOS cascode unit sink the pedestal. The changed path feeds
       25 uA from two PMOS twins of a DAC unit into the mirror's input, whose NMOS cascode output unit
       sinks the pedestal with the signal.
     - Serious
     - Recorded as a departure in the README, with its reason: at fast a 120/10 NMOS unit carries
       about 2.5 uA at Vgs = 0, so an empty mirror cannot hold its input units saturated, and its
       output unit then carries about 0.5 uA of its own.
     - Mirror bench at fast: pedestal 3.085 uA, ratio change 0.037%. Open for acceptance.
   * - 4.7
     - At power-up, while VBNC is still low, the follower lifts the gate line to 1.06 V at slow; the
       input node collapses and the line can only fall through the 7.5 uA sink. The mirror output is
       within 0.1% FS 13.4 us after a 1 us ramp of VDD and IREF at slow, 10.5 us at fast.
     - Minor
     - The datasheet asks for 20 us after power-up before RST is released, and the own row
       power_up_settling holds the mirror output's settling to that time.
     - power_up bench, row power_up_settling (20 us). Met.
   * - 4.8
     - At fast the input cascodes run in triode below about 50 uA (6 mV across them at 0 uA), and the
       follower's sink loses 25% of its current.
     - Minor
     - None. No row fails from it: the equalizer holds the output unit at the input units' drain
       voltage, and the loop's gain at 0 uA is still 28.7 dB.
     - Rows mirror_ratio_change and gate_driver_phase_margin at fast.

Review of the DAC gate-line driver
----------------------------------

A source follower from IREF to VBP, with rhigh sink and series resistors, a 30 pF feedforward
capacitor and a start-up pull-down, was designed to take VBP's gate tunnelling current off the
reference unit's drain. It was reviewed apart from its design, with the cases below worked on the
schematic. The driver was left out of the circuit (doc/failures/vbp-driver-not-built-in.md), so these
findings close by its removal, and the fault it was meant to mend stays open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 5.1
     - In test mode at ff, 1.08 V, 105 C the line's leakage across the resistors cuts the follower
       off, and IREF falls to 0.204 V (bcs) or 0.11 to 0.15 V (wcs), at or below the reference
       source's 0.2 V compliance.
     - Serious
     - Driver left out.
     - Review's hand decks. Closed by the removal.
   * - 5.2
     - When TEST rises at slow, the test units' gate line, parked at VDD, dumps its charge onto VBP,
       IREF is pinned near ground, and every copy of VBP stays 20 to 80% low for about 0.5 ms (1%
       after 672 us, against 17.6 us with the diode connection).
     - Serious
     - Driver left out. Parking the test units' line on a copy of VBP would remove the charge step
       for any driver.
     - Review's hand decks. Closed by the removal.
   * - 5.3
     - The driver makes the reference self-biased through resistors with a start-up device, and no
       CI bench shows its start-up; the benches' ideal IREF source drags IREF below ground and hides
       it. With a compliance-limited source, power-up at slow took 510 us to settle within 0.05%.
     - Minor
     - Driver left out.
     - Closed by the removal.
   * - 5.4
     - The whole-circuit loop bench at slow stopped at 18.9 us with "timestep too small" at the IREF
       node, which the driver leaves nearly floating.
     - Serious
     - Driver left out.
     - Loop bench at slow. Without the driver the loop bench at slow completes: 0.00% FS, SUM 0.366 to
       0.427 V.

Review of the held dump node
----------------------------

The dump switch now drains into a node that a two-stage amplifier in the support cell holds at SUM's
voltage (2.5 uA tail, 4/1 PMOS pair in its own well, 2/0.5 NMOS load, 50/0.5 sink to DUMP, 2.5 uA
standing current, 0.1 pF Miller capacitor). It was reviewed apart from its design, with the cases below
worked on the schematic with the dac_charge bench and hand decks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 6.1
     - The amplifier is a feedback loop, and no bench or row of the project shows its margin. The
       56 to 82 degrees come from an .ac hand deck.
     - Serious
     - The held node and the pair's sensing gate are ports of the support cell (HOLD and
       HOLD_SENSE), which every other bench and the top level join. In the pulse state the margin
       was 54.8 degrees at tt, so the Miller capacitor now has 40 kOhm of rppd in series.
     - dump_hold_loop bench, row dump_hold_phase_margin: 70.5, 78.3 and 80.8 degrees at tt, slow and
       fast (pulse state, the worse). Met.
   * - 6.2
     - The loop bench's bitstream measurement counted an aborted transient, which ngspice pads with
       zeros to its stop time, as if it were measured (density 0.3535 at slow).
     - Serious
     - The loop deck records where its transient ended, and the measurement refuses a run that ended
       before the last bit it counts. signoff also voids a run that ngspice reports as failed.
     - Known-answer tests test_aborted_run_fails and test_run_ending_after_last_bit_passes.
   * - 6.3
     - At ff, 1.08 V, 105 C the loop does not stay closed through the pulse: the sink's gate sits near
       30 mV, the held node is still 99 mV below SUM at the trailing edge, and the steering node
       overshoots by 100 mV and settles within 25 ns. The charge per pulse is still within 0.14%.
     - Minor
     - None. The failure note no longer claims that the loop stays closed while the pulse is on.
     - Review's hand decks; dac_charge bench at that corner in doc/crossings.md.
   * - 6.4
     - The amplifier's offset becomes gain error at fast: 17 mV (3 sigma, from the kit's mismatch
       figures) moves the charge per pulse from +0.04% to -0.36% or +0.49% at fast, against +0.11% at
       tt, where the mismatch row is judged.
     - Minor
     - The NMOS load is 2/2 um: 9.6 mV at 3 sigma (30 hand mismatch runs at tt), against 20.8 mV.
     - Review's hand decks. The offset's effect at fast is still judged by no row. Listed.
   * - 6.5
     - The steering note still gave the supply current before the savings (403.2 uA).
     - Minor
     - Note corrected: 396.9 uA at tt.
     - Supply bench at tt.

Review of the gate-line follower's current shaping
--------------------------------------------------

The mirror's second harmonic was -72.7 dBc at fast. A branch in the support cell now shapes the
follower's current: a 5/10 device gx, its gate on a replica of one mirror unit at 0.625 uA and its source
on IGATE through 25 kOhm, adds six times its current to a 960/10 sink, so the follower's current falls
as the input rises and the feedforward capacitor carries a harmonic current that cancels the input
node's other capacitance. The change was reviewed apart from its design, with the gate_loop and
mirror_sine benches changed by hand and hand decks on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 7.1
     - At ff and -40 C with 0 to 5 uA in, the gate-line loop had 58.4 degrees (61.8 before the change),
       because the branch's positive feedback lowers the follower's effective transconductance where
       its current is largest. The row swept only 20, 100 and 200 uA at each corner's own temperature.
     - Serious
     - The feedforward capacitor is 30 pF instead of 25 pF. The gate_loop bench now sweeps 0, 5, 20,
       100 and 200 uA, and its row runs each corner's process and supply at -40, 27 and 105 C.
     - gate_loop bench: worst 62.1 degrees (ff, 1.32 V, -40 C, 2 pF). Met. Harmonic with 30 pF:
       -84.2, -89.8 and -86.3 dBc at tt, slow and fast.
   * - 7.2
     - With a 20 pF photodiode the harmonic is -71.1 dBc at fast (-63.5 before the change) and -75.6 at
       tt, which the harmonic row, at 2 pF, does not judge.
     - Minor
     - None. The photodiode's own capacitance dominates there.
     - Review's runs of mirror_sine at 20 pF. Listed.
   * - 7.3
     - Under mismatch at tt (14 samples) the harmonic spreads from -79.2 to -92.2 dBc, with 2 samples
       above -80. Before the change 6 of 12 samples missed, so the spread comes from the mirror.
     - Minor
     - None. The harmonic row judges the nominal circuit.
     - Review's mismatch runs of mirror_sine. Listed.
   * - 7.4
     - Outside the change: in test mode at slow, with 200 uA still driven into the IIN pin, the output
       reads 7.69 uA instead of 5.58 (TSEL low), so the pin shunt does not hold the pin at slow.
     - Minor
     - None yet. It matters only if the laser lights the photodiode during a production test.
     - Review's hand deck. Listed.
   * - 7.5
     - The mirror_sine bench's correlation window started at a time printed to six digits, so the
       mean output current leaked into the harmonics (a floor near -87 dBc).
     - Minor
     - The bench removes the mean before it correlates.
     - mirror_sine bench. The circuit before the change then reads -72.7 dBc at fast.

Review of the loop model and the test counter
---------------------------------------------

The loop model, the block runs that give its parameters, its SNDR and agreement benches, the test
counter with its Icarus benches and flow script, and the planted faults of the model and the counter
were reviewed apart from their design, from the specification and the sources. The model and the
counter were run in Icarus with the block parameters at tt, and the block runs once at tt on a copy
with the zero-resistor fault. The flow was not run in the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 8.1
     - The sink's bow was counted twice: its gain and offset came from the line through 20 and 180 uA,
       which already meets both points, and the model added the parabola's quadratic term on top, so
       the sink read 4.33 nA high at 180 uA (+0.017% FS).
     - Minor
     - The parameter file holds the parabola's own three coefficients.
     - model and agreement benches. Fixed.
   * - 8.2
     - A counter whose reset left its state and timer alone passed both counter benches, because the
       stream was held at 0 while the bench checked that the counter stayed idle after a reset.
     - Minor
     - The reset inside the window now drives ones through and after the reset, and the bench waits
       4200 clocks with START low before it requires COUNT 0 and DONE low.
     - counter bench; the mutant above now prints 1 failure. Fixed.
   * - 8.3
     - The model's pattern of bits differs from the circuit's: at tt and 50% the circuit's runs of ones
       of 1, 2 and 3 bits are 28, 62 and 29 in 512 clocks against 110, 59 and 4 in the model, and the
       circuit's switching energy lies lower (2.5 to 6 MHz). The means agree. Slowing the model's OTA2
       to 25 MHz reproduces the circuit's runs and moves the SNDR from 73.75 to 73.49 dB.
     - Minor
     - The cause is not found (candidates: SUM's jump at each DAC edge, the pulse's end after the
       falling edge). The agreement bench prints both streams' transitions, so the difference stays
       visible.
     - agreement bench, model_transitions and circuit_transitions. Closed by cases 9.6 to 9.8 below.
   * - 8.4
     - A negative noise fit (a share that rolls off inside the band) would reach the model, which treats
       a density at or below zero as no noise, and so would print a better SNDR than the data supports.
     - Minor
     - The block runs stop on a negative noise coefficient.
     - model bench. Fixed.

Review of the loop's states and of the model's noise and bits
-------------------------------------------------------------

The landed model and counter were reviewed on a green run of `.ci/run` on a clean clone. The review
read the cells, the benches, the model and its parameter extraction, and reran parts of them by hand
on the schematic with the core's extracted layout. Two findings changed what a locked row and the
SNDR rows mean. The covering figures come from the `.ci/run` that the README names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 9.1
     - The ota1_loop bench balanced SUM at the mirror current, so C1 carried nothing and OTA1's sink
       sat at the output source's 63 uA, a point the loop never holds. Between pulses OUT1 sources
       the mirror current into C1 (28.1 uA at 200 uA), which left the sink at about 35 uA, its 1/gm
       above the 2.34 kOhm zero resistor, and the zero in the right half plane: 47.9 degrees at fast
       in that state, where the bench printed 65.0.
     - Serious
     - The bench judges six states in one deck, the gap and the pulse at 0, 100 and 200 uA, with
       DACON high in the pulse, and prints the worst. OTA1 moves 15 uA from its tail to its output
       source (65 and 79 uA), its folding sinks fall to 48 uA, and its zero resistor rises to
       2.86 kOhm, which lies above the sink's 1/gm in every state and keeps the plateau of the
       Miller branch's gain near one in the pulse at slow (block note of OTA1).
     - ota1_loop bench, row ota1_phase_margin: 83.1, 71.0 and 70.9 degrees at tt, slow and fast, worst states.
       Supply current at tt 395.5 uA. Fixed.
   * - 9.2
     - OTA2's bench judged one position of OUT1, and the dump hold amplifier's bench half scale
       alone, although the loop moves both.
     - Minor
     - The ota2_loop bench sets OUT1 at VCM2 and 0.25 V either side, which covers OUT1's range in the
       loop at 10 and 90% of full scale, and carries R2's current through S2 and OUT2. The
       dump_hold_loop bench runs the dump and pulse states at 0, 100 and 200 uA. With the earlier
       OTA1 the slow bench's high state found a false operating point and printed no margin, which
       failed the row rather than passing it.
     - ota2_loop bench, row ota2_phase_margin: 66.8, 64.9 and 69.9 degrees at tt, slow and fast degrees. dump_hold_loop bench, row
       dump_hold_phase_margin: 70.5, 78.3 and 80.7 degrees; the input moves the margin by less than 0.01 degree.
       Fixed.
   * - 9.3
     - The model fitted the DAC's noise from 150 Hz to 39 kHz and drew it white up to its 2.5 ns
       step. Most of it is the reference unit's noise on VBP, band-limited by about 65 pF of gate,
       and near the clock's harmonics the density rises again, so the model gated the in-band
       density with the on-time and knew nothing of what folds from 20 and 40 MHz. It overstated the
       DAC's in-band share by about a third.
     - Serious
     - The front-end block run refers the DAC's noise to SUM from 150 Hz to 100 MHz and fits it as a
       floor, flicker, a one-pole part and a rise near the clock's harmonics. The model steps each
       part through its own generator at every step and gates their sum with the pulse. The gated
       in-band density at SUM is 7.9, 8.2 and 11.9 pA^2/Hz at tt, slow and fast (`model/dac_noise.py`
       on the model bench's runs before OTA1's change), where the earlier method gave 12.6, 12.7
       and 13.4. On the `.ci/run` that the README names it is 8.6 pA^2/Hz at tt.
     - model bench, row sndr (seed 7): 75.71, 75.57 and 75.36 dB at tt, slow and fast, met; row
       sndr_2khz: 75.57, 75.29 and 74.92 dB, open at fast on the front end's noise. The fit's tests
       recover known parts within 3% and invent no pole. Fixed in the model.
   * - 9.4
     - One seeded realization moves the SNDR by about 0.5 dB, so a figure near the limit says little.
     - Minor
     - The model bench runs the 19 kHz tone with the seeds 7, 8 and 9, and an own row judges the
       worst.
     - model bench, row sndr_worst: 74.17, 75.06 and 73.50 dB. Open on the front end's noise.
   * - 9.5
     - The front_end_noise row weights every DAC part with the on-time, 0.25, which the corrected
       model no longer does.
     - Minor
     - The row keeps its definition and its 4.5 nA as the conservative bound, and the open list says
       so.
     - noise bench, row front_end_noise: 8.05, 7.89 and 8.19 nA. Open.
   * - 9.6
     - The model's bits changed state 342, 392 and 307 times in 512 clocks at 50%, the circuit's
       251, 299 and 230. The OTA lags were stepped with the exponential of each step against a
       stepwise input, which acts about 1 ns faster than the time constant.
     - Minor
     - The lags are stepped exactly for an input that ramps over the step. A 0.25 ns step changes
       the mean count over 21 inputs near half scale by 4, within its spread of 12.
     - agreement bench, row model_transitions (below). Fixed.
   * - 9.7
     - About 58 fC of each pulse reaches SUM after the decision, through the steering switch's tail
       after DACON falls, and part of the pulse stays on SUM's 1.4 pF. The model delivered the whole
       pulse before the decision.
     - Minor
     - The dac_loop block run measures the late charge on C1, from CLK's falling edge to the next
       rising edge, in clocks with a pulse less clocks without (88, 95 and 97 fC at tt, slow and
       fast), and the model delivers it in the 2 ns after the pulse ends. The charge measured from
       the latch's strobe, 77 fC, fits the circuit's response worse.
     - agreement bench, row model_transitions. Fixed.
   * - 9.8
     - OTA2 is a transconductor, and S2 follows OUT1 by 1/(1 + gm2 R2), about 4%, which lowers the
       zero's step to about 0.81 of its ideal. The model held S2 at VCM2 less OUT2's swing over the
       gain.
     - Minor
     - The front-end block run reads s2_follow from OTA1's Tian voltage run at 1 MHz (0.039, 0.033
       and 0.049 at tt, slow and fast), and the second integrator's node equations carry it.
     - agreement bench, row model_transitions: met at 10 and 90% of full scale and at fast, 12.5 and
       18.5% at 50% at tt and slow against 10%, open (the loop model's failure note on OTA1's
       crossing). Row model_agreement: 0.00, 0.00 and 0.49% FS at most, met.
   * - 9.9
     - The README's table cited a run whose SNDR figures differed from the open list's.
     - Minor
     - The README, the datasheet and the open list give every figure from one `.ci/run`.
     - README results. Fixed.
   * - 9.10
     - This review's power-up case gave 15 us where the datasheet and the row give 20 us, and its
       dump hold margin at fast 80.8 degrees where the README gave 80.7.
     - Minor
     - Case 4.7 now names the row power_up_settling and its 20 us, and case 9.2 gives the margins
       from one run.
     - power_up bench, row power_up_settling. Fixed.
   * - 9.11
     - The open list's test_pin_shunt item, from a hand deck of an earlier circuit, disagrees with a
       whole-loop run in test mode with 200 uA driven into IIN at slow (-0.28% FS).
     - Minor
     - None needed. The row test_mode_driven holds test mode with 200 uA at IIN.
     - Loop bench, row test_mode_driven: -0.28 and +0.04% FS at slow, -0.28 and -0.21% FS at fast
       (TSEL low and high, extracted core, outside CI). Met.
   * - 9.12
     - OTA1 had 57.5 degrees at ss, 1.32 V, -40 C, which no bench ran: a cold pair at 1.32 V's
       currents raised the Miller plateau.
     - Minor
     - Part of the zero resistor is salicided poly.
     - ota1_crossings, row ota1_phase_margin: worst 69.1 degrees. Fixed.

Review of the degenerated current sources and the test units at MI_X
--------------------------------------------------------------------

The proposed bias scheme puts an rppd resistor (w=2 l=135 um) under one 128/8 PMOS in the reference,
DAC and pedestal units, drops the pedestal twins' cascodes, makes a second gate line VBPB in the
support cell for every other PMOS copy, lowers VBPC by a resistor under its diode, grows the Vds
equalizer to 16/10, and moves the test units (1.6 times a unit, on VBT) to MI_X, where the eight
input bottoms' drains are joined. It was reviewed apart from its design. The proposed cells are
written by tests/cases/review/degenerated_cells.py from the present generator, and the decks in
tests/cases/review/ run the present or the proposed cells at a corner through run_deck.py (for
example `python3 tests/cases/review/run_deck.py tests/cases/review/mirror_eq_loop_split.sp fast proposed`).
Every figure below is from the schematic, from those decks. The split copies of the noise, gate-line
and equalizer benches reproduce the present circuit's figures (8.05 nA, 78.7 and 80.6 degrees).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and state
   * - 13.1
     - The equalizer grown to 16/10 takes the output cascode loop to 53.9 degrees at fast and 55.7
       at tt (20 uA in), against the row's 60. The present circuit gives 78.7 and 80.6, and the
       proposed circuit with the 4/10 equalizer 79.0 at fast, so the loss is the equalizer's own:
       its crossing rises from 0.95 to 1.54 MHz while its mirror node slows.
     - Fatal
     - Keep the 4/10 equalizer, which gives 2.2 nA^2 of the noise. A larger pair needs its tail
       current and the 1 pF on MO_G sized again. Done: the equalizer stays 4/10.
     - mirror_eq_loop_split.sp at fast and tt, proposed and present; the mirror_equalizer_phase_margin
       row of the CI run. Closed.
   * - 13.2
     - The VBPB copies run 3.0% above today's at tt (IB1 12.81 to 13.19 uA) and 5.1% at fast (12.80
       to 13.46 uA). VBP's tunnelling now costs the reference 6 nA at tt instead of about 160 nA,
       so the reference carries 12.494 uA, and the VBPB chain adds 0.4%. The operating point at
       half scale draws 10.0 uA more at tt than the present circuit (OTA1 5.6, support 2.8,
       OTA2 1.0, bias and core 0.6), which takes the supply row's 395.5 uA to about 405.5 uA
       against the specification's 400 uA.
     - Serious
     - Scale the OTA bias copies and the support copies to the new reference current (about 3%
       narrower) and rerun the supply bench, which was not run on the proposed cells. Done the
       other way round: the VBPB diode is 12.5/10 instead of 12/10, which brings IB1 back to
       12.81 uA at tt, and the supply row is judged on the built circuit.
     - noise_split.sp at tt, one supply per block in the operating point; dc_points.sp at tt,
       slow and fast for the bias currents. The latch drew 23 uA in the proposed operating point
       and 0 in the present one, a metastable solution, and is left out of the sum. The supply
       row of the CI run. Closed.
   * - 13.3
     - The 1.6 test units carry 0.58, 0.53 and 0.67% less than 1.6 reference units at tt, slow and
       fast, because a 204.8/8 PMOS (12.8 um fingers) on a 3.2 um rppd is no exact multiple of the
       128/8 unit on its 2 um rppd. A static reading from the mirror output and the DAC current in
       test mode moves the 180 uA reading from -0.29, -0.41 and -0.31 %FS to -0.91, -1.02 and
       -1.07 %FS, and the 20 uA reading from -0.07, -0.08 and -0.04 %FS to -0.14, -0.14 and
       -0.15 %FS, against the rows' 0.2 and 0.1 %FS. The rows themselves come from the loop and
       were not run.
     - Serious
     - Build the unit from five 2.5 uA segments (25.6/8 PMOS on an 88 kOhm rppd, the VBNC twin's
       segment) and each test unit from eight, so that every ratio is a count of identical parts.
       Done otherwise: a hand deck showed the devices in exact ratio and the 3.2 um rppd 0.22%
       short of 1.6 times the 2 um one (its head resistance), so the test units' resistors are
       3.205 um wide (within 0.07%), and the select switches became NMOS (a PMOS switch needed its
       source near 0.7 V at slow and left the units without headroom, -1.07 %FS at slow).
     - test_reading.sp and dc_points.sp with TEST high, TSEL low and high, at tt, slow, fast and
       ff at 1.08 V and 105 C (-0.15 and -1.15 %FS there), with ideal=3.6 and 16.4 units; the
       test_current rows of the CI run. Closed.
   * - 13.4
     - The VBNC diode grown from 1/4 to 4/16 has the lower threshold of the longer channel, so VBNC
       falls by 38, 54 and 23 mV at tt, slow and fast (0.451 V at slow against 0.505 V). At slow
       with 200 uA the input bottoms' drain MI_X falls from 0.185 to 0.137 V, nearer the knee that
       the diode's length was chosen to keep away from.
     - Minor
     - Size the diode for today's VBNC (for example a longer 4 um wide device, or W/L chosen at
       slow), then rerun mirror_sine at slow. The harmonic was not run on the proposed cells.
       Done: the VBNC diode and its twin stay 1/4 um. With the 4/16 diode a hand run of
       mirror_sine gave -79.7 dBc at tt, and with 1/4 -87.1 dBc.
     - dc_points.sp at tt, slow and fast, proposed and present; the mirror_harmonic row. Closed.
   * - 13.5
     - The eight source resistors of the built core lie in one row without dummies, in the order dac1
       ped1 dac2 dac3 ref dac4 ped2 dac5 at a 3.5 um pitch. The DAC's centroid is at row 3.4 and the
       reference's at row 4, so the pair is 0.6 pitch (2.1 um) apart, and dac1 and dac5 are the
       row's open ends. The specification asks for the drawn core to be placed common-centroid with
       dummies. The kit has no gradient or edge model for rppd, so the size of the error cannot be
       shown by simulation. With gm*R near 3 a unit's current moves by about 0.75 of its resistor's
       change, so a sheet-resistance gradient of G %/um moves the DAC against the reference by about
       1.6 G %, and an edge shift of dR/R on dac1 and dac5 moves it by 0.3 dR/R.
     - Serious
     - Split each resistor into two 2/67.5 halves in series, placed mirror-symmetric about the row's
       centre like the PMOS halves, and add a dummy rppd at each end of the row. Every unit's
       centroid is then the row's centre and no unit sits at an open end. Done as proposed, with
       the dummies in the schematic.
     - The extracted core (9 rppd, none a dummy) and the resistor loop in the core layout script;
       LVS of the redrawn core in the CI run. Closed.

These cases were worked without finding a fault. The noise at tt is 5.79 nA (4.13 nA with the DAC on
the dump node and 9.11 nA on SUM), below the 6.3 nA predicted. The uncascoded pedestal twins lose
0.35% at slow with 200 uA in (IIN_INT 0.703 V), and their current moves by 0.29% of 25 uA between 20
and 180 uA, about -0.05 %FS of gain. The pin stays at 0.727 V at slow. With STEER forced, the DAC
current at slow is 0.05% below its flat value at 0.58 V and 0.1% below at about 0.63 V, with VBPC at
0.082 V (0.144 V at ff, 1.08 V, 105 C). In test mode the gate-line loop at fast and 105 C with a 2 pF
photodiode keeps 61.1 degrees against 66.3 today, and 200 uA into the pin changes no current. Not run:
the loop-based rows, power-up, mismatch samples, the gate-line loop at -40 C or with 20 pF, and the
supply bench.

On the built circuit these cases were worked without finding a fault. The figures are from its
schematic through run_deck.py with the variant ``built`` (decks dac_headroom.sp,
steer_sweep.sp, test_reading.sp and gate_loop_split.sp), or from signoff sim with the extracted core
and the other cells as schematics where a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Result
   * - VBPC and the DAC unit in the pulse state, 200 uA in
     - VBPC is 0.094 V at slow, 0.208 V at ff, 1.08 V, 105 C, 0.392 V at fast and 0.366 V at ff,
       1.32 V, -40 C. At slow the unit's PMOS keeps 0.113 V against its vdss of 0.138 V and the
       cascode 0.150 V against 0.159 V, at ff, 1.08 V, 105 C 0.174 V against 0.190 V and 0.258 V
       against 0.216 V. The unit carries 12.476 and 12.481 uA there.
   * - DAC current against STEER
     - At slow the current is 0.14% below its flat value at 0.58 V, 0.38% at 0.62 V and 1.1% at
       0.66 V (3.2%/V at the operating point). The dac_charge bench gives steer_step_mv of -0.59 at
       slow and -2.45 at ff, 1.08 V, 105 C, which moves the current by less than 0.01%. Its
       charge_error_pct is 0.71 and 0.66 (0.23 and 0.14 in the crossings record), which no row
       judges and which was not traced to a part.
   * - Test mode, static
     - With TSEL high the test units keep 0.118 V (slow) to 0.230 V (fast) across their PMOS, and
       the select switches drop 19 and 18 mV at slow and 35 and 33 mV at ff, 1.08 V, 105 C.
       The static reading errs by -0.16 %FS at slow and -0.32 to -0.34 %FS at the fast corners with
       TSEL high, and by -0.03 to +0.05 %FS with TSEL low. With TSEL low, and the high units
       starved, every unit current falls by 0.4 to 2.4% against normal mode (DAC 12.19 against
       12.48 uA at fast). The reading holds because the test units and the pedestal fall with the
       DAC. The path was not traced. The transfer bench gives
       test_current_high of -0.206 %FS at slow and -0.203 %FS at fast, which the open list already
       carries, and gain_error_corners of -0.93 and +0.18 %FS.
   * - Select switch leakage in normal mode
     - At fast and at ff, 1.08 V, 105 C the two switches leak 0.20 and 0.19 nA into MI_X, about
       1e-4 %FS of gain.
   * - Gate-line loop in test mode, 2 pF
     - The phase margin is at least 61.0 degrees (ff, 1.08 V, 105 C, TSEL high), 61.5 at fast,
       61.9 at ff, 1.32 V, -40 C and 64.5 at slow, against 60.
   * - Power-up
     - The power_up bench meets its row at 16.4 us (slow) and 11.6 us (fast). VBPC is within 1 mV
       of its final value after 17.2 us at slow and every followed node by 17.7 us at fast.

Not run: mismatch samples, the loop-based rows (test_mode, run_length, sum_high) on the built
circuit, the gate-line loop in test mode with 20 pF, the supply bench, and any resistor gradient,
which the kit does not model. VBPB is not followed by the power_up bench and was seen only through
VBPC, which it feeds.

After these cases two sizes changed, both inside the reviewed scheme. The gate_loop bench found the
reference's PMOS out of saturation at ss, 1.08 V and 105 C, where the uncascoded pedestal units then
ran 3% above the reference and the bench's operating-point check failed. The units' resistor went
from 17.5 to 14.5 kOhm (two 2/56 um halves), and VBPC's replica to a 2.4/2 diode, at twice the
cascode's current density, under 112 kOhm. The cases above that depend on them (VBPC, the unit's
saturation, the pedestal) are covered by the CI run's rows: gate_driver_phase_margin at every corner
and temperature, the transfer and loop rows, and the note on the units' saturation at hot corners.
