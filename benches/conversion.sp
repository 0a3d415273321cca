conversion of one row, normal mode, with TEST raised in mid-conversion
.param level=0.5
* Light for the level. The column drop follows dV = pixel_gain*iph + dark_shift at each
* corner (told apart by its supply), as measured on the schematic at 10 and
* 90 % of full scale; the shift is the pixel's own step between auto-zero and
* hold in the dark.
.param pixel_gain={vdd > 1.9 ? 3.549e8 : vdd < 1.7 ? 2.751e8 : 3.165e8}
.param dark_shift={vdd > 1.9 ? -0.0146 : vdd < 1.7 ? -0.008 : -0.0216}
.param iph={max(0,(level*0.4-dark_shift)/pixel_gain)}
.include row.inc
.include ../spice/column.spice

vvclamp vclamp_source 0 0.6
* TEST rises in mid-conversion (cycle 119); the row must still end as a normal conversion
vtest test_source 0 pwl(0 0 30u 0 30.001u {vdd})

.save v(clk) v(d) v(run) v(flip) v(valid) v(code_v) v(signature_v) v(col) v(xpixel.fd) v(vcds) v(vint) v(az) v(sh)
.tran 10n 57.8u 0 {max_step}
.control
run
let fd = v(xpixel.fd)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(d) v(run) v(flip) v(valid) v(code_v) v(signature_v) v(col) fd v(vcds) v(vint) v(az) v(sh)
.endc
.end
