conversion of one row, normal mode, with TEST raised in mid-conversion
.param level=0.5
* Light for the level. The column drop follows dV = pixel_gain*iph + dark_shift at each
* corner (told apart by its supply) and temperature, fitted by tools/light.py from short runs
* of this deck up to SH at two photocurrents; the shift is the pixel's own step between
* auto-zero and hold in the dark. At 125 C the photodiode's dark current turns it positive,
* so a light set from the 27 C response overshoots full scale.
.param pixel_gain={vdd > 1.9 ? (temper > 115 ? 3.584e+08 : 3.638e+08) : vdd < 1.7 ? (temper > 115 ? 2.688e+08 : 2.763e+08) : (temper > 115 ? 3.105e+08 : 3.213e+08)}
.param dark_shift={vdd > 1.9 ? (temper > 115 ? 0.0559 : -0.025) : vdd < 1.7 ? (temper > 115 ? 0.0463 : -0.0104) : (temper > 115 ? 0.0496 : -0.0269)}
* a photocurrent of its own (photocurrent >= 0) overrides the level, for the calibration
.param photocurrent=-1
.param iph_level={max(0,(level*0.4-dark_shift)/pixel_gain)}
.param iph={photocurrent >= 0 ? photocurrent : iph_level}
.include row.inc
.include ../spice/column.spice

vvclamp vclamp_source 0 0.6
* TEST rises in mid-conversion (cycle 119); the row must still end as a normal conversion
vtest test_source 0 pwl(0 0 30u 0 30.001u {vdd})

.save v(clk) v(d) v(run) v(flip) v(valid) v(code_v) v(signature_v) v(col) v(xpixel.fd) v(vcds) v(vint) v(az) v(sh)
* the calibration stops the run just after SH
.param stop=57.8u
.tran 10n {stop} 0 {max_step}
.control
run
let fd = v(xpixel.fd)
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(d) v(run) v(flip) v(valid) v(code_v) v(signature_v) v(col) fd v(vcds) v(vint) v(az) v(sh)
.endc
.end
