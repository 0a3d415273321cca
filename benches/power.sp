column power over one row at half scale
.param iph=0.8n
.include row.inc
.include ../spice/column.spice

vvclamp vclamp_source 0 0.6
vtest test_source 0 0

.save v(clk) v(vdda) i(vanalog) i(vsupply)
.tran 10n 58.1u 0 {max_step}
.control
run
* one row of 287 clocks, from the first rising edge after reset
meas tran row_start when v(clk)=0.9 rise=3
meas tran row_end when v(clk)=0.9 rise=290
meas tran analog_a avg i(vanalog) from=row_start to=row_end
meas tran logic_a avg i(vsupply) from=row_start to=row_end
meas tran supply avg v(vdda) from=row_start to=row_end
let column_uw = -analog_a*supply*1e6
let logic_cells_uw = -logic_a*supply*1e6
echo "column_uw = $&column_uw"
echo "logic_cells_uw = $&logic_cells_uw"
.endc
.end
