// GASPIX model frame
`timescale 1ns/1ps

module model_frame #(
  parameter int SPOT = 5,
  parameter int TRIM = 14,
  parameter real TEMPERATURE = 27.0,
  parameter real LIT = 10e-9,
  parameter real I_UNIT = 21.5e-12,
  parameter real BUFFER_OFFSET = 0.0,
  parameter real C_PIXEL = 5e-15,
  parameter real COMPARATOR_TIME = 100e-9,
  parameter real COMPARATOR_LINEAR = 50e-3,
  parameter real LINE_ASSERT = 100e-9,
  parameter real LINE_RELEASE = 300e-9
);

  // frame timing and background of the frame bench
  localparam real DARK = 100e-12;
  localparam real RELEASE_NS = 1000.0;
  localparam real CAPTURE_NS = RELEASE_NS + 13500.0;
  localparam real READ_NS = RELEASE_NS + 14500.0;

  real        photocurrent [0:63];
  real        temperature;
  real        vth;
  real        anode [0:63];
  logic [4:0] trim;
  logic       trim_test = 1'b0;
  logic       pix_rst = 1'b1;
  logic       por = 1'b0;
  logic       capture = 1'b0;
  logic       rst_n = 1'b0;
  logic       ready;
  logic [7:0] row_hit, col_hit;
  logic [3:0] row_code, col_code;
  logic       valid, no_sun;

  int  row_first, row_last, col_first, col_last;
  real last_hit;
  int  unread;

  gaspix_model #(
    .I_UNIT(I_UNIT),
    .BUFFER_OFFSET(BUFFER_OFFSET),
    .C_PIXEL(C_PIXEL),
    .COMPARATOR_TIME(COMPARATOR_TIME),
    .COMPARATOR_LINEAR(COMPARATOR_LINEAR),
    .LINE_ASSERT(LINE_ASSERT),
    .LINE_RELEASE(LINE_RELEASE)
  ) dut (.*);

  // Place the spot as the bench's spot geometry does
  initial begin
    if (SPOT == 10) begin
      row_first = 3;
      col_first = 4;
      row_last = 4;
      col_last = 5;
    end else begin
      row_first = (SPOT - 1) / 3 == 0 ? 0 : ((SPOT - 1) / 3 == 1 ? 2 : 5);
      col_first = (SPOT - 1) % 3 == 0 ? 0 : ((SPOT - 1) % 3 == 1 ? 3 : 5);
      row_last = row_first + 2;
      col_last = col_first + 2;
    end
    for (int pixel = 0; pixel < 64; pixel++)
      photocurrent[pixel] = (pixel / 8 >= row_first && pixel / 8 <= row_last &&
                             pixel % 8 >= col_first && pixel % 8 <= col_last) ? LIT : DARK;
    temperature = TEMPERATURE;
    trim = TRIM;
  end

  // Record the first rise of each line after reset release
  logic [7:0] row_rose = '0, col_rose = '0;
  real row_time [0:7];
  real col_time [0:7];

  always @(row_hit or col_hit)
    if (!pix_rst)
      for (int line = 0; line < 8; line++) begin
        if (row_hit[line] && !row_rose[line]) begin
          row_rose[line] = 1'b1;
          row_time[line] = $realtime;
        end
        if (col_hit[line] && !col_rose[line]) begin
          col_rose[line] = 1'b1;
          col_time[line] = $realtime;
        end
      end

  // Drive the frame, then read the codes and the latency
  initial begin
    #500 rst_n = 1'b1;
    #(RELEASE_NS - 500.0);
    if (row_hit || col_hit) begin
      $display("model: lines %b %b high at reset release", row_hit, col_hit);
      $finish;
    end
    pix_rst = 1'b0;
    #(CAPTURE_NS - RELEASE_NS) capture = 1'b1;
    #500 capture = 1'b0;
    #(READ_NS - CAPTURE_NS - 500.0);
    last_hit = -1.0;
    unread = 0;
    for (int line = 0; line < 8; line++) begin
      if (line >= row_first && line <= row_last) begin
        if (!row_rose[line]) unread++;
        else if (row_time[line] > last_hit) last_hit = row_time[line];
      end
      if (line >= col_first && line <= col_last) begin
        if (!col_rose[line]) unread++;
        else if (col_time[line] > last_hit) last_hit = col_time[line];
      end
    end
    $display("row_code = %0d", row_code);
    $display("col_code = %0d", col_code);
    $display("row_expected = %0d", row_first + row_last);
    $display("col_expected = %0d", col_first + col_last);
    $display("valid = %0d", valid);
    if (unread == 0 && last_hit > 0.0)
      $display("model_latency_us = %.5f", (last_hit - RELEASE_NS) * 1e-3);
    else
      $display("model: %0d spot lines low at the read", unread);
    $finish;
  end

endmodule
