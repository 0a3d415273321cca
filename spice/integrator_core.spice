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

* NMOS cascode gate
* half of mp1: about 0.7 uA, the narrow lvt device runs a little strong
xmp2 vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.82 l=2 nf=1 ad=1.015 as=1.015 pd=6.36 ps=6.36
* gm/ID 17 at L 1 (tables): 0.68 um for 0.7 uA, the cascode's current density
xmnbs vbn2 vbn2 nbt vss sky130_fd_pr__nfet_01v8 w=0.68 l=1 nf=1 ad=0.2448 as=0.2448 pd=2.08 ps=2.08
* long triode device: about 0.26 V at tt, which becomes the sinks' VDS
* The sinks' VDS must stay near 0.33 V at ff_hot (2.9 uA from bias_gen). At 0.39 V the output
* cascode leaves saturation with the output at 0.6 V and the gain falls to 60 dB.
xmnbt nbt vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* PMOS cascode gate
* long triode device: about 0.45 V at 0.5 uA, which becomes the top sources' VSD
xmpbt pbt vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=6 nf=1 ad=0.18 as=0.18 pd=1.72 ps=1.72
* gm/ID 12 at L 1 (tables): 1.24 um for 0.5 uA, the top cascode's current density
xmpbs vbp2 vbp2 pbt pbt sky130_fd_pr__pfet_01v8_lvt w=1.24 l=1 nf=1 ad=0.4464 as=0.4464 pd=3.2 ps=3.2

* tail
* Sized for ss_cold, where bias_gen gives only 1.4 uA: 13.3 uA at tt keeps the loop tau near
* 12.5 ns there, both in phase 2 and in the CDS stage (0.1 % in about 86 ns).
* gm/ID 12 at L 2 (tables): 75 um for 13.3 uA, VDSAT near 0.12 V
xm0 tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=2 nf=10 ad=13.5 as=21.6 pd=78.6 ps=125.8

* input pair, wells on the tail
* gm/ID 14.5 at L 0.5 (tables): 21.4 um for 6.3 uA, gm 92 uS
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
* gm/ID 12 at L 2 (tables): 28.2 um for 5 uA, gm/gds above 100
xm7 src_l vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.2 l=2 nf=4 ad=5.076 as=7.614 pd=29.64 ps=44.46
xm8 src_r vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28.2 l=2 nf=4 ad=5.076 as=7.614 pd=29.64 ps=44.46
* gm/ID 12 at L 1 (tables): 12.4 um for 5 uA
xm9 mirror vbp2 src_l src_l sky130_fd_pr__pfet_01v8_lvt w=12.4 l=1 nf=2 ad=2.232 as=4.464 pd=13.12 ps=26.24
xm10 out vbp2 src_r src_r sky130_fd_pr__pfet_01v8_lvt w=12.4 l=1 nf=2 ad=2.232 as=4.464 pd=13.12 ps=26.24

* NMOS cascodes and mirror
* gm/ID 17 at L 1 (tables): 5 um for 5 uA, gm 85 uS for a fold pole above 400 MHz
xm5 mirror vbn2 fold_l vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
xm6 out vbn2 fold_r vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
* gm/ID 13 at L 1 (tables): 5 um for 11 uA, small gates for a mirror pole near 300 MHz
xm3 fold_l mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.8 as=1.8 pd=10.72 ps=10.72
xm4 fold_r mirror vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.8 as=1.8 pd=10.72 ps=10.72

.ends integrator_ota
