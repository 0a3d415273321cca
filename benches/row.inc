* one column row: supplies, references, clock, sequencer, pixel and photodiode

* supplies: vdda feeds the column and the pixel, vdd the logic's cells
vanalog vdda 0 {vdd}
vsupply vdd 0 {vdd}
vground vss 0 0

* references, each through its source impedance
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 50
vvrefp vrefp_source 0 0.8
rvrefp vrefp_source vrefp 50
vvrefn vrefn_source 0 0.4
rvrefn vrefn_source vrefn 50
rvclamp vclamp_source vclamp 50

* clock pin, 5 MHz, through a kit clock buffer
vclock clock_source 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclock clock_source clock_pin 100
xclock clock_pin vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* reset and test pins
vreset reset_source 0 pwl(0 0 450n 0 451n {vdd})
rreset reset_source reset_pin 100
rtest test_source test_pin 100

* sequencer in Icarus
abridge_in [clk reset_pin test_pin d] [logic_clk logic_reset logic_test logic_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
asequencer [logic_clk logic_reset logic_test logic_d] [logic_rs logic_rst_n logic_tx logic_az logic_sh logic_int_rst logic_run logic_flip logic_test_mode logic_valid
+ logic_c7 logic_c6 logic_c5 logic_c4 logic_c3 logic_c2 logic_c1 logic_c0
+ logic_s9 logic_s8 logic_s7 logic_s6 logic_s5 logic_s4 logic_s3 logic_s2 logic_s1 logic_s0] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]

* The bridges stand for the sequencer's flops, and a kit buffer stands for the
* cell that drives each control net.
abridge_out [logic_rs logic_rst_n logic_tx logic_az logic_sh logic_int_rst logic_run logic_flip logic_test_mode]
+ [cell_rs cell_rst_n cell_tx cell_az cell_sh cell_int_rst cell_run cell_flip cell_test_mode] to_cell
.model to_cell dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
xdrive_rs cell_rs vss vss vdd vdd rs sky130_fd_sc_hd__buf_2
xdrive_rst_n cell_rst_n vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2
xdrive_tx cell_tx vss vss vdd vdd tx sky130_fd_sc_hd__buf_2
xdrive_az cell_az vss vss vdd vdd az sky130_fd_sc_hd__buf_2
xdrive_sh cell_sh vss vss vdd vdd sh sky130_fd_sc_hd__buf_2
xdrive_int_rst cell_int_rst vss vss vdd vdd int_rst sky130_fd_sc_hd__buf_2
xdrive_run cell_run vss vss vdd vdd run sky130_fd_sc_hd__buf_2
xdrive_flip cell_flip vss vss vdd vdd flip sky130_fd_sc_hd__buf_2
xdrive_test_mode cell_test_mode vss vss vdd vdd test_mode sky130_fd_sc_hd__buf_2

* wire estimates of the control nets, about 100 um from the sequencer's cells
cwire_rs rs vss 15f
cwire_rst_n rst_n vss 15f
cwire_tx tx vss 15f
cwire_az az vss 15f
cwire_sh sh vss 15f
cwire_int_rst int_rst vss 15f
cwire_run run vss 15f
cwire_flip flip vss 15f
cwire_test_mode test_mode vss 15f

* readout of VALID, CODE and SIGNATURE for the measurement, one volt per count
abridge_read [logic_valid logic_c7 logic_c6 logic_c5 logic_c4 logic_c3 logic_c2 logic_c1 logic_c0
+ logic_s9 logic_s8 logic_s7 logic_s6 logic_s5 logic_s4 logic_s3 logic_s2 logic_s1 logic_s0]
+ [valid_bit c7 c6 c5 c4 c3 c2 c1 c0 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] to_reader
.model to_reader dac_bridge out_low=0 out_high=1 t_rise=0.3n t_fall=0.3n
bvalid valid 0 v={vdd*v(valid_bit)}
bcode code_v 0 v=128*v(c7)+64*v(c6)+32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)
bsignature signature_v 0 v=512*v(s9)+256*v(s8)+128*v(s7)+64*v(s6)+32*v(s5)+16*v(s4)+8*v(s3)+4*v(s2)+2*v(s1)+v(s0)

* pixel on a 512-row column line, with the photodiode and its light
xpixel pd col tx rst_n rs vdda vdda vss pixel
xphotodiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=5.5 perim=9.4
* The light fades out as the photodiode reaches 0 V. Driven on into forward bias
* beside the TX transistor, the kit diode stops ngspice (timestep too small).
bphoto pd vss i={iph}*(1-exp(-v(pd)/0.025))
ccolumn col vss 1.5p

* column
xcolumn col vclamp vrefp vrefn vcm clk sh az test_mode flip int_rst run d vcds vint vdda vss column

* simulator settings shared by the row decks
* The committed decks step at most 10 ns (the test-mode deck sets 5 ns after this file) with a
* truncation tolerance of 7; the convergence check (tools/convergence.py) sets both for its runs.
.param max_step=10n
.param xspice_trtol=7
.csparam xspice_trtol={xspice_trtol}

* Fine time points after the circuit's own release events. The pixel's reset switch turns off
* through a kit buffer, and the CDS stage and the integrator core release their held nodes
* through RC delays; none of these carries a simulator breakpoint. So this dummy source puts a
* corner every 0.1 ns for 10 ns and then every nanosecond up to 100 ns after RST_N rises before
* AZ (the charge that the reset switch leaves on FD sets the reset level, and its jump of under
* 0.5 ns came out 5 mV apart between 10 and 1 ns steps at ff_hot), every nanosecond for 150 ns after
* AZ falls and for 300 ns after INT_RST falls, and every nanosecond from 10 ns before the residue
* decision to 40 ns after it, in each of the first two rows. The comparator latches that decision
* while the end of the row kicks VINT; over 5 ns steps its latch once flipped back afterwards in a
* way that 1 ns steps did not repeat (ss_cold, -20 mV of offset).
vfine fine 0 pwl(0 0 1 0)

.control
set num_threads=1
* The XSPICE bridges make ngspice cut trtol to 1, which triples the time points. The decks
* set ngspice's own default of 7 back, which leaves the codes as they are and moves the
* test-mode residue by a few mV.
set xtrtol=$&xspice_trtol
* gmin at 1e-15 S leaves the junction leakage as the models give it.
option klu gmin=1e-15

* first row at 500 ns, 287 clocks of 200 ns per row; RST_N rises 16 clocks, AZ falls 19 clocks
* and INT_RST 28 clocks in, and the comparator takes the residue decision about 3 ns after the
* clock edge 285 clocks in
let row_length = 287*200e-9
compose starts values 3.7e-6 3.71e-6 4.3e-6 6.1e-6 57.49e-6
compose lengths values 99 90 150 300 50
compose steps values 0.1e-9 1e-9 1e-9 1e-9 1e-9
let points = vector(2*2*(lengths[0] + lengths[1] + lengths[2] + lengths[3] + lengths[4] + 5))
let index = 0
let row = 0
while row < 2
  let window = 0
  while window < 5
    let step = 0
    while step <= lengths[window]
      let points[2*index] = starts[window] + row*row_length + step*steps[window]
      let points[2*index + 1] = index % 2
      let index = index + 1
      let step = step + 1
    end
    let window = window + 1
  end
  let row = row + 1
end
alter @vfine[pwl] = points
.endc
