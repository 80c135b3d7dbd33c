// pulsoft real-number model
`timescale 1ns / 1ps

module fdsm_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  logic [5:0] code,
    output logic       bs
);

  localparam int MAX_POINTS = 64;

  // Flicker sections, one pole a decade from 0.1 Hz to 10 kHz
  localparam int SECTIONS = 6;
  localparam real LOWEST_POLE_HZ = 0.1;
  localparam real TWO_PI = 6.283185307179586;

  // Parameters of one corner, read from the file named by +model=FILE
  real fclk_hz;
  int code_fit;
  real step_hz;
  int points;
  real point_vin[MAX_POINTS];
  real point_hz[MAX_POINTS];
  real white_hz2;
  real flicker_hz2;
  int seed;

  // Flicker state: pole factor, drive and output of each section
  real pole[SECTIONS];
  real drive[SECTIONS];
  real flicker[SECTIONS];

  real phase;
  real frequency_hz;
  logic toggle;
  logic r1;
  logic r2;

  // Read the corner's file; blank lines and lines that start with # are skipped
  initial begin
    string path;
    string line;
    string key;
    int file;
    int fields;
    real value;
    real other;

    points = 0;
    white_hz2 = 0.0;
    flicker_hz2 = 0.0;
    seed = 1;
    if (!$value$plusargs("model=%s", path)) $fatal(1, "fdsm_model: no +model=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "fdsm_model: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      key = "";
      fields = $sscanf(line, "%s", key);
      if (fields != 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (key == "point") begin
        fields = $sscanf(line, "%s %f %f", key, value, other);
        if (fields != 3 || points == MAX_POINTS) $fatal(1, "fdsm_model: bad point in %s", path);
        if (points > 0 && value <= point_vin[points - 1])
          $fatal(1, "fdsm_model: points out of order in %s", path);
        point_vin[points] = value;
        point_hz[points] = other;
        points++;
      end else begin
        fields = $sscanf(line, "%s %f", key, value);
        if (fields != 2) $fatal(1, "fdsm_model: no value for %s in %s", key, path);
        if (key == "fclk_hz") fclk_hz = value;
        else if (key == "code_fit") code_fit = $rtoi(value);
        else if (key == "step_hz") step_hz = value;
        else if (key == "white_hz2") white_hz2 = value;
        else if (key == "flicker_hz2") flicker_hz2 = value;
        else if (key == "seed") seed = $rtoi(value);
        else $fatal(1, "fdsm_model: unknown key %s in %s", key, path);
      end
    end
    $fclose(file);
    if (points < 2) $fatal(1, "fdsm_model: fewer than two curve points in %s", path);
    if (fclk_hz <= 0.0) $fatal(1, "fdsm_model: no fclk_hz in %s", path);
    if (white_hz2 < 0.0 || flicker_hz2 < 0.0) $fatal(1, "fdsm_model: negative noise in %s", path);

    // Size the flicker sections
    // A section with pole fp and variance v has the one-sided density (2 v / (pi fp)) / (1 + (f/fp)^2).
    // With one pole a decade and v = K ln 10, the sum follows K/f within 0.3 dB from 1 Hz to 1 kHz.
    for (int k = 0; k < SECTIONS; k++) begin
      pole[k] = $exp(-TWO_PI * LOWEST_POLE_HZ * (10.0 ** k) / fclk_hz);
      drive[k] = $sqrt(flicker_hz2 * $ln(10.0) * (1.0 - pole[k] * pole[k]));
      flicker[k] = $sqrt(flicker_hz2 * $ln(10.0)) * normal();
    end
  end

  // Interpolate the curve at the fit code, then shift by the DAC step
  function automatic real ring_hz(input real level, input logic [5:0] trial);
    int index;
    real share;
    index = 0;
    while (index < points - 2 && level > point_vin[index + 1]) index++;
    share = (level - point_vin[index]) / (point_vin[index + 1] - point_vin[index]);
    return point_hz[index] + share * (point_hz[index + 1] - point_hz[index])
        + step_hz * ($itor(trial) - $itor(code_fit));
  endfunction

  // Draw one standard normal sample
  function automatic real normal();
    real u1;
    real u2;
    u1 = ($itor($unsigned($random(seed)) % 32'd16777216) + 0.5) / 16777216.0;
    u2 = ($itor($unsigned($random(seed)) % 32'd16777216) + 0.5) / 16777216.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(TWO_PI * u2);
  endfunction

  // Step every flicker section by one clock and sum them
  function automatic real flicker_hz();
    real sum;
    sum = 0.0;
    for (int k = 0; k < SECTIONS; k++) begin
      flicker[k] = pole[k] * flicker[k] + drive[k] * normal();
      sum += flicker[k];
    end
    return sum;
  endfunction

  // Advance the ring phase by one clock, then toggle, register and XOR
  // The white frequency noise is averaged over the clock, so its variance is white_hz2 * fclk / 2.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= 0.0;
      toggle <= 1'b0;
      r1 <= 1'b0;
      r2 <= 1'b0;
    end else begin
      frequency_hz = ring_hz(vin, code) + $sqrt(white_hz2 * fclk_hz / 2.0) * normal() + flicker_hz();
      r1 <= toggle;
      r2 <= r1;
      phase <= phase + frequency_hz / fclk_hz;
      toggle <= $rtoi($floor(phase + frequency_hz / fclk_hz)) % 2;
    end
  end

  assign bs = r1 ^ r2;

endmodule
