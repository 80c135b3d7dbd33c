// Calibration engine testbench
`timescale 1ns / 1ps

module fdsm_cal_tb;

  localparam real CLOCK_NS = 1000.0;
  localparam int CAL_LIMIT = 256;
  localparam int CAL_EXPECTED = 240;

  localparam int MODE_RING = 0;
  localparam int MODE_STUCK_LOW = 1;
  localparam int MODE_STUCK_HIGH = 2;

  localparam int CURVE_EXACT = 0;
  localparam int CURVE_NOMINAL = 1;
  localparam int CURVE_CONSTANT = 2;

  logic clk = 1'b0;
  logic rst_n;
  logic bs;
  logic [5:0] code;
  logic done;
  logic busy;
  logic out_of_range;

  int passed = 0;
  int failed = 0;

  int mode = MODE_RING;
  int curve = CURVE_EXACT;
  int target = 33;
  real constant_clocks = 1.5;
  real phase = 0.0;
  logic toggle_now;
  logic r1 = 1'b0;
  logic r2 = 1'b0;

  fdsm_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .bs(bs),
      .code(code),
      .done(done),
      .busy(busy),
      .out_of_range(out_of_range)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  // Ring frequency in clocks
  // The exact curve puts 32 f on whole numbers, 47 at the target and 48 one code above it,
  // so every window count is decided and the search must end on the target.
  function automatic real ring_clocks(input logic [5:0] trial);
    real f;
    if (curve == CURVE_EXACT) f = (47.0 + $itor(trial) - $itor(target)) / 32.0;
    else if (curve == CURVE_CONSTANT) f = constant_clocks;
    else f = 1.24 + $itor(trial) * 0.0078;
    if (f < 1.02) f = 1.02;
    if (f > 1.98) f = 1.98;
    return f;
  endfunction

  // Toggle, register and XOR
  always @(posedge clk) begin
    phase = phase + ring_clocks(code);
    toggle_now = $rtoi($floor(phase)) % 2;
    r1 <= toggle_now;
    r2 <= r1;
  end

  always_comb begin
    case (mode)
      MODE_STUCK_LOW: bs = 1'b0;
      MODE_STUCK_HIGH: bs = 1'b1;
      default: bs = r1 ^ r2;
    endcase
  end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s (code %0d done %b busy %b out_of_range %b)", what, code, done, busy,
               out_of_range);
    end
  endtask

  // Hold reset and check the outputs meanwhile
  task automatic apply_reset(input real start_phase);
    rst_n = 1'b0;
    phase = start_phase;
    #(CLOCK_NS / 4);
    check(busy === 1'b1 && done === 1'b0 && out_of_range === 1'b0, "outputs during reset");
    check(code === 6'd32, "mid-scale code during reset");
    repeat (4) @(posedge clk);
    check(busy === 1'b1 && done === 1'b0, "busy held through reset clocks");
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Run to done and count clocks
  task automatic run_calibration(output int clocks);
    clocks = 0;
    while (done !== 1'b1 && clocks < CAL_LIMIT + 16) begin
      @(posedge clk);
      #1;
      clocks++;
      if (done !== 1'b1) check(busy === 1'b1, "busy until done");
    end
    check(^{code, done, busy, out_of_range} !== 1'bx, "no unknown output");
    check(clocks <= CAL_LIMIT, $sformatf("calibration within %0d clocks (took %0d)", CAL_LIMIT,
                                         clocks));
    check(busy === 1'b0, "busy falls with done");
  endtask

  // Check the code and flags hold at every clock after done
  task automatic check_hold;
    logic [5:0] final_code;
    logic final_range;
    int moved;
    final_code = code;
    final_range = out_of_range;
    moved = 0;
    repeat (100) begin
      @(posedge clk);
      #1;
      if (code !== final_code || done !== 1'b1 || busy !== 1'b0 || out_of_range !== final_range)
        moved++;
    end
    check(moved == 0, $sformatf("code and flags hold after done (moved at %0d of 100 clocks)", moved));
  endtask

  task automatic exact_case(input int goal, input real start_phase);
    int clocks;
    $display("case: exact target %0d", goal);
    mode = MODE_RING;
    curve = CURVE_EXACT;
    target = goal;
    apply_reset(start_phase);
    run_calibration(clocks);
    check(clocks == CAL_EXPECTED, $sformatf("calibration takes %0d clocks", CAL_EXPECTED));
    check(code == goal, $sformatf("search ends on %0d", goal));
    check(out_of_range === 1'b0, "in range");
    check_hold();
  endtask

  // A ring that ignores the code ends at one end, flagged unless its last count is 14 to 18
  task automatic constant_case(input int last_count, input real start_phase);
    int clocks;
    logic [5:0] end_code;
    logic flagged;
    end_code = last_count > 16 ? 6'd63 : 6'd0;
    flagged = last_count > 18 || last_count < 14;
    $display("case: constant ring, last count %0d", last_count);
    mode = MODE_RING;
    curve = CURVE_CONSTANT;
    constant_clocks = 2.0 - $itor(last_count) / 32.0;
    apply_reset(start_phase);
    run_calibration(clocks);
    check(code == end_code, $sformatf("constant ring ends at %0d", end_code));
    check(out_of_range === flagged, $sformatf("out_of_range is %b at last count %0d", flagged,
                                              last_count));
    check_hold();
  endtask

  // Reset
  initial begin
    int clocks;
    real residual;

    $display("start: calibration engine testbench");

    // Assert reset just after time zero so the flops see its falling edge
    #0.1 rst_n = 1'b0;
    #1;
    check(busy === 1'b1 && done === 1'b0 && out_of_range === 1'b0 && code === 6'd32,
          "outputs known at power-up reset");

    // Hit chosen target codes
    exact_case(33, 0.0);
    exact_case(1, 0.37);
    exact_case(17, 0.81);
    exact_case(46, 0.12);
    exact_case(62, 0.55);
    exact_case(0, 0.93);
    exact_case(63, 0.29);

    // Centre the nominal curve
    $display("case: nominal curve");
    mode = MODE_RING;
    curve = CURVE_NOMINAL;
    apply_reset(0.44);
    run_calibration(clocks);
    residual = ring_clocks(code) - 1.5;
    if (residual < 0.0) residual = -residual;
    check(residual <= 1.0 / 32.0 + 0.0078, $sformatf("centred within a window step (f %0.4f)",
                                                    ring_clocks(code)));
    check(out_of_range === 1'b0, "in range on the nominal curve");
    check_hold();

    // Flag an end outside 16 +/- 2 counts
    constant_case(20, 0.0);
    constant_case(19, 0.31);
    constant_case(18, 0.62);
    constant_case(14, 0.17);
    constant_case(13, 0.48);
    constant_case(11, 0.79);

    // Catch a stopped ring
    $display("case: bitstream stuck at 0");
    mode = MODE_STUCK_LOW;
    apply_reset(0.0);
    run_calibration(clocks);
    check(code == 6'd0, "stuck at 0 ends at code 0");
    check(out_of_range === 1'b1 && done === 1'b1, "stuck at 0 raises out_of_range with done");
    check_hold();

    // Catch a runaway ring
    $display("case: bitstream stuck at 1");
    mode = MODE_STUCK_HIGH;
    apply_reset(0.0);
    run_calibration(clocks);
    check(code == 6'd63, "stuck at 1 ends at code 63");
    check(out_of_range === 1'b1 && done === 1'b1, "stuck at 1 raises out_of_range with done");
    check_hold();

    // Restart in the middle of a search
    $display("case: reset during calibration");
    mode = MODE_RING;
    curve = CURVE_EXACT;
    target = 20;
    apply_reset(0.0);
    repeat (100) @(posedge clk);
    apply_reset(0.6);
    check(busy === 1'b1 && done === 1'b0 && code === 6'd32, "reset restarts the search");
    run_calibration(clocks);
    check(clocks == CAL_EXPECTED && code == 6'd20, "restarted search ends on 20");
    check_hold();

    // Clear out_of_range on the next reset
    $display("case: out_of_range cleared by reset");
    mode = MODE_STUCK_LOW;
    apply_reset(0.0);
    run_calibration(clocks);
    mode = MODE_RING;
    target = 40;
    apply_reset(0.2);
    check(out_of_range === 1'b0 && done === 1'b0, "reset clears out_of_range and done");
    run_calibration(clocks);
    check(code == 6'd40 && out_of_range === 1'b0, "search after a stuck run ends on 40");
    check_hold();

    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "calibration engine testbench failed");
    $finish;
  end

endmodule
