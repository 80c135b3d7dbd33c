// Calibration engine outputs after reset
`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_NS = 1000.0;
  localparam int RESET_CLOCKS = 64;
  localparam int RUN_CLOCKS = 400;
  localparam int MAX_PRINTED = 40;

  localparam int BS_RANDOM = 0;
  localparam int BS_LOW = 1;
  localparam int BS_HIGH = 2;
  localparam int BS_UNKNOWN = 3;

  logic clock_enable = 1'b0;
  logic clock_raw = 1'b0;
  logic clk;
  logic rst_n;
  logic bs;
  int bs_mode = BS_UNKNOWN;
  int seed = 7;

  logic [5:0] code;
  logic done;
  logic busy;
  logic out_of_range;
  logic [8:0] pins_out;

  string case_name = "power-up";
  bit watching = 1'b0;
  int clocks = 0;
  int unknowns = 0;
  int samples = 0;
  int cases = 0;

  fdsm_cal engine (
      .clk(clk),
      .rst_n(rst_n),
      .bs(bs),
      .code(code),
      .done(done),
      .busy(busy),
      .out_of_range(out_of_range)
  );

  fdsm_cal_cosim wrapper (
      .pins_in({bs, rst_n, clk}),
      .pins_out(pins_out)
  );

  always #(CLOCK_NS / 2) clock_raw = ~clock_raw;
  assign clk = clock_raw & clock_enable;

  function automatic logic next_bit();
    case (bs_mode)
      BS_LOW: return 1'b0;
      BS_HIGH: return 1'b1;
      BS_UNKNOWN: return 1'bx;
      default: return $random(seed);
    endcase
  endfunction

  // Drive the bitstream from the clock, as the counter's XOR does
  always @(posedge clock_raw) bs <= next_bit();

  task automatic note(input string signal, input string value);
    unknowns++;
    if (unknowns <= MAX_PRINTED)
      $display("unknown: case %s, clock %0d, %s is %s", case_name, clocks, signal, value);
  endtask

  // Look at every output once
  task automatic sample;
    samples++;
    if ($isunknown(code)) note("code", $sformatf("%b", code));
    if ($isunknown(done)) note("done", $sformatf("%b", done));
    if ($isunknown(busy)) note("busy", $sformatf("%b", busy));
    if ($isunknown(out_of_range)) note("out_of_range", $sformatf("%b", out_of_range));
    if ($isunknown(pins_out)) note("pins_out", $sformatf("%b", pins_out));
  endtask

  always @(posedge clock_raw) begin
    if (watching) begin
      #1;
      clocks++;
      sample();
    end
  end

  // Release reset and give the bitstream a known value at once
  task automatic release_reset(input int mode);
    rst_n = 1'b1;
    bs_mode = mode;
    bs = next_bit();
  endtask

  // Assert reset with the bitstream unknown, hold it, then release on a falling edge
  task automatic reset_pulse(input int hold_clocks, input int mode);
    bs_mode = BS_UNKNOWN;
    rst_n = 1'b0;
    #1 sample();
    repeat (hold_clocks) @(posedge clock_raw);
    @(negedge clock_raw);
    release_reset(mode);
  endtask

  task automatic start_case(input string name, input int mode);
    case_name = name;
    cases++;
    clocks = 0;
    $display("case: %s", name);
    bs_mode = mode;
  endtask

  initial begin
    rst_n = 1'bx;
    bs = 1'bx;

    // Power up with the clock stopped, then assert reset alone
    start_case("reset with the clock stopped", BS_UNKNOWN);
    #(3.3 * CLOCK_NS);
    rst_n = 1'b0;
    watching = 1'b1;
    #1 sample();
    #(2.0 * CLOCK_NS) sample();

    // Start the clock in reset, then search on a random bitstream
    start_case("power-up search", BS_UNKNOWN);
    @(negedge clock_raw) clock_enable = 1'b1;
    repeat (RESET_CLOCKS) @(posedge clock_raw);
    @(negedge clock_raw) release_reset(BS_RANDOM);
    repeat (RUN_CLOCKS) @(posedge clock_raw);

    // Reset in the middle of a search
    start_case("reset during the search", BS_RANDOM);
    reset_pulse(RESET_CLOCKS, BS_RANDOM);
    repeat (97) @(posedge clock_raw);
    reset_pulse(3, BS_RANDOM);
    repeat (RUN_CLOCKS) @(posedge clock_raw);

    // A reset pulse shorter than a clock
    start_case("short reset pulse", BS_RANDOM);
    repeat (150) @(posedge clock_raw);
    #(CLOCK_NS / 8) rst_n = 1'b0;
    #1 sample();
    #(CLOCK_NS / 8) release_reset(BS_RANDOM);
    repeat (RUN_CLOCKS) @(posedge clock_raw);

    // Stopped and runaway rings, which end flagged
    start_case("bitstream stuck at 0", BS_LOW);
    reset_pulse(RESET_CLOCKS, BS_LOW);
    repeat (RUN_CLOCKS) @(posedge clock_raw);
    start_case("bitstream stuck at 1", BS_HIGH);
    reset_pulse(RESET_CLOCKS, BS_HIGH);
    repeat (RUN_CLOCKS) @(posedge clock_raw);

    // Reset after done, released just before a rising edge
    start_case("reset after done", BS_RANDOM);
    bs_mode = BS_UNKNOWN;
    rst_n = 1'b0;
    #1 sample();
    repeat (RESET_CLOCKS) @(posedge clock_raw);
    #(CLOCK_NS - 5.0) release_reset(BS_RANDOM);
    repeat (RUN_CLOCKS) @(posedge clock_raw);

    watching = 1'b0;
    if (done !== 1'b1) $fatal(1, "reset_tb: the last search did not finish");
    $display("result: %0d cases, %0d samples, %0d unknown", cases, samples, unknowns);
    $finish;
  end

endmodule
