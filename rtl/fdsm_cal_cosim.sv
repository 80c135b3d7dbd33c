// Calibration engine for d_cosim
`timescale 1ns / 1ps

// Ports are packed into one vector each way because the co-simulation
// bridge may reorder separate ports.
module fdsm_cal_cosim (
    input  logic [2:0] pins_in,
    output logic [8:0] pins_out
);

  logic [5:0] code;
  logic       done;
  logic       busy;
  logic       out_of_range;

  fdsm_cal engine (
      .clk(pins_in[0]),
      .rst_n(pins_in[1]),
      .bs(pins_in[2]),
      .code(code),
      .done(done),
      .busy(busy),
      .out_of_range(out_of_range)
  );

  assign pins_out = {out_of_range, busy, done, code};

endmodule
