// Centroid encoder testbench
`timescale 1ns/1ps

module centroid_tb;

  logic       capture = 1'b0;
  logic       rst_n = 1'b1;
  logic       ready = 1'b1;
  logic [7:0] row_hit = '0, col_hit = '0;
  logic [3:0] row_code, col_code;
  logic       valid, no_sun;
  int         passed = 0, failed = 0;

  centroid dut (.*);

  // Compare outputs with expected values
  task automatic check(input string name, input logic [3:0] row_expected, col_expected,
                       input logic valid_expected, no_sun_expected);
    if (row_code === row_expected && col_code === col_expected &&
        valid === valid_expected && no_sun === no_sun_expected) begin
      passed++;
      $display("pass %s", name);
    end else begin
      failed++;
      $display("FAIL %s: row %0d col %0d valid %b no_sun %b, expected %0d %0d %b %b",
               name, row_code, col_code, valid, no_sun,
               row_expected, col_expected, valid_expected, no_sun_expected);
    end
  endtask

  // Pulse capture for 500 ns
  task automatic frame(input logic [7:0] rows, cols);
    row_hit = rows;
    col_hit = cols;
    #100 capture = 1'b1;
    #500 capture = 1'b0;
    #100;
  endtask

  initial begin
    // Check outputs held during reset
    #10 rst_n = 1'b0;
    #40;
    check("reset", 0, 0, 0, 0);
    if ((^{row_code, col_code, valid, no_sun}) === 1'bx) begin
      failed++;
      $display("FAIL reset: unknown output");
    end
    rst_n = 1'b1;

    // Centre a 3 by 3 spot on row 3, column 4
    frame(8'b0001_1100, 8'b0011_1000);
    check("spot 5", 6, 8, 1, 0);

    // Centre a 2 by 2 spot between lines for odd codes
    frame(8'b0001_1000, 8'b0011_0000);
    check("spot 10", 7, 9, 1, 0);

    // Check the edges of the array
    frame(8'b0000_0001, 8'b1000_0000);
    check("corner", 0, 14, 1, 0);
    frame(8'b1111_1111, 8'b1111_1111);
    check("full array", 7, 7, 1, 0);

    // Report no sun on dark lines
    frame(8'h00, 8'h00);
    check("dark", 0, 0, 0, 1);

    // Keep valid low with rows but no columns
    frame(8'b0000_0100, 8'h00);
    check("rows only", 4, 0, 0, 0);

    // Release reset while capture is high
    rst_n = 1'b0;
    row_hit = 8'b0000_1110;
    col_hit = 8'b0000_0111;
    #100 capture = 1'b1;
    #100 rst_n = 1'b1;
    #200 capture = 1'b0;
    #100;
    check("reset released in capture", 0, 0, 0, 0);

    // Load codes on the next full capture
    frame(8'b0000_1110, 8'b0000_0111);
    check("capture after reset", 4, 2, 1, 0);

    // Hold codes while the lines change between captures
    row_hit = 8'hff;
    #300;
    check("hold between captures", 4, 2, 1, 0);

    // Ignore a capture while ready is low, then capture once it rises
    ready = 1'b0;
    #100;
    check("ready low clears the codes", 0, 0, 0, 0);
    frame(8'b0001_1100, 8'b0011_1000);
    check("capture while not ready", 0, 0, 0, 0);
    ready = 1'b1;
    frame(8'b0001_1100, 8'b0011_1000);
    check("capture after ready", 6, 8, 1, 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
