// GASPIX reset test around the macro model
`timescale 1ns/1ps

module logic_reset_tb;

  real        photocurrent [0:63];
  real        temperature = 27.0;
  real        vth;
  real        anode [0:63];
  logic [4:0] trim = 5'd14;
  logic       trim_test = 1'b0;
  logic       pix_rst = 1'b1;
  logic       por = 1'b0;
  logic       capture = 1'b0;
  logic       rst_n = 1'b1;
  logic       ready;
  logic [7:0] row_hit, col_hit;
  logic [3:0] row_code, col_code;
  logic       valid, no_sun;

  int         unknowns = 0;

  // the model's release wait after por and trim_test fall, its typical value
  localparam real RELEASE_WAIT = 21.2e-6;

  gaspix_model #(.STEP(25e-9), .RELEASE_WAIT(RELEASE_WAIT)) dut (.*);

  // Count output bits that are X or Z
  task automatic count_unknowns(input string name);
    logic [26:0] outputs;
    int found = 0;
    outputs = {ready, row_hit, col_hit, row_code, col_code, valid, no_sun};
    for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
    if (found > 0)
      $display("FAIL %s: %0d unknown output bits, %b", name, found, outputs);
    unknowns += found;
  endtask

  // Start a fresh model, whose registers hold no value yet
  task automatic power_cycle();
    dut.logic_core.row_sample = 'x;
    dut.logic_core.col_sample = 'x;
    dut.logic_core.captured = 'x;
    dut.logic_core.row_code = 'x;
    dut.logic_core.col_code = 'x;
    dut.logic_core.valid = 'x;
    dut.logic_core.no_sun = 'x;
  endtask

  initial begin
    for (int pixel = 0; pixel < 64; pixel++)
      photocurrent[pixel] = 100e-12;

    // Power up under por, as the bias generator does
    $display("logic_reset: por at power-up");
    por = 1'b1;
    #200;
    count_unknowns("por high at power-up");
    por = 1'b0;
    #200;
    count_unknowns("por released, ready still low");
    #(RELEASE_WAIT * 1e9);
    count_unknowns("ready risen after the wait");

    // Power up under trim_test alone
    $display("logic_reset: trim_test alone");
    power_cycle();
    trim_test = 1'b1;
    #200;
    count_unknowns("trim_test high");
    trim_test = 1'b0;
    #200;
    count_unknowns("trim_test released, ready still low");
    #(RELEASE_WAIT * 1e9);
    count_unknowns("ready risen after the wait");

    // Power up under rst_n alone
    $display("logic_reset: rst_n alone");
    power_cycle();
    rst_n = 1'b0;
    #200;
    count_unknowns("rst_n low");
    rst_n = 1'b1;
    #200;
    count_unknowns("rst_n released");

    // Reset while capture is high
    $display("logic_reset: reset with capture high");
    power_cycle();
    capture = 1'b1;
    rst_n = 1'b0;
    #200;
    count_unknowns("rst_n low with capture high");
    rst_n = 1'b1;
    #200 capture = 1'b0;
    #200;
    count_unknowns("capture fell after the release");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
