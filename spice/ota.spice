* OTA A: folded cascode with cascoded PMOS input pair and degenerated NMOS cascode mirror

.subckt ota inp inn out ibias vdd vss

* bias input and sinks
* gm/ID 16 at L 1 (tables): 1 um unit for 1 uA, two units take the 2 uA input at VGS near 0.65 V
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* one unit: 1 uA
xmb1 vbp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half units: 0.5 uA each
xmb3 vbp2 ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4 vbc ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS source reference
* gm/ID 12 at L 2 (tables): 5.64 um for 1 uA
xmp1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.64 l=2 nf=1 ad=1.636 as=1.636 pd=11.86 ps=11.86

* NMOS cascode gate
xmp2 vbn2 vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.82 l=2 nf=1 ad=0.8178 as=0.8178 pd=6.22 ps=6.22
xmnbs vbn2 vbn2 nbt vss sky130_fd_pr__nfet_01v8 w=0.68 l=1 nf=1 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
* long triode device: about 0.26 V at tt, which becomes the fold nodes' voltage
* The fold nodes reach 0.35 V at ff_hot (2.9 uA from bias_gen), where the sinks, the pair
* cascodes and the output cascode all keep about 50 mV above VDSAT with VCDS at 0.58 V.
* The output cascode leaves saturation below about 0.5 V there, so this cell does not suit
* an output that swings down to 0.4 V, such as the integrator's.
xmnbt nbt vbn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS cascode gate
xmpbt pbt vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=6 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpbs vbp2 vbp2 pbt pbt sky130_fd_pr__pfet_01v8_lvt w=1.24 l=1 nf=1 ad=0.3596 as=0.3596 pd=3.06 ps=3.06

* tail
* 20 uA at tt and 11 uA at ss_cold, for a loop tau near 13 ns there while VCDS is held
* gm/ID 12.7 at L 2, tt
xm0 tail vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=113 l=2 nf=1 ad=32.77 as=32.77 pd=226.58 ps=226.58

* input pair, wells on the tail
* gm/ID 16.7 at L 0.5, tt: 80 um for 10 uA, gm 163 uS. A high gm/ID keeps the noise of the
* sinks and top sources small beside the pair's.
xm1 pd_l inp tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm2 pd_r inn tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* pair cascodes
* gm/ID 9.5 at L 4: VSG about 0.2 V above the cascode's, so the pair keeps about 0.2 V of VDS
xmbc vbc vbc tail tail sky130_fd_pr__pfet_01v8_lvt w=2.82 l=4 nf=1 ad=0.8178 as=0.8178 pd=6.22 ps=6.22
* gm/ID 15 at L 0.5, tt: L 0.5 keeps 0.2 V of VDS across it at ff_hot
xm11 fold_l vbc pd_l pd_l sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm12 fold_r vbc pd_r pd_r sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* top current sources
* 6 uA each, enough to slew VCDS upward after a sampler step, and no more, because the sinks
* carry it too
xm7 src_l vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
xm8 src_r vbp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
* gm/ID 13 at L 1, tt
xm9 mirror vbp2 src_l src_l sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm10 out vbp2 src_r src_r sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* NMOS cascodes and mirror
* gm/ID 18 at L 1, tt
xm5 mirror vbn2 fold_l vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm6 out vbn2 fold_r vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Sinks at gm/ID 15 over 4.6 kOhm of poly (74 mV at tt, gm R of 1.1). The resistor cuts their
* channel noise by about 4.5 in power, where undegenerated 5/1 sinks gave five times the pair's noise.
xm3 fold_l mirror deg_l vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 fold_r mirror deg_r vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr3 deg_l vss vss sky130_fd_pr__res_high_po_0p35 l=3.7
xr4 deg_r vss vss sky130_fd_pr__res_high_po_0p35 l=3.7

.ends ota
