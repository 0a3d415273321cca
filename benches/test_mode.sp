test-mode signature with no column offset, then a second row with offset_mv through VCLAMP
.param offset_mv=0
.param iph=0.3n
.include row.inc
* The residue adds up 257 cycles of charge: at ss_cold a 10 ns step put it 6.8 mV above a 1 ns
* run, a 5 ns step 2.9 mV below it, so test rows step at most 5 ns. This follows row.inc, since
* ngspice keeps the last definition.
.param max_step=5n
.include ../spice/column.spice

* The offset is set during the second row's exposure, before its auto-zero.
vvclamp vclamp_source 0 pwl(0 0.6 59u 0.6 59.1u {0.6+offset_mv/1000})
vtest test_source 0 {vdd}

* The second row is simulated only when an offset is asked for.
.save v(clk) v(d) v(run) v(flip) v(valid) v(code_v) v(signature_v) v(vcds) v(vint) v(vcm) v(vclamp) v(az) v(sh) v(xcolumn.xmodulator.cmp)
.tran 10n {offset_mv == 0 ? 57.8u : 115.2u} 0 {max_step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata test_mode.txt v(clk) v(d) v(run) v(flip) v(valid) v(code_v) v(signature_v) v(vcds) v(vint) v(vcm) v(vclamp) v(az) v(sh) v(xcolumn.xmodulator.cmp)
.endc
.end
