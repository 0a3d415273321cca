# goucol column readout

goucol is one column of a SKY130 image-sensor readout. It takes the
reset-minus-signal of a 4T pixel on its column line, holds it in a
correlated double sampling (CDS) stage, and converts it to an 8-bit code
with a first-order incremental switched-capacitor sigma-delta modulator in
257 comparator decisions at 5 MHz. In test mode the same column measures its
own gain with a square-wave lock-in and returns a signature word in which
the column's offset cancels. The column runs from 1.62 to 1.98 V over -40
to 105 C. At 1.8 V and 27 C the analog column draws 140.6 uW over a row
(bench power), and the sequencer's logic about 24 uW (an estimate from the
routed layout).

Full scale is 400 mV of reset-minus-signal on the column line, so 1 LSB is
1.5625 mV.

## Pins

| pin | direction | description |
|---|---|---|
| col | inout | column line, shared by the pixels of one column (1.5 pF for 512 rows) |
| rs, rst_n, tx | out | row select, reset (active low) and transfer of the pixel row |
| vclamp | in | CDS reference, 0.60 V |
| vcm | in | modulator common mode and the test plate's rest level, 0.60 V |
| vrefp, vrefn | in | converter references, 0.80 V and 0.40 V |
| clk | in | 5 MHz clock, 50 % duty |
| reset_n | in | sequencer reset, active low, asynchronous |
| test | in | test-mode request, taken at the start of the next row |
| code[7:0] | out | conversion result, valid with VALID |
| signature[9:0] | out | test signature, two's complement, valid with VALID |
| valid | out | high for one clock per row when CODE and SIGNATURE are new |
| vdd, vss | supply | 1.62 to 1.98 V; the analog blocks and the sequencer's cells share them |

The references must be driven from low impedance (the benches use 50 Ohm),
since the sampler and the DAC switch 200 fF capacitors onto them every
cycle.

## Row timing

The sequencer runs one row after another once RESET_N is high. Every row
has the same slots in normal and test mode, counted in clocks of 200 ns:

| slot | clocks | what happens |
|---|---|---|
| shutter | 4 | TX and the reset switch on together, the photodiode is cleared |
| exposure | E (8 in the testbenches) | the photodiode integrates, a parameter of the sequencer |
| FD reset | 4 | RS on, the reset switch on, AZ zeroes the CDS stage |
| release | 4 | the reset switch opens, the column settles, AZ opens at the last clock |
| transfer | 4 | TX on, one clock after AZ has opened |
| settle | 4 | the column settles to the signal level |
| hold | 1 | SH opens, INT_RST releases the integrator |
| conversion | 256 + 1 | RUN for 256 integration cycles, then the residue decision |
| output | 1 | VALID high, CODE and SIGNATURE registered |

A row is 23 clocks plus the exposure plus 258, so 287 clocks (57.4 us) with
an exposure of 8. TEST is sampled at the first clock of a row, so a change
of TEST in mid-row takes effect at the next row. AZ opens exactly one clock
before TX rises, so the edge of TX never reaches the reset level that the
CDS stage stores. SH opens once TX has fallen and the column has settled,
and from then on the row's result is held on the CDS stage's capacitors: the
pixel, its floating diffusion and the column line may change without
moving the code.

## Transfer

After SH the CDS stage holds VCDS = VCLAMP + dV, where dV is the column
line's drop from its reset level to its signal level. In normal mode the
sampler takes VCDS against VREFP, so the modulator's input is dV - 200 mV,
and the DAC feeds back plus or minus 200 mV through Cr = Cs. The sequencer
counts the ones of the 257 decisions:

| output | value |
|---|---|
| CODE | min(ones, 255), which is dV / 1.5625 mV rounded to the nearest code |
| SIGNATURE | 2 ones - 257, from -257 to +255 |

The first of the 257 counted decisions is the comparator's cleared state
after INT_RST, which is always 0, so ones runs from 0 to 256 and SIGNATURE
never reaches +257.

The integrator starts one feedback step below zero (half of Cint is reset
to VREFN), which puts the final residue midway between two thresholds, so
CODE rounds rather than truncates. A pixel with dV near 0 gives CODE 0.
With no light, the pixel's own leakage and TX charge already lower the
column by a few mV, most at 105 C, so a dark pixel reads a few codes above
0. A pixel brighter than full scale gives CODE 255. The transfer of the
real-number model is plotted below; its linearity record is
`doc/model_linearity.md`.

![transfer of the model](plots/transfer.png)

![DNL and INL of the model](plots/linearity.png)

## Test mode

In test mode TX stays off, so the pixel shows only its reset level. After
auto-zero the test capacitor C_T = C2/2 on the CDS stage's summing node is
switched between VREFN and VREFP by FLIP, which toggles every 8 cycles
(fclk/16), so VCDS steps by plus or minus 100 mV around VCLAMP. The sampler
takes VCDS against VCM and swaps its two phases while FLIP is high. This
demodulates the square wave to a steady +100 mV input, and turns any
offset of VCDS against VCM into a square wave that sums to zero over the 16
periods of a conversion. The signature therefore measures the gain of the
whole chain from the CDS stage's input capacitors through the sampler, the
integrator and the DAC, and not its offset. Its ideal value is 127: the
real-number model with ideal capacitors and amplifiers gives 127, with the
final residue 100 mV above the comparator's threshold, midway between two
counts.

On a tester the column is used as follows:

1. Hold RESET_N low for at least one clock, then release it.
2. Raise TEST at any time during a row. The next row is a test row.
3. Read SIGNATURE on the clock where VALID is high, at the end of that row.
4. Accept the column if the signature lies within 125 to 131. One count is
   about 0.8 % of gain, so the window takes gain errors of about -1.6 to
   +3.1 % against the ideal 127.
5. Lower TEST before the start of the next row to return to normal
   conversions.

A column offset anywhere from -20 to +20 mV (VCLAMP against VCM) moves the
signature by no count at any corner, so the screen needs no offset trim.
With no offset the residue that decides the last count lies at least
53 mV from the comparator's threshold at every crossing of 1.62 and
1.98 V with -40 and 105 C for tt, ss and ff devices. Offsets of -20 and
+20 mV were run at each of those crossings and at the three sign-off
corners, and -10 mV at ff_hot; none moved the residue by more than 10 mV
(`doc/test_mode_corners.md` and the test-mode rows of the sign-off run).
The signature spread by less than 1 count sigma over 30 mismatch samples
at tt (plotted below; that record is of revision 4d24e22, before OTA B's
cascode gate came from replicas of its sinks, and was not run again), so a
column outside the window points at a real fault: a wrong capacitor, a
stuck switch or a broken amplifier.

![signature over mismatch](plots/signature_mismatch.png)

## Results

<!-- results -->
<!-- generated by tools/results_table.py; do not edit by hand -->

Figures of the CI run on revision 2a76ac8 (signoff run signoff/goucol.toml). Each cell is the worst value at that corner over the
row's levels, offsets and temperatures; a dash marks a corner that the row does not run.
Stretch rows gate nothing.

| row | figure | limit | unit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|
| conversion typical | `conversion.error_lsb` | at most 2 | LSB | 0.7864 | - | - | schematic, integrator core extracted |
| conversion corners | `conversion.error_lsb` | at most 3 | LSB | 0.7864 | 0.85 | 0.1806 | schematic, integrator core extracted |
| conversion 125c (stretch) | `conversion.error_lsb` | at most 3 | LSB | 0.9527 | 0.4561 | 0.7886 | schematic, integrator core extracted |
| linear swing | `swing.linear_mv` | at least 400 | mV | - | 709.4 | - | schematic |
| test signature | `test_mode.signature` | 125 to 131 | counts | 127 | 127 | 127 | schematic, integrator core extracted |
| test offset rejection | `test_mode.shift_counts` | at most 1 | counts | 0 | 0 | 0 | schematic, integrator core extracted |
| ota gain | `ota.gain_db` | at least 60 | dB | 66.45 | 67.24 | 62.35 | schematic, integrator core extracted |
| ota phase margin | `ota.phase_margin_deg` | at least 60 | deg | 72.22 | 75.67 | 68.91 | schematic, integrator core extracted |
| cds phase margin | `cds.phase_margin_deg` | at least 60 | deg | 68.44 | 74.73 | 63.27 | schematic, integrator core extracted |
| bias startup | `startup.settle_us` | at most 50 | us | 0 | 1.958 | 0 | schematic, integrator core extracted |
| column offset | `offset.column_mv` | at most 2 | mV | 0.081 | - | - | schematic, integrator core extracted |
| input noise | `noise.input_uv` | at most 700 | uV rms | 471.9 | 405.7 | 562.4 | schematic, integrator core extracted |
| power | `power.column_uw` | at most 280 | uW | 140.6 | - | - | schematic, integrator core extracted |
| model agreement | `model.signature_error_counts` | at most 2 | counts | 0 | - | - | model, parameters from the schematic and the extracted core |
| model inl (stretch) | `model.inl_lsb` | at most 0.5 | LSB | 0.04479 | - | - | model, parameters from the schematic and the extracted core |
| logic bench | `logic.failures` | at most 0 | failures | 0 | - | - | RTL in Icarus |
| logic reset | `logic.unknown_outputs` | at most 0 | outputs | 0 | - | - | RTL in Icarus |
| flow slack slow | `flow.worst_slack_slow_ns` | at least 0 | ns | 0.836 | - | - | routed layout of the logic |
| flow slack fast | `flow.worst_slack_fast_ns` | at least 0 | ns | 0.235 | - | - | routed layout of the logic |
| flow violations | `flow.violations` | at most 0 | violations | 0 | - | - | routed layout of the logic |
| test residue margin | `test_mode.residue_margin_mv` | at least 50 | mV | 68.6 | 80.03 | 66.09 | schematic, integrator core extracted |
| test offset rejection ff hot | `test_mode.shift_counts` | at most 1 | counts | - | - | 0 | schematic, integrator core extracted |

<!-- end of results -->

The analog figures come from ngspice with the kit's models, with the
integrator core simulated from its extracted layout (capacitance only) and
every other block from its schematic. The logic's rows run once, with no
corner of the column, and stand in the tt column; the flow times the routed
sequencer at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries of sky130_fd_sc_hd. The OTA gain row gives OTA B's DC gain as
the least over the integrator's output swing, 0.40 to 0.80 V (VCM plus or
minus 200 mV, nine levels each held by a servo), and over its three loop
configurations; at every corner it is least at 0.40 V. The noise figure is
an estimate from `.noise` plus kT/C. The model's agreement compares the real-number model's
test signature (127) with the transistor row's (127) at tt, with the model's
capacitances, amplifier gains and comparator offset taken from block runs
at tt in the same bench.

The sequencer, synthesised and routed on sky130_fd_sc_hd by the kit's stock
OpenROAD flow, takes 262 cells and 2,803 um2 of cell area. OpenSTA on the
routed layout estimates its power at 24.1 uW at the typical library and
5 MHz, with D toggling on half the clocks and TEST low. Its worst slack is
hold on a register loop, 0.836 ns at the slow and 0.235 ns at the fast
library with a 5 % derate, and setup has 59 ns to spare at the slow one.

## Curves

OTA B's loop gain in each of its three configurations (phase 1, phase 2 and
the integrator reset), on the extracted integrator core, with the
comparator as its load:

![OTA B loop gain](plots/ota_loop.png)

The noise terms at each corner, from `.noise` of each sampling
configuration plus the kT/C of each sampling event (an estimate, since
ngspice has no periodic noise analysis). The photodiode's two kT/2C events
on the transfer barrier are the largest term, and CDS cannot remove them:

![noise terms](plots/noise_terms.png)

The drawn integrator core (OTA B, the sampler, the DAC and Cint), 97.45 by
138.25 um:

![integrator core](integrator_core.png)

## Power-up

The auto-zero switches of the CDS stage sit in an isolated p-well that is
tied to VCLAMP, inside a deep n-well on VDD. If VCLAMP is driven while VDD
is still low, that well's junction is forward-biased and conducts from the
VCLAMP source into VDD. VCLAMP and VCM should therefore rise with VDD or
after it. This junction is not part of the simulated schematic, because its
kit model makes the row runs stop in ngspice, so no power-up run covers it.
After a 10 us supply ramp the bias generator is within 1 % of its final
current 2.0 us later at the slowest corner (bench startup), so RESET_N
should be held low for a few us after VDD is up. The row benches start with
the supplies up, and their first row after RESET_N is a valid conversion.
