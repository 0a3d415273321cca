* Integrator core: OTA B and the switched-capacitor array, drawn as one cell

.subckt integrator_core vcds vrefp vrefn vcm ibias amp_inn amp_out vint int_rst
+ test p1 p2 p1d p1d_b sin sin_b sref sref_b dp dp_b dn dn_b vdd vss

* OTA B
xamplifier vcm amp_inn amp_out ibias vdd vss integrator_ota

* Offset compensation in every cycle: in phase 1 the OTA is in unity gain and the
* plates of Cs and Cr on its inverting input store its offset and low-frequency noise
* with the input. Cint floats in phase 1, so VINT is valid only until phase 1 starts and
* the comparator must decide in the gap before it.

* capacitors in 200 fF units, bottom plates on the driven side
xcs amp_inn cs_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcr amp_inn cr_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcint1 ci_in ci1_out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcint2 ci_in ci2_out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* unity-gain feedback, phase 1 and reset
xsfb vint p1 amp_inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.3024 as=0.1512 pd=2.4 ps=1.2

* Cint onto the inverting input, phase 2
* VINT and the outer plates may move freely while it is open, since the charge of ci_in
* is then fixed. Both switches open with both ends at the inverting input's level, so
* their charge is the same every cycle, and with equal sizes the share that each leaves
* on the inverting input's side cancels to within 0.1 mV of VINT per cycle at tt (0.3 mV
* at ff_hot). Dummies would not help: one on ci_in gives its charge back within the
* cycle, and one on the inverting input adds its own.
xsci ci_in p2 amp_inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.1512 as=0.1512 pd=1.2 ps=1.2

* reset controls
* int_fb follows int_rst. int_late follows about 40 ns later through the poly-MIM delay, so
* ci_in is released long before the outer plates leave their references.
xfb1n int_fb_b int_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xfb1p int_fb_b int_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
xfb2n int_fb int_fb_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xfb2p int_fb int_fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
* about 330 kOhm and one 200 fF unit: int_late follows about 40 ns after int_fb at tt
xrdelay int_fb rst_rc vss sky130_fd_pr__res_high_po_0p35 l=297
xcdelay rst_rc vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xlate1n late_b rst_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xlate1p late_b rst_rc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
xlate2n int_late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xlate2p int_late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
xlate3n int_late_b int_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xlate3p int_late_b int_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
xinv_testn test_b test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xinv_testp test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72

* reset: Cint between the inverting input and VCM, VREFN
xsrst_ci ci_in int_fb amp_inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.1512 as=0.3024 pd=1.2 ps=2.4
xsrst_c1 ci1_out int_late vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xsrst_c2 ci2_out int_late vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
* Cint halves onto VINT: 1.68/0.5 N and 3.36/0.35 P, near 3 kOhm
xsint1n ci1_out int_late_b vint vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08
xsint1p ci1_out int_late vint vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=1.21 as=1.21 pd=7.44 ps=7.44
xsint2n ci2_out int_late_b vint vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08
xsint2p ci2_out int_late vint vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=1.21 as=1.21 pd=7.44 ps=7.44

* sampler reference: VREFP in normal mode, VCM in test mode
* static, twice the input switches: about 3 kOhm in series with them
xssel_pn vsref test_b vrefp vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.5 nf=1 ad=1.21 as=1.21 pd=7.44 ps=7.44
xssel_pp vsref test vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 nf=2 ad=1.21 as=2.419 pd=7.44 ps=14.88
xssel_mn vsref test vcm vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.5 nf=1 ad=1.21 as=1.21 pd=7.44 ps=7.44
xssel_mp vsref test_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 nf=2 ad=1.21 as=2.419 pd=7.44 ps=14.88

* Cs input plate
* 1.68/0.5 N and 3.36/0.35 P: under 7 kOhm from 0.4 to 1.1 V at ss, 1.62 V, -40 C (tau 1.4 ns with Cs)
xssinn cs_in sin vcds vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08
xssinp cs_in sin_b vcds vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=1.21 as=1.21 pd=7.44 ps=7.44
xssrefn cs_in sref vsref vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08
xssrefp cs_in sref_b vsref vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=1.21 as=1.21 pd=7.44 ps=7.44

* Cr input plate, same switches as the Cs input plate
xscrmn cr_in p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08
xscrmp cr_in p1d_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=1.21 as=1.21 pd=7.44 ps=7.44
xscrpn cr_in dp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08
xscrpp cr_in dp_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=1.21 as=1.21 pd=7.44 ps=7.44
xscrnn cr_in dn vrefn vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.6048 as=0.6048 pd=4.08 ps=4.08
xscrnp cr_in dn_b vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=1.21 as=1.21 pd=7.44 ps=7.44

.ends integrator_core

.subckt integrator_ota inp inn out ibias vdd vss

* bias input and sinks
* gm/ID 16 at L 1 (tables): 1 um unit for 1 uA, two units take the 2 uA input at VGS near 0.65 V
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.18 as=0.36 pd=1.36 ps=2.72 m=2
* one unit: 1 uA
xmb1 vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
* half units: 0.5 uA each
xmb3 vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.18 as=0.18 pd=1.72 ps=1.72
xmb4 vbc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.18 as=0.18 pd=1.72 ps=1.72

* PMOS source reference
* gm/ID 12 at L 2 (tables): 5.64 um for 1 uA
xmp1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.64 l=2 nf=1 ad=2.03 as=2.03 pd=12 ps=12

* NMOS cascode gate, from replicas of the sinks
* The output swings down to VCM - 200 mV = 0.40 V, which leaves about 0.2 V each to the sink and
* its cascode, so the fold nodes must sit just above the sinks' saturation voltage, which grows
* with the current and the temperature. mrd is one 5/1 finger of the sinks on a third of their
* current by width (3.4 uA against 2.8 uA per sink finger at tt on the schematic: the narrow source
* fingers run strong), held by the cascode replica mrdc near the fold nodes' level, so it copies a
* sink in place. mrs, the same finger on the same gate, gets three quarters of that current from
* three of the same source fingers (0.74 at every corner on the schematic) and settles in triode
* at a fraction of the sinks' saturation voltage; the dense replica mrc adds its extra VGS on top.
* On the schematic the fold nodes sit at 0.174 V at tt, 0.152 V at ss_cold and 0.206 V at ff_hot
* with the output at 0.40 V; at ff_hot, where the swing is tightest, the least gain peaks there.
* Because mrd works near the sinks' own VDS, mrs can always take its share below it: a 10 % error
* in its share moves the fold nodes by about 15 mV at ff_hot, with no point where vbn2 runs away.
* a third of the sinks' current (top source plus half the tail): (14.1 + 30)/3 um at L 2
xmpr1 vsr vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.7 l=2 nf=4 ad=2.646 as=3.969 pd=16.14 ps=24.21
* the sinks' cascode at about twice its current density, so that mrd's VDS is near the fold
* nodes'
xmrdc vsr vbn2 drd vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=2.16 as=2.16 pd=12.72 ps=12.72
* one finger of the sinks
xmrd drd vsr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
* three of xmpr1's four fingers
xmpr2 vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.025 l=2 nf=3 ad=2.646 as=2.646 pd=16.14 ps=16.14
* the triode replica: a finger of the sinks on mrd's gate, at 3/4 of its current by width
xmrs nrep vsr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
* about 10 times the cascodes' current density: its extra VGS is the fold nodes' margin above
* the triode replica
xmrc vbn2 vbn2 nrep vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.36 as=0.36 pd=2.72 ps=2.72
* About 0.3 pF of gate on vbn2. Without it the output and the mirror node reach the cascode gates
* through their overlap capacitance, which costs about 1 deg of phase margin at ff_hot.
xmcap vss vbn2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 nf=1 ad=2.16 as=2.16 pd=12.72 ps=12.72

* PMOS cascode gate
* long triode device: about 0.45 V at 0.5 uA, which becomes the top sources' VSD
xmpbt pbt vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=6 nf=1 ad=0.18 as=0.18 pd=1.72 ps=1.72
* gm/ID 12 at L 1 (tables): 1.24 um for 0.5 uA, the top cascode's current density
xmpbs vbp2 vbp2 pbt pbt sky130_fd_pr__pfet_01v8_lvt w=1.24 l=1 nf=1 ad=0.4464 as=0.4464 pd=3.2 ps=3.2

* tail
* Sized for ss_cold, where bias_gen gives only 1.4 uA: 10.6 uA at tt keeps the phase 2 loop tau
* near 13 ns there. More tail current would add to the sinks' current and their saturation
* voltage at ff_hot, which the output's low end cannot spare.
* gm/ID 12 at L 2 (tables): 60 um for 10.6 uA, VDSAT near 0.12 V
xm0 tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=10 ad=10.8 as=12.96 pd=63.6 ps=76.32

* input pair, wells on the tail
* 21.4 um at L 0.5: 5.4 uA each at tt, gm/ID 15 and gm 81 uS on the schematic
xm1 pd_l inp tail tail sky130_fd_pr__pfet_01v8_lvt w=21.4 l=0.5 nf=4 ad=3.852 as=3.852 pd=22.84 ps=22.84
xm2 pd_r inn tail tail sky130_fd_pr__pfet_01v8_lvt w=21.4 l=0.5 nf=4 ad=3.852 as=3.852 pd=22.84 ps=22.84

* pair cascodes
* The pair alone has a gm/gds near 20 at L 0.5, which caps the gain near 60 dB, so its drains are
* cascoded. The gate sits one diode (mbc) below the tail, so the pair keeps about 0.25 V of VDS
* wherever the input common mode and the corner put the tail.
* gm/ID 9.5 at L 4 (tables): 2.82 um for 0.5 uA, VSG about 0.26 V above the cascode's
xmbc vbc vbc tail tail sky130_fd_pr__pfet_01v8_lvt w=2.82 l=4 nf=1 ad=1.015 as=1.015 pd=6.36 ps=6.36
* gm/ID 13.5 at L 0.35 (tables): 10.8 um for 6.3 uA, short to keep the pole at pd above 500 MHz
xm11 fold_l vbc pd_l pd_l sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.35 nf=2 ad=1.944 as=3.888 pd=11.52 ps=23.04
xm12 fold_r vbc pd_r pd_r sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.35 nf=2 ad=1.944 as=3.888 pd=11.52 ps=23.04

* top current sources
* 2.5 times mp1 (3.1 uA at tt on the schematic, the narrow fingers run a little strong): the
* cascode branch's current sets the output cascode's gm/gds and part of the sinks' current, so the
* gain at the low end of the swing rises as it falls. It also limits the output's rising slew.
xm7 src_l vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.1 l=2 nf=4 ad=2.538 as=3.807 pd=15.54 ps=23.31
xm8 src_r vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14.1 l=2 nf=4 ad=2.538 as=3.807 pd=15.54 ps=23.31
* 6.2 um at L 1 on the same current: gm/ID 11 at tt on the schematic
xm9 mirror vbp2 src_l src_l sky130_fd_pr__pfet_01v8_lvt w=6.2 l=1 nf=2 ad=1.116 as=2.232 pd=6.92 ps=13.84
xm10 out vbp2 src_r src_r sky130_fd_pr__pfet_01v8_lvt w=6.2 l=1 nf=2 ad=1.116 as=2.232 pd=6.92 ps=13.84

* NMOS cascodes and mirror
* With the output at 0.40 V the cascode keeps about 0.2 V: 14 um for a saturation voltage of
* 0.084 V at ff_hot, L 1 for gm/gds. Wider or longer cost phase margin through the fold pole.
xm5 mirror vbn2 fold_l vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=2.52 as=5.04 pd=14.72 ps=29.44
xm6 out vbn2 fold_r vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=2 ad=2.52 as=5.04 pd=14.72 ps=29.44
* The sinks carry the top current and half the tail, 8.5 uA at tt and 12.8 uA at ff_hot, in about
* 0.2 V: 15 um brings their saturation voltage to 0.077 V at tt and 0.107 V at ff_hot. Fingers of
* 5 um: 3 um fingers lost 2 dB of gain at ff_hot. Their gates load the mirror node, so they are no
* longer than L 1.
xm3 fold_l mirror vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.7 as=3.6 pd=11.52 ps=16.56
xm4 fold_r mirror vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.7 as=3.6 pd=11.52 ps=16.56

.ends integrator_ota
