// Model record bench
`timescale 1ns / 1ps

module fdsm_sine_tb;

  localparam real TWO_PI = 6.283185307179586;
  localparam int LEAD = 64;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [5:0] code;
  logic bs;
  real vin;

  real centre;
  real amplitude;
  real period_ns;
  int samples;
  int cycles;
  int code_arg;
  int file;
  string out;

  fdsm_model dut (.clk(clk), .rst_n(rst_n), .vin(vin), .code(code), .bs(bs));

  initial begin
    // Take the record's settings
    if (!$value$plusargs("code=%d", code_arg)) $fatal(1, "fdsm_sine_tb: no +code=N");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "fdsm_sine_tb: no +samples=N");
    if (!$value$plusargs("centre=%f", centre)) $fatal(1, "fdsm_sine_tb: no +centre=V");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "fdsm_sine_tb: no +out=FILE");
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 0;
    code = code_arg[5:0];
    vin = centre;

    // Wait for the model to read its file, then release reset
    #1;
    period_ns = 1.0e9 / dut.fclk_hz;
    file = $fopen(out, "w");
    if (file == 0) $fatal(1, "fdsm_sine_tb: cannot write %s", out);
    $fwrite(file, "clock_hz = %0.0f\nsamples = %0d\n", dut.fclk_hz, samples);
    #(2 * period_ns) rst_n = 1'b1;

    // Run in, then record one bit a clock with the input sampled between edges
    repeat (LEAD) @(posedge clk);
    for (int n = 0; n < samples; n++) begin
      @(negedge clk);
      vin = centre + amplitude * $sin(TWO_PI * cycles * n / samples);
      @(posedge clk);
      #1;
      $fwrite(file, "%0d", bs);
      if (n % 64 == 63) $fwrite(file, "\n");
    end
    $fwrite(file, "\n");
    $fclose(file);
    $finish;
  end

  // Clock at the model's own rate once it is known
  initial begin
    wait (period_ns > 0);
    forever #(period_ns / 2) clk = ~clk;
  end

endmodule
