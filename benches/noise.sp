input-referred noise estimate: .noise at each instant that freezes noise into the result, plus kT/C
.include ../spice/column.spice

* supplies and references
vanalog vdda 0 {vdd}
vground vss 0 0
vvrst vrst 0 dc {vdd} ac 1
vvcm vcm_source 0 dc 0.6 ac 1
rvcm vcm_source vcm 50
vvclamp vclamp_source 0 dc 0.6 ac 1
rvclamp vclamp_source vclamp 50
vvrefp vrefp_source 0 0.8
rvrefp vrefp_source vrefp 50
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 50
vhigh high_source 0 {vdd}
vlow low_source 0 0
rhigh high_source on 100
rlow low_source off 100

* A: just before AZ opens, with FD in reset and the row selected, the CDS stage auto-zeroed
* with SH closed, the integrator in reset, CLK high and the conversion not running
rsh on sh 100
raz on az 100
rrs on rs 100
rint_rst on int_rst 100
rclk on clk 100
rrst_n off rst_n 100
rtx off tx 100
rrun off run 100
rflip off flip 100
rtest off test 100
xpixel pd col tx rst_n rs vrst vdda vss pixel
xphotodiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=5.5 perim=9.4
ccolumn col vss 1.5p
xcolumn col vclamp vrefp vrefn vcm clk sh az test flip int_rst run d vcds vint vdda vss column

* what AZ freezes on the held islands, referred to the input (weights set from the capacitances)
vweight_inn weight_inn 0 0
vweight_c2 weight_c2 0 0
vweight_ct weight_ct 0 0
bcds_frozen cds_frozen 0 v=v(weight_inn)*v(xcolumn.xcds.amp_inn) + v(xcolumn.xcds.xnetwork.c1_in) - v(col)
+ + v(weight_c2)*v(xcolumn.xcds.xnetwork.c2_out) + v(weight_ct)*v(xcolumn.xcds.xnetwork.ct_in)

* B: the conversion, phase 1 and phase 2, each core fed by a CDS stage holding its sample and
* each pair of OTAs on a bias generator of its own
vcol_bias col_bias 0 0.75
vcol_held col_held 0 0.95
xbias1 vdda vss sink1 ia1 ib1 bias_gen
xsink1 col_bias sink1 vss column_sink
xhold1 col_held vclamp vrefp vrefn vcm off off off off hold1_inn vcds1 vdda vss cds_network
xota_hold1 vclamp hold1_inn vcds1 ia1 vdda vss ota
xbias2 vdda vss sink2 ia2 ib2 bias_gen
xsink2 col_bias sink2 vss column_sink
xhold2 col_held vclamp vrefp vrefn vcm off off off off hold2_inn vcds2 vdda vss cds_network
xota_hold2 vclamp hold2_inn vcds2 ia2 vdda vss ota
* DC paths for the islands that float while VCDS is held, far below 1 kHz
rhold1 hold1_inn vcds1 1e13
rhold2 hold2_inn vcds2 1e13
* phase 1: OTA B in unity gain, Cs on VCDS, Cr on VCM
xphase1 vcds1 vrefp vrefn vcm ib1 p1_inn p1_vint p1_vint off off
+ on off on off on off off on off on off on vdda vss integrator_core
xcmp1 p1_vint vcm off off p1_q p1_qb vdda vss comparator
* phase 2: Cint on the inverting input, Cs on VREFP, Cr on VREFP (d = 1)
xphase2 vcds2 vrefp vrefn vcm ib2 p2_inn p2_vint p2_vint off off
+ off on off on off on on off on off off on vdda vss integrator_core
xcmp2 p2_vint vcm off off p2_q p2_qb vdda vss comparator
rphase2 p2_inn p2_vint 1e13
* what opening the feedback switch freezes in phase 1, and opening Cint's switch in phase 2,
* each as a charge over Cs
vweight_island weight_island 0 0
bphase1 phase1_charge 0 v=v(weight_island)*v(p1_inn) - v(xphase1.cs_in) - v(xphase1.cr_in)
bphase2 phase2_charge 0 v=2*v(xphase2.ci_in) - v(xphase2.ci1_out) - v(xphase2.ci2_out)

* C: SH about to open, with the column quiet, so that what SH freezes on the C1 plate, its own
* switch noise and OTA A's noise at the summing node, is told apart from the column's
vcol_quiet col_quiet 0 0.75
xbias4 vdda vss sink4 ia4 ib4 bias_gen
xsink4 col_bias sink4 vss column_sink
xtrack col_quiet vclamp vrefp vrefn vcm on off off off track_inn vcds4 vdda vss cds_network
xota_track vclamp track_inn vcds4 ia4 vdda vss ota
rtrack track_inn vcds4 1e13
xreset4 vcds4 vrefp vrefn vcm ib4 p4_inn p4_vint p4_vint on off
+ on off on off on off off on off on off on vdda vss integrator_core
bsh_frozen sh_frozen 0 v=v(xtrack.c1_in) - v(xtrack.sum)

* capacitances at the corner: one 200 fF MIM unit, and the inverting inputs of OTA A and of
* OTA B's island, each driven by a current while its OTA's output is held still by 1 uF
vunit unit 0 dc 0.6 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xbias3 vdda vss sink3 ia3 ib3 bias_gen
xsink3 col_bias sink3 vss column_sink
iinput_a 0 input_a dc 0 ac 1
xinput_a vclamp input_a out_a ia3 vdda vss ota
rinput_a out_a input_a 1e12
cinput_a out_a 0 1u
iinput_b 0 input_b dc 0 ac 1
vvint_b vint_b 0 0.6
xinput_b vcds1 vrefp vrefn vcm ib3 input_b out_b vint_b off off
+ off off on off on off off on off on off on vdda vss integrator_core
rinput_b out_b input_b 1e12
cinput_b out_b 0 1u

* a copy of the photodiode at its mid-swing bias, for its capacitance
vpdprobe pdprobe 0 dc 0.8 ac 1
xpdprobe vss pdprobe sky130_fd_pr__diode_pw2nd_05v5 area=5.5 perim=9.4

* the simulator's temperature, for kT
btemperature temperature 0 v=temper
rtemperature temperature 0 1meg

.control
set num_threads=1
op
echo "celsius = $&v(temperature)"
* The reset switch is on here, so its channel is taken off what VRST charges.
let reset_ff = @m.xpixel.xrst.msky130_fd_pr__pfet_01v8_hvt[cgg]*1e15
set reset_cgg = "$&reset_ff"
* Every source with an AC value is driven in an AC run, so the references are quiet here.
alter @vvcm[acmag] = 0
alter @vvclamp[acmag] = 0
ac lin 1 100k 100k
let omega = 2*pi*100e3
let fd_ff = -imag(i(vvrst))/omega*1e15 - $reset_cgg
let pd_ff = -imag(i(vpdprobe))/omega*1e15
let follower_gain = mag(v(col))
let unit_ff = -imag(i(vunit))/omega*1e15
let input_a_ff = -1/(omega*imag(v(input_a)))*1e15
let island_ff = -1/(omega*imag(v(input_b)))*1e15
alter @vvcm[acmag] = 1
alter @vvclamp[acmag] = 1
echo "fd_ff = $&fd_ff"
echo "pd_ff = $&pd_ff"
echo "follower_gain = $&follower_gain"
echo "reset_ff = $reset_cgg"
echo "unit_ff = $&unit_ff"
echo "input_a_ff = $&input_a_ff"
echo "island_ff = $&island_ff"

* Weights of the frozen sums. C1 = C2 = 4 units, C_T = 2 and Cos = 12, and the CDS network
* puts 63 fF of wiring and plate estimates on the summing node and 5 fF on amp_inn.
let c1 = 4*unit_ff
let cos = 12*unit_ff
let total = 22*unit_ff + 63
let weight_inn = (cos - total*(cos + input_a_ff + 5)/cos)/c1
let weight_island = island_ff/unit_ff
echo "weight_inn = $&weight_inn"
echo "weight_island = $&weight_island"
alter vweight_inn dc = weight_inn
alter vweight_c2 dc = 1
alter vweight_ct dc = 0.5
alter vweight_island dc = weight_island

echo "section column"
noise v(col) vvrst dec 20 1k 10g 1
print all
echo "section cds_frozen"
noise v(cds_frozen) vvclamp dec 20 1k 10g 1
print all
echo "section sh_frozen"
noise v(sh_frozen) vvclamp dec 20 1k 10g 1
print all
echo "section phase1"
noise v(phase1_charge) vvcm dec 20 1k 10g 1
print all
echo "section phase2"
noise v(phase2_charge) vvcm dec 20 1k 10g 1
print all
echo "section end"
.endc
.end
