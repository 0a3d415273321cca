* incremental sigma-delta modulator: integrator core, comparator and phases

.subckt modulator vcds vrefp vrefn vcm clk run flip test int_rst ibias d vint vdd vss
* OTA B's output and the array's VINT side are separate ports of the core, joined here
xcore vcds vrefp vrefn vcm ibias amp_inn vint vint int_rst test
+ p1 p2 p1d p1d_b sin sin_b sref sref_b dp dp_b dn dn_b vdd vss integrator_core
xcomparator vint vcm cmp int_rst d d_b vdd vss comparator
xphases clk run flip d p1 p2 p1d p1d_b sin sin_b sref sref_b dp dp_b dn dn_b cmp vdd vss phase_gen

* wire estimates, about 60 um of line from the phase generator and the comparator
cwvint vint vss 15f
cwp1 p1 vss 10f
cwp2 p2 vss 10f
cwp1d p1d vss 10f
cwp1db p1d_b vss 10f
cwsin sin vss 10f
cwsinb sin_b vss 10f
cwsref sref vss 10f
cwsrefb sref_b vss 10f
cwdp dp vss 10f
cwdpb dp_b vss 10f
cwdn dn vss 10f
cwdnb dn_b vss 10f
cwcmp cmp vss 10f
cwd d vss 10f
.ends modulator
