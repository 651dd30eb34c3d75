// ladder_ctrl's synthesised netlist behind one input and one output vector, for ngspice's d_cosim

// The time unit must be set here: without it Icarus runs the top level in seconds and d_cosim
// never sees an output change.
`timescale 1ns / 1ps

module ladder_ctrl_cosim (
  input  logic [6:0] in,
  output logic [5:0] out
);

  logic       int_rst;
  logic [4:0] trim;

  // d_cosim lists each vector from its top bit, so the SPICE instance reads
  // [clk rst_n trim_in4 .. trim_in0] and [int_rst_b trim4_b trim3 .. trim0]
  ladder_ctrl core (
    .clk    (in[6]),
    .rst_n  (in[5]),
    .trim_in(in[4:0]),
    .int_rst(int_rst),
    .trim   (trim)
  );

  // d_cosim holds every output at 0 until the netlist has run, which is after the operating point.
  // The two outputs that reset to 1 leave inverted, and the output bridges invert them back, so the
  // operating point already sees the integrators in reset and code 16.
  assign out = {~int_rst, ~trim[4], trim[3:0]};

endmodule
