column offset after CDS at zero input, one mismatch sample: auto-zero, hold and 16 integration cycles
.include ../spice/column.spice

* supplies and references
vanalog vdda 0 {vdd}
vsupply vdd 0 {vdd}
vground vss 0 0
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 50
vvclamp vclamp_source 0 0.6
rvclamp vclamp_source vclamp 50
vvrefp vrefp_source 0 0.8
rvrefp vrefp_source vrefp 50
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 50

* dark pixel: the column line holds its reset level, and 20 kohm stands for
* the follower's output resistance
vcolumn column_source 0 0.75
rcolumn column_source col 20k
ccolumn col vss 1.5p

* clock and controls, each through a kit buffer as from the sequencer
vclock clock_source 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclock clock_source clock_pin 100
xclock clock_pin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vaz az_source 0 pwl(0 {vdd} 903n {vdd} 904n 0)
vsh sh_source 0 pwl(0 {vdd} 1903n {vdd} 1904n 0)
vrun run_source 0 pwl(0 0 2103n 0 2104n {vdd} 5303n {vdd} 5304n 0)
vlow low_source 0 0
xdrive_az az_source vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xdrive_sh sh_source vss vss vdd vdd sh sky130_fd_sc_hd__buf_2
xdrive_int_rst sh_source vss vss vdd vdd int_rst sky130_fd_sc_hd__buf_2
xdrive_run run_source vss vss vdd vdd run sky130_fd_sc_hd__buf_2
xdrive_flip low_source vss vss vdd vdd flip sky130_fd_sc_hd__buf_2
xdrive_test low_source vss vss vdd vdd test sky130_fd_sc_hd__buf_2

* wire estimates of the control nets, about 100 um from the sequencer's cells
cwire_az az vss 15f
cwire_sh sh vss 15f
cwire_int_rst int_rst vss 15f
cwire_run run vss 15f
cwire_flip flip vss 15f
cwire_test test vss 15f

xcolumn col vclamp vrefp vrefn vcm clk sh az test flip int_rst run d vcds vint vdda vss column

* The committed deck steps at most 5 ns; the convergence check runs it at 1 ns.
.param max_step=5n

* 1 ns points for 150 ns after AZ falls and for 300 ns after SH and INT_RST fall, where the
* circuit releases its held nodes through RC delays that carry no simulator breakpoint
vfine fine 0 pwl(0 0 1 0)

.save v(clk) v(d) v(run) v(az) v(sh) v(col) v(vcds) v(vint) v(vclamp) v(vrefp) v(vcm) v(vrefn)
.tran 5n 5.6u 0 {max_step}
.control
set num_threads=1
* gmin at 1e-15 S leaves the junction leakage as the models give it.
option gmin=1e-15
compose starts values 0.904e-6 1.904e-6
compose lengths values 150 300
let points = vector(2*(lengths[0] + lengths[1] + 2))
let index = 0
let window = 0
while window < 2
  let step = 0
  while step <= lengths[window]
    let points[2*index] = starts[window] + step*1e-9
    let points[2*index + 1] = index % 2
    let index = index + 1
    let step = step + 1
  end
  let window = window + 1
end
alter @vfine[pwl] = points
run
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(clk) v(d) v(run) v(az) v(sh) v(col) v(vcds) v(vint) v(vclamp) v(vrefp) v(vcm) v(vrefn)
.endc
.end
