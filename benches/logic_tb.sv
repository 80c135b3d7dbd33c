// Calibration engine around the model
`timescale 1ns / 1ps

module logic_tb;

  localparam real CLOCK_NS = 1000.0;
  localparam real MID_SCALE_V = 0.6;
  localparam int RESET_CLOCKS = 64;
  localparam int CAL_LIMIT = 256;
  localparam int SETTLE_CLOCKS = 8;
  localparam int DENSITY_CLOCKS = 128;
  localparam real DENSITY_TOLERANCE = 0.06;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real vin = MID_SCALE_V;
  logic bs;
  logic [5:0] code;
  logic done;
  logic busy;
  logic out_of_range;

  string case_name;
  string expect_end;
  int failed = 0;
  int checks = 0;

  fdsm_cal engine (
      .clk(clk),
      .rst_n(rst_n),
      .bs(bs),
      .code(code),
      .done(done),
      .busy(busy),
      .out_of_range(out_of_range)
  );

  fdsm_model ring (
      .clk(clk),
      .rst_n(rst_n),
      .vin(vin),
      .code(code),
      .bs(bs)
  );

  always #(CLOCK_NS / 2) clk = ~clk;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failed++;
      $display("FAIL %s: %s (code %0d done %b busy %b out_of_range %b)", case_name, what, code, done,
               busy, out_of_range);
    end
  endtask

  initial begin
    int clocks;
    int bad_reset;
    int bad_search;
    int moved;
    int ones;
    logic [5:0] final_code;
    logic final_range;
    real density;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME");
    if (!$value$plusargs("expect=%s", expect_end)) $fatal(1, "logic_tb: no +expect=in|low|high");
    if (expect_end != "in" && expect_end != "low" && expect_end != "high")
      $fatal(1, "logic_tb: +expect must be in, low or high, not %s", expect_end);

    // Hold reset and check the outputs meanwhile
    #(CLOCK_NS / 4) rst_n = 1'b0;
    bad_reset = 0;
    repeat (RESET_CLOCKS) begin
      @(posedge clk);
      #1;
      if (busy !== 1'b1 || done !== 1'b0 || out_of_range !== 1'b0 || code !== 6'd32) bad_reset++;
    end
    check(bad_reset == 0, $sformatf("busy, mid-scale code and low flags in reset (%0d clocks wrong)",
                                    bad_reset));
    @(negedge clk);
    rst_n = 1'b1;

    // Search, with busy high and the range flag low until done
    clocks = 0;
    bad_search = 0;
    while (done !== 1'b1 && clocks < CAL_LIMIT + 64) begin
      @(posedge clk);
      #1;
      clocks++;
      if (done !== 1'b1 && (busy !== 1'b1 || out_of_range !== 1'b0)) bad_search++;
    end
    check(done === 1'b1 && clocks <= CAL_LIMIT, $sformatf("done within %0d clocks (took %0d)",
                                                         CAL_LIMIT, clocks));
    check(bad_search == 0, $sformatf("busy high and out_of_range low while searching (%0d clocks wrong)",
                                     bad_search));
    check(busy === 1'b0, "busy falls with done");

    // Count the density at the final code and check that everything holds
    final_code = code;
    final_range = out_of_range;
    moved = 0;
    ones = 0;
    for (int i = 0; i < SETTLE_CLOCKS + DENSITY_CLOCKS; i++) begin
      @(posedge clk);
      #1;
      if (code !== final_code || done !== 1'b1 || busy !== 1'b0 || out_of_range !== final_range)
        moved++;
      if (i >= SETTLE_CLOCKS && bs === 1'b1) ones++;
    end
    density = $itor(ones) / $itor(DENSITY_CLOCKS);
    check(moved == 0, $sformatf("code and flags hold after done (moved at %0d clocks)", moved));

    // Judge the end against the case
    if (expect_end == "in") begin
      check(density >= 0.5 - DENSITY_TOLERANCE && density <= 0.5 + DENSITY_TOLERANCE,
            $sformatf("mid-scale density %0.4f within 0.5 +/- %0.2f", density, DENSITY_TOLERANCE));
      check(final_range === 1'b0, "no out_of_range for a ring within reach");
    end else begin
      check(final_code == (expect_end == "low" ? 6'd0 : 6'd63),
            $sformatf("search ends at code %0d", expect_end == "low" ? 0 : 63));
      check(final_range === 1'b1, "out_of_range raised with done for a ring out of reach");
    end

    $display("result %s: code %0d, %0d clocks, density %0.4f, out_of_range %b, %0d checks, %0d failed",
             case_name, final_code, clocks, density, final_range, checks, failed);
    $finish;
  end

endmodule
