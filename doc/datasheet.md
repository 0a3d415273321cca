# goucol column readout

goucol converts the reset-minus-signal of one 4T pixel on a column line to an
8-bit code in 257 comparator decisions at 5 MHz, and in test mode returns a
signature of the column's gain. It runs from 1.62 to 1.98 V over -40 to
105 C. Every figure below is from ngspice and names its bench and corner;
the integrator core is simulated from its extracted layout and every other
block from its schematic.

## Pins

| pin | direction | description |
|---|---|---|
| col | inout | column line, shared by the pixels of a column (1.5 pF for 512 rows) |
| vclamp | in | CDS reference, 0.60 V |
| vcm | in | modulator common mode and test-plate rest level, 0.60 V |
| vrefp, vrefn | in | converter references, 0.80 V and 0.40 V (full scale 400 mV) |
| clk | in | 5 MHz clock, 50 % duty |
| reset_n | in | sequencer reset, active low |
| test | in | test-mode request, latched at the start of a row |
| rs, rst_n, tx | out | pixel row select, reset (active low) and transfer |
| code[7:0] | out | conversion result, valid with VALID |
| signature[9:0] | out | two's complement signature, valid with VALID |
| valid | out | one clock per row, when CODE and SIGNATURE are new |
| vdd, vss | supply | 1.62 to 1.98 V |

## Operation

A row runs the same sequence in both modes. The pixel's photodiode is
cleared through TX and the reset switch (shutter, 4 clocks) and integrates
for the exposure (8 clocks in the testbenches, a parameter of the
sequencer). FD is then reset while the CDS stage is auto-zeroed (4 clocks),
the reset opens and the column settles (3 clocks), AZ opens, and one clock
later TX transfers the charge (4 clocks). After 4 more clocks SH opens, so the
CDS stage holds VCDS = VCLAMP + dV, where dV is the column's drop from its
reset level. The integrator's reset is released on the same edge, and from
the next edge the modulator runs 256 integration cycles and one more
decision on the residue. VALID follows one clock later. A row takes 279
clocks plus the exposure, so 287 clocks with the testbenches' exposure of 8
clocks.

Once SH has opened, the row's result lives on C1 and C2 of the CDS stage.
FD goes on moving during the conversion (light that keeps falling empties
the photodiode over TX, and the junctions leak), and the conversion bench
prints this as `fd_drift_mv` (about 100 mV at tt with the light on for the
whole row). None of it reaches the code, because the open SH switch
separates the column line from C1 and the column line is parked near VDD
minus a threshold. The same bench prints `vcds_drift_mv`, the drift of VCDS
between the first and last integration cycles, which is what the code
sees.

The modulator samples VCDS against VREFP, so its input is dV - 200 mV, and
feeds back +-200 mV through Cr = Cs. It counts the ones of the 257
decisions:

| quantity | value |
|---|---|
| CODE | min(ones, 255), which is dV / 1.5625 mV rounded |
| SIGNATURE | 2 ones - 257 |

The integrator starts one feedback step below zero (half of Cint is reset
to VREFN). This puts the final residue midway between two thresholds, so
CODE rounds rather than truncates, and in test mode the ideal signature (127)
is a full count step away from its neighbours.

In test mode TX stays off. After auto-zero the test capacitor C_T = C2/2
swings between VREFN and VREFP with FLIP, which toggles every 8 cycles, so
VCDS steps by +-100 mV around VCLAMP. The sampler takes VCDS against VCM
and swaps its phases while FLIP is high, which demodulates the square wave
to +100 mV and turns any offset of VCDS against VCM into a square wave that
sums to zero over the 16 periods. The ideal signature is 127.

## Power-up

The auto-zero switches of the CDS stage sit in an isolated p-well that is
tied to VCLAMP, inside a deep n-well on VDD. If VCLAMP is driven while VDD
is still low, that well's junction is forward-biased and conducts from the
VCLAMP source into VDD. VCLAMP and VCM should therefore rise with VDD or
after it. This junction is not part of the simulated schematic, because its
kit model makes the row runs stop in ngspice, so no power-up run covers it.
