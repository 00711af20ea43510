// Centroid encoder
`timescale 1ns/1ps

module centroid (
  input  logic       capture,
  input  logic       rst_n,
  input  logic       ready,
  input  logic [7:0] row_hit,
  input  logic [7:0] col_hit,
  output logic [3:0] row_code,
  output logic [3:0] col_code,
  output logic       valid,
  output logic       no_sun
);

  logic [7:0] row_sample, col_sample;
  logic       captured;
  logic       clear_n;

  // Hold the logic clear until the macro reports a settled threshold, because
  // until then a lit pixel may stay dark or every comparator may fire
  assign clear_n = rst_n && ready;

  // Return first plus last set index, in half lines
  function automatic logic [3:0] span_code(input logic [7:0] lines);
    logic [3:0] first, last;
    first = 4'd0;
    last  = 4'd0;
    for (int i = 7; i >= 0; i--)
      if (lines[i]) first = 4'(i);
    for (int i = 0; i < 8; i++)
      if (lines[i]) last = 4'(i);
    return first + last;
  endfunction

  // Sample the asynchronous lines on the rising edge
  always_ff @(posedge capture or negedge clear_n)
    if (!clear_n) begin
      row_sample <= '0;
      col_sample <= '0;
      captured   <= 1'b0;
    end else begin
      row_sample <= row_hit;
      col_sample <= col_hit;
      captured   <= 1'b1;
    end

  // Encode on the falling edge; the high time of capture resolves metastability.
  // captured keeps a reset released while capture is high from loading a cleared sample.
  always_ff @(negedge capture or negedge clear_n)
    if (!clear_n) begin
      row_code <= '0;
      col_code <= '0;
      valid    <= 1'b0;
      no_sun   <= 1'b0;
    end else if (captured) begin
      row_code <= span_code(row_sample);
      col_code <= span_code(col_sample);
      valid    <= |row_sample && |col_sample;
      no_sun   <= ~(|row_sample || |col_sample);
    end

endmodule
