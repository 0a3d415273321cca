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

## Results

Figures from one CI run, `.ci/run` on a clean clone of revision 5889950
(the revision after it changes only documents and a project row of
`signoff/pending`). There `signoff run signoff/goucol.toml` ended SIGNOFF
OPEN with only the rows of the parts not built yet open, and `signoff run
signoff/integrator_core.toml` ended SIGNOFF PASS, simulated in ngspice with
the kit's models. The
integrator core is simulated from its extracted layout (capacitance only,
Magic) in every bench that holds it, which is every bench below except the
pixel's swing bench; every other block is simulated from its schematic. Each
figure names the bench and the corner of its worst value. The limits are the
specification's.

| row | bench figure | limit | worst | where | core | status |
|---|---|---|---|---|---|---|
| conversion, typical, 10 to 90 % of full scale | `conversion.error_lsb` | at most 2 LSB | 0.79 LSB (0.16 to 0.79) | tt, 90 % | extracted | met |
| conversion, every corner, 10 and 90 % | `conversion.error_lsb` | at most 3 LSB | 1.18 LSB (0.56 to 1.18) | ff_hot, 10 % | extracted | met |
| conversion at 125 C (stretch) | `conversion.error_lsb` | at most 3 LSB | 1.46 LSB (0.07 to 1.46) | ss, 125 C, 10 % | extracted | met |
| linear swing, 1.62 V slow | `swing.linear_mv` | at least 400 mV | 709 mV | ss_cold, -40 C | not in the bench | met |
| test-mode signature | `test_mode.signature` | 125 to 131 | 127 at every corner | every corner | extracted | met |
| test-mode offset rejection, -20 and +20 mV | `test_mode.shift_counts` | at most 1 | 0 at every corner | every corner | extracted | met |
| OTA B gain in the integrator loop | `ota.gain_db` | at least 60 dB | 62.6 dB | ff_hot | extracted | met |
| integrator loop phase margin | `ota.phase_margin_deg` | at least 60 deg | 77.0 deg | ff_hot | extracted | met |
| CDS loop phase margin | `cds.phase_margin_deg` | at least 60 deg | 63.2 deg | ff_hot | extracted (load) | met |
| bias start-up after a 10 us ramp | `startup.settle_us` | at most 50 us | 2.0 us | ss_cold | extracted (load) | met |
| column offset, sigma of 30 samples | `offset.column_mv` | at most 2 mV | 0.13 mV | tt | extracted | met |
| input-referred noise, an estimate | `noise.input_uv` | at most 700 uV rms | 563 uV rms | ff_hot | extracted | met |
| column power over a row | `power.column_uw` | at most 280 uW | 139.9 uW | tt | extracted | met |
| model against transistors, signature | `model.signature_error_counts` | at most 2 | | | | not built |
| model INL (stretch) | `model.inl_lsb` | at most 0.5 LSB | | | | not built |
| logic bench, reset test, flow | `logic.*`, `flow.*` | | | | | not built |

The drawn core's own configuration judges OTA B on the extracted core alone
(bench `core`): 62.6 dB of loop gain and 77.0 deg of phase margin at
ff_hot (worst of phase 1, phase 2 and reset, with the comparator as the
load), 69.7 dB and 82.2 deg at ss_cold.

The test-mode bench prints how far the final residue moves per mV of column
offset (`residue_shift_per_mv`, mV of VINT per mV): -0.07 and +0.15 at tt,
+0.00 and +0.36 at ss_cold, +0.34 and +0.36 at ff_hot, for +20 and -20 mV.
With no offset the residue sits 19.2 mV (tt), 19.6 mV (ss_cold) and 0.7 mV
(ff_hot) of VINT above VCM when the residue is decided. The start one
feedback step below zero aims at 100 mV, midway between thresholds. The
difference is not traced yet; a likely part is the sampler's gain, which
the integrator block bench puts 1.2 % low on the extracted core at tt
(`sampler_gain_err_pct`, bench `integrator`). At ff_hot the signature
keeps 127 with -20 and +20 mV of offset (the residue moves to -6.6 and
+7.4 mV), because VINT moves while the comparator decides, but the margin
there is small, and three of 30 mismatch samples at tt give 125 instead of
127.

The noise figure is an estimate from `.noise` of each sampling
configuration plus the kT/C of each sampling event, every capacitance taken
from the run at its corner (ngspice has no periodic noise analysis). At
ff_hot its terms are the photodiode's two kT/2C events on the TX barrier
(465 uV), what auto-zero freezes on the CDS stage (253 uV), the pixel and
sink (132 uV), what SH freezes on the C1 plate (121 uV), OTA B's per-cycle
noise averaged over 256 cycles (64 uV) and a 20 uV allowance for the
comparator; at tt the sum is 472 uV and at ss_cold 406 uV. The design aimed
at 525 uV at the worst corner and reached it at tt and ss_cold but not at
ff_hot: there the photodiode term alone is 465 uV, which leaves 244 uV for
everything else against the 317 uV that the other terms make.

The power figure covers the column and the pixel's sink current; the kit
buffers standing for the sequencer's output cells draw 0.26 uW more, and the
sequencer's own logic is not included, since it has not been through the
flow. Every open item is listed, with its reason, in `signoff/pending`,
which CI prints.

## Set-up

On a fresh machine with the tools below, one command converts a row at the
typical corner (half scale) beside a pair of test-mode rows (no offset, then
20 mV of column offset), and ends by printing CODE and SIGNATURE on lines of
their own (about 18 minutes):

    make row

and one command runs the unit tests, draws the integrator core and runs the
whole sign-off:

    make test

`make row LEVEL=0.3` picks another level. `.ci/run` is what CI runs: it
installs what it needs and calls `make test` from a clean build.

## Tools

The project needs ngspice (45, with XSPICE and `d_cosim`), Icarus Verilog
(13), Magic, netgen and KLayout (for the integrator core's DRC, LVS and
extraction), Python 3.11 with the packages in `requirements.txt` (pytest,
gdstk), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command installed on this machine. Only the last line SIGNOFF PASS of
`signoff run` means signed off. While rows stand open in `signoff/pending`
the run ends SIGNOFF OPEN.

| target | what it does |
|---|---|
| `make row` | one conversion and a pair of test-mode rows at tt, CODE and SIGNATURE printed last |
| `make test` | unit tests, the core's GDS, then `signoff run` of `signoff/integrator_core.toml` and `signoff/goucol.toml` |
| `make layout`, `make layout-png` | the core's GDS in `build/layout/`, and its picture `doc/integrator_core.png` |
| `make convergence` | every whole-column deck at its committed step and at 1 ns, written to `doc/convergence.md` |
| `make crossings` | each block's shortest bench at six crossings of the ranges, written to `doc/crossings.md` |
| `make mismatch` | the test signature over 30 mismatch samples at tt, written to `doc/mismatch.md` |
| `make gmid` | the gm/ID tables (`build/gmid/`) from ngspice sweeps of the kit's core devices; the sizes in `spice/` quote them |

## Runs outside CI

These runs take longer than CI allows and are recorded in `doc/`, each
file generated by its make target. They ran on this revision's column, with
the integrator core extracted from its layout.

- `make convergence` (`doc/convergence.md`): the conversion at tt and 50 %,
  ss_cold and 10 %, ff_hot and 90 %, a pair of test-mode rows at each corner
  with 20 mV of offset, the offset and the power bench at tt, each at the
  committed step and again with a 1 ns maximum step everywhere. 24 of 24
  figures are the same within 0.25 LSB, 0 counts and 1 % of power; the
  largest moves are 0.03 LSB of conversion error and 0.21 mV of offset.
- `make crossings` (`doc/crossings.md`): the eight block benches at six
  crossings of the ranges (ss, 1.62 V, -40 C; ff, 1.62 V, 105 C; tt with
  resistors and capacitors high and low; ss with them low; ff at 1.98 V and
  105 C with them high). None failed or missed a row. The least margins
  there: CDS loop phase margin 65.1 deg (ff at 1.98 V, 105 C, passives
  high), integrator loop phase margin 77.8 deg (tt, passives low), OTA B
  loop gain 65.2 dB (ff, 1.62 V, 105 C), linear swing 708.6 mV (ss, -40 C,
  passives low).
- `make mismatch` (`doc/mismatch.md`): the test signature over 30
  fixed-seed mismatch samples at tt runs from 125 to 127 (mean 126.80, sigma
  0.60 counts). No sample is outside 125 to 131; three samples sit at 125,
  the lower end of the range.

## The drawn integrator core

![integrator core](doc/integrator_core.png)

`layout/integrator_core.py` draws the core with gdstk in one cell of
97.34 x 137.95 um (13,429 um2): OTA B's input pair common-centroid with
dummies, the 200 fF MIM units of Cs, Cr and the two Cint halves in one array
with a ring of dummy units, and the sampler switches symmetric about the
summing node. `make test` builds the GDS into `build/` before the sign-off;
the GDS and the extraction are never committed. The core brings out OTA B's
output (`amp_out`), the array's VINT side (`vint`) and OTA B's inverting
input (`amp_inn`) as ports, which `spice/modulator.spice` joins, so the loop
benches can break the loop and bias the input. The extracted netlist has
435 capacitors, 627 fF of wiring in all. Among them Magic puts 10.8 and
10.7 fF between the nets on the two plates of Cs and Cr, and 11.8 and
11.9 fF across the two Cint halves, beside the kit's MIM model of each
200 fF unit. The ratio of Cs to Cr, which sets the conversion gain, moves
by less than 0.1 % with it; whether the kit's model already counts part of
that capacitance was not checked. A planted layout
fault (`tests/faults/cint_plates_swapped.patch`, one Cint unit with its
plates swapped) fails LVS, and a planted circuit fault
(`tests/faults/row_select_width.patch`, the pixel's row select at a tenth of
its width) fails `linear_swing`; both are run by the sign-off's fault
check.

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

Measured on this revision, on this machine (8 cores): the whole of
`.ci/run` took 2706 s (45 minutes) from a clean clone with an empty HOME, of
which the spec check of the column's `signoff run` took 2648 s; the machine
ran nothing else.
That is over the 30 minutes aimed at. The 15 conversion runs (five levels
at tt, both ends at ss_cold and ff_hot, and both ends at 125 C at each
corner), the nine test-mode runs, six of them two rows long, and the power
row make most of it, with the 30 mismatch samples of the offset bench: 25
row runs (31 rows) on 8 cores take several rounds. On the same clean clone
`make row` then took 1085 s: its conversion row 650 s and its two test-mode
rows 1082 s, side by side (a short block bench ran beside them for about
3 minutes). A row on this revision thus takes about 11 minutes of one core,
against the 6 minutes of the profile above, which was measured on an earlier
revision whose column still ran on the core's schematic; what makes the
difference was not measured.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block per file, and the upper levels `cds_stage`, `modulator` and `column` |
| `layout/` | the gdstk script that draws the integrator core |
| `rtl/` | sequencer and its `d_cosim` wrapper |
| `benches/` | ngspice testbenches, one per specification row and one per block |
| `goucol/` | measurement code: bitstream counting, waveform reading, figures of the row benches, noise estimate |
| `tests/` | unit tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the copies of the locked limits and the open items |
| `doc/` | datasheet, design review, design failures, recorded runs outside CI, the core's picture |
| `tools/` | gm/ID sweep, light calibration, the convergence, crossings and mismatch runs |
