// GASPIX frame sweeps on the macro model
`timescale 1ns/1ps

module sun_sweep_tb #(
  parameter real PITCH_UM = 20.0,
  parameter real FOCAL_UM = 200.0,
  parameter real SPOT_UM = 50.0,
  parameter real SPOT_CURRENT = 10e-9,
  parameter real BACKGROUND = 100e-12,
  parameter real TEMPERATURE = 27.0,
  parameter real ANGLE_FIRST = -30.0,
  parameter real ANGLE_LAST = 30.0,
  parameter real ANGLE_STEP = 0.5,
  parameter int  AXIS = 0,
  parameter real RESET_NS = 1003.0,
  parameter real CAPTURE_NS = 13500.0,
  // latency sweep of spot 5 at SPOT_CURRENT x 10^(step / PER_DECADE)
  parameter int  LATENCY = 0,
  parameter int  PER_DECADE = 10,
  parameter int  STEP_FIRST = -10,
  parameter int  STEP_LAST = 10,
  parameter real TIMEOUT_NS = 200000.0
) ();

  localparam real PI = 3.14159265358979;

  // spot 5 of the frame bench, rows 2 to 4 and columns 3 to 5
  localparam int ROW_FIRST = 2;
  localparam int COL_FIRST = 3;

  real        photocurrent [0:63];
  real        temperature = TEMPERATURE;
  real        vth;
  real        anode [0:63];
  logic [4:0] trim = 5'd14;
  logic       trim_test = 1'b0;
  logic       pix_rst = 1'b1;
  logic       por = 1'b0;
  logic       capture = 1'b0;
  logic       rst_n = 1'b0;
  logic       ready;
  logic [7:0] row_hit, col_hit;
  logic [3:0] row_code, col_code;
  logic       valid, no_sun;

  gaspix_model dut (.*);

  logic spot_lines;
  real  released;
  real  reached = -1.0;

  assign spot_lines = &row_hit[ROW_FIRST +: 3] && &col_hit[COL_FIRST +: 3];

  // Length of [low, high] inside [first, last]
  function automatic real overlap(input real low, input real high, input real first, input real last);
    real length;
    length = (high < last ? high : last) - (low > first ? low : first);
    return length > 0.0 ? length : 0.0;
  endfunction

  // Light the pixels under a square spot centred at x, y (um from the array's corner)
  task automatic light(input real x, input real y, input real size, input real current);
    for (int row = 0; row < 8; row++)
      for (int col = 0; col < 8; col++) begin
        real covered;
        covered = overlap(col * PITCH_UM, (col + 1) * PITCH_UM, x - size / 2, x + size / 2)
                * overlap(row * PITCH_UM, (row + 1) * PITCH_UM, y - size / 2, y + size / 2)
                / (PITCH_UM * PITCH_UM);
        photocurrent[8 * row + col] = BACKGROUND + covered * current;
      end
  endtask

  // Note when the last of spot 5's lines rises
  always @(posedge spot_lines)
    if (!pix_rst && reached < 0.0)
      reached = $realtime;

  // Release the lit anodes after reset, capture as the frame bench does and let the codes settle
  task automatic frame();
    #(RESET_NS);
    if (LATENCY && (row_hit || col_hit)) begin
      $display("latency: lines %b %b high at reset release", row_hit, col_hit);
      $finish;
    end
    reached = -1.0;
    pix_rst = 1'b0;
    released = $realtime;
    #(CAPTURE_NS) capture = 1'b1;
    #500 capture = 1'b0;
    #500;
  endtask

  initial begin
    real angle, shift, current;
    int frames;

    #500 rst_n = 1'b1;

    // Light spot 5 at each photocurrent and wait for its lines
    if (LATENCY) begin
      for (int step = STEP_FIRST; step <= STEP_LAST; step++) begin
        current = SPOT_CURRENT * $pow(10.0, $itor(step) / PER_DECADE);
        pix_rst = 1'b1;
        // The spot's pixels carry the stepped current alone, as in the frame bench, not over the background
        light((COL_FIRST + 1.5) * PITCH_UM, (ROW_FIRST + 1.5) * PITCH_UM, 3 * PITCH_UM, current - BACKGROUND);
        frame();
        while (reached < 0.0 && $realtime - released < TIMEOUT_NS)
          #10;
        if (reached >= 0.0)
          $display("latency temperature %0.1f current %0.4e latency_us %0.4f row_code %0d col_code %0d valid %b",
                   TEMPERATURE, current, (reached - released) * 1e-3, row_code, col_code, valid);
        else
          $display("latency temperature %0.1f current %0.4e latency_us none row_code %0d col_code %0d valid %b",
                   TEMPERATURE, current, row_code, col_code, valid);
      end
      $finish;
    end

    // Run one frame for each sun angle, the other axis at 0 degrees
    frames = $rtoi((ANGLE_LAST - ANGLE_FIRST) / ANGLE_STEP + 0.5) + 1;
    for (int index = 0; index < frames; index++) begin
      angle = ANGLE_FIRST + index * ANGLE_STEP;
      shift = FOCAL_UM * $tan(angle * PI / 180.0);
      pix_rst = 1'b1;
      if (AXIS == 0)
        light(4 * PITCH_UM + shift, 4 * PITCH_UM, SPOT_UM, SPOT_CURRENT);
      else
        light(4 * PITCH_UM, 4 * PITCH_UM + shift, SPOT_UM, SPOT_CURRENT);
      frame();
      $display("sweep axis %s angle %0.3f row_code %0d col_code %0d valid %b no_sun %b",
               AXIS == 0 ? "x" : "y", angle, row_code, col_code, valid, no_sun);
    end
    $finish;
  end

endmodule
