// Centroid wrapper for d_cosim
`timescale 1ns/1ps

// Pack the ports into one input and one output vector, most significant bit first in the netlist
module centroid_cosim (
  input  logic [18:0] in,
  output logic [9:0]  out
);

  centroid core (
    .capture (in[18]),
    .rst_n   (in[17]),
    .ready   (in[16]),
    .row_hit (in[15:8]),
    .col_hit (in[7:0]),
    .row_code(out[9:6]),
    .col_code(out[5:2]),
    .valid   (out[1]),
    .no_sun  (out[0])
  );

endmodule
