* CDS network around OTA A: sample switch, C1 and C2, test capacitor, offset storage and auto-zero

.subckt cds_network col vclamp vrefp vrefn vcm sh az test flip amp_inn amp_out vdd vss

* local complements, minimum inverters
xinv_shn sh_b sh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_shp sh_b sh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_azn az_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_azp az_b az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_testn test_b test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_testp test_b test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_flipn flip_b flip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_flipp flip_b flip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test plate select: VCM while zeroing and in normal mode, else VREFN (flip low) or VREFP
* minimum NMOS, series PMOS at 1.5 um (NOR3) and 1 um (NOR2); slow controls, no speed needed
xgsel_np1 gsel_n_x1 az vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgsel_np2 gsel_n_x2 test_b gsel_n_x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgsel_np3 sel_n flip gsel_n_x2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgsel_nn1 sel_n az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsel_nn2 sel_n test_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsel_nn3 sel_n flip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsel_pp1 gsel_p_x1 az vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgsel_pp2 gsel_p_x2 test_b gsel_p_x1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgsel_pp3 sel_p flip_b gsel_p_x2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xgsel_pn1 sel_p az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsel_pn2 sel_p test_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsel_pn3 sel_p flip_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsel_mp1 gsel_m_x1 sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsel_mp2 sel_m sel_p gsel_m_x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgsel_mn1 sel_m sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsel_mn2 sel_m sel_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_selnn sel_n_b sel_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_selnp sel_n_b sel_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_selpn sel_p_b sel_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_selpp sel_p_b sel_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_selmn sel_m_b sel_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_selmp sel_m_b sel_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* capacitors in 200 fF units, bottom plates on the driven side
* C1 = C2 = 800 fF and C_T = 400 fF halve what the C1 plate's junction leakage does to VCDS,
* against 400 fF. Cos = 2.4 pF lowers the feedback switch's kT/C that amp_inn keeps at the
* AZ release, which reaches the input 2.7 times.
xc1_0 sum c1_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1_1 sum c1_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1_2 sum c1_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1_3 sum c1_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc2_0 sum c2_out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc2_1 sum c2_out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc2_2 sum c2_out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc2_3 sum c2_out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xct_0 sum ct_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xct_1 sum ct_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_0 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_1 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_2 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_3 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_4 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_5 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_6 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_7 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_8 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_9 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_10 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcos_11 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* bottom-plate parasitic estimates, about 2 % of each MIM
cpc1 c1_in vss 16f
cpc2 c2_out vss 16f
cpct ct_in vss 8f
cpos sum vss 48f
* wire estimates
cwsum sum vss 15f
cwinn amp_inn vss 5f
cwvcds amp_out vss 20f

* column park
* Once SH has opened, the column line is held near VDD - VT instead of falling to 0 V when
* the row is deselected. At 0 V on col the SH NMOS sat at VGS = 0 and its subthreshold
* current (about 60 pA at ff and 105 C) pulled VCDS up by 13 mV over a conversion.
* Two weak inverters delay park by about 2 ns, so that SH is off before col moves.
xpk1n park_a sh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk1p park_a sh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk2n park_b park_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk2p park_b park_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk3n park park_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpk3p park park_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum device: carries the sink's 2 to 4.3 uA
xpark vdd park col vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* column sample switch, 0.84/0.5 N and 1.68/0.35 P, dummies on the held plate
* The PMOS dummy is 0.75 wide, not half: near the dark level most of the channel charge
* leaves through the column side, and 0.84 left VCDS 0.9 mV high.
xsshn c1_in sh col vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsshp c1_in sh_b col vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdsh_n c1_in sh_b c1_in vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdsh_p c1_in sh c1_in vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* auto-zero: OTA in unity gain, summing node and C2 on VCLAMP
* The switches and dummies on amp_inn and sum sit in an isolated p-well on VCLAMP over a deep
* n-well on VDD. Their junctions then see no bias while VCDS is held, where junctions to the
* substrate leaked 6 pA at ff and 105 C (26 pA at 125 C) into these two nodes.
* 0.84/0.5, twice the minimum so that the 0.42/0.5 dummies on the held side are about half.
xsaz_fb amp_out az amp_inn vclamp sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdaz_fb amp_inn az_b amp_inn vclamp sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaz_sum sum az vclamp vclamp sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdaz_sum sum az_b sum vclamp sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p-well 10 x 8 um inside its n-well ring, deep n-well 16 x 14 um
* The p-well to deep n-well junction (kit model diode_pw2dn, area 80 um2, perimeter 36 um)
* is left out. Its series resistance scales to about 10 pOhm at this area, and in ngspice the
* rounding across it moves VCLAMP by a few hundred uV and stops the row runs with "timestep too
* small". By its saturation currents it carries about 20 pA from VDD into the VCLAMP reference
* at 105 C, which the reference supplies.
xddn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=224 perim=60
xsaz_c2 c2_out az vclamp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* C2 onto VCDS, in the loop: 1.68/0.5 N and 3.36/0.35 P, near 3 kOhm
xsc2n c2_out az_b amp_out vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsc2p c2_out az amp_out vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* VCDS load during auto-zero
* 4.8 pF on VCDS narrows the noise that the OTA leaves on Cos when AZ opens. The bottom
* plate switch opens a few ns after AZ, through two weak inverters, so the load is still on
* at the instant of the freeze and its own step reaches VCDS only in amplification.
xazd1n az_late_b az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazd1p az_late_b az vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazd2n az_late az_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazd2p az_late az_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcload amp_out load_bottom sky130_fd_pr__cap_mim_m3_1 w=49 l=49
cpload load_bottom vss 100f
* 2/0.15 at full gate drive: a few hundred Ohm, under 2 ns with the load
xsload load_bottom az_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* test plate, 0.84/0.5 N and 1.68/0.35 P: about 10 kOhm with 400 fF, settled in a few ns
xstmn ct_in sel_m vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstmp ct_in sel_m_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstnn ct_in sel_n vrefn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstnp ct_in sel_n_b vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstpn ct_in sel_p vrefp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstpp ct_in sel_p_b vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends cds_network
