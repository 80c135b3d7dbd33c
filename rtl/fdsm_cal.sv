// Ring centre calibration
`timescale 1ns / 1ps

module fdsm_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bs,
    output logic [5:0] code,
    output logic       done,
    output logic       busy,
    output logic       out_of_range
);

  localparam logic [5:0] GUARD = 6'd8;
  localparam logic [5:0] WINDOW = 6'd32;
  localparam logic [5:0] LAST_TICK = GUARD + WINDOW - 6'd1;
  localparam logic [5:0] HALF = WINDOW / 6'd2;
  localparam logic [5:0] RANGE_MARGIN = 6'd2;

  logic [2:0] bit_index;
  logic [5:0] tick;
  logic [5:0] ones;

  logic [5:0] total;
  logic       keep;
  logic [5:0] decided;
  logic       at_end;
  logic       off_centre;

  // Close the current step
  always_comb begin
    total = ones + {5'd0, bs};
    keep = total > HALF;
    decided = code;
    decided[bit_index] = keep;
    at_end = (decided == 6'd0) || (decided == 6'd63);
    off_centre = (total > HALF + RANGE_MARGIN) || (total < HALF - RANGE_MARGIN);
  end

  // Search MSB first
  // The trial MSB is set during reset so the ring settles at mid-code before release.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 6'b100000;
      bit_index <= 3'd5;
      tick <= '0;
      ones <= '0;
      done <= 1'b0;
      busy <= 1'b1;
      out_of_range <= 1'b0;
    end else if (!done) begin
      if (tick == LAST_TICK) begin
        tick <= '0;
        ones <= '0;
        if (bit_index == 3'd0) begin
          code <= decided;
          done <= 1'b1;
          busy <= 1'b0;
          out_of_range <= at_end && off_centre;
        end else begin
          code <= decided | (6'b1 << (bit_index - 3'd1));
          bit_index <= bit_index - 3'd1;
        end
      end else begin
        tick <= tick + 6'd1;
        if (tick >= GUARD) ones <= total;
      end
    end
  end

endmodule
