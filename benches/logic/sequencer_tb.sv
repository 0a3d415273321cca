`timescale 1ns / 1ps

// Self-checking testbench of the sequencer inside the real-number column model
module sequencer_tb;

  localparam int EXPOSURE = 8;
  localparam real HALF_PERIOD = 100.0;  // 5 MHz

  // slot starts within a row, in clocks
  localparam int EXPOSE_START = 4;
  localparam int FD_RESET_START = EXPOSE_START + EXPOSURE;
  localparam int RELEASE_START = FD_RESET_START + 4;
  localparam int TRANSFER_START = RELEASE_START + 4;
  localparam int SETTLE_START = TRANSFER_START + 4;
  localparam int HOLD_START = SETTLE_START + 4;
  localparam int CONVERT_START = HOLD_START + 1;
  localparam int CYCLES = 256;
  localparam int RESIDUE = CONVERT_START + CYCLES;
  localparam int OUTPUT = RESIDUE + 1;
  localparam int ROW_CLOCKS = OUTPUT + 1;

  localparam int ROWS = 13;
  localparam int RESET_CLOCKS = 4;

  // control outputs in the order of the row table
  localparam int RS = 0, RST_N = 1, TX = 2, AZ = 3, SH = 4, INT_RST = 5, RUN = 6, FLIP = 7,
                 TEST_MODE = 8, VALID = 9, CONTROLS = 10;

  function automatic string control_name(input int signal);
    case (signal)
      RS:        return "RS";
      RST_N:     return "RST_N";
      TX:        return "TX";
      AZ:        return "AZ";
      SH:        return "SH";
      INT_RST:   return "INT_RST";
      RUN:       return "RUN";
      FLIP:      return "FLIP";
      TEST_MODE: return "TEST_MODE";
      default:   return "VALID";
    endcase
  endfunction

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic test = 1'b0;
  real level = 0.0;
  real offset = 0.0;

  logic rs, rst_n, tx, az, sh, int_rst, run, flip, test_mode, d, valid;
  logic [7:0] code;
  logic [9:0] signature;

  column #(.EXPOSURE(EXPOSURE)) dut (
      .clk               (clk),
      .reset_n           (reset_n),
      .test              (test),
      .reset_minus_signal(level),
      .column_offset     (offset),
      .rs                (rs),
      .rst_n             (rst_n),
      .tx                (tx),
      .az                (az),
      .sh                (sh),
      .int_rst           (int_rst),
      .run               (run),
      .flip              (flip),
      .test_mode         (test_mode),
      .d                 (d),
      .code              (code),
      .signature         (signature),
      .valid             (valid)
  );

  // The model never gives 257 ones. The first decision that the counter takes comes before the
  // comparator's first clock, so it is the 0 that INT_RST leaves, and the integrator starts one
  // feedback step below zero, where a decision would be 0 as well. A bare sequencer beside the
  // model, with D driven by the bench, covers the counter up to 257.
  logic bare_d = 1'b1;
  logic bare_run, bare_valid;
  logic [7:0] bare_code;
  logic [9:0] bare_signature;
  int seed = 29;

  sequencer #(.EXPOSURE(EXPOSURE)) bare (
      .clk      (clk),
      .reset_n  (reset_n),
      .test     (1'b0),
      .d        (bare_d),
      .rs       (),
      .rst_n    (),
      .tx       (),
      .az       (),
      .sh       (),
      .int_rst  (),
      .run      (bare_run),
      .flip     (),
      .test_mode(),
      .code     (bare_code),
      .signature(bare_signature),
      .valid    (bare_valid)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // row plan
  real plan_level[ROWS];
  real plan_offset[ROWS];
  int  plan_change[ROWS];  // clock of the row at which TEST is driven to plan_test, or -1
  logic plan_test[ROWS];

  initial begin
    for (int r = 0; r < ROWS; r++) begin
      plan_level[r]  = 0.2;
      plan_offset[r] = 0.0;
      plan_change[r] = -1;
      plan_test[r]   = 1'b0;
    end

    // normal rows at both ends of the range and in between
    plan_level[0] = -0.1;
    plan_level[1] = 0.5;
    plan_level[2] = 0.2;

    // TEST raised during the conversion, so row 3 is the first test row
    plan_change[2] = CONVERT_START + 150;
    plan_test[2] = 1'b1;
    plan_level[3] = 0.2;

    // TEST lowered in the shutter of a test row
    plan_offset[4] = 0.02;
    plan_change[4] = 2;
    plan_test[4] = 1'b0;

    // TEST raised while TX is high in a normal row
    plan_level[5] = 0.05;
    plan_change[5] = TRANSFER_START + 1;
    plan_test[5] = 1'b1;

    // TEST lowered in mid-conversion of a test row with an input beyond full scale
    plan_level[6] = 0.5;
    plan_offset[6] = -0.02;
    plan_change[6] = CONVERT_START + 100;
    plan_test[6] = 1'b0;

    plan_level[7] = 0.35;
    plan_offset[7] = 0.02;
    plan_level[8] = 0.4;
    plan_level[9] = 0.0;

    // TEST raised right after the row start, then lowered half a clock before the next one
    plan_level[10] = 0.1203125;
    plan_change[10] = 0;
    plan_test[10] = 1'b1;
    plan_level[11] = -0.1;
    plan_change[11] = OUTPUT;
    plan_test[11] = 1'b0;
    plan_level[12] = -0.1;

    level  = plan_level[0];
    offset = plan_offset[0];
    repeat (RESET_CLOCKS) @(posedge clk);
    @(negedge clk) reset_n = 1'b1;
  end

  // results
  int checks = 0;
  int failures = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endfunction

  // clock count, row and clock within the row
  int half_clocks = 0;
  int clocks = 0;
  int row = -1;
  int position = -1;
  int evaluated = 0;
  logic mode[ROWS + 1];

  always @(clk) half_clocks++;

  always @(posedge clk) begin
    clocks++;
    if (clocks > RESET_CLOCKS + (ROWS + 2) * ROW_CLOCKS)
      $fatal(1, "the row plan did not finish within %0d clocks", clocks);
    if (reset_n) begin
      position++;
      if (row < 0 || position == ROW_CLOCKS) begin
        row++;
        position = 0;
        if (row <= ROWS) mode[row] = test;
      end
      bare_d = row % 2 == 0 ? 1'b1 : 1'($urandom(seed));
    end
  end

  // code and VALID edges, stamped in half clocks
  int code_changed = -1;
  int valid_rose = -1;
  int valid_fell = -1;

  always @(code or signature) code_changed = half_clocks;
  always @(posedge valid) valid_rose = half_clocks;
  always @(negedge valid) valid_fell = half_clocks;

  // what one row showed, sampled in the middle of every clock
  logic [ROW_CLOCKS-1:0] seen[CONTROLS];
  int ones, decisions, unknown_decisions;
  logic run_before;
  logic [7:0] code_at_valid;
  logic [9:0] signature_at_valid;
  int ones_of_row[ROWS];
  int bare_ones, bare_decisions;
  logic bare_run_before;
  logic [7:0] bare_code_at_valid;
  logic [9:0] bare_signature_at_valid;

  function automatic logic expected(input int signal, input int p, input logic test_row);
    case (signal)
      RS:        return p >= FD_RESET_START && p <= HOLD_START;
      RST_N:     return !(p < EXPOSE_START || p >= FD_RESET_START && p < RELEASE_START);
      TX:        return !test_row && (p < EXPOSE_START || p >= TRANSFER_START && p < SETTLE_START);
      AZ:        return p < TRANSFER_START - 1;
      SH:        return p < HOLD_START;
      INT_RST:   return p < HOLD_START;
      RUN:       return p >= CONVERT_START && p < RESIDUE;
      FLIP:      return test_row && p >= CONVERT_START && p < RESIDUE && (p - CONVERT_START) % 16 >= 8;
      TEST_MODE: return test_row;
      VALID:     return p == OUTPUT;
      default:   return 1'bx;
    endcase
  endfunction

  function automatic int edge_at(input logic [ROW_CLOCKS-1:0] wave, input logic rising, input int from);
    for (int p = from > 0 ? from : 1; p < ROW_CLOCKS; p++)
      if (wave[p] === rising && wave[p-1] === !rising) return p;
    return -1;
  endfunction

  function automatic int high_clocks(input logic [ROW_CLOCKS-1:0] wave);
    int count = 0;
    for (int p = 0; p < ROW_CLOCKS; p++) if (wave[p] === 1'b1) count++;
    return count;
  endfunction

  function automatic string row_name(input int r);
    string kind;
    kind = mode[r] ? "test" : "normal";
    return $sformatf("row %0d (%s, %.4f V, %.1f mV)", r, kind, plan_level[r], plan_offset[r] * 1e3);
  endfunction

  task automatic evaluate(input int r);
    logic test_row;
    string name;
    int first, rise, fall, tx_rise, tx_fall, az_fall, sh_fall, run_rise, toggles, count;
    bit toggle_ok;
    logic [9:0] expected_signature;

    test_row = mode[r];
    name = row_name(r);

    // row order and slot lengths
    for (int s = 0; s < CONTROLS; s++) begin
      first = -1;
      for (int p = ROW_CLOCKS - 1; p >= 0; p--) if (seen[s][p] !== expected(s, p, test_row)) first = p;
      check(first < 0, $sformatf("%s: %s is %b at clock %0d of the row, expected %b", name, control_name(s),
                                 first < 0 ? 1'b0 : seen[s][first], first,
                                 first < 0 ? 1'b0 : expected(s, first, test_row)));
    end

    // shutter and transfer
    tx_rise = edge_at(seen[TX], 1'b1, EXPOSE_START);
    tx_fall = edge_at(seen[TX], 1'b0, tx_rise);
    az_fall = edge_at(seen[AZ], 1'b0, 1);
    sh_fall = edge_at(seen[SH], 1'b0, 1);
    if (test_row)
      check(high_clocks(seen[TX]) == 0, $sformatf("%s: TX is high for %0d clocks in a test row", name,
                                                  high_clocks(seen[TX])));
    else begin
      count = 0;
      while (count < ROW_CLOCKS && seen[TX][count] === 1'b1 && seen[RST_N][count] === 1'b0) count++;
      check(count == 4, $sformatf("%s: shutter with TX and RST together lasts %0d clocks", name, count));
      check(tx_rise >= 0 && az_fall == tx_rise - 1,
            $sformatf("%s: AZ opens at clock %0d and TX rises at clock %0d", name, az_fall, tx_rise));
      check(tx_fall >= 0 && tx_fall - tx_rise == 4,
            $sformatf("%s: TX is high from clock %0d to %0d", name, tx_rise, tx_fall));
      check(tx_fall >= 0 && sh_fall > tx_fall,
            $sformatf("%s: SH opens at clock %0d, TX falls at clock %0d", name, sh_fall, tx_fall));
    end

    // exposure and FD reset under AZ
    fall = edge_at(seen[RST_N], 1'b0, EXPOSE_START);
    rise = edge_at(seen[RST_N], 1'b1, fall);
    check(fall - edge_at(seen[RST_N], 1'b1, 1) == EXPOSURE,
          $sformatf("%s: exposure lasts %0d clocks", name, fall - edge_at(seen[RST_N], 1'b1, 1)));
    check(fall >= 0 && rise - fall == 4 && az_fall > rise,
          $sformatf("%s: FD reset from clock %0d to %0d, AZ opens at clock %0d", name, fall, rise, az_fall));
    check(az_fall - rise == 3, $sformatf("%s: AZ opens %0d clocks after the FD reset", name, az_fall - rise));

    // conversion
    run_rise = edge_at(seen[RUN], 1'b1, 1);
    check(high_clocks(seen[RUN]) == CYCLES && edge_at(seen[RUN], 1'b0, run_rise) == run_rise + CYCLES,
          $sformatf("%s: RUN is high for %0d clocks, from clock %0d to %0d", name,
                    high_clocks(seen[RUN]), run_rise, edge_at(seen[RUN], 1'b0, run_rise)));
    check(run_rise == sh_fall + 1 && high_clocks(seen[INT_RST]) == sh_fall,
          $sformatf("%s: RUN rises at clock %0d, SH opens at %0d, INT_RST is high for %0d clocks", name,
                    run_rise, sh_fall, high_clocks(seen[INT_RST])));
    check(decisions == CYCLES + 1 && unknown_decisions == 0,
          $sformatf("%s: %0d decisions, %0d of them unknown", name, decisions, unknown_decisions));

    // FLIP
    if (test_row) begin
      toggles = 0;
      toggle_ok = run_rise > 0;
      for (int p = 1; p < ROW_CLOCKS; p++)
        if (seen[FLIP][p] !== seen[FLIP][p-1]) begin
          toggles++;
          if (p != run_rise + 8 * toggles) toggle_ok = 0;
        end
      check(toggle_ok && toggles == CYCLES / 8,
            $sformatf("%s: FLIP toggles %0d times, not every 8 clocks of RUN", name, toggles));
    end else
      check(high_clocks(seen[FLIP]) == 0, $sformatf("%s: FLIP is high for %0d clocks in a normal row",
                                                    name, high_clocks(seen[FLIP])));

    // TEST latched at the row start
    check(high_clocks(seen[TEST_MODE]) == (test_row ? ROW_CLOCKS : 0),
          $sformatf("%s: TEST_MODE is high for %0d of %0d clocks%s", name, high_clocks(seen[TEST_MODE]),
                    ROW_CLOCKS, plan_change[r] >= 0 ? $sformatf(", TEST changed at clock %0d", plan_change[r]) : ""));

    // result
    expected_signature = 10'(2 * ones - 257);
    check(code_at_valid === (ones > 255 ? 8'd255 : 8'(ones)),
          $sformatf("%s: CODE %0d for %0d ones", name, code_at_valid, ones));
    check(signature_at_valid === expected_signature,
          $sformatf("%s: SIGNATURE %0d for %0d ones, expected %0d", name, $signed(signature_at_valid), ones,
                    $signed(expected_signature)));
    check(high_clocks(seen[VALID]) == 1 && valid_fell - valid_rose == 2,
          $sformatf("%s: VALID high for %0d clocks, %0d half clocks", name, high_clocks(seen[VALID]),
                    valid_fell - valid_rose));
    check(valid_rose >= 0 && code_changed <= valid_rose,
          $sformatf("%s: CODE or SIGNATURE changes %0d half clocks after VALID rises", name,
                    code_changed - valid_rose));

    // ends of the range and the test signature
    if (!test_row && plan_level[r] + plan_offset[r] < 0.0)
      check(ones == 0, $sformatf("%s: %0d ones below full scale", name, ones));
    else if (!test_row && plan_level[r] + plan_offset[r] > 0.4)
      check(ones == CYCLES, $sformatf("%s: %0d ones above full scale", name, ones));
    else if (!test_row && plan_level[r] >= 0.05 && plan_level[r] <= 0.35)
      check(ones > 0 && ones < CYCLES + 1, $sformatf("%s: %0d ones inside the range", name, ones));
    else if (test_row)
      check($signed(signature_at_valid) >= 125 && $signed(signature_at_valid) <= 131,
            $sformatf("%s: test signature %0d outside 125 to 131", name, $signed(signature_at_valid)));

    // bare counter
    expected_signature = 10'(2 * bare_ones - 257);
    check(bare_decisions == CYCLES + 1,
          $sformatf("%s: the bare sequencer takes %0d decisions", name, bare_decisions));
    check(bare_code_at_valid === (bare_ones > 255 ? 8'd255 : 8'(bare_ones)) &&
          bare_signature_at_valid === expected_signature,
          $sformatf("%s: the bare sequencer gives CODE %0d and SIGNATURE %0d for %0d ones", name,
                    bare_code_at_valid, $signed(bare_signature_at_valid), bare_ones));
    if (r % 2 == 0)
      check(bare_ones == CYCLES + 1, $sformatf("%s: %0d ones from the bare sequencer with D high", name,
                                               bare_ones));

    ones_of_row[r] = ones;
    $display("%s: %0d ones, CODE %0d, SIGNATURE %0d; bare sequencer %0d ones, CODE %0d, SIGNATURE %0d", name,
             ones, code_at_valid, $signed(signature_at_valid), bare_ones, bare_code_at_valid,
             $signed(bare_signature_at_valid));
  endtask

  always @(negedge clk) begin
    if (position == 0 && row > 0 && row <= ROWS) begin
      evaluate(row - 1);
      evaluated++;
    end

    if (position == 0) begin
      for (int s = 0; s < CONTROLS; s++) seen[s] = 'x;
      ones = 0;
      decisions = 0;
      unknown_decisions = 0;
      run_before = 1'b0;
      code_at_valid = 'x;
      signature_at_valid = 'x;
      bare_ones = 0;
      bare_decisions = 0;
      bare_run_before = 1'b0;
      bare_code_at_valid = 'x;
      bare_signature_at_valid = 'x;
      if (row < ROWS) begin
        level  = plan_level[row];
        offset = plan_offset[row];
      end
    end

    if (position >= 0) begin
      seen[RS][position] = rs;
      seen[RST_N][position] = rst_n;
      seen[TX][position] = tx;
      seen[AZ][position] = az;
      seen[SH][position] = sh;
      seen[INT_RST][position] = int_rst;
      seen[RUN][position] = run;
      seen[FLIP][position] = flip;
      seen[TEST_MODE][position] = test_mode;
      seen[VALID][position] = valid;

      // the decisions the counter takes: every clock of RUN and the one after it
      if (run === 1'b1 || run_before) begin
        decisions++;
        if (d === 1'b1) ones++;
        else if (d !== 1'b0) unknown_decisions++;
      end
      run_before = run === 1'b1;

      if (valid === 1'b1) begin
        code_at_valid = code;
        signature_at_valid = signature;
      end

      if (bare_run === 1'b1 || bare_run_before) begin
        bare_decisions++;
        if (bare_d === 1'b1) bare_ones++;
      end
      bare_run_before = bare_run === 1'b1;
      if (bare_valid === 1'b1) begin
        bare_code_at_valid = bare_code;
        bare_signature_at_valid = bare_signature;
      end

      if (row < ROWS && position == plan_change[row]) test = plan_test[row];
    end

    if (evaluated == ROWS) begin
      finish_run();
    end
  end

  task automatic finish_run();
    bit monotonic = 1;
    int modes = 0;
    for (int r = 0; r < ROWS; r++) begin
      modes += mode[r];
      for (int q = 0; q < ROWS; q++)
        if (!mode[r] && !mode[q] && plan_offset[r] == plan_offset[q] && plan_level[r] < plan_level[q] &&
            ones_of_row[r] > ones_of_row[q])
          monotonic = 0;
    end
    check(monotonic, "the count of ones falls as the level rises");
    if (modes < 3 || modes > ROWS - 3) $fatal(1, "the plan ran %0d test rows of %0d", modes, ROWS);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
