# Design failures

Each entry is a version that did not work, what caused it, and what changed.
Every figure is from the schematic unless it says extracted, simulated at the
corner named with the block's own testbench or with `signoff sim` on the row
testbenches while the design was built. Figures of the finished design are
those of the CI run in the README.

## Pixel, sink and bias

- **Row select at twice the follower width (4/0.5).** At ss_cold the dark-level gain was 0.65 against 0.87 lower down, and the linear swing only 15 mV. At the dark level the row select has the same gate-source voltage as the follower, so it is not in deep triode, and in weak inversion the gain drops by 1/(1 + (W/L)follower/(W/L)select). The row select is now 16/0.5, eight times the follower, for a dark gain of 0.82 and 709 mV of swing.
- **Sink with 1/4 bottom devices.** Strongly inverted, they put the middle node at 0.25 V, so the output was saturated only above about 0.33 V. Now 3/4 bottom devices under a 6.5/1 cascode, saturated down to about 0.16 V.
- **Bias start-up.** A grounded-gate pfet_01v8 pull-up wasted 1.3 uA. Gated from the NMOS bias node it switched off at about 0.4 V at ss_cold and start took 4 us, and with a weaker sense device the kick stayed on at ff_hot with the outputs 18 % high. Now an lvt pull-up stack gated by the NMOS bias node with a full-size sense copy.
- **FD leakage at ff, 105 C.** Net leakage is 0.52 pA with FD near VDD, against 0.2 pA planned (a DC leakage run on the schematic of an earlier revision, not repeated on this one). The reset switch leaks only 13 fA. The rest is the TX drain junction, which the reset switch's drain junction cancels only once FD is 0.1 V below VDD. Over the 2.4 us that FD holds the signal before SH opens this is 0.14 mV (0.09 LSB). It is left as it is; after SH the drift of FD no longer reaches the code (see the datasheet).

- **Column sink filter at 500 kOhm.** With the first RC filter on the sink's gate the column noise at ff_hot was 111 uV and the pixel and sink term 135 uV, too close to its 140 uV budget (noise bench variant). The filter is now about 1 MOhm (four res_high_po_0p35 of 250 um) and 3 pF, for 132 uV at ff_hot.

## OTA

- **Gain of 59.7 dB at tt.** An uncascoded pfet_01v8_lvt pair at L 0.5 has a gm/gds near 20, and the sinks sat at 0.25 V of VDS. The pair is now cascoded and the sinks get about 0.3 V, for 68.5 dB.
- **Phase 1 margin of 57.6 degrees** once the pair cascode was in, from the new pole at the pair drains and large mirror gates, with a light load and a feedback factor near 0.9. Smaller sinks and cascodes and a 40 fF MIM load on VINT give 64.5 degrees or more.
- **OTA current from 19.3 to 29.7 uA over the corners.** Bias devices of 0.69 and 1.38 um fall in different width bins of the models. All bias branches are now built from the same 1 um unit.
- **Gain of 59.99 dB at ff_hot and a phase 2 time constant of 15.8 ns at ss_cold, on the real bias.** The constant-gm reference gives 1.40 uA at ss_cold and 2.89 uA at ff_hot, where the OTA benches had used an ideal 2 uA. At ff_hot the fold node sat at 0.39 V and starved the output cascode, and at ss_cold the pair's gm fell with its current. The fold node is now lower and the tail larger (75 um, 13.3 uA at tt), and the benches take their bias from the bias generator.
- **A halved reference diode to save power.** The narrow lvt device's threshold differs from the wide mirrors', so the tail came out at 10.5 uA instead of 14.8 uA. The reference diode stays at 5.64 um.
- **DC gain of 34.1 dB at the bottom of the integrator's swing at ff_hot.** The ota bench read the gain with the output near VCM only (62.6 dB at ff_hot). Held by a servo at 0.40 to 0.80 V, the extracted core gave 34.1 dB at 0.40 V at ff_hot and 55.7 dB at tt. The cascode gate came from a long triode device on the constant-gm current, which put the fold nodes at 0.34 V at ff_hot, and the 5/1 sinks at 18 uA needed 0.19 V there, so no gate level could serve: forced from a source, it gave at most 44.7 dB at 0.40 V (a scratch deck of the core's schematic with the real bias, not kept). Sinks and cascodes of 10/1 raised that to 54.7 dB, and of 20/1 to 60.1 dB with phase 1's margin down from 79.6 to 68.9 deg; sinks of L 2 at twice the width added under 1 dB and lost 14 to 17 deg to the mirror pole. The top current sources came down from 5 to 3 times the 1 uA reference, since the output cascode's gm/gds and the sinks' current decide the low end, for 4.5 dB more (2.5 times now), and the tail from 75 to 60 um. The first replica bias copied a sink with a diode (VDS = VGS) and gave its triode twin 0.9, then 0.75, of that current; at ss_cold, in weak inversion, the twin at a low VDS could not carry its share against the diode's at 0.67 V, and vbn2 ran up to 1.05 to 1.10 V, the fold nodes to 0.34 to 0.37 V and the gain at 0.40 V to 40.6 to 50.1 dB (schematic, with a 75 um tail or 2.5 uA of top current). Its cascode (mrdc) now holds the copy at the fold nodes' level, where the twin can always take its share. Sinks in 3 um fingers lost about 2 dB at ff_hot against 5 um fingers. A plain wide-swing diode on vbn2 (0.42/2) gave 61.2 dB at ff_hot, 0.4 dB under the replicas, but its level follows its own VGS, not the sinks: the fold nodes spread from 0.12 V at ss_cold to 0.19 V at ff_hot, and with L 4 to 0.29 V at ff_hot (51.7 dB). On the extracted core the least gain over the swing is now 66.5 dB at tt, 67.2 dB at ss_cold and 62.4 dB at ff_hot, each at 0.40 V, with 72.2, 75.7 and 68.9 deg of phase margin (`signoff sim`, bench `ota`).

- **OTA A noise held on Cos (first cut).** With 5/1 sinks and no degeneration, and about 0.64 pF on the OTA output during AZ, what AZ freezes came to 840 uV at tt, 811 uV of it from the OTA (scratch noise deck with the frozen sum formed by linear VCVS). The sinks had about five times the input pair's noise power. OTA A now has its own cell with 20/2 sinks over 4.6 kOhm of poly, an 80/0.5 pair, Cos of 2.4 pF and a 4.8 pF load on VCDS during AZ: 211 uV at tt and 254 uV at ff_hot.
- **First degenerated OTA A.** Sinks of 6/1.5 over 5 kOhm, a triode bias of L 15 and pair cascodes of 17/0.35 put the fold nodes at 0.44 V at ff_hot, with the pair cascode in triode (VDS 0.14 V against VDSAT 0.17 V) and a gain of 58 dB (cds bench). A triode bias of L 10, 20/2 sinks and 40/0.5 pair cascodes give 66.6 dB.
- **Cos of 1.6 pF with a 3.4 pF load.** The frozen sum was 244 uV at tt and 258 uV at ff_hot, and the feedback switch's kT/C on amp_inn alone was 118 uV at tt. Cos is now 2.4 pF with a 4.8 pF load.
- **OTA B noise held on Cos (first cut).** The 400 fF Cos held 314, 265 and 376 uV at tt, ss_cold and ff_hot when INT_RST released, which is 627 to 753 uV at the input against a 120 uV budget. The nfet_01v8 sinks gave 71 % of it (the models' excess noise factor is about 2 for that device against 0.8 for the lvt PMOS) and flicker noise 25 %. A 10 pF Cos still held 126 uV at ff_hot, because the capacitor band-limits the thermal part (64 uV) but not the sinks' flicker noise (108 uV), and a switched VINT load only adds the feedback switch's kT/C for the same total capacitance. OTA B is now offset-compensated in every cycle (phase 1 in unity gain with Cs and Cr on its inverting input), which leaves 58, 49 and 70 uV at the input (scratch noise runs of the integrator core).
- **Dummies on the offset-compensation switches.** Half-size dummies on amp_inn and on the inner Cint plate gave -3.2 mV of VINT per cycle at tt (integrator block bench). The amp_inn dummy is on through phase 2, so its channel charge stays out of Cs, Cr and Cint, and the Cint dummy returns its charge within the cycle. Without dummies the two equal switches cancel to -0.08, +0.006 and +0.31 mV per cycle at tt, ss_cold and ff_hot.

- **Integrator offset of -1.3 mV of VINT per cycle** with equal 0.84 um amplifier-side switches. Half-size dummies on the shared plate made it -7 mV, because dummies there cancel each other and can't correct an uneven charge split. The switches are now minimum size.
- **Integrator gain error of 0.5 % at ss_cold.** The input-side gates were about 14 kOhm near 0.8 V at 1.62 V and -40 C, in series with the reference select, so phase 2 did not settle. The gates are wider, and the error of 0.2 to 0.3 % is common to input and DAC.
- **C_T/C2 ratio moved by 0.56 % at the capacitor corners.** Squares of different sizes let the MIM edge term change the ratio. Every capacitor is now built from one 200 fF unit.
- **Offset of 8 mV per cycle, input-referred, in the whole column.** OTA B's reset was released on the same clock edge as the comparator's decision, whose kickback of 20 mV reached the OTA's inverting input through the still-closing feedback switch and was stored on Cos with the offset. The summing node then sat 4 mV below VCM, and both Cs and Cr carry that into VINT every cycle. A release on the falling edge was tried and was worse (35 mV), because the comparator resets there. The SC array now delays the release of its feedback switch by about 40 ns with a poly-MIM RC, and the summing node and the Cint plates follow 1 ns later.
- **0.4 mV left on Cos** with the 0.42/0.5 feedback dummy, and 1.1 mV of VINT per cycle with a phase 1 switch 1.19 times the phase 2 switch, once the real phase generator drove the array. The dummy is now 0.42/0.56 and the two switches are equal: 0.11 mV per cycle at tt, 0.07 at ss_cold and 0.56 at ff_hot.

- **VCDS drifting by 13 mV at ff_hot.** After SH opened the row was deselected and the sink pulled the column line to 0 V, which left the SH NMOS (lvt) at VGS = 0 between the held C1 plate and the column. Its subthreshold current of about 60 pA at ff and 105 C moved VCDS by 13 mV over a conversion, 5.8 LSB of error at 10 % of full scale, and by up to 34 mV at 125 C. The CDS network now parks the column line near VDD - VT through a minimum NMOS once SH is open, so the off switch sees a negative VGS.

- **Junction leakage on the CDS hold nodes.** The NMOS switches and dummies on amp_inn and sum leaked 5.7 pA each into the substrate at ff_hot and 26 pA at 125 C (DC leakage bench, gmin 1e-18), which moved VCDS by 3.1 mV over the conversion at ff_hot and 14 mV at 125 C. They now sit in an isolated p-well on VCLAMP, where they leak femtoamps, and C1 = C2 = 800 fF halves what the C1 plate's 4.4 pA does to VCDS. The VCDS drift in the ff_hot rows fell from 3.6 to 0.3 mV.
- **Kit p-well to deep n-well diode in the schematic.** With sky130_fd_pr__model__parasitic__diode_pw2dn (80 um2) between VCLAMP and VDD, a row run took three times the Newton iterations (15.0 k to 50.4 k in the first 6.6 us at tt), and with a smaller area ngspice stopped with "timestep too small" at the INT_RST edge, blaming that diode. The model's series resistance scales to about 10 pOhm at this area, and rounding across it moved VCLAMP by about 130 uV in a two-element test deck. The junction is left out of the simulated schematic; by the model's saturation currents it carries about 20 pA from VDD into the VCLAMP reference at 105 C.

- **Strong comparator tail (6/0.15).** The latch decided in about 0.2 ns, in the middle of a 17 mV kick of gate charge on VINT, and 7 of 18 small decisions were wrong. The tail is now deliberately weak.
- **Regular-threshold latch PMOS.** Both outputs sat at 0.5 to 0.7 V for about 1 ns before splitting, so the late kick steered the decision. The latch PMOS are lvt.
- **Dummy devices to cancel the kick.** Their charge arrived at the wrong time and raised the wrong decisions to 4 to 7. Removed.
- **Fast comparator reset switches (0.6/0.15)** put an 18 mV spike on the 100 Ohm VCM line. Slower 0.42/1 switches and a copy of the integrator's output impedance on the VCM input bring it under 1 mV, and make the kick equal on both inputs.
- **First comparator clock logic.** It fell with CLK itself, 0.04 ns before p1 opened. The comparator clock is now an RC-delayed CLK, gated by late phase 2.
- **Gate-chain delays.** They spread 2.7 times between ss_cold and ff_hot, too wide for the 2 to 5 ns non-overlap window. The delays are poly and MIM RC, which spread 1.5 to 1.9 times.
- **Comparator latch falling back to its old decision.** In each NAND of the set-reset latch the device gated by the pulsed setb or rstb sat next to the output, over the device gated by the other side's output. That inner node was left at 0 V by the previous state, and when rstb rose again it shared its charge with the output that had just gone high; at tt and 125 C the output dipped past the other NAND's threshold and the latch fell back. In the conversion bench at tt, 125 C and 10 % of full scale (column on the extracted core) the modulator took three ones in a row, VINT fell to 0.16 V, where OTA B has little gain, and the code was 3.9 LSB high; the 10 ns run showed the fall-back on the reset side, and a 1 ns run of the same row on the set side. The pulsed device is now next to ground and the feedback device next to the output, so the inner node is cut off from the output when rstb rises: 0.88 LSB on the same row, and 0.95 LSB in the CI run once the row decks also had fine points after the pixel's reset release.

- **FLIP latch flipping by itself.** In one of 30 mismatch samples of the offset bench, the phase generator's FLIP latch (transmission-gate input and feedback) changed state with its input held low, as its two gates handed over, and the sampler swapped phases for the rest of the run: 12 mV of offset in that sample and 2.24 mV sigma over the 30. The latch is now an input gate over a weak keeper that is always on, so x is never left without a driver; the same sample then gives 0.2 mV.

- **Free-running comparator clock with the offset-compensated integrator.** While RUN was low the comparator still clocked, and its kick passed through the phase 1 feedback switch and Cs into VCDS just as SH opened. The CDS stage then held VCDS 12 mV low at ff_hot, for 6.1 and 6.4 LSB of error at 10 and 90 % of full scale. The comparator is now clocked only in the gap after a phase 2 (gated by f2), for 1.8 LSB at both ends on the same decks.

## Layout of the integrator core

- **Narrow n-wells.** A 0.42 um PMOS with 0.2 um of well around it made a 0.82 um well (nwell.1 in KLayout and Magic). The enclosure is now 0.25 um.
- **Metal 3 spacing between vertical lines.** A vertical line was stretched to its 1 um minimum after the clearance test, so two lines at one x came 0.2 um apart (m3.2). The stretched length is now what gets tested.
- **vdd shorted to vss.** The ring's top side was drawn before the top channel's tracks were counted and crossed them, joining vdd, vss, vint, int_rst and several OTA nets (LVS). The ring now encloses the top channel.
- **Magic LU.2 and LU.3.** With one tap every fourth device, parts of the tail, mnbt and mpbt lay more than 15 um from a tap. Taps are now placed by distance, and wide devices are drawn in strips of at most about 11 um.
- **Extracted loop half as fast in the first floorplan.** With the array on top and the input pair three rows away, the extracted phase 1 crossover was 41 MHz against 88.6 MHz on the schematic and the phase 2 time constant 11.7 ns against 7.95 ns at tt. A 0.19 fF coupling between neighbouring amp_out and amp_inn lines acted through the OTA's gain around the loop probe, so the loop gain read 56.5 dB at 100 Hz instead of 68.4 dB. The switch row now lies next to the array with the pair row right above it.
- **Test-mode residue 10 to 12 mV from the comparator's threshold.** With the residue read as the comparator clock rises, the whole column decided it 9.8 mV above VCM at tt, 11.1 mV at ss_cold and 11.9 mV below at ff_hot (bench `test_mode`, core extracted), against at least 50 mV and 100 mV aimed at, and a column offset moved it by 0.3 mV per mV at ff_hot. A scratch deck of the modulator alone in test mode, with an ideal square wave on VCDS and not kept in the project, gave about 100 mV 2 ns before the clock on the core's schematic at tt and ff_hot and 23 and 16 mV on its extraction. Deleting the extracted capacitors from OTA B's inverting input to ci_in (1.35 fF), VINT (0.39 fF), p1 (0.042 fF) and p2 (0.063 fF) gave 100 mV back. In phase 1 ci_in floats one integrator state below the inverting input while VINT returns to VCM, so the first two hand back Cx/Cint of the state in every cycle, and each edge of a phase line leaves a fixed charge in every cycle: at ff_hot the p1 coupling alone was worth +53 mV of residue and the p2 coupling -76 mV, and equal couplings cancelled. The places were the inverting input's channel track next to ci_in's, its metal 1 legs in the summing strip beside those of ci_in and VINT, the Cint top plates beside Cs and Cr, and the p2 track passing over the strip's contact between p1 and p2. The inverting input now leaves the channels: it runs on metal 4 over a vss shield on metal 3 and drops only onto that contact, onto the strip's other contact (joined on metal 2 past the strip's body tap) and onto the pair's gate, p1 and p2 reach the strip from opposite sides under a vss bar on metal 2, and vss metal 4 stands between the Cint and the Cs and Cr top plates. The first version dropped onto both strip contacts from above and had no metal 4 between the plates: 0.56 fF to ci_in and 0.038 and 0.058 fF to p1 and p2, for 48, 42 and 40 mV at tt, ff_hot and ss_cold in the scratch deck. Joining the two strip contacts on metal 2 under the strip took p2 to 0.065 fF against 0.033 fF for p1. Reaching the far contact by a metal 1 leg beside ci_in's left 0.24 fF to ci_in: 68.4, 67.0 and 63.5 mV in the whole column at tt, ss_cold and ff_hot, and 51.0 mV at tt, 1.62 V and -40 C. The drawn core now keeps 0.18 fF to ci_in, 0.095 fF to VINT and 0.042 and 0.044 fF to p1 and p2, and the whole column, on the test deck's 5 ns step, decides with 72.2, 62.6 and 68.5 mV at tt, ss_cold and ff_hot (CI run on revision d8854ae) and with at least 58.9 mV at the twelve crossings of supply and temperature (`make test-corners`).
- **Planted Cint fault no longer applied after the redraw.** Its patch carries the array's lane table as context, and the redraw made the middle lane a vss lane, so the patch failed and the core's fault check stopped in CI. The patch is taken again from the new table; LVS fails with it and passes without it (`signoff run signoff/integrator_core.toml --only lvs,faults`).

## Sequencer

- **Row select released with SH.** Both changed on the edge that starts the hold, so the column line began to fall before SH had opened. RS now stays high through the hold clock.
- **AZ released on the TX edge.** The TX gate's rising edge couples into FD and moved the column by 1 to 2.5 mV while the CDS stage was storing the reset level, an offset of up to 1.4 mV. AZ now opens one clock before TX rises.
- **First row after reset always in normal mode.** TEST was latched only on the transition into a new row, and reset started the first row directly. Reset now parks the sequencer in the last slot of a row.

## Real-number model

- **Test-mode residue 19 mV from the threshold, against 100 mV aimed at.** At tt the transistor row decided its residue with VINT 19.2 mV above VCM (read 2 ns before the rising clock edge), and the model with 62.4 mV (bench `model`, column on the extracted core). VCDS at the sampling instants agreed with the model within 0.05 mV in both FLIP states, so the other 43 mV built up inside the integrator core, by about 0.17 mV per cycle. It was first taken for switch charge on the summing node; it was wiring capacitance from OTA B's inverting input to the floating Cint plate, VINT and the phase lines, and the core's layout is mended (see the layout section). The model now decides with 78.0 mV and the transistors with 72.2 mV at tt, read as the comparator clock rises (CI run on revision d8854ae).
- **Probe of an inner node of the extracted core.** The first model bench ran a copy of the OTA bench that probes `xcore_p2.xamplifier.tail`, and ngspice stopped, because the extracted core is flat and names that node `xamplifier_tail`. The bench renames such probes in its copies.
- **Test rows converting the pixel's signal.** The first model took the column's reset-minus-signal in test rows too, although TX stays off there, so a test row with a bright pixel gave a signature of 129 instead of 127 (logic bench). The model now drops the column only once TX has fired after auto-zero.

## Testbenches and simulation

- **Residue decision flipped back over 5 ns steps.** With the mended OTA B, the test-mode pair at ss_cold with -20 mV of offset gave 2 counts of shift (`signoff sim`, bench `test_mode`, core extracted): the comparator took the residue decision right, 77 mV above the threshold, and its latch flipped back about 7 ns later, while the end of the row kicked VINT and the clock was still high. The same row at a 1 ns step everywhere kept the decision (0 counts, residue 83.0 and 80.6 mV against 80.1 and 76.8 mV). The row decks now also step every nanosecond from 10 ns before the residue decision to 40 ns after it, which gives 0 counts and 80.0 and 76.1 mV there.

- **Capacitances read from an AC run with every reference driven.** The first noise deck read FD's capacitance and the follower's gain from an AC run in which VCLAMP and VCM also carried their AC values, so the CDS stage pushed the column back through C1. The follower gain read 0.82 at tt against 0.91 with the references quiet, which put the photodiode term 10 % low. The noise deck now silences the references for that run.
- **Whole-column runs not converged in time step.** With a 10 ns step and trtol 7, ngspice stepped over the integrator's RC-delayed reset release, and the charge left on the offset-storage capacitor then depended on where the time points fell (0.04 against 0.43 mV between two rows at ss_cold, 2 counts of test-mode shift). The row decks now force 1 ns points for 150 ns after AZ falls and 300 ns after INT_RST falls, and `make convergence` compares each row deck with a 1 ns run.
- **Reset level of FD not converged at ff_hot.** The pixel's PMOS reset switch leaves FD about 200 mV above VDD when RST_N rises, and at ff_hot, where the follower is in triode at that level, the charge it leaves moved the column's reset-minus-signal by 2.4 mV between the 10 ns deck and its 1 ns check (0.54 against 1.08 LSB at 90 % of full scale, `make convergence`). The jump takes under 0.5 ns. The row decks now force 0.1 ns points for 10 ns after RST_N rises before AZ, then 1 ns points up to 100 ns; on that row the committed deck and its 1 ns check then gave 1.060 and 1.042 LSB, with the same code.
- **1 ns reference stopped on the redrawn core, and the residue moved with the truncation tolerance and the step.** On the redrawn core the 1 ns run of the tt test-mode pair stopped at 3.7027 us (timestep too small, at the pixel's reset release) at every maximum step from 0.5 to 2 ns, although the committed deck ran, and the run had passed on the core before. A 0.2 ns first fine window, gmin at 1e-14 or trtol 5 each let it through, so it is a numerical failure of that one point. The residue of one tt test row then came out at 73.3 mV with the decks' trtol of 7, 54.0 mV with 5, 68.1 mV with 3 and 69.6 mV with 1, and 69.7 mV with 1 at a 1 ns step: the integrator's state before the decision moved by up to 16 mV with the tolerance, and only trtol 1 was settled in the step. The decks keep trtol 7, which they now take from the parameter `xspice_trtol`. `make convergence` judges the step with a 1 ns run at that tolerance. That run of the tt pair still stops; where it stops, the run at 1 ns and trtol 1, finer in both, judges in its place. At ss_cold the residue of the 10 ns deck lay 6.8 mV above the 1 ns run (72.3 against 65.5 mV), against 5 mV allowed, while 5 ns and 2.5 ns steps gave 62.6 and 63.2 mV: the residue adds up the charge of 257 cycles, and a coarse step leaves a little in each. The test-mode deck now steps at most 5 ns, and all 35 figures of the record are the same within their tolerance.
- **Convergence check stopped on the offset bench.** `make convergence` ran the offset bench through `signoff sim`, which also ran its 30 mismatch samples, and the tool then found 30 runs where it expected one and stopped. It now asks for the nominal run only (`--samples 0`), as `make crossings` does.

- **`make row` stopping on a fresh clone.** Once every whole-column run took the integrator core from its layout, `make row` (and the convergence, crossings and mismatch targets) still built only the RTL first, so on a clone with no `build/` every run stopped in seconds with "there is no file build/layout/integrator_core.gds". Earlier timings of `make row` had been taken on clones that CI had already built. These targets now draw the core first.

- **Conversion levels off target at the corners.** A photocurrent scaled from the tt response gave 405 mV instead of 360 mV at 90 % of full scale at ss_cold, which clips the code at 255. The pixel's drop follows dV = k iph + b with a dark step b of -8 to -22 mV, so the conversion bench now sets the light from k and b measured at each corner.

- **Kit photodiode driven into forward bias.** With the light on for the whole row the photodiode falls below 0 V during the conversion, and at -0.1 V the kit diode beside the TX transistor stops ngspice with "timestep too small". The bench's light now fades out as the photodiode reaches 0 V. The photodiode still empties during the conversion, but it no longer spills over TX into FD.
- **Row runs of 25 s per simulated microsecond.** ngspice cuts trtol to 1 when XSPICE bridges are present. The row decks set it back to ngspice's own default of 7 and use KLU, for 8 s per microsecond. Device bypass halved the time again but moved VINT by 5 mV in a few cycles, so it is not used.
