# goucol

goucol is one column of a SKY130 image-sensor readout. A 4T pixel drives a
column line with a cascode sink. A correlated double sampling (CDS) stage
holds the pixel's reset-minus-signal, and a first-order incremental
switched-capacitor sigma-delta modulator turns it into an 8-bit code in 256
clocks at 5 MHz. Full scale is 400 mV on the column line (1 LSB = 1.5625 mV).
In test mode a square wave at fclk/16 enters through a test capacitor, the
sampler swaps its phases in step with it, and the count of the bitstream
gives a signature of the column's gain with its offset cancelled.

```
        VRST               VCLAMP                 VREFP VREFN VCM
         |                   |                       |     |    |
 PD --[pixel]--COL--SH--C1--+--Cos--[OTA A]--VCDS--[sampler Cs]--+--[OTA B]--VINT--[StrongARM]--D
                |           +--C2-------+            [DAC Cr]----+--Cint--+                |
         [column sink]      C_T <- VREFP/VREFN, FLIP     \__ integrator core (drawn) __/   |
                |                                                       CLK --> [phase gen] <-- RUN FLIP D
           [bias gen] --> sink, OTA A, OTA B        [sequencer + counter] --> RS RST_N TX AZ SH INT_RST RUN FLIP TEST_MODE
                                                                          --> CODE[7:0] SIGNATURE[9:0] VALID
```

Every analog block is a hand-written SPICE subcircuit in `spice/` on the
kit's transistors, resistors and MIM capacitors. OTA A has its own cell and
stores its offset on Cos during auto-zero; OTA B is offset-compensated in
every cycle. The integrator core (OTA B with the sampler, DAC and
integrating capacitors) is drawn by `layout/integrator_core.py` with gdstk,
passes DRC in KLayout and Magic and LVS in netgen, and every bench that
holds it runs on its extracted netlist. The sequencer is SystemVerilog
(`rtl/sequencer.sv`) and runs inside the transistor simulations through
ngspice's `d_cosim` with Icarus, each of its outputs driving a kit buffer.
A real-number SystemVerilog model of the column (`model/column.sv`) runs
the same sequencer in Icarus, with its capacitances, amplifier gains and
comparator offset taken from block simulations, and the sequencer goes
through the kit's stock OpenROAD flow on sky130_fd_sc_hd (`flow/`).

## Results

Figures from one CI run, `.ci/run` on a clean clone of revision 2a76ac8,
with an empty HOME. There `signoff run signoff/goucol.toml` and `signoff run
signoff/integrator_core.toml` each ended SIGNOFF PASS; the one open item,
the drawn CDS stage, is the project's own row and gates no check. The lock
check compared the project's copies with the locked files and passed. Every
run is simulated in ngspice with the kit's models. The integrator core is
simulated from its extracted layout (capacitance only, Magic) in every bench
that holds it, which is every analog bench below except the pixel's swing
bench; every other block is simulated from its schematic. The model's rows
come from the real-number model with its parameters from block runs of the
schematic and the extracted core, the logic's from Icarus on the RTL, and
the flow's from the routed layout of the sequencer. Each figure names the
bench and the corner of its worst value. The limits are the specification's,
but for the two rows marked as the project's own. `doc/datasheet.md` gives
every row at each corner.

| row | bench figure | limit | worst | where | core | status |
|---|---|---|---|---|---|---|
| conversion, typical, 10 to 90 % of full scale | `conversion.error_lsb` | at most 2 LSB | 0.79 LSB (0.16 to 0.79) | tt, 90 % | extracted | met |
| conversion, every corner, 10 and 90 % | `conversion.error_lsb` | at most 3 LSB | 0.85 LSB (0.06 to 0.85) | ss_cold, 90 % | extracted | met |
| conversion at 125 C (stretch) | `conversion.error_lsb` | at most 3 LSB | 0.95 LSB (0.07 to 0.95) | tt, 125 C, 10 % | extracted | met |
| linear swing, 1.62 V slow | `swing.linear_mv` | at least 400 mV | 709 mV | ss_cold, -40 C | not in the bench | met |
| test-mode signature | `test_mode.signature` | 125 to 131 | 127 at every corner | every corner | extracted | met |
| test-mode offset rejection, -20 and +20 mV | `test_mode.shift_counts` | at most 1 | 0 at every corner | every corner | extracted | met |
| test-mode offset rejection, -10 mV (project's row) | `test_mode.shift_counts` | at most 1 | 0 | ff_hot | extracted | met |
| test-mode residue from the threshold, no offset (project's row) | `test_mode.residue_margin_mv` | at least 50 mV | 66.1 mV (66.1 to 80.0) | ff_hot | extracted | met |
| OTA B DC gain, the least over the output swing of 0.40 to 0.80 V | `ota.gain_db` | at least 60 dB | 62.4 dB, at 0.40 V | ff_hot | extracted | met |
| integrator loop phase margin | `ota.phase_margin_deg` | at least 60 deg | 68.9 deg | ff_hot | extracted | met |
| CDS loop phase margin | `cds.phase_margin_deg` | at least 60 deg | 63.3 deg | ff_hot | extracted (load) | met |
| bias start-up after a 10 us ramp | `startup.settle_us` | at most 50 us | 2.0 us | ss_cold | extracted (load) | met |
| column offset, sigma of 30 samples | `offset.column_mv` | at most 2 mV | 0.08 mV | tt | extracted | met |
| input-referred noise, an estimate | `noise.input_uv` | at most 700 uV rms | 562 uV rms | ff_hot | extracted | met |
| column power over a row | `power.column_uw` | at most 280 uW | 140.6 uW | tt | extracted | met |
| model against transistors, test signature | `model.signature_error_counts` | at most 2 | 0 | tt | model and extracted | met |
| model INL over every code (stretch) | `model.inl_lsb` | at most 0.5 LSB | 0.045 LSB | tt | model | met |
| sequencer testbench around the model | `logic.failures` | at most 0 | 0 of 371 checks | Icarus | RTL | met |
| reset test | `logic.unknown_outputs` | at most 0 | 0 | Icarus | RTL | met |
| routed logic, worst slack, slow, 5 % derate | `flow.worst_slack_slow_ns` | at least 0 ns | 0.836 ns | ss, 100 C, 1.60 V, hold | routed | met |
| routed logic, worst slack, fast, 5 % derate | `flow.worst_slack_fast_ns` | at least 0 ns | 0.235 ns | ff, -40 C, 1.95 V, hold | routed | met |
| routed logic, DRC markers, unrouted and antenna nets | `flow.violations` | at most 0 | 0 | | routed | met |

The drawn core's own configuration judges OTA B on the extracted core alone
(bench `core`): a DC gain of 62.4 dB and 68.9 deg of phase margin at
ff_hot, 66.5 dB and 72.2 deg at tt, 67.2 dB and 75.7 deg at ss_cold. The
gain is the least over phase 1, phase 2 and the reset near VCM and over nine
output levels from 0.40 to 0.80 V, each held by a servo behind a 1e9 s
low-pass with the core's switches open and read at 1 Hz; at each corner it
is least at 0.40 V. The margin is the worst of phase 1, phase 2 and the
reset, with the comparator as the load.

The test-mode bench reads the residue as the comparator clock rises for the
residue decision (VINT against VCM), and prints how far it moves per mV of
column offset (`residue_shift_per_mv`, mV of VINT per mV). The start one
feedback step below zero aims at 100 mV, midway between thresholds, and the
project's row `test_residue_margin` asks for at least 50 mV with no offset.
The CI run decides with 68.6 mV at tt, 80.0 mV at ss_cold and 66.1 mV at
ff_hot, and the pairs with an offset keep the signature at 127 with the
residue at least 56.3 mV (ff_hot, -20 mV). `make test-corners`
runs the pairs at every crossing of 1.62 and 1.98 V with -40 and 105 C for
tt, ss and ff devices (`doc/test_mode_corners.md`): signature 127
everywhere, with the residue at least 53.8 mV from the threshold with no
offset and at least 47.4 mV with -20 mV (both at ss, 1.98 V, 105 C).

The residue is the most sensitive figure of the column, since 1 % of gain
moves it by 128 mV, and the step and the truncation tolerance show in it.
The test-mode deck steps at most 5 ns, since at 10 ns the ss_cold residue
lay 6.8 mV above a 1 ns run, and the row decks step every nanosecond around
each row's residue decision. The decks run the XSPICE bridges at a trtol of
7; at ngspice's own 1 and a 1 ns step `make convergence` gives 67.3 mV at
tt, 82.2 mV at ss_cold and 59.3 mV at ff_hot (51.4 mV there with -20 mV),
between 6.8 mV below and 3.8 mV above the committed decks. The crossings
were not run at trtol 1 on this deck. Of what is missing to 100 mV, about 10
mV is VINT's drop between the end of phase 2 and the comparator clock (80.3
against 69.7 mV at tt and trtol 1, in a scratch run on revision d8854ae):
the amplifier-side switch opens first, and the comparator decides while OTA
B has no feedback. The model puts 76.1 mV on the column's capacitances and
OTA gains at tt. The
integrator block bench puts the sampler's gain 1.8 % low and the DAC's 1.7 %
low on the extracted core at tt (`sampler_gain_err_pct` and
`dac_gain_err_pct`, bench `integrator`), which is mostly Cs/Cint and Cr/Cint
with the extracted wiring on Cint; their ratio, which sets the code and the
signature, is 0.9993 (`signoff sim` of that bench on revision 2a76ac8).

The noise figure is an estimate from `.noise` of each sampling
configuration plus the kT/C of each sampling event, every capacitance taken
from the run at its corner (ngspice has no periodic noise analysis). At
ff_hot its terms are the photodiode's two kT/2C events on the TX barrier
(464 uV), what auto-zero freezes on the CDS stage (253 uV), the pixel and
sink (132 uV), what SH freezes on the C1 plate (121 uV), OTA B's per-cycle
noise averaged over 256 cycles (66 uV) and a 20 uV allowance for the
comparator; at tt the sum is 472 uV and at ss_cold 406 uV. The design aimed
at 525 uV at the worst corner and reached it at tt and ss_cold but not at
ff_hot: there the photodiode term alone is 464 uV, which leaves 246 uV for
everything else against the 318 uV that the other terms make.

The power figure covers the column and the pixel's sink current; the kit
buffers standing for the sequencer's output cells draw 0.26 uW more. The
sequencer's own logic is estimated at 24.1 uW by OpenSTA on its routed
layout at the typical library and 5 MHz (D toggling on half the clocks,
TEST low), so the column with its logic comes to about 164 uW at tt.
`signoff/pending`, which CI prints, lists every open item with its reason.
One stands open: the CDS stage is not drawn yet, so its own row, the loop
phase margin on its extracted layout, is not run.

## Real-number model

`model/column.sv` models the column as its charge equations, clocked by the
real sequencer (`rtl/sequencer.sv`). The CDS stage is a charge balance on
its summing node with C1, C2, C_T, Cos and the node's parasitics and OTA
A's finite gain. The integrator moves its charge once in every phase 2,
with Cs, Cr, the two Cint halves, the summing node's parasitics and OTA B's
finite gain, which sets its leak. The comparator decides with its offset at
the rising edge that ends each phase 2, and that decision sets the DAC in
the next phase 2. In test mode C_T is driven to VREFN or VREFP by FLIP and
the sampler swaps its phases, as in the circuit. The bench `model` (command
`python3 -m goucol.model_bench`) takes every parameter from simulations at
the corner of the run: the capacitances from the netlists, read with the
kit's MIM model (the CDS network's schematic and the extracted integrator
core), OTA B's DC gain on the extracted core, the least over its output
swing and its loop configurations (as the `ota` bench reads it), and OTA A's
in the CDS loop (copies of the `ota` and `cds` benches), and the comparator's
offset (a copy of the `comparator` bench). It then runs the model in test
mode, simulates the transistor test-mode row at the same corner itself, and
compares the two signatures.

At tt in the CI run the model gives 127 and the transistors
127 (`signature_error_counts` 0). The model's INL over
every code, each of the 255 code edges found by bisection to 0.01 LSB, is
0.045 LSB against the end-point line (`inl_lsb`), and its DNL 0.031 LSB.
`make model-linearity` writes the whole transfer with DNL and INL per code
to `doc/model_linearity.md`. At tt the model decides the test-mode residue
with 76.1 mV and the transistors with 68.6 mV. The model carries no coupling
from OTA B's inverting input to the floating Cint plate or to the phase
lines, which the drawn core keeps small (see the drawn core below), and it
takes the decision at the end of phase 2, where the transistors take it
after the amplifier-side switch has opened.

## Logic

The sequencer's testbench (`benches/logic/sequencer_tb.sv`, Icarus) runs
13 rows of the sequencer inside the model and checks each against a table
of the row, clock by clock: the slot lengths, AZ falling exactly one clock
before TX rises, SH opening after TX, RUN for exactly 256 cycles and 257
counted decisions, FLIP toggling every 8 cycles in test rows only, TEST
taken at the row start when it is raised or lowered in mid-row, CODE =
min(ones, 255) and SIGNATURE = 2 ones - 257 against the bench's own count of
D, and VALID for one clock with CODE and SIGNATURE stable. Through the model
the count reaches 0 and 256 (the first counted decision is the comparator's
cleared state, which is 0 because the integrator starts one step below its
threshold), so a bare sequencer beside it, with D driven by the bench, takes
the count to 257. The reset test (`benches/logic/reset_tb.sv`) holds reset
with the inputs at X, Z and random levels, resets again in mid-row, and
counts every output bit ever seen X or Z. Both run as the bench `logic`
(`make logic`).

`flow/run.sh` (`make flow`) takes the sequencer through the stock flow from
synthesis to a finished layout with the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) libraries, a 0.1 ns hold margin and a 5 % derate, then
times the routed design at each corner alone with its extracted parasitics.
The sequencer takes 262 cells and 2,803 um2 of cell area, 24.1 uW at
the typical library; its worst slack is hold on a register loop at both
corners, and setup has 59 ns to spare at the slow corner. Its violations
are the detailed router's DRC markers, the unrouted nets and the antenna
check's nets, added up. The parasitics are the flow's own extraction of the
routed design at its one nominal corner, used with both libraries; no high-
or low-RC extraction was made. The stock flow's LVS (`make lvs`) does not
run on this kit, so opens are counted from the router's report and the
unrouted nets, not by LVS.

## Set-up

On a fresh machine with the tools below, one command converts a row at the
typical corner (half scale) beside a pair of test-mode rows (no offset, then
20 mV of column offset), and ends by printing CODE and SIGNATURE on lines of
their own (6.5 minutes on revision f4b1f7e, see the run times below):

    make row

and one command runs the unit tests, draws the integrator core and runs the
whole sign-off:

    make test

`make row LEVEL=0.3` picks another level. `.ci/run` is what CI runs: it
installs what it needs and calls `make test` from a clean build.

## Tools

The project needs ngspice (45, with XSPICE and `d_cosim`), Icarus Verilog
(13), Magic, netgen and KLayout (for the integrator core's DRC, LVS and
extraction), Yosys and OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME` (for the sequencer's flow), Python 3.11 with the packages in
`requirements.txt` (pytest, gdstk, and matplotlib for `make plots`), the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed
on this machine. Only the last line SIGNOFF PASS of `signoff run` means
signed off; while rows stand open in `signoff/pending` the run ends SIGNOFF
OPEN.

| target | what it does |
|---|---|
| `make row` | one conversion and a pair of test-mode rows at tt, CODE and SIGNATURE printed last |
| `make test` | unit tests, the core's GDS, then `signoff run` of `signoff/integrator_core.toml` and `signoff/goucol.toml` |
| `make layout`, `make layout-png` | the core's GDS in `build/layout/`, and its picture `doc/integrator_core.png` |
| `make convergence` | every whole-column deck at its committed step, at 1 ns, and at 1 ns with trtol 1, written to `doc/convergence.md` |
| `make crossings` | each block's shortest bench at six crossings of the ranges, written to `doc/crossings.md` |
| `make test-corners` | test-mode pairs with -20 and +20 mV at every crossing of supply and temperature, written to `doc/test_mode_corners.md` |
| `make mismatch` | the test signature over 30 mismatch samples at tt, written to `doc/mismatch.md` |
| `make model-linearity` | the model's transfer, DNL and INL over every code at tt, written to `doc/model_linearity.md` |
| `make logic` | the sequencer's testbench around the model and its reset test |
| `make flow` | the sequencer through the OpenROAD flow, with its slack, violations, area and power |
| `make plots` | the datasheet's plots in `doc/plots/` from the model's record, the mismatch record and runs of the `ota` and `noise` benches at every corner |
| `make gmid` | the gm/ID tables (`build/gmid/`) from ngspice sweeps of the kit's core devices; the sizes in `spice/` quote them |

## Runs outside CI

These runs take longer than CI allows and are recorded in `doc/`, each
file generated by its make target on the revision named, each with the
integrator core extracted from its layout, and all but the mismatch record
with the core as it is drawn now.

- `make convergence` (`doc/convergence.md`, revision 2a76ac8): the
  conversion at tt and 50 %, ss_cold and 10 %, ff_hot and 90 %, pairs of
  test-mode rows with +20 mV of offset at tt and ss_cold and -20 mV at
  ss_cold and ff_hot, and one with -10 mV at ff_hot, the offset and the
  power bench at tt, each at the committed step and again with a 1 ns
  maximum step everywhere, and the decks with the sequencer a third time at
  1 ns with the XSPICE bridges at trtol 1. 40 of 40 figures are the same
  within 0.25 LSB, 5 mV of residue, 0 counts and 1 % of power. The 1 ns
  run of the tt test-mode pair stops at 3.70 us (timestep
  too small, see `doc/failures.md`), so the run at 1 ns and trtol 1 judges
  that case. At trtol 1 the tt conversion at 50 % gives code 124 against 123
  (0.16 against 0.56 LSB of error).
- `make crossings` (`doc/crossings.md`, revision 2a76ac8): the eight block
  benches at six crossings of the ranges (ss, 1.62 V, -40 C; ff, 1.62 V,
  105 C; tt with resistors and capacitors high and low; ss with them low;
  ff at 1.98 V and 105 C with them high). None failed or missed a row. The
  least margins there: CDS loop phase margin 65.1 deg (ff at 1.98 V, 105 C,
  passives high), integrator loop phase margin 69.8 deg (tt, passives low),
  OTA B's DC gain over the swing 63.3 dB, at 0.40 V (ff, 1.62 V, 105 C),
  linear swing 708.6 mV (ss, -40 C, passives low).
- `make test-corners` (`doc/test_mode_corners.md`, revision 2a76ac8): two
  pairs of test-mode rows, the second row of each with -20 or +20 mV of
  column offset, at each crossing of 1.62 and 1.98 V with -40 and 105 C for
  tt, ss and ff devices, passives typical. The signature is 127 in every
  row, the residue with no offset lies 53.8 to 74.5 mV from the threshold,
  and an offset moves it by at most 6.7 mV.
- `make mismatch` (`doc/mismatch.md`, revision 4d24e22): the test
  signature is 127 in each of 30 fixed-seed mismatch samples at tt. That
  revision's test deck stepped at most 10 ns; the nominal tt signature of
  that deck was the same in the run at 1 ns and trtol 1 of the convergence
  record of revision 3c2c716. The record was not run again at 5 ns, nor
  with OTA B's cascode bias from replicas (revision 2a76ac8).
- `make model-linearity` (`doc/model_linearity.md`, revision 2a76ac8): the
  model's transfer at tt over every code, with its parameters from the
  block runs (the CDS network's schematic and the extracted core): INL
  0.045 LSB against the end-point line (code 37), 0.042 LSB against the
  best-fit line, DNL 0.031 LSB (code 1), and an LSB of 1.564 mV against the
  ideal 1.5625 mV.
- `make plots` (`doc/plots/`, revision 2a76ac8): the model's transfer and
  its DNL and INL, the mismatch record's signatures, OTA B's loop gain on
  the extracted core and the noise terms at every corner, from runs of the
  `ota` and `noise` benches.

## The drawn integrator core

![integrator core](doc/integrator_core.png)

`layout/integrator_core.py` draws the core with gdstk in one cell of
97.45 x 138.25 um (13,472 um2): OTA B's input pair common-centroid with
dummies, the 200 fF MIM units of Cs, Cr and the two Cint halves in one array
with a ring of dummy units, and the sampler switches symmetric about the
summing node. `make test` builds the GDS into `build/` before the sign-off;
the GDS and the extraction are never committed. The core brings out OTA B's
output (`amp_out`), the array's VINT side (`vint`) and OTA B's inverting
input (`amp_inn`) as ports, which `spice/modulator.spice` joins, so the loop
benches can break the loop and bias the input.

OTA B's inverting input is drawn apart from the other nets. In phase 1 it
sits at VCM while the floating Cint plate (`ci_in`) lies one integrator
state away and VINT returns to VCM, so wiring capacitance to either hands
Cx/Cint of the state back in every cycle, and each edge of p1 or p2 that
lands on it leaves a fixed charge in every cycle. The net runs on metal 4
over a vss shield on metal 3, from the top plates of Cs and Cr up to the
input pair's gate, and drops only onto its own contacts: the summing strip's
contact between the p1 and p2 gates, which the two phase lines reach from
opposite sides under a vss bar on metal 2, so that their charges cancel,
the strip's other contact, joined below the strip, and the pair's gate.
Between the Cint top plates and those of Cs and Cr the lanes carry vss on
metal 4 as well. The extraction leaves 0.18 fF from the inverting input to
`ci_in`, 0.095 fF to VINT, and 0.042 and 0.044 fF to p1 and p2
(`doc/failures.md` has the version before, with 1.35, 0.39, 0.042 and
0.063 fF).

The extracted netlist has 436 capacitors, 641 fF of wiring in all. Among
them Magic puts 9.14 and 9.13 fF between the nets on the two plates of Cs
and Cr, and 11.9 fF across each Cint half, beside the kit's MIM model of
each 200 fF unit. The ratio of Cs to Cr, which sets the conversion gain,
moves by less than 0.1 % with it; whether the kit's model already counts
part of that capacitance was not checked. The kit's MIM model counts the
plate area only, each side widened by 0.15 um, so that a 9.85 um unit is
exactly 200 fF, and Magic's capacitance between the plate nets comes on
top of it.

## Planted faults

Each is a patch that the sign-off's fault check applies to a copy, and each
must make its row fail:

| patch | slip | fails |
|---|---|---|
| `tests/faults/row_select_width.patch` | the pixel's row select at a tenth of its width | `linear_swing` |
| `tests/faults/test_capacitor_unit.patch` | one of the two C_T units drawn 6.95 um square (about 100 fF) instead of 9.85 um | `test_signature` |
| `tests/faults/cint_plates_swapped.patch` | one Cint unit of the drawn core with its plates swapped | LVS of the integrator core |
| `tests/faults/flip_every_16.patch` | FLIP from bit 4 of the conversion step instead of bit 3, toggling every 16 cycles | `logic_bench` |

The C_T fault moves the model as much as the transistors, since the model
reads C_T from the netlist. On a copy with the patch applied, the test-mode
bench at tt gave a signature of 95 against 127, and the model bench in its
record mode (`--at record=1`, which leaves out the transistor row) read C_T
as 300.8 fF and gave a model signature of 95.

## Run times

Profile of one conversion row at tt and 50 %, one core, measured on an
earlier revision of these decks, with the integrator core still from its
schematic, from ngspice's own counters and the process's peak memory (same
machine load for both):

| deck | time | peak memory | time points | Newton iterations |
|---|---|---|---|---|
| first cut, every node kept | 326 s | 597 MB | 24,938 | 175,963 |
| `.save` of the measured nodes only, fine points after AZ and INT_RST | 350 s | 319 MB | 31,762 | 199,555 |

Keeping only the measured nodes halved the memory. The fine points that
make the row decks converge (see `make convergence`) cost about 27 % more
time points and 7 % more time; the 0.1 ns points after the pixel's reset
release, added since, are about 190 more per row.

On revision f4b1f7e (the circuit and decks of 2a76ac8), on this machine
(8 cores) with nothing else running, the whole of `.ci/run` took 2003 s (33
minutes) from a clean clone with an empty HOME; the spec check of the
column's `signoff run` took 1436 s and its fault check 443 s. Right after,
on a fresh clone of the same revision with an empty HOME, `make row` took
387 s and printed CODE = 123 and SIGNATURE = 127. On revision 2a76ac8
`.ci/run` had taken 2306 s with `make crossings`, `make model-linearity` and
`make convergence` started beside it.

Measured on revision d8854ae, on this machine (8 cores): the whole of
`.ci/run` took 1905 s (32 minutes) of wall time from a clean clone with an
empty HOME; for its first 10 minutes two test-mode runs of `make
test-corners` ran beside it. Of that, the spec check of the column's
`signoff run` took 1413 s and its fault check 465 s. In that run a
conversion row took 208 to 244 s of one core, a one-row test-mode run 244 to
273 s and a two-row one 427 to 476 s, from the times of each run's deck and
log. The 15 conversion rows and the ten test-mode runs at the corners make
most of the spec check. Earlier revisions of this README gave 600 to 700 s
for a conversion row and 77 minutes for `.ci/run`; what makes the difference
was not measured. On a fresh clone of revision d8854ae with an empty HOME
and nothing else running, `make row` took 423 s and printed CODE = 123 and
SIGNATURE = 127.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block per file, and the upper levels `cds_stage`, `modulator` and `column` |
| `layout/` | the gdstk script that draws the integrator core |
| `rtl/` | sequencer and its `d_cosim` wrapper |
| `benches/` | ngspice testbenches, one per specification row and one per block, and the sequencer's Icarus testbenches in `benches/logic/` |
| `goucol/` | measurement code: bitstream counting, waveform reading, figures of the row benches, noise estimate, and the model bench |
| `tests/` | unit tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the copies of the locked limits and the open items |
| `doc/` | datasheet, design review, design failures, recorded runs outside CI, the core's picture |
| `model/` | the real-number model of the column and its own testbench |
| `flow/` | the sequencer's OpenROAD flow: configuration, constraints, and the script that times and counts the routed design |
| `tools/` | gm/ID sweep, light calibration, the convergence, crossings, test-mode corner and mismatch runs, the datasheet's plots and results table |
