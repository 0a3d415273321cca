`timescale 1ns / 1ps

// Reset test of the sequencer: no output bit may be X or Z once reset is applied
module reset_tb;

  localparam int EXPOSURE = 8;
  localparam real HALF_PERIOD = 100.0;  // 5 MHz
  localparam int ROW_CLOCKS = 279 + EXPOSURE;
  localparam int OUTPUTS = 28;

  logic clk = 1'bx;
  logic reset_n = 1'bx;
  logic test = 1'bx;
  logic d = 1'bx;

  logic rs, rst_n, tx, az, sh, int_rst, run, flip, test_mode, valid;
  logic [7:0] code;
  logic [9:0] signature;

  sequencer #(.EXPOSURE(EXPOSURE)) dut (
      .clk      (clk),
      .reset_n  (reset_n),
      .test     (test),
      .d        (d),
      .rs       (rs),
      .rst_n    (rst_n),
      .tx       (tx),
      .az       (az),
      .sh       (sh),
      .int_rst  (int_rst),
      .run      (run),
      .flip     (flip),
      .test_mode(test_mode),
      .code     (code),
      .signature(signature),
      .valid    (valid)
  );

  wire [OUTPUTS-1:0] outputs = {rs, rst_n, tx, az, sh, int_rst, run, flip, test_mode, valid, code, signature};

  function automatic string bit_name(input int index);
    if (index < 10) return $sformatf("signature[%0d]", index);
    if (index < 18) return $sformatf("code[%0d]", index - 10);
    case (index)
      18:      return "valid";
      19:      return "test_mode";
      20:      return "flip";
      21:      return "run";
      22:      return "int_rst";
      23:      return "sh";
      24:      return "az";
      25:      return "tx";
      26:      return "rst_n";
      default: return "rs";
    endcase
  endfunction

  // unknown bits, each counted once
  bit armed = 0;
  bit [OUTPUTS-1:0] unknown = '0;
  int clocks = 0;
  int valid_pulses = 0;
  int rows_after_release;
  string phase = "power-up";
  int seed = 17;

  task automatic sample();
    if (!armed) return;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("UNKNOWN %s is %b after %0d clocks, %s", bit_name(i), outputs[i], clocks, phase);
      end
  endtask

  always @(outputs) sample();
  always @(posedge valid) valid_pulses++;

  // clock periods from a falling edge, with the clock running or held at X; a quarter period
  // later RESET_N takes its level and the inputs go to X (0), to Z (1) or to random levels (2)
  task automatic periods(input int count, input bit running, input logic reset_level, input int inputs);
    repeat (count) begin
      if (running) clk = 1'b0;
      #(HALF_PERIOD / 2);
      reset_n = reset_level;
      case (inputs)
        0: {test, d} = 2'bxx;
        1: {test, d} = 2'bzz;
        default: {test, d} = 2'($urandom(seed));
      endcase
      #(HALF_PERIOD / 2) sample();
      if (running) begin
        clk = 1'b1;
        clocks++;
      end
      #(HALF_PERIOD) sample();
    end
  endtask

  initial begin
    #(HALF_PERIOD);
    reset_n = 1'b0;
    phase = "in reset, clock at X";
    #(HALF_PERIOD / 2) armed = 1'b1;
    sample();

    // reset held with the clock and the inputs unknown, then known
    periods(4, 0, 1'b0, 0);
    phase = "in reset, inputs at X";
    periods(4, 1, 1'b0, 0);
    phase = "in reset, inputs at Z";
    periods(4, 1, 1'b0, 1);
    phase = "in reset, inputs at 0 and 1";
    periods(8, 1, 1'b0, 2);

    // normal and test rows, then a second reset in mid-row with the inputs at X
    phase = "after the release";
    periods(2 * ROW_CLOCKS + 150, 1, 1'b1, 2);
    rows_after_release = valid_pulses;
    phase = "in the second reset";
    periods(4, 1, 1'b0, 0);
    periods(4, 1, 1'b0, 2);
    phase = "after the second release";
    periods(2 * ROW_CLOCKS, 1, 1'b1, 2);

    if (rows_after_release == 0 || valid_pulses == rows_after_release)
      $fatal(1, "the sequencer ended %0d and %0d rows after the two releases", rows_after_release,
             valid_pulses - rows_after_release);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
