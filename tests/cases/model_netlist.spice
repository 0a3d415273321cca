* netlist of the model bench's capacitor reading: unequal units to tell each capacitor apart
.subckt cds_network col vclamp vrefp vrefn vcm sh az test flip amp_inn amp_out vdd vss
xc1_0 sum c1_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1_1 sum c1_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc1_2 sum c1_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc2_0 sum c2_out sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xc2_1 sum c2_out sky130_fd_pr__cap_mim_m3_1
+ w=4.85 l=9.85
xct_0 sum ct_in sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=2
xcos_0 amp_inn sum sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
cpos sum vss 48f
cwsum sum vss 15f
cpc1 c1_in vss 16f
cwinn amp_inn vss 5f
xsw amp_out az amp_inn vclamp sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5
.ends cds_network

.subckt integrator_core vcds vrefp vrefn vcm ibias amp_inn amp_out vint int_rst test
X16 amp_inn cr_in sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X49 ci_in ci1_out sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
X78 ci_in ci2_out sky130_fd_pr__cap_mim_m3_1 l=9.85 w=14.85
X87 amp_inn cs_in sky130_fd_pr__cap_mim_m3_1 l=9.85 w=4.85
X92 vss vss sky130_fd_pr__cap_mim_m3_1 l=9.85 w=9.85
Cw2 amp_inn ci_in 1.5e-15
Cw3 amp_inn cr_in 1.0e-14
Cw4 cs_in amp_inn 2.0e-14
Cw14 amp_inn vint 4e-16
Cw17 amp_inn vss 6e-15
Cw32 ci1_out ci_in 1.2e-14
Cw47 ci2_out ci_in 3e-15
Cw61 ci_in cs_in 1e-15
Cw80 ci_in vint 2e-15
Cw84 ci_in vss 1.0e-14
Cw110 cs_in vcds 3.6e-15
.ends integrator_core
