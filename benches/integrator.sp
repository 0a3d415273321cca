Integrator and CDS transient: VINT steps, reset start, CDS gain and test-plate steps

.param vdd=1.8
vdd vdd 0 {vdd}

* references and fixed VCDS through their source resistance
vcm0 vcm0 0 0.6
rcm vcm0 vcm 100
vclamp0 vclamp0 0 0.6
rclamp vclamp0 vclamp 100
vrefp0 vrefp0 0 0.8
rrefp vrefp0 vrefp 100
vrefn0 vrefn0 0 0.4
rrefn vrefn0 vrefn 100
vcds0 vcds0 0 0.9
rcds vcds0 vcds 200
vcdsf0 vcdsf0 0 0.7
rcdsf vcdsf0 vcdsf 200
von on0 0 {vdd}
ron on0 on 100
voff off0 0 0
roff off0 off 100

* phases with 0.2 ns edges as from the phase generator, slow controls with 1 ns edges, all through 100 ohm
vp10 p10 0 pwl(0n {vdd} 2695n {vdd} 2695.2n 0 2805n 0 2805.2n {vdd} 2895n {vdd} 2895.2n 0 3005n 0 3005.2n {vdd} 3095n {vdd} 3095.2n 0 3205n 0 3205.2n {vdd} 3295n {vdd} 3295.2n 0 3405n 0 3405.2n {vdd} 3495n {vdd} 3495.2n 0 3605n 0 3605.2n {vdd} 3695n {vdd} 3695.2n 0 3805n 0 3805.2n {vdd} 3895n {vdd} 3895.2n 0 4005n 0 4005.2n {vdd} 4095n {vdd} 4095.2n 0 4205n 0 4205.2n {vdd} 4295n {vdd} 4295.2n 0)
rp1 p10 p1 100
vp1b0 p1_b0 0 pwl(0n 0 2695n 0 2695.2n {vdd} 2805n {vdd} 2805.2n 0 2895n 0 2895.2n {vdd} 3005n {vdd} 3005.2n 0 3095n 0 3095.2n {vdd} 3205n {vdd} 3205.2n 0 3295n 0 3295.2n {vdd} 3405n {vdd} 3405.2n 0 3495n 0 3495.2n {vdd} 3605n {vdd} 3605.2n 0 3695n 0 3695.2n {vdd} 3805n {vdd} 3805.2n 0 3895n 0 3895.2n {vdd} 4005n {vdd} 4005.2n 0 4095n 0 4095.2n {vdd} 4205n {vdd} 4205.2n 0 4295n 0 4295.2n {vdd})
rp1b p1_b0 p1_b 100
vp1d0 p1d0 0 pwl(0n {vdd} 2698n {vdd} 2698.2n 0 2805n 0 2805.2n {vdd} 2898n {vdd} 2898.2n 0 3005n 0 3005.2n {vdd} 3098n {vdd} 3098.2n 0 3205n 0 3205.2n {vdd} 3298n {vdd} 3298.2n 0 3405n 0 3405.2n {vdd} 3498n {vdd} 3498.2n 0 3605n 0 3605.2n {vdd} 3698n {vdd} 3698.2n 0 3805n 0 3805.2n {vdd} 3898n {vdd} 3898.2n 0 4005n 0 4005.2n {vdd} 4098n {vdd} 4098.2n 0 4205n 0 4205.2n {vdd} 4298n {vdd} 4298.2n 0)
rp1d p1d0 p1d 100
vp1db0 p1d_b0 0 pwl(0n 0 2698n 0 2698.2n {vdd} 2805n {vdd} 2805.2n 0 2898n 0 2898.2n {vdd} 3005n {vdd} 3005.2n 0 3098n 0 3098.2n {vdd} 3205n {vdd} 3205.2n 0 3298n 0 3298.2n {vdd} 3405n {vdd} 3405.2n 0 3498n 0 3498.2n {vdd} 3605n {vdd} 3605.2n 0 3698n 0 3698.2n {vdd} 3805n {vdd} 3805.2n 0 3898n 0 3898.2n {vdd} 4005n {vdd} 4005.2n 0 4098n 0 4098.2n {vdd} 4205n {vdd} 4205.2n 0 4298n 0 4298.2n {vdd})
rp1db p1d_b0 p1d_b 100
vp20 p20 0 pwl(0n 0 2705n 0 2705.2n {vdd} 2795n {vdd} 2795.2n 0 2905n 0 2905.2n {vdd} 2995n {vdd} 2995.2n 0 3105n 0 3105.2n {vdd} 3195n {vdd} 3195.2n 0 3305n 0 3305.2n {vdd} 3395n {vdd} 3395.2n 0 3505n 0 3505.2n {vdd} 3595n {vdd} 3595.2n 0 3705n 0 3705.2n {vdd} 3795n {vdd} 3795.2n 0 3905n 0 3905.2n {vdd} 3995n {vdd} 3995.2n 0 4105n 0 4105.2n {vdd} 4195n {vdd} 4195.2n 0 4305n 0 4305.2n {vdd} 4395n {vdd} 4395.2n 0)
rp2 p20 p2 100
vp2b0 p2_b0 0 pwl(0n {vdd} 2705n {vdd} 2705.2n 0 2795n 0 2795.2n {vdd} 2905n {vdd} 2905.2n 0 2995n 0 2995.2n {vdd} 3105n {vdd} 3105.2n 0 3195n 0 3195.2n {vdd} 3305n {vdd} 3305.2n 0 3395n 0 3395.2n {vdd} 3505n {vdd} 3505.2n 0 3595n 0 3595.2n {vdd} 3705n {vdd} 3705.2n 0 3795n 0 3795.2n {vdd} 3905n {vdd} 3905.2n 0 3995n 0 3995.2n {vdd} 4105n {vdd} 4105.2n 0 4195n 0 4195.2n {vdd} 4305n {vdd} 4305.2n 0 4395n 0 4395.2n {vdd})
rp2b p2_b0 p2_b 100
vp2d0 p2d0 0 pwl(0n 0 2705n 0 2705.2n {vdd} 2798n {vdd} 2798.2n 0 2905n 0 2905.2n {vdd} 2998n {vdd} 2998.2n 0 3105n 0 3105.2n {vdd} 3198n {vdd} 3198.2n 0 3305n 0 3305.2n {vdd} 3398n {vdd} 3398.2n 0 3505n 0 3505.2n {vdd} 3598n {vdd} 3598.2n 0 3705n 0 3705.2n {vdd} 3798n {vdd} 3798.2n 0 3905n 0 3905.2n {vdd} 3998n {vdd} 3998.2n 0 4105n 0 4105.2n {vdd} 4198n {vdd} 4198.2n 0 4305n 0 4305.2n {vdd} 4398n {vdd} 4398.2n 0)
rp2d p2d0 p2d 100
vp2db0 p2d_b0 0 pwl(0n {vdd} 2705n {vdd} 2705.2n 0 2798n 0 2798.2n {vdd} 2905n {vdd} 2905.2n 0 2998n 0 2998.2n {vdd} 3105n {vdd} 3105.2n 0 3198n 0 3198.2n {vdd} 3305n {vdd} 3305.2n 0 3398n 0 3398.2n {vdd} 3505n {vdd} 3505.2n 0 3598n 0 3598.2n {vdd} 3705n {vdd} 3705.2n 0 3798n 0 3798.2n {vdd} 3905n {vdd} 3905.2n 0 3998n 0 3998.2n {vdd} 4105n {vdd} 4105.2n 0 4198n 0 4198.2n {vdd} 4305n {vdd} 4305.2n 0 4398n 0 4398.2n {vdd})
rp2db p2d_b0 p2d_b 100
vdp0 dp0 0 pwl(0n 0 3105n 0 3105.2n {vdd} 3198n {vdd} 3198.2n 0 3305n 0 3305.2n {vdd} 3398n {vdd} 3398.2n 0 3505n 0 3505.2n {vdd} 3598n {vdd} 3598.2n 0)
rdp dp0 dp 100
vdpb0 dp_b0 0 pwl(0n {vdd} 3105n {vdd} 3105.2n 0 3198n 0 3198.2n {vdd} 3305n {vdd} 3305.2n 0 3398n 0 3398.2n {vdd} 3505n {vdd} 3505.2n 0 3598n 0 3598.2n {vdd})
rdpb dp_b0 dp_b 100
vdn0 dn0 0 pwl(0n 0 2705n 0 2705.2n {vdd} 2798n {vdd} 2798.2n 0 2905n 0 2905.2n {vdd} 2998n {vdd} 2998.2n 0 3705n 0 3705.2n {vdd} 3798n {vdd} 3798.2n 0 3905n 0 3905.2n {vdd} 3998n {vdd} 3998.2n 0 4105n 0 4105.2n {vdd} 4198n {vdd} 4198.2n 0 4305n 0 4305.2n {vdd} 4398n {vdd} 4398.2n 0)
rdn dn0 dn 100
vdnb0 dn_b0 0 pwl(0n {vdd} 2705n {vdd} 2705.2n 0 2798n 0 2798.2n {vdd} 2905n {vdd} 2905.2n 0 2998n 0 2998.2n {vdd} 3705n {vdd} 3705.2n 0 3798n 0 3798.2n {vdd} 3905n {vdd} 3905.2n 0 3998n 0 3998.2n {vdd} 4105n {vdd} 4105.2n 0 4198n 0 4198.2n {vdd} 4305n {vdd} 4305.2n 0 4398n 0 4398.2n {vdd})
rdnb dn_b0 dn_b 100
vdpf0 dpf0 0 pwl(0n 0 3305n 0 3305.2n {vdd} 3398n {vdd} 3398.2n 0)
rdpf dpf0 dpf 100
vdpfb0 dpf_b0 0 pwl(0n {vdd} 3305n {vdd} 3305.2n 0 3398n 0 3398.2n {vdd})
rdpfb dpf_b0 dpf_b 100
vdnf0 dnf0 0 pwl(0n 0 2705n 0 2705.2n {vdd} 2798n {vdd} 2798.2n 0 2905n 0 2905.2n {vdd} 2998n {vdd} 2998.2n 0 3105n 0 3105.2n {vdd} 3198n {vdd} 3198.2n 0 3505n 0 3505.2n {vdd} 3598n {vdd} 3598.2n 0 3705n 0 3705.2n {vdd} 3798n {vdd} 3798.2n 0 3905n 0 3905.2n {vdd} 3998n {vdd} 3998.2n 0 4105n 0 4105.2n {vdd} 4198n {vdd} 4198.2n 0 4305n 0 4305.2n {vdd} 4398n {vdd} 4398.2n 0)
rdnf dnf0 dnf 100
vdnfb0 dnf_b0 0 pwl(0n {vdd} 2705n {vdd} 2705.2n 0 2798n 0 2798.2n {vdd} 2905n {vdd} 2905.2n 0 2998n 0 2998.2n {vdd} 3105n {vdd} 3105.2n 0 3198n 0 3198.2n {vdd} 3505n {vdd} 3505.2n 0 3598n 0 3598.2n {vdd} 3705n {vdd} 3705.2n 0 3798n 0 3798.2n {vdd} 3905n {vdd} 3905.2n 0 3998n 0 3998.2n {vdd} 4105n {vdd} 4105.2n 0 4198n 0 4198.2n {vdd} 4305n {vdd} 4305.2n 0 4398n 0 4398.2n {vdd})
rdnfb dnf_b0 dnf_b 100
vint_rst0 int_rst0 0 pwl(0n {vdd} 2402n {vdd} 2403n 0)
rint_rst int_rst0 int_rst 100
vaz0 az0 0 pwl(0n {vdd} 1002n {vdd} 1003n 0)
raz az0 az 100
vsh0 sh0 0 pwl(0n {vdd} 2202n {vdd} 2203n 0)
rsh sh0 sh 100
vflip0 flip0 0 pwl(0n 0 3202n 0 3203n {vdd})
rflip flip0 flip 100

* column line: reset level, then the signal 0.3 V lower after TX, then back up during the hold
vcol0 col0 0 pwl(0n 0.75 1402n 0.75 1412n 0.45 2500n 0.45 2510n 0.75)
rcol col0 col 20k
ccol col 0 1.5p
vcolt0 colt0 0 0.75
rcolt colt0 colt 20k
ccolt colt 0 1.5p

* integrator, normal mode, VCDS 0.9 V: d = 0 in cycles 0-1, 1 in cycles 2-4, then 0
xcore_n vcds vrefp vrefn vcm ibb_n inn_n vint_n vint_n int_rst off p1 p1_b p2 p2_b p1d p1d_b
+ p1d p1d_b p2d p2d_b dp dp_b dn dn_b vdd 0 integrator_core
ibb_n vdd ibb_n 2u
ccmp_n vint_n 0 20f

* integrator, test mode with flip high, VCDS 0.7 V: d = 1 in cycle 3 only
xcore_f vcdsf vrefp vrefn vcm ibb_f inn_f vint_f vint_f int_rst on p1 p1_b p2 p2_b p1d p1d_b
+ p2d p2d_b p1d p1d_b dpf dpf_b dnf dnf_b vdd 0 integrator_core
ibb_f vdd ibb_f 2u
ccmp_f vint_f 0 20f

* CDS stage, normal mode, driving its own sampler
xcds_n col vclamp vrefp vrefn vcm sh az off off inn_a_n vcds_n vdd 0 cds_network
xota_n vclamp inn_a_n vcds_n iba_n vdd 0 ota
iba_n vdd iba_n 2u
xcore_cn vcds_n vrefp vrefn vcm ibb_cn inn_cn vint_cn vint_cn int_rst off p1 p1_b p2 p2_b p1d p1d_b
+ p1d p1d_b p2d p2d_b dp dp_b dn dn_b vdd 0 integrator_core
ibb_cn vdd ibb_cn 2u
ccmp_cn vint_cn 0 20f

* CDS stage, test mode: flip low for cycles 0-2, high from cycle 3
xcds_t colt vclamp vrefp vrefn vcm sh az on flip inn_a_t vcds_t vdd 0 cds_network
xota_t vclamp inn_a_t vcds_t iba_t vdd 0 ota
iba_t vdd iba_t 2u
xcore_ct vcds_t vrefp vrefn vcm ibb_ct inn_ct vint_ct vint_ct int_rst on p1 p1_b p2 p2_b p1d p1d_b
+ p1d p1d_b p2d p2d_b dp dp_b dn dn_b vdd 0 integrator_core
ibb_ct vdd ibb_ct 2u
ccmp_ct vint_ct 0 20f

.control
set num_threads=1
tran 0.1n 4300n 0 0.5n
meas tran vi_n0 find v(vint_n) at=2690n
meas tran vi_n1 find v(vint_n) at=2890n
meas tran vi_n2 find v(vint_n) at=3090n
meas tran vi_n3 find v(vint_n) at=3290n
meas tran vi_n4 find v(vint_n) at=3490n
meas tran vi_n5 find v(vint_n) at=3690n
meas tran vi_n6 find v(vint_n) at=3890n
meas tran vi_f0 find v(vint_f) at=2690n
meas tran vi_f1 find v(vint_f) at=2890n
meas tran vi_f2 find v(vint_f) at=3090n
meas tran vi_f3 find v(vint_f) at=3290n
meas tran vi_f4 find v(vint_f) at=3490n
meas tran vi_f5 find v(vint_f) at=3690n
meas tran vi_f6 find v(vint_f) at=3890n
meas tran vi_cn0 find v(vint_cn) at=2690n
meas tran vi_cn1 find v(vint_cn) at=2890n
meas tran vi_cn2 find v(vint_cn) at=3090n
meas tran vi_cn3 find v(vint_cn) at=3290n
meas tran vi_cn4 find v(vint_cn) at=3490n
meas tran vi_cn5 find v(vint_cn) at=3690n
meas tran vi_cn6 find v(vint_cn) at=3890n
meas tran vcds_az find v(vcds_n) at=1390n
meas tran col_rst find v(col) at=1390n
meas tran vcds_sig find v(vcds_n) at=2195n
meas tran col_sig find v(col) at=2195n
meas tran vcds_held find v(vcds_n) at=2695n
meas tran vcds_end find v(vcds_n) at=3894n
meas tran vcds_pre find v(vcds_n) at=3000n
meas tran vcds_smp find v(vcds_n) at=3094n
meas tran vcds_t_lo find v(vcds_t) at=3094n
meas tran vcds_t_hi find v(vcds_t) at=3694n
meas tran vcds_t_step find v(vcds_t) at=3292n
meas tran vcds_t_final find v(vcds_t) at=3490n
meas tran vcds_t_az find v(vcds_t) at=1000n
* integrator, normal mode
let vint_start_mv = 1000*vi_n0
let vint_start_err_mv = 1000*(vi_n0 - 0.5)
let step_d0_mv = 1000*(vi_n2 - vi_n0)/2
let step_d1_mv = 1000*(vi_n5 - vi_n2)/3
let input_step_mv = (step_d1_mv + step_d0_mv)/2
let input_step_err_mv = input_step_mv - 1000*(0.9 - 0.8)/2
let dac_step_mv = (step_d0_mv - step_d1_mv)/2
let dac_step_err_mv = dac_step_mv - 1000*(0.8 - 0.4)/4
* integrator, test mode, flip high
let flip_d0_mv = 1000*(vi_f3 - vi_f0)/3
let flip_d1_mv = 1000*(vi_f4 - vi_f3)
let flip_input_step_mv = (flip_d0_mv + flip_d1_mv)/2
let flip_input_step_err_mv = flip_input_step_mv + 1000*(0.7 - 0.6)/2
let flip_dac_step_mv = (flip_d0_mv - flip_d1_mv)/2
let flip_dac_step_err_mv = flip_dac_step_mv - 1000*(0.8 - 0.4)/4
* sampler gain and per-cycle offset from the normal and flipped steps, input-referred
let sampler_gain_err_pct = (input_step_mv - flip_input_step_mv - 100)
let sampler_offset_mv = input_step_err_mv + flip_input_step_err_mv
* CDS, normal mode
let cds_offset_mv = 1000*(vcds_az - 0.6)
let cds_gain = (vcds_sig - vcds_az)/(col_rst - col_sig)
let cds_gain_err_pct = 100*(cds_gain - 1)
let cds_hold_mv = 1000*(vcds_held - vcds_sig)
let cds_drift_mv = 1000*(vcds_end - vcds_held)
let vcds_settle_err_mv = 1000*(vcds_smp - vcds_pre)
* integrator fed by the CDS stage
let chain_step_d0_mv = 1000*(vi_cn2 - vi_cn0)/2
let chain_step_d1_mv = 1000*(vi_cn5 - vi_cn2)/3
let chain_input_step_mv = (chain_step_d1_mv + chain_step_d0_mv)/2
let chain_input_step_err_mv = chain_input_step_mv - 1000*(vcds_held - 0.8)/2
* CDS, test mode
let test_step_lo_mv = 1000*(vcds_t_lo - 0.6)
let test_step_hi_mv = 1000*(vcds_t_hi - 0.6)
let test_step_lo_err_mv = test_step_lo_mv - 100
let test_step_hi_err_mv = test_step_hi_mv + 100
let test_az_mv = 1000*(vcds_t_az - 0.6)
* 200 mV test step at the flip plus the sampler's kick, 90 ns later
let vcds_step_err_mv = 1000*(vcds_t_step - vcds_t_final)
print vint_start_mv vint_start_err_mv step_d1_mv step_d0_mv input_step_mv input_step_err_mv dac_step_mv dac_step_err_mv
print flip_input_step_mv flip_input_step_err_mv flip_dac_step_mv flip_dac_step_err_mv
print sampler_gain_err_pct sampler_offset_mv
print cds_offset_mv cds_gain cds_gain_err_pct cds_hold_mv cds_drift_mv vcds_settle_err_mv
print chain_input_step_mv chain_input_step_err_mv
print vcds_step_err_mv
print test_az_mv test_step_lo_mv test_step_hi_mv test_step_lo_err_mv test_step_hi_err_mv
.endc
.end
