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
     - Both OTAs use input offset storage: a series Cos charged with the OTA
       in unity gain during AZ and INT_RST, with C2 and Cint reset on both
       plates.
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
     - Not drawn yet; listed as open.
