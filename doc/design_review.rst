Design review of the column plan
================================

The plan was reviewed before design, apart from its writing. Concrete cases
were worked through it analytically from the kit's model files, and only
faults shown with a failing case were reported. A second reading of the plan
against the specification added cases C1 to C3. Each row below names the fix
that is now in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.62 V and -40 C an nfet_01v8 row select with its gate at VDD
       sits in saturation at the planned dark level, so the column hardly
       follows the first 100 mV of FD and full scale falls below the sink's
       headroom. The follower's threshold there is about 0.76 V, not 0.55 V.
     - serious
     - Row select and follower are nfet_01v8_lvt, the row select at L 0.5 um
       and eight times the follower's width so that it stays in triode. The
       dark level is budgeted at 0.75 V and the sink stays saturated down to
       0.20 V.
     - ``linear_swing`` at ss_cold, -40 and 105 C; the swing bench prints the
       dark level; ``conversion_corners`` at ss_cold.
   * - R2
     - With FD as the hold node for the whole conversion, TX and reset
       leakage at ff and 105 C move it by several LSB, and light that keeps
       falling spills over TX into FD.
     - serious
     - An SH switch at the CDS input opens four clocks after TX, so FD holds
       the signal for about 2.4 us only. The reset switch is a long
       pfet_01v8_hvt and FD is a 6.8 fF MIM capacitor, about 10.5 fF with the
       junctions and the follower's gate.
     - ``conversion`` runs with the photocurrent on for the whole row and
       prints the FD and VCDS drift over the conversion;
       ``conversion_corners`` at ff_hot.
   * - R3
     - The column offset cancels in the summed test input, but with 256
       decisions the count depends on the last integrator state, which the
       last half-period's input (100 mV plus or minus the offset) decides. A
       test-path gain 0.35 % low moves S from 128 to 126 at +20 mV.
     - serious
     - One more decision is taken on the final residue and counted (257
       decisions), so the count depends only on the summed input. CODE is
       min(ones, 255) and S = 2 ones - 257.
     - ``test_offset_rejection`` at every corner; the unit tests feed the
       counting code two inputs of equal sum, one with a square-wave offset
       in step with FLIP.
   * - R4
     - OTA B's offset enters the integrator twice per cycle (Cs and Cr both
       see it) and stays in the signature. With 1 mV per OTA the column
       offset is 2.3 mV sigma against 2.0.
     - serious
     - OTA A uses input offset storage (a series Cos charged with the OTA in
       unity gain during AZ, with C2 reset on both plates). OTA B, which
       first had the same, is now offset-compensated in every cycle (F1):
       its offset is stored with the input on Cs and Cr in phase 1 and
       cancels in phase 2.
     - ``column_offset`` (30 mismatch samples) and ``test_signature``.
   * - R5
     - The noise budget left out the photodiode. Its reset and its transfer
       both end on the TX barrier and leave kT/2C on the diode, which CDS
       can't remove.
     - serious
     - The term is booked (about 480 uV with a 6 fF diode and a 10 fF FD at
       105 C), for 610 uV in all against 700.
     - ``input_noise``, whose estimate lists the photodiode term beside the
       others.
   * - R6
     - OTA B's phase margin was designed for phase 2 only. In phase 1 and
       INT_RST the feedback factor is near 1 and the load light, so a 60
       degree design in phase 2 keeps about 20 degrees there.
     - moderate
     - The folding pole is placed above 8 times the phase-2 crossover, and
       the phase margin figure is the worst of phase 1, phase 2 and INT_RST.
     - ``ota_phase_margin`` at every corner.
   * - R7
     - At ss, 1.62 V, -40 C a long pfet_01v8_lvt input pair leaves only 40
       to 90 mV for its tail at a 0.60 V common mode.
     - moderate
     - Input pairs at L of 0.5 um or less with their wells tied to their
       sources.
     - The ``ota`` and ``cds`` benches print the tail device's saturation
       margin at every corner.
   * - C1
     - The ideal test input sums to exactly 128 feedback steps, so the 257th
       decision is taken on a zero residue. S moves in steps of 2, so an
       offset left over by the integrator's leak, or the sampler's injection,
       moves S from 127 to 129 in many columns.
     - serious
     - Cint is two 200 fF halves, and during INT_RST one half's output plate
       is reset to VREFN. The integrator starts one feedback step below
       zero, which puts the final residue midway between thresholds in test
       mode and makes CODE round in normal mode.
     - ``test_offset_rejection``; unit tests of the modulator with the start
       on the threshold and one step below it.
   * - C2
     - The sequencer latched TEST at the row start, but the analog side read
       the raw pin. Raising TEST in mid-row switches the sampler reference
       and the test plate halfway through a normal conversion.
     - serious
     - The sequencer drives a registered TEST_MODE, which selects the test
       plate in the CDS network and the sampler reference in the SC array.
     - ``conversion``: every run raises TEST in mid-conversion (cycle 119)
       and must still convert normally.
   * - C3
     - Drawn as two cells, the OTA and the SC array would each pass DRC and
       LVS while the summing node between them is miswired or missing, and
       its parasitics would never be simulated.
     - serious
     - The drawn core is one cell, the integrator core, that places and
       wires the OTA and the SC array. DRC, LVS and extraction run on it,
       and the extracted OTA rows take their netlist from it.
     - ``signoff/integrator_core.toml``: DRC (KLayout and Magic), LVS and
       ``core_ota_gain`` and ``core_ota_phase_margin`` on the extracted
       netlist; every row of ``signoff/goucol.toml`` runs on it too.

Review of the first cut
-----------------------

The first cut was run on a clean clone and each open row was diagnosed with
its own bench at the corner where it missed. Each finding below has its
repair and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - F1
     - ``input_noise`` was 1117 to 1493 uV against 700. The OTA noise held on
       the two offset-storage capacitors dominated, and the estimate itself
       erred both ways: parts of correlated events added in quadrature, the
       summing node's kT/C counted twice, the OTA input's capacitance left
       out of the gains and nominal capacitors at every corner.
     - serious
     - OTA A has its own cell (degenerated 20/2 sinks, an 80/0.5 pair), Cos
       is 2.4 pF with a 4.8 pF load on VCDS during AZ, and C1 = C2 = 800 fF.
       OTA B is offset-compensated in every cycle, which leaves only
       per-cycle noise that 256 cycles average. An RC filter sits on the
       column sink's gate. The estimate takes what AZ freezes as one
       correlated sum, what SH freezes on the C1 plate, OTA B's island
       charges in both phases, and every capacitance from the run at its
       corner.
     - ``input_noise`` at every corner; each term's formula has a unit test
       with a known answer (``tests/test_post.py``).
   * - F2
     - ``test_offset_rejection`` gave 2 counts at ss_cold, because the
       charge left on OTA B's Cos at the reset release depended on where
       ngspice put its time points.
     - serious
     - The row decks are converged in time step (F4). OTA B has no stored
       offset any more, and its reset freezes the inner Cint plate first
       and moves the outer plates 40 ns later, so the release timing no
       longer reaches the state. The test-mode bench prints the residue
       shift per mV of offset.
     - ``test_offset_rejection`` at every corner; ``make convergence``.
   * - F3
     - ``conversion_corners`` gave 3.75 LSB at ff_hot and 10 %, and the
       125 C row 6 to 28 LSB. Junction leakage of the AZ switches moved VCDS,
       and about 2 LSB more came from the first integrator's per-cycle step
       error. The 125 C bench set its light from the 27 C response.
     - serious
     - The AZ switches on amp_inn and sum sit in an isolated p-well on
       VCLAMP, C1 = C2 = 800 fF halves the C1 plate's leakage at VCDS, the
       new integrator removes the step error, the decks run with gmin at
       1e-15, and the light is calibrated per corner and temperature.
     - ``conversion_corners`` at every corner, ``conversion_125c`` (stretch);
       the conversion bench prints the VCDS drift.
   * - F4
     - The whole-column figures were not converged in time step.
     - serious
     - The row decks force 1 ns points after the circuit's own release
       events and keep a ``max_step`` parameter for the check.
     - ``make convergence``, recorded in ``doc/convergence.md``.
   * - F5
     - Planted faults in the measurement code passed every unit test.
     - serious
     - Known-answer tests catch each of them: the shift forced to 0, the
       second row's signature read from the first, a noise term doubled,
       the D = 1 branch of the offset figure on the wrong reference, the
       residue at the first edge. The worst-of picks moved from the decks
       into the measurement code and are tested in every order.
     - ``tests/test_post.py`` with inputs in ``tests/cases``.
   * - F6
     - ``make row`` exited with an error on a fresh clone.
     - serious
     - It runs a conversion and a pair of test-mode rows side by side and
       ends with CODE and SIGNATURE on lines of their own.
     - ``make row`` on a fresh clone; ``tests/test_row.py``.
   * - F7
     - No wire estimates on the phase lines and control nets; ideal loads in
       the loop and start-up benches.
     - moderate
     - Wire estimates on every phase line and control net; the comparator as
       OTA B's load; the OTAs, the core and the sink as the bias
       generator's loads; every block bench biased from the bias generator.
     - ``ota``, ``startup``, ``integrator`` benches.
   * - F8
     - Stale statements in the documents and the open-item list.
     - moderate
     - Corrected; the datasheet says why FD drift after SH does not reach
       the code.
     - This table, the datasheet, ``signoff/pending``.
   * - F9
     - CI took 252 CPU-minutes.
     - serious
     - Row decks save only what they measure; the profile and the measured
       times are in the README.
     - The README's run times.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - P1
     - Degenerated 12/2 sinks in a shared OTA cell would move OTA B's mirror
       pole from about 316 to 47 MHz.
     - serious
     - OTA A has its own cell; OTA B keeps its 5/1 sinks, since offset
       compensation removes its stored noise.
     - ``ota_phase_margin``, ``cds_phase_margin``, ``core_ota_phase_margin``
       at every corner.
   * - P2
     - The noise budget did not close on measured terms.
     - serious
     - Rebuilt on the estimate's own terms at each corner.
     - ``input_noise`` at every corner, its terms printed.
   * - P3
     - A flat extracted core would leave no way to break OTA B's loop or
       bias its input, and ideal capacitors would fail LVS.
     - serious
     - The core brings out OTA B's output, VINT and the inverting input as
       ports and carries only kit devices.
     - LVS; ``core`` rows on the extracted netlist.
   * - P4
     - A PMOS hold switch in an n-well at VCLAMP has 0.6 V of gate drive and
       forward-biases at VCDS = 1.0 V.
     - serious
     - NMOS in an isolated p-well on VCLAMP; C1 = C2 = 800 fF for the C1
       plate. The kit's p-well to deep n-well diode is left out of the
       simulated schematic (its model stops the row runs, see
       ``doc/failures.md``), and the datasheet states the power-up order
       that keeps it reverse-biased.
     - ``conversion_corners`` at ff_hot, ``conversion_125c``,
       ``cds_phase_margin`` at ss_cold.
   * - P5
     - A 1 ns step everywhere would make a row run about 18 minutes.
     - serious
     - Fine points only after the release events, checked once against a
       1 ns run.
     - ``make convergence``; the README's run times.

Review of the changed architecture
----------------------------------

The changed CDS stage and the offset-compensated integrator were reviewed
from the specification and a description of the changed plan alone. Cases
were worked through analytically and with small decks of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - A1
     - A C2 transmission gate of regular-threshold devices would reach
       2.8 MOhm at VCDS = 1.0 V at ss, -40 C and 1.62 V, and the hold loop
       would keep 3 deg of phase margin. The plan did not name the devices.
     - serious if so
     - Every transmission gate on a signal path (C2, the Cs and Cr plates,
       the test plate, the Cint outer plates) is lvt, as built.
     - ``conversion_corners`` at ss_cold and 90 %, ``linear_swing``.
   * - A2
     - If the comparator were never clocked while RUN is low, the residue
       decision after the last phase 2 would be lost.
     - moderate
     - The phase generator clocks the comparator after every phase 2,
       including the last one, whatever RUN does; the plan's wording was
       wrong, not the circuit.
     - ``phases`` bench (one comparator clock after the last phase 2),
       ``test_offset_rejection``.
   * - A3
     - The first counted decision was whatever the comparator's latch held:
       a dark row after a row that ended on a 1 gives CODE 1, and after
       power-up the latch is unknown.
     - minor
     - The comparator's latch is cleared while INT_RST is high, so the
       first decision is 0, which matches the integrator's start.
     - ``comparator`` bench (``clear_works``).
   * - A4
     - The hold loop with the 4.8 pF load floating and the sampler in
       phase 2 had no phase margin figure; about 58 deg was estimated at
       ff_hot.
     - minor
     - The CDS loop bench has that configuration: 63.3 deg at ff_hot (CI run
       in the README, extracted core as the load), at least 65.1 deg at the
       crossings (``doc/crossings.md``).
     - ``cds_phase_margin`` at every corner; ``make crossings``.
   * - A5
     - Leaving the p-well to deep n-well junction out hides a power-up path:
       with VCLAMP driven before VDD the junction is forward-biased.
     - minor
     - The datasheet requires VCLAMP and VCM to rise with VDD or after it.
       The junction stays out of the simulated schematic for the reason in
       P4.
     - The datasheet's power-up section.

Review of the built column
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Wiring from OTA B's inverting input to ci_in, VINT, p1 and p2 left
       the test residue 10 to 12 mV from threshold.
     - serious
     - That input runs shielded on metal 4; p1 and p2 couple equally.
     - ``test_residue_margin``; ``make test-corners``.
   * - B3
     - OTA B's gain fell to 34 dB at 0.40 V, ff_hot; the bench read it near VCM.
     - serious
     - Cascode gate from sink replicas; wider sinks and cascodes; less top current.
     - ``ota_gain``, ``core_ota_gain`` over 0.40 to 0.80 V.
