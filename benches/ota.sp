OTA B loop gain in the integrator: phase 1, phase 2 and reset; its DC gain over the output swing

* the blocks around the core
.include ../spice/bias_gen.spice
.include ../spice/ota.spice
.include ../spice/column_sink.spice
.include ../spice/comparator.spice

.param vdd=1.8
vdd vdd 0 {vdd}

* references and VCDS through their source resistance
vcm0 vcm0 0 0.6
rcm vcm0 vcm 100
vrefp0 vrefp0 0 0.8
rrefp vrefp0 vrefp 100
vrefn0 vrefn0 0 0.4
rrefn vrefn0 vrefn 100
vcds0 vcds0 0 0.7
rcds vcds0 vcds 200

* column line under the sinks, held by the pixel's follower
vcol0 col0 0 0.75
rcol col0 col 100

* static phase levels
von on0 0 {vdd}
ron on0 on 100
voff off0 0 0
roff off0 off 100

* one core per configuration, held by levels on int_rst test p1 p2 p1d p1d_b
* sin sin_b sref sref_b dp dp_b dn dn_b (normal mode, flip low, d = 1 in phase 2)

* p1
xcore_p1 vcds vrefp vrefn vcm ibias_p1 inn_p1 x_p1 y_p1 off off
+ on off on off on off off on off on off on vddb_p1 0 integrator_core
vsupply_p1 vdd vddb_p1 0
* bias from the reference, with OTA A and the column sink on its other outputs
xbias_p1 vdd 0 isink_p1 ia_p1 ib_p1 bias_gen
vsense_p1 ib_p1 ibias_p1 0
xotaa_p1 vcm fa_p1 fa_p1 ia_p1 vdd 0 ota
xsink_p1 col isink_p1 0 column_sink
* comparator on VINT, held in reset as in every configuration: its clock falls as
* phase 1 starts and stays low through phase 2 and the reset
xcmp_p1 y_p1 vcm off off q_p1 qb_p1 vdd 0 comparator
cq_p1 q_p1 0 10f
cqb_p1 qb_p1 0 10f
* VINT wire, as in the modulator
cwvint_p1 y_p1 0 15f
* loop probe at the OTA output
vt_p1 y_p1 x_p1 dc 0 ac 0
it_p1 0 x_p1 dc 0 ac 0
* DC path for the inverting input, open in AC
rdc_p1 inn_p1 y_p1 1g ac=1e18

* p2
xcore_p2 vcds vrefp vrefn vcm ibias_p2 inn_p2 x_p2 y_p2 off off
+ off on off on off on on off on off off on vddb_p2 0 integrator_core
vsupply_p2 vdd vddb_p2 0
* bias from the reference, with OTA A and the column sink on its other outputs
xbias_p2 vdd 0 isink_p2 ia_p2 ib_p2 bias_gen
vsense_p2 ib_p2 ibias_p2 0
xotaa_p2 vcm fa_p2 fa_p2 ia_p2 vdd 0 ota
xsink_p2 col isink_p2 0 column_sink
* comparator on VINT, its clock as in this configuration
xcmp_p2 y_p2 vcm off off q_p2 qb_p2 vdd 0 comparator
cq_p2 q_p2 0 10f
cqb_p2 qb_p2 0 10f
* VINT wire, as in the modulator
cwvint_p2 y_p2 0 15f
* loop probe at the OTA output
vt_p2 y_p2 x_p2 dc 0 ac 0
it_p2 0 x_p2 dc 0 ac 0
* DC path for the inverting input, open in AC
rdc_p2 inn_p2 y_p2 1g ac=1e18

* rst
xcore_rst vcds vrefp vrefn vcm ibias_rst inn_rst x_rst y_rst on off
+ on off on off on off off on off on off on vddb_rst 0 integrator_core
vsupply_rst vdd vddb_rst 0
* bias from the reference, with OTA A and the column sink on its other outputs
xbias_rst vdd 0 isink_rst ia_rst ib_rst bias_gen
vsense_rst ib_rst ibias_rst 0
xotaa_rst vcm fa_rst fa_rst ia_rst vdd 0 ota
xsink_rst col isink_rst 0 column_sink
* comparator on VINT, its clock as in this configuration
xcmp_rst y_rst vcm off on q_rst qb_rst vdd 0 comparator
cq_rst q_rst 0 10f
cqb_rst qb_rst 0 10f
* VINT wire, as in the modulator
cwvint_rst y_rst 0 15f
* loop probe at the OTA output
vt_rst y_rst x_rst dc 0 ac 0
it_rst 0 x_rst dc 0 ac 0
* DC path for the inverting input, open in AC
rdc_rst inn_rst y_rst 1g ac=1e18

* swing: every switch of the core open, the output on VINT with the comparator on it. A servo
* behind a 1e9 s low-pass holds the output at each level from VCM - 200 mV to VCM + 200 mV,
* and the gain is read at 1 Hz, where the servo no longer acts.
xcore_sw vcds vrefp vrefn vcm ibias_sw inn_sw y_sw y_sw off off
+ off off off on off on off on off on off on vddb_sw 0 integrator_core
vsupply_sw vdd vddb_sw 0
* bias from the reference, with OTA A and the column sink on its other outputs
xbias_sw vdd 0 isink_sw ia_sw ib_sw bias_gen
vsense_sw ib_sw ibias_sw 0
xotaa_sw vcm fa_sw fa_sw ia_sw vdd 0 ota
xsink_sw col isink_sw 0 column_sink
* comparator on VINT, held in reset
xcmp_sw y_sw vcm off off q_sw qb_sw vdd 0 comparator
cq_sw q_sw 0 10f
cqb_sw qb_sw 0 10f
* VINT wire, as in the modulator
cwvint_sw y_sw 0 15f
* servo: the inverting input at VCM plus 100 times the output's distance from the level
vlevel_sw level_sw 0 0.6
eservo_sw servo_sw vcm y_sw level_sw 100
rservo_sw servo_sw slow_sw 1g
cservo_sw slow_sw vcm 1
vin_sw slow_sw inn_sw dc 0 ac 0

.control
set num_threads=1
op
* Tail saturation margin from node voltages, so that it reads the same on the extracted
* netlist: source-drain voltage less 0.2 V, which is above the saturation voltage that
* the models give for this device at any corner (0.08 to 0.19 V).
let tail_margin_mv = 1000*(v(vdd) - v(xcore_p2.xamplifier.tail) - 0.2)
let vint_p1 = v(y_p1)
let vint_p2 = v(y_p2)
let vint_rst = v(y_rst)
let supply_ua = 1e6*(i(vsupply_p2) + i(vsense_p2))
let ib_ua = 1e6*i(vsense_p2)
print vint_p1 vint_p2 vint_rst

* Tian's method: a voltage and then a current injection at the break,
* T = (Tv*Ti - 1)/(Tv + Ti + 2) with Tv = -v(x)/v(y) and Ti = i(left)/i(right)
alter @vt_p1[acmag]=1
alter @vt_p2[acmag]=1
alter @vt_rst[acmag]=1
ac dec 40 100 2g
alter @vt_p1[acmag]=0
alter @it_p1[acmag]=1
alter @vt_p2[acmag]=0
alter @it_p2[acmag]=1
alter @vt_rst[acmag]=0
alter @it_rst[acmag]=1
ac dec 40 100 2g
let tv_p1 = -ac1.v(x_p1)/ac1.v(y_p1)
let ir_p1 = -ac2.i(vt_p1)
let ti_p1 = (1 - ir_p1)/ir_p1
let t_p1 = (tv_p1*ti_p1 - 1)/(tv_p1 + ti_p1 + 2)
let tdb_p1 = db(t_p1)
let tph_p1 = 180/pi*cph(t_p1)
let adb_p1 = db(-ac1.v(x_p1)/ac1.v(inn_p1))
meas ac fc_p1 when tdb_p1=0
meas ac ph_p1 find tph_p1 at=fc_p1
meas ac gain_p1 find adb_p1 at=100
meas ac loop_p1 find tdb_p1 at=100
let pm_p1 = 180 + ph_p1
let tv_p2 = -ac1.v(x_p2)/ac1.v(y_p2)
let ir_p2 = -ac2.i(vt_p2)
let ti_p2 = (1 - ir_p2)/ir_p2
let t_p2 = (tv_p2*ti_p2 - 1)/(tv_p2 + ti_p2 + 2)
let tdb_p2 = db(t_p2)
let tph_p2 = 180/pi*cph(t_p2)
let adb_p2 = db(-ac1.v(x_p2)/ac1.v(inn_p2))
meas ac fc_p2 when tdb_p2=0
meas ac ph_p2 find tph_p2 at=fc_p2
meas ac gain_p2 find adb_p2 at=100
meas ac loop_p2 find tdb_p2 at=100
let pm_p2 = 180 + ph_p2
let tv_rst = -ac1.v(x_rst)/ac1.v(y_rst)
let ir_rst = -ac2.i(vt_rst)
let ti_rst = (1 - ir_rst)/ir_rst
let t_rst = (tv_rst*ti_rst - 1)/(tv_rst + ti_rst + 2)
let tdb_rst = db(t_rst)
let tph_rst = 180/pi*cph(t_rst)
let adb_rst = db(-ac1.v(x_rst)/ac1.v(inn_rst))
meas ac fc_rst when tdb_rst=0
meas ac ph_rst find tph_rst at=fc_rst
meas ac gain_rst find adb_rst at=100
meas ac loop_rst find tdb_rst at=100
let pm_rst = 180 + ph_rst
let fc_p1_mhz = fc_p1/1e6
let fc_p2_mhz = fc_p2/1e6
let fc_rst_mhz = fc_rst/1e6
let tau_p2_ns = 1e9/(2*pi*fc_p2)
let tail_margin_mv = op1.tail_margin_mv
let supply_ua = op1.supply_ua
let ib_ua = op1.ib_ua
print pm_p1 pm_p2 pm_rst tail_margin_mv
print gain_p1 gain_p2 gain_rst loop_p1 loop_p2 loop_rst fc_p1_mhz fc_p2_mhz fc_rst_mhz tau_p2_ns
print ib_ua supply_ua

* loop gain curves for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata ota_loop.txt tdb_p1 tph_p1 tdb_p2 tph_p2 tdb_rst tph_rst

* DC gain over the swing, with every other excitation off, echoed as "swing N vint V" and
* "swing N gain DB" lines for the post-processor
alter @vt_p1[acmag]=0
alter @vt_p2[acmag]=0
alter @vt_rst[acmag]=0
alter @it_p1[acmag]=0
alter @it_p2[acmag]=0
alter @it_rst[acmag]=0
alter @vin_sw[acmag]=1
* levels 0.40, 0.45 ... 0.80 V
foreach index 1 2 3 4 5 6 7 8 9
  let level = 0.35 + 0.05*$index
  alter vlevel_sw dc = $&level
  op
  let vint = v(y_sw)
  echo "swing $index vint $&vint"
  ac lin 1 1 1
  let gain = db(v(y_sw)/(v(inn_sw) - v(vcm)))
  echo "swing $index gain $&gain"
end
.endc
.end
