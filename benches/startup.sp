startup: bias reference from an unbiased start, 10 us supply ramp, with its real loads
vdd vdd 0 pwl(0 0 10u {vdd})

xbias vdd 0 isink ia ib bias_gen

* OTA A on ia, with its input pair at the CDS stage's common mode
vsensea ia ia_ota 0
vclamp0 vclamp0 0 0.6
rclamp vclamp0 vclamp 100
xota vclamp ota_inn ota_out ia_ota vdd 0 ota
rfeedback ota_out ota_inn 1k
cload ota_out 0 1p

* OTA B on ib, inside the integrator core held in reset
vsenseb ib ib_core 0
vcm0 vcm0 0 0.6
rcm vcm0 vcm 100
vrefp0 vrefp0 0 0.8
rrefp vrefp0 vrefp 100
vrefn0 vrefn0 0 0.4
rrefn vrefn0 vrefn 100
rvcds vcm vcds 200
ron vdd on 100
roff off 0 100
xcore vcds vrefp vrefn vcm ib_core core_inn vint vint on off
+ on off on off on off off on off on off on vdd 0 integrator_core

* column sink with a pixel in reset on its line
vsenses isink iref 0
xsink col iref 0 column_sink
ccol col 0 1.5p
rrs vdd rs 100
rrstn rst_n 0 100
rtx tx 0 100
xpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=6.2 perim=10
xpixel pd col tx rst_n rs vdd vdd 0 pixel

.control
set num_threads=1

* Trapezoidal integration rings point to point in the sensed currents between the
* capacitive bias and sink nodes, so gear is used here.
option method=gear
tran 20n 100u uic

let isink_ua = 1e6*i(vsenses)
let ia_ua = 1e6*i(vsensea)
let ib_ua = 1e6*i(vsenseb)
set wr_singlescale
set wr_vecnames
wrdata startup.txt isink_ua ia_ua ib_ua
.endc
.end
