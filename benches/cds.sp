OTA A loop gain in the CDS stage: auto-zero, tracking and hold, sampler as load

.param vdd=1.8
vdd vdd 0 {vdd}

* references through their source resistance
vclamp0 vclamp0 0 0.6
rclamp vclamp0 vclamp 100
vcm0 vcm0 0 0.6
rcm vcm0 vcm 100
vrefp0 vrefp0 0 0.8
rrefp vrefp0 vrefp 100
vrefn0 vrefn0 0 0.4
rrefn vrefn0 vrefn 100

* column line: follower output resistance and 1.5 pF
vcol0 col0 0 0.75
rcol col0 col 20k
ccol col 0 1.5p

* column line under the sinks, held by the pixel's follower
vcolq0 colq0 0 0.75
rcolq colq0 colq 100

* static control levels
von on0 0 {vdd}
ron on0 on 100
voff off0 0 0
roff off0 off 100

* each network held by levels on sh az test flip; each sampler by levels on int_rst test p1
* p2 p1d p1d_b sin sin_b sref sref_b dp dp_b dn dn_b

* az
xcds_az col vclamp vrefp vrefn vcm on on off off inn_az y_az vdd 0 cds_network
xota_az vclamp inn_az x_az ibias_az vdda_az 0 ota
vsupply_az vdd vdda_az 0
* bias from the reference, with OTA B and the column sink on its other outputs
xbias_az vdd 0 isink_az ia_az ibiasb_az bias_gen
vsense_az ia_az ibias_az 0
xsink_az colq isink_az 0 column_sink
* the integrator's sampler as load, held in phase 1 with Cs on VCDS
xcore_az y_az vrefp vrefn vcm ibiasb_az binn_az bout_az bout_az off off
+ on off on off on off off on off on off on vdd 0 integrator_core
rdcb_az binn_az bout_az 1g
ccmp_az bout_az 0 20f
* loop probe at the OTA output
vt_az y_az x_az dc 0 ac 0
it_az 0 x_az dc 0 ac 0
* DC path for the OTA input behind Cos, open in AC
rdc_az inn_az y_az 1g ac=1e18

* hold: SH and AZ open
xcds_amp col vclamp vrefp vrefn vcm off off off off inn_amp y_amp vdd 0 cds_network
xota_amp vclamp inn_amp x_amp ibias_amp vdda_amp 0 ota
vsupply_amp vdd vdda_amp 0
* bias from the reference, with OTA B and the column sink on its other outputs
xbias_amp vdd 0 isink_amp ia_amp ibiasb_amp bias_gen
vsense_amp ia_amp ibias_amp 0
xsink_amp colq isink_amp 0 column_sink
* the integrator's sampler as load, held in phase 1 with Cs on VCDS
xcore_amp y_amp vrefp vrefn vcm ibiasb_amp binn_amp bout_amp bout_amp off off
+ on off on off on off off on off on off on vdd 0 integrator_core
rdcb_amp binn_amp bout_amp 1g
ccmp_amp bout_amp 0 20f
* loop probe at the OTA output
vt_amp y_amp x_amp dc 0 ac 0
it_amp 0 x_amp dc 0 ac 0
* DC path for the OTA input behind Cos, open in AC
rdc_amp inn_amp y_amp 1g ac=1e18

* hold with the sampler in phase 2: Cs off VCDS, the lightest load
xcds_hld2 col vclamp vrefp vrefn vcm off off off off inn_hld2 y_hld2 vdd 0 cds_network
xota_hld2 vclamp inn_hld2 x_hld2 ibias_hld2 vdda_hld2 0 ota
vsupply_hld2 vdd vdda_hld2 0
* bias from the reference, with OTA B and the column sink on its other outputs
xbias_hld2 vdd 0 isink_hld2 ia_hld2 ibiasb_hld2 bias_gen
vsense_hld2 ia_hld2 ibias_hld2 0
xsink_hld2 colq isink_hld2 0 column_sink
* the integrator's sampler in phase 2
xcore_hld2 y_hld2 vrefp vrefn vcm ibiasb_hld2 binn_hld2 bout_hld2 bout_hld2 off off
+ off on off on off on on off on off off on vdd 0 integrator_core
rdcb_hld2 binn_hld2 bout_hld2 1g
ccmp_hld2 bout_hld2 0 20f
* loop probe at the OTA output
vt_hld2 y_hld2 x_hld2 dc 0 ac 0
it_hld2 0 x_hld2 dc 0 ac 0
* DC path for the OTA input behind Cos, open in AC
rdc_hld2 inn_hld2 y_hld2 1g ac=1e18

* tracking: SH closed after AZ, the feedback factor at its lowest
xcds_trk col vclamp vrefp vrefn vcm on off off off inn_trk y_trk vdd 0 cds_network
xota_trk vclamp inn_trk x_trk ibias_trk vdda_trk 0 ota
vsupply_trk vdd vdda_trk 0
* bias from the reference, with OTA B and the column sink on its other outputs
xbias_trk vdd 0 isink_trk ia_trk ibiasb_trk bias_gen
vsense_trk ia_trk ibias_trk 0
xsink_trk colq isink_trk 0 column_sink
* the integrator's sampler as load, held in phase 1 with Cs on VCDS
xcore_trk y_trk vrefp vrefn vcm ibiasb_trk binn_trk bout_trk bout_trk off off
+ on off on off on off off on off on off on vdd 0 integrator_core
rdcb_trk binn_trk bout_trk 1g
ccmp_trk bout_trk 0 20f
* loop probe at the OTA output
vt_trk y_trk x_trk dc 0 ac 0
it_trk 0 x_trk dc 0 ac 0
* DC path for the OTA input behind Cos, open in AC
rdc_trk inn_trk y_trk 1g ac=1e18

.control
set num_threads=1
op
let tail_margin_mv = 1000*(abs(@m.xota_amp.xm0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota_amp.xm0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let vcds_az = v(y_az)
let vcds_amp = v(y_amp)
let supply_ua = 1e6*(i(vsupply_amp) + i(vsense_amp))
let ia_ua = 1e6*i(vsense_amp)
print vcds_az vcds_amp

alter @vt_az[acmag]=1
alter @vt_amp[acmag]=1
alter @vt_hld2[acmag]=1
alter @vt_trk[acmag]=1
ac dec 40 100 2g
alter @vt_az[acmag]=0
alter @it_az[acmag]=1
alter @vt_amp[acmag]=0
alter @it_amp[acmag]=1
alter @vt_hld2[acmag]=0
alter @it_hld2[acmag]=1
alter @vt_trk[acmag]=0
alter @it_trk[acmag]=1
ac dec 40 100 2g
let tv_az = -ac1.v(x_az)/ac1.v(y_az)
let ir_az = -ac2.i(vt_az)
let ti_az = (1 - ir_az)/ir_az
let t_az = (tv_az*ti_az - 1)/(tv_az + ti_az + 2)
let tdb_az = db(t_az)
let tph_az = 180/pi*cph(t_az)
let adb_az = db(-ac1.v(x_az)/ac1.v(inn_az))
meas ac fc_az when tdb_az=0
meas ac ph_az find tph_az at=fc_az
meas ac gain_az find adb_az at=100
let pm_az = 180 + ph_az
let fc_az_mhz = fc_az/1e6
let tau_az_ns = 1e9/(2*pi*fc_az)
let tv_amp = -ac1.v(x_amp)/ac1.v(y_amp)
let ir_amp = -ac2.i(vt_amp)
let ti_amp = (1 - ir_amp)/ir_amp
let t_amp = (tv_amp*ti_amp - 1)/(tv_amp + ti_amp + 2)
let tdb_amp = db(t_amp)
let tph_amp = 180/pi*cph(t_amp)
let adb_amp = db(-ac1.v(x_amp)/ac1.v(inn_amp))
meas ac fc_amp when tdb_amp=0
meas ac ph_amp find tph_amp at=fc_amp
meas ac gain_amp find adb_amp at=100
let pm_amp = 180 + ph_amp
let fc_amp_mhz = fc_amp/1e6
let tau_amp_ns = 1e9/(2*pi*fc_amp)
let tv_hld2 = -ac1.v(x_hld2)/ac1.v(y_hld2)
let ir_hld2 = -ac2.i(vt_hld2)
let ti_hld2 = (1 - ir_hld2)/ir_hld2
let t_hld2 = (tv_hld2*ti_hld2 - 1)/(tv_hld2 + ti_hld2 + 2)
let tdb_hld2 = db(t_hld2)
let tph_hld2 = 180/pi*cph(t_hld2)
let adb_hld2 = db(-ac1.v(x_hld2)/ac1.v(inn_hld2))
meas ac fc_hld2 when tdb_hld2=0
meas ac ph_hld2 find tph_hld2 at=fc_hld2
meas ac gain_hld2 find adb_hld2 at=100
let pm_hld2 = 180 + ph_hld2
let fc_hld2_mhz = fc_hld2/1e6
let tau_hld2_ns = 1e9/(2*pi*fc_hld2)
let tv_trk = -ac1.v(x_trk)/ac1.v(y_trk)
let ir_trk = -ac2.i(vt_trk)
let ti_trk = (1 - ir_trk)/ir_trk
let t_trk = (tv_trk*ti_trk - 1)/(tv_trk + ti_trk + 2)
let tdb_trk = db(t_trk)
let tph_trk = 180/pi*cph(t_trk)
let adb_trk = db(-ac1.v(x_trk)/ac1.v(inn_trk))
meas ac fc_trk when tdb_trk=0
meas ac ph_trk find tph_trk at=fc_trk
meas ac gain_trk find adb_trk at=100
let pm_trk = 180 + ph_trk
let fc_trk_mhz = fc_trk/1e6
let tau_trk_ns = 1e9/(2*pi*fc_trk)
let tail_margin_mv = op1.tail_margin_mv
let supply_ua = op1.supply_ua
let ia_ua = op1.ia_ua
print pm_az pm_amp pm_hld2 pm_trk tail_margin_mv
print gain_az gain_amp gain_hld2 gain_trk fc_az_mhz fc_amp_mhz fc_hld2_mhz fc_trk_mhz tau_az_ns tau_amp_ns tau_hld2_ns tau_trk_ns
print ia_ua supply_ua
.endc
.end
