`timescale 1ns / 1ps

// Real-number model of the goucol column around the row sequencer.
// The CDS stage is a charge balance on its summing node, and the integrator moves
// the charge on Cint once in every phase 2, both with their OTA's finite gain.
// Phase 1 is the high half of the clock, and phase 2 the low half while RUN is high.
// The comparator decides on VINT at the rising edge that ends a phase 2, and that
// decision sets the DAC in the next phase 2.
module column #(
    parameter int EXPOSURE = 8
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       test,
    input  real        reset_minus_signal,
    input  real        column_offset,
    output logic       rs,
    output logic       rst_n,
    output logic       tx,
    output logic       az,
    output logic       sh,
    output logic       int_rst,
    output logic       run,
    output logic       flip,
    output logic       test_mode,
    output logic       d,
    output logic [7:0] code,
    output logic [9:0] signature,
    output logic       valid
);

  // block parameters, farad, volt and V/V
  real c1, c2, c_t, c_os, c_sum, c_inn_a, gain_a;
  real c_s, c_r, c_int1, c_int2, c_fb, c_inn_b, gain_b;
  real comparator_offset, vrefp, vrefn, vcm;

  initial begin
    c1      = 800e-15;
    c2      = 800e-15;
    c_t     = 400e-15;
    c_os    = 2.4e-12;
    c_sum   = 63e-15;
    c_inn_a = 5e-15;
    gain_a  = 1000.0;
    c_s     = 200e-15;
    c_r     = 200e-15;
    c_int1  = 200e-15;
    c_int2  = 200e-15;
    c_fb    = 0.0;
    c_inn_b = 0.0;
    gain_b  = 1000.0;
    comparator_offset = 0.0;
    vrefp   = 0.8;
    vrefn   = 0.4;
    vcm     = 0.6;
    if ($value$plusargs("c1=%f", c1)) ;
    if ($value$plusargs("c2=%f", c2)) ;
    if ($value$plusargs("c_t=%f", c_t)) ;
    if ($value$plusargs("c_os=%f", c_os)) ;
    if ($value$plusargs("c_sum=%f", c_sum)) ;
    if ($value$plusargs("c_inn_a=%f", c_inn_a)) ;
    if ($value$plusargs("gain_a=%f", gain_a)) ;
    if ($value$plusargs("c_s=%f", c_s)) ;
    if ($value$plusargs("c_r=%f", c_r)) ;
    if ($value$plusargs("c_int1=%f", c_int1)) ;
    if ($value$plusargs("c_int2=%f", c_int2)) ;
    if ($value$plusargs("c_fb=%f", c_fb)) ;
    if ($value$plusargs("c_inn_b=%f", c_inn_b)) ;
    if ($value$plusargs("gain_b=%f", gain_b)) ;
    if ($value$plusargs("comparator_offset=%f", comparator_offset)) ;
    if ($value$plusargs("vrefp=%f", vrefp)) ;
    if ($value$plusargs("vrefn=%f", vrefn)) ;
    if ($value$plusargs("vcm=%f", vcm)) ;
  end

  sequencer #(
      .EXPOSURE(EXPOSURE)
  ) sequencer (
      .clk,
      .reset_n,
      .test,
      .d,
      .rs,
      .rst_n,
      .tx,
      .az,
      .sh,
      .int_rst,
      .run,
      .flip,
      .test_mode,
      .code,
      .signature,
      .valid
  );

  // CDS stage
  // Cos and the OTA input form a divider k between the summing node and the OTA's
  // inverting input, so the summing node moves by VCDS / (A k) instead of VCDS / A.
  real vclamp, test_plate, held, level, k_os, c_node, c2_eff, vcds;
  logic transferred = 1'b0;

  // The column drops from its reset level only once TX has moved the charge after
  // auto-zero, so a test row, where TX stays off, converts no signal.
  always @(posedge az) transferred <= 1'b0;
  always @(posedge tx) if (!az) transferred <= 1'b1;
  always @(negedge sh) held = transferred ? reset_minus_signal : 0.0;

  always @* begin
    vclamp     = vcm + column_offset;
    test_plate = az || !test_mode ? vcm : flip ? vrefp : vrefn;
    level      = sh ? (transferred ? reset_minus_signal : 0.0) : held;
    k_os       = c_os / (c_os + c_inn_a);
    c_node     = c1 + c2 + c_t + c_os * (1.0 - k_os) + c_sum;
    c2_eff     = c2 + c_node / (gain_a * k_os);
    vcds       = az ? vclamp : vclamp + (c1 * level - c_t * (test_plate - vcm)) / c2_eff;
  end

  // sampler and integrator
  // charge is the charge of Cint's inner plate against the inverting input's level
  // in phase 1, and vint is VINT against VCM at the end of phase 2. c_fb couples the
  // inverting input to VINT directly, so phase 1 empties it and it keeps no charge.
  real sampler_ref, c_int, c_eff, charge, vint, plate_1, plate_2, dac;
  logic integrated;

  always @* begin
    sampler_ref = test_mode ? vcm : vrefp;
    c_int       = c_int1 + c_int2;
    c_eff       = c_int + c_fb + (c_s + c_r + c_inn_b + c_int + c_fb) / gain_b;
  end

  initial begin
    charge = 0.0;
    vint   = 0.0;
  end

  always @(negedge clk) begin
    integrated <= run;
    if (int_rst) begin
      charge = c_int2 * (vcm - vrefn);
      vint   = -charge / c_int;
    end else if (run) begin
      plate_1 = flip ? sampler_ref : vcds;
      plate_2 = flip ? vcds : sampler_ref;
      dac     = d ? vrefp : vrefn;
      vint    = -(charge + c_s * (plate_2 - plate_1) + c_r * (dac - vcm)) / c_eff;
      charge  = -c_int * vint * (1.0 + 1.0 / gain_b);
    end
  end

  // comparator, held clear by INT_RST
  always @(posedge clk or posedge int_rst)
    if (int_rst) d <= 1'b0;
    else if (integrated) d <= vint > comparator_offset;

endmodule
