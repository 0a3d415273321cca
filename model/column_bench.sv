`timescale 1ns / 1ps

// Testbench of the column model: a test-mode row with its bitstream, or every code edge.
module column_bench;

  localparam real LSB = 0.4 / 256;
  localparam real RESOLUTION = 0.01 * LSB;

  logic clk = 1'b0, reset_n = 1'b0, test = 1'b0;
  real level = 0.0, column_offset = 0.0;
  logic rs, rst_n, tx, az, sh, int_rst, run, flip, test_mode, d, valid;
  logic [7:0] code;
  logic [9:0] signature;

  column column (
      .clk,
      .reset_n,
      .test,
      .reset_minus_signal(level),
      .column_offset,
      .rs,
      .rst_n,
      .tx,
      .az,
      .sh,
      .int_rst,
      .run,
      .flip,
      .test_mode,
      .d,
      .code,
      .signature,
      .valid
  );

  always #100 clk = ~clk;

  // decisions as the sequencer counts them, at the falling edges after RUN rises
  string bits;
  int decisions;
  logic counting = 1'b0;

  always @(posedge run) begin
    bits = "";
    decisions = 0;
    counting = 1'b1;
  end

  always @(negedge clk)
    if (counting) begin
      bits = {bits, d ? "1" : "0"};
      decisions++;
      if (decisions == 257) counting = 1'b0;
    end

  // One row: the level is set before the row starts, and the result is read
  // half a clock after VALID, once CODE and SIGNATURE have settled.
  task automatic convert(input real value, input logic mode, output int result);
    level = value;
    test  = mode;
    @(posedge valid);
    @(negedge clk);
    result = mode ? int'($signed(signature)) : int'(code);
  endtask

  int result, low_code, high_code, widen, rows;
  real low, high, middle;
  string mode;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "test";
    if ($value$plusargs("column_offset=%f", column_offset)) ;
    #450 reset_n = 1'b1;
    rows = 0;

    if (mode == "test") begin
      convert(0.0, 1'b1, result);
      $display("decisions = %s", bits);
      $display("signature = %0d", result);
      $display("residue_mv = %.4f", 1e3 * column.vint);
    end else if (mode == "transfer") begin
      for (int edge_code = 1; edge_code <= 255; edge_code++) begin
        low  = (edge_code - 3.5) * LSB;
        high = (edge_code + 2.5) * LSB;
        convert(low, 1'b0, low_code);
        for (widen = 0; widen < 8 && low_code >= edge_code; widen++) begin
          low -= 4 * LSB;
          convert(low, 1'b0, low_code);
        end
        convert(high, 1'b0, high_code);
        for (widen = 0; widen < 8 && high_code < edge_code; widen++) begin
          high += 4 * LSB;
          convert(high, 1'b0, high_code);
        end
        if (low_code >= edge_code || high_code < edge_code) begin
          $display("error: no edge of code %0d between %.6f and %.6f V", edge_code, low, high);
          $finish;
        end
        while (high - low > RESOLUTION) begin
          middle = (low + high) / 2;
          convert(middle, 1'b0, result);
          if (result >= edge_code) high = middle;
          else low = middle;
          rows++;
        end
        $display("edge %0d %.9e", edge_code, (low + high) / 2);
      end
      $display("rows = %0d", rows);
    end else begin
      $display("error: unknown mode %s", mode);
    end
    $finish;
  end

endmodule
