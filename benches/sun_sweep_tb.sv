// GASPIX sun-angle sweep on the macro model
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
  parameter int  AXIS = 0
) ();

  localparam real PI = 3.14159265358979;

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
  logic [7:0] row_hit, col_hit;
  logic [3:0] row_code, col_code;
  logic       valid, no_sun;

  gaspix_model dut (.*);

  // Length of [low, high] inside [first, last]
  function automatic real overlap(input real low, input real high, input real first, input real last);
    real length;
    length = (high < last ? high : last) - (low > first ? low : first);
    return length > 0.0 ? length : 0.0;
  endfunction

  // Light the pixels under a square spot centred at x, y (um from the array's corner)
  task automatic light(input real x, input real y);
    for (int row = 0; row < 8; row++)
      for (int col = 0; col < 8; col++) begin
        real covered;
        covered = overlap(col * PITCH_UM, (col + 1) * PITCH_UM, x - SPOT_UM / 2, x + SPOT_UM / 2)
                * overlap(row * PITCH_UM, (row + 1) * PITCH_UM, y - SPOT_UM / 2, y + SPOT_UM / 2)
                / (PITCH_UM * PITCH_UM);
        photocurrent[8 * row + col] = BACKGROUND + covered * SPOT_CURRENT;
      end
  endtask

  initial begin
    real angle, shift;
    int frames;

    #500 rst_n = 1'b1;
    frames = $rtoi((ANGLE_LAST - ANGLE_FIRST) / ANGLE_STEP + 0.5) + 1;

    // Run one integration frame for each angle, the other axis at 0 degrees
    for (int frame = 0; frame < frames; frame++) begin
      angle = ANGLE_FIRST + frame * ANGLE_STEP;
      shift = FOCAL_UM * $tan(angle * PI / 180.0);
      pix_rst = 1'b1;
      if (AXIS == 0)
        light(4 * PITCH_UM + shift, 4 * PITCH_UM);
      else
        light(4 * PITCH_UM, 4 * PITCH_UM + shift);
      #1003 pix_rst = 1'b0;
      #13500 capture = 1'b1;
      #500 capture = 1'b0;
      #500;
      $display("sweep axis %s angle %0.3f row_code %0d col_code %0d valid %b no_sun %b",
               AXIS == 0 ? "x" : "y", angle, row_code, col_code, valid, no_sun);
    end
    $finish;
  end

endmodule
