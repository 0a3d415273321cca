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

* Phases as the phase generator makes them, with 0.2 ns edges through 100 ohm: the
* early lines switch OTA B's feedback (p1) and Cint (p2), the late ones 3 ns later move
* the input plates. CLK falls at 2695 ns and every 200 ns after.
vp10 p10 0 pulse({vdd} 0 2695n 0.2n 0.2n 109.8n 200n)
rp1 p10 p1 100
vp1d0 p1d0 0 pulse({vdd} 0 2698n 0.2n 0.2n 109.8n 200n)
rp1d p1d0 p1d 100
vp1db0 p1d_b0 0 pulse(0 {vdd} 2698n 0.2n 0.2n 109.8n 200n)
rp1db p1d_b0 p1d_b 100
vp20 p20 0 pulse(0 {vdd} 2705n 0.2n 0.2n 89.8n 200n)
rp2 p20 p2 100
vp2d0 p2d0 0 pulse(0 {vdd} 2708n 0.2n 0.2n 89.8n 200n)
rp2d p2d0 p2d 100
vp2db0 p2d_b0 0 pulse({vdd} 0 2708n 0.2n 0.2n 89.8n 200n)
rp2db p2d_b0 p2d_b 100
* comparator clock, 2.5 ns after each CLK edge
vcmp0 cmp0 0 pulse(0 {vdd} 2797.5n 0.2n 0.2n 99.8n 200n)
rcmp cmp0 cmp 100
* feedback selection, late phase 2 gated by d
vdp0 dp0 0 pwl(0n 0 3108n 0 3108.2n {vdd} 3198n {vdd} 3198.2n 0 3308n 0 3308.2n {vdd} 3398n {vdd} 3398.2n 0 3508n 0 3508.2n {vdd} 3598n {vdd} 3598.2n 0)
rdp dp0 dp 100
vdpb0 dp_b0 0 pwl(0n {vdd} 3108n {vdd} 3108.2n 0 3198n 0 3198.2n {vdd} 3308n {vdd} 3308.2n 0 3398n 0 3398.2n {vdd} 3508n {vdd} 3508.2n 0 3598n 0 3598.2n {vdd})
rdpb dp_b0 dp_b 100
vdn0 dn0 0 pwl(0n 0 2708n 0 2708.2n {vdd} 2798n {vdd} 2798.2n 0 2908n 0 2908.2n {vdd} 2998n {vdd} 2998.2n 0 3708n 0 3708.2n {vdd} 3798n {vdd} 3798.2n 0 3908n 0 3908.2n {vdd} 3998n {vdd} 3998.2n 0 4108n 0 4108.2n {vdd} 4198n {vdd} 4198.2n 0)
rdn dn0 dn 100
vdnb0 dn_b0 0 pwl(0n {vdd} 2708n {vdd} 2708.2n 0 2798n 0 2798.2n {vdd} 2908n {vdd} 2908.2n 0 2998n 0 2998.2n {vdd} 3708n {vdd} 3708.2n 0 3798n 0 3798.2n {vdd} 3908n {vdd} 3908.2n 0 3998n 0 3998.2n {vdd} 4108n {vdd} 4108.2n 0 4198n 0 4198.2n {vdd})
rdnb dn_b0 dn_b 100
vdpf0 dpf0 0 pwl(0n 0 3308n 0 3308.2n {vdd} 3398n {vdd} 3398.2n 0)
rdpf dpf0 dpf 100
vdpfb0 dpf_b0 0 pwl(0n {vdd} 3308n {vdd} 3308.2n 0 3398n 0 3398.2n {vdd})
rdpfb dpf_b0 dpf_b 100
vdnf0 dnf0 0 pwl(0n 0 2708n 0 2708.2n {vdd} 2798n {vdd} 2798.2n 0 2908n 0 2908.2n {vdd} 2998n {vdd} 2998.2n 0 3108n 0 3108.2n {vdd} 3198n {vdd} 3198.2n 0 3508n 0 3508.2n {vdd} 3598n {vdd} 3598.2n 0 3708n 0 3708.2n {vdd} 3798n {vdd} 3798.2n 0 3908n 0 3908.2n {vdd} 3998n {vdd} 3998.2n 0 4108n 0 4108.2n {vdd} 4198n {vdd} 4198.2n 0)
rdnf dnf0 dnf 100
vdnfb0 dnf_b0 0 pwl(0n {vdd} 2708n {vdd} 2708.2n 0 2798n 0 2798.2n {vdd} 2908n {vdd} 2908.2n 0 2998n 0 2998.2n {vdd} 3108n {vdd} 3108.2n 0 3198n 0 3198.2n {vdd} 3508n {vdd} 3508.2n 0 3598n 0 3598.2n {vdd} 3708n {vdd} 3708.2n 0 3798n 0 3798.2n {vdd} 3908n {vdd} 3908.2n 0 4108n 0 4108.2n {vdd} 4198n {vdd} 4198.2n 0)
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

* Each block takes its bias from its own reference, whose other outputs feed a
* column sink and a spare OTA A, and each integrator drives a comparator on VINT.
vcolq0 colq0 0 0.75
rcolq colq0 colq 100

* integrator, normal mode, VCDS 0.9 V: d = 0 in cycles 0-1, 1 in cycles 2-4, then 0
xcore_n vcds vrefp vrefn vcm ibb_n inn_n vint_n vint_n int_rst off
+ p1 p2 p1d p1d_b p1d p1d_b p2d p2d_b dp dp_b dn dn_b vdd 0 integrator_core
xbias_n vdd 0 isink_n ia_n ibb_n bias_gen
xsink_n colq isink_n 0 column_sink
xspare_n vcm spare_n spare_n ia_n vdd 0 ota
xcmp_n vint_n vcm cmp int_rst q_n qb_n vdd 0 comparator
cwvint_n vint_n 0 15f

* integrator, test mode with flip high, VCDS 0.7 V: d = 1 in cycle 3 only
xcore_f vcdsf vrefp vrefn vcm ibb_f inn_f vint_f vint_f int_rst on
+ p1 p2 p1d p1d_b p2d p2d_b p1d p1d_b dpf dpf_b dnf dnf_b vdd 0 integrator_core
xbias_f vdd 0 isink_f ia_f ibb_f bias_gen
xsink_f colq isink_f 0 column_sink
xspare_f vcm spare_f spare_f ia_f vdd 0 ota
xcmp_f vint_f vcm cmp int_rst q_f qb_f vdd 0 comparator
cwvint_f vint_f 0 15f

* CDS stage, normal mode, driving its own sampler
xcds_n col vclamp vrefp vrefn vcm sh az off off inn_a_n vcds_n vdd 0 cds_network
xota_n vclamp inn_a_n vcds_n iba_n vdd 0 ota
xcore_cn vcds_n vrefp vrefn vcm ibb_cn inn_cn vint_cn vint_cn int_rst off
+ p1 p2 p1d p1d_b p1d p1d_b p2d p2d_b dp dp_b dn dn_b vdd 0 integrator_core
xbias_cn vdd 0 isink_cn iba_n ibb_cn bias_gen
xsink_cn colq isink_cn 0 column_sink
xcmp_cn vint_cn vcm cmp int_rst q_cn qb_cn vdd 0 comparator
cwvint_cn vint_cn 0 15f

* CDS stage, test mode: flip low for cycles 0-2, high from cycle 3
xcds_t colt vclamp vrefp vrefn vcm sh az on flip inn_a_t vcds_t vdd 0 cds_network
xota_t vclamp inn_a_t vcds_t iba_t vdd 0 ota
xcore_ct vcds_t vrefp vrefn vcm ibb_ct inn_ct vint_ct vint_ct int_rst on
+ p1 p2 p1d p1d_b p1d p1d_b p2d p2d_b dp dp_b dn dn_b vdd 0 integrator_core
xbias_ct vdd 0 isink_ct iba_t ibb_ct bias_gen
xsink_ct colq isink_ct 0 column_sink
xcmp_ct vint_ct vcm cmp int_rst q_ct qb_ct vdd 0 comparator
cwvint_ct vint_ct 0 15f

.control
set num_threads=1
tran 0.1n 4300n 0 0.5n

* VINT is valid at the end of phase 2, before CLK rises; sample k follows k + 1 integrations
let vi_n = vector(8)
let vi_f = vector(8)
let vi_cn = vector(8)
let inn_step = vector(8)
let k = 0
while k < 8
  let t_end = 2794n + k*200n
  let t_p1 = 2694n + k*200n
  meas tran vn find v(vint_n) at=$&t_end
  meas tran vf find v(vint_f) at=$&t_end
  meas tran vcn find v(vint_cn) at=$&t_end
  meas tran an2 find v(inn_n) at=$&t_end
  meas tran an1 find v(inn_n) at=$&t_p1
  let vi_n[k] = vn
  let vi_f[k] = vf
  let vi_cn[k] = vcn
  let inn_step[k] = an2 - an1
  let k = k + 1
end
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
let step_d0_mv = 1000*(vi_n[1] - vi_n[0])
let step_d1_mv = 1000*(vi_n[4] - vi_n[1])/3
let vint_start_mv = 1000*vi_n[0] - step_d0_mv
let vint_start_err_mv = vint_start_mv - 500
let input_step_mv = (step_d1_mv + step_d0_mv)/2
let input_step_err_mv = input_step_mv - 1000*(0.9 - 0.8)/2
let dac_step_mv = (step_d0_mv - step_d1_mv)/2
let dac_step_err_mv = dac_step_mv - 1000*(0.8 - 0.4)/4
let dac_gain_err_pct = 100*dac_step_err_mv/(1000*(0.8 - 0.4)/4)
* summing node, end of phase 2 against end of phase 1: what it leaves in Cint per cycle
let inn_step_mv = 1000*mean(inn_step)
* integrator, test mode, flip high
let flip_d0_mv = 1000*(vi_f[2] - vi_f[0])/2
let flip_d1_mv = 1000*(vi_f[3] - vi_f[2])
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
let chain_step_d0_mv = 1000*(vi_cn[1] - vi_cn[0])
let chain_step_d1_mv = 1000*(vi_cn[4] - vi_cn[1])/3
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
print sampler_gain_err_pct sampler_offset_mv dac_gain_err_pct inn_step_mv
print cds_offset_mv cds_gain cds_gain_err_pct cds_hold_mv cds_drift_mv vcds_settle_err_mv
print chain_input_step_mv chain_input_step_err_mv
print vcds_step_err_mv
print test_az_mv test_step_lo_mv test_step_hi_mv test_step_lo_err_mv test_step_hi_err_mv
.endc
.end
