// GASPIX logic testbench around the macro model
`timescale 1ns/1ps

module logic_tb;

  localparam real LIT = 10e-9;
  localparam real DARK = 100e-12;
  // the model's release wait after por and trim_test fall, its typical value
  localparam real RELEASE_WAIT = 21.2e-6;
  localparam real WAIT_NS = RELEASE_WAIT * 1e9;

  real        photocurrent [0:63];
  real        temperature = 27.0;
  real        vth;
  real        anode [0:63];
  logic [4:0] trim = 5'd14;
  logic       trim_test = 1'b0;
  logic       pix_rst = 1'b1;
  logic       por = 1'b1;
  logic       capture = 1'b0;
  logic       rst_n = 1'b0;
  logic       ready;
  logic [7:0] row_hit, col_hit;
  logic [3:0] row_code, col_code;
  logic       valid, no_sun;

  int         spot_rows [3] = '{1, 3, 6};
  int         spot_cols [3] = '{1, 4, 6};
  int         checks = 0;
  int         failures = 0;
  logic [7:0] row_sampled, col_sampled;

  // Step the model at 25 ns, coarse for the analog but ample for the logic,
  // so the bench runs in about a CPU-minute
  gaspix_model #(.STEP(25e-9), .RELEASE_WAIT(RELEASE_WAIT)) dut (.*);

  // Record the lines as the logic sees them on each rising edge
  always @(posedge capture) begin
    row_sampled = row_hit;
    col_sampled = col_hit;
  end

  // Return first plus last set line
  function automatic int span(input logic [7:0] lines);
    int first, last;
    first = -1;
    last = -1;
    for (int line = 0; line < 8; line++)
      if (lines[line]) begin
        if (first < 0) first = line;
        last = line;
      end
    return first < 0 ? 0 : first + last;
  endfunction

  // Rows and columns of a set of lit pixels
  function automatic logic [7:0] rows_of(input logic [63:0] lit);
    logic [7:0] rows = '0;
    for (int pixel = 0; pixel < 64; pixel++)
      if (lit[pixel]) rows[pixel / 8] = 1'b1;
    return rows;
  endfunction

  function automatic logic [7:0] cols_of(input logic [63:0] lit);
    logic [7:0] cols = '0;
    for (int pixel = 0; pixel < 64; pixel++)
      if (lit[pixel]) cols[pixel % 8] = 1'b1;
    return cols;
  endfunction

  // Pixels of a square spot, clipped at the array's edges
  function automatic logic [63:0] spot(input int row_first, input int col_first, input int size);
    logic [63:0] lit = '0;
    for (int row = row_first; row < row_first + size; row++)
      for (int col = col_first; col < col_first + size; col++)
        if (row >= 0 && row < 8 && col >= 0 && col < 8) lit[8 * row + col] = 1'b1;
    return lit;
  endfunction

  // Compare the outputs with what the lines give
  task automatic expect_lines(input string name, input logic [7:0] rows, input logic [7:0] cols);
    int row_expected, col_expected;
    logic valid_expected, no_sun_expected;
    row_expected = span(rows);
    col_expected = span(cols);
    valid_expected = |rows && |cols;
    no_sun_expected = !(|rows || |cols);
    checks++;
    if (row_code !== 4'(row_expected) || col_code !== 4'(col_expected)
        || valid !== valid_expected || no_sun !== no_sun_expected) begin
      failures++;
      $display("FAIL %s: codes %0d %0d valid %b no_sun %b, expected %0d %0d %b %b",
               name, row_code, col_code, valid, no_sun,
               row_expected, col_expected, valid_expected, no_sun_expected);
    end
  endtask

  // Check that the outputs are held clear
  task automatic expect_clear(input string name);
    checks++;
    if (row_code !== 4'd0 || col_code !== 4'd0 || valid !== 1'b0 || no_sun !== 1'b0) begin
      failures++;
      $display("FAIL %s: codes %0d %0d valid %b no_sun %b, expected clear",
               name, row_code, col_code, valid, no_sun);
    end
  endtask

  // Check the release output
  task automatic expect_ready(input string name, input logic expected);
    checks++;
    if (ready !== expected) begin
      failures++;
      $display("FAIL %s: ready %b, expected %b", name, ready, expected);
    end
  endtask

  // Capture through the release wait, which starts now, until 1 us before it
  // ends; the logic is held clear, so every capture reads clear. Then check
  // ready just before and after the wait's end, and that the flags stay low
  // until the next capture.
  task automatic through_wait(input string name);
    realtime start;
    start = $realtime;
    for (int index = 0; 1000.0 + 2000.0 * index + 600.0 <= WAIT_NS - 1000.0; index++) begin
      #(start + 1000.0 + 2000.0 * index - $realtime);
      pulse_capture();
      expect_clear($sformatf("capture %.1f us after %s falls", (1000.0 + 2000.0 * index) / 1000.0, name));
    end
    #(start + WAIT_NS - 100.0 - $realtime);
    expect_ready($sformatf("ready 0.1 us before the wait after %s ends", name), 1'b0);
    #200;
    expect_ready($sformatf("ready 0.1 us after the wait after %s ends", name), 1'b1);
    expect_clear($sformatf("ready risen after %s, no capture yet", name));
  endtask

  // Light a set of pixels over the background
  task automatic light(input logic [63:0] lit, input real lit_current, input real dark_current);
    for (int pixel = 0; pixel < 64; pixel++)
      photocurrent[pixel] = lit[pixel] ? lit_current : dark_current;
  endtask

  // Pulse capture, high for 500 ns
  task automatic pulse_capture();
    capture = 1'b1;
    #500 capture = 1'b0;
    #100;
  endtask

  // Run an integration frame, reset released with the light on
  task automatic integration_frame(input string name, input logic [63:0] lit);
    pix_rst = 1'b1;
    light(lit, LIT, DARK);
    #1003 pix_rst = 1'b0;
    #13500 pulse_capture();
    expect_lines(name, rows_of(lit), cols_of(lit));
  endtask

  // Run a continuous-mode frame, anodes settled at their own Voc
  task automatic continuous_frame(input string name, input logic [63:0] lit,
                                  input real lit_current, input real dark_current);
    pix_rst = 1'b1;
    #1003 pix_rst = 1'b0;
    light(lit, lit_current, dark_current);
    #30000 pulse_capture();
    expect_lines(name, rows_of(lit), cols_of(lit));
  endtask

  initial begin
    light('0, LIT, DARK);

    // Power up with por high and a lit array, which must never report
    $display("logic: power-up with por high");
    rst_n = 1'b1;
    pix_rst = 1'b0;
    light('1, 1e-6, 1e-6);
    #20003;
    expect_ready("ready low while por is high", 1'b0);
    repeat (3) begin
      pulse_capture();
      expect_clear("capture while por is high");
    end
    if (!(&row_hit)) begin
      checks++;
      failures++;
      $display("FAIL power-up: the lit array drove no false full-array lines");
    end

    // Light spot 5 while por is high, then capture through the wait after
    // por falls, while the boosted threshold relaxes and the spot's lines rise
    $display("logic: release wait after por");
    pix_rst = 1'b1;
    light(spot(2, 3, 3), LIT, DARK);
    #1003 pix_rst = 1'b0;
    #10000 pulse_capture();
    expect_clear("spot lit while por is high");
    por = 1'b0;
    through_wait("por");
    pulse_capture();
    expect_lines("spot 5 after the wait after por", 8'b0001_1100, 8'b0011_1000);

    // The same for trim_test, raised during operation
    $display("logic: trim_test and the release wait after it");
    trim_test = 1'b1;
    #100;
    expect_ready("ready low while trim_test is high", 1'b0);
    expect_clear("trim_test raised during operation");
    // Hold it past the release wait, as a trim does
    repeat (3) begin
      #10000 pulse_capture();
      expect_clear("capture while trim_test is high");
    end
    expect_ready("ready low while trim_test stays high past the wait", 1'b0);
    trim_test = 1'b0;
    through_wait("trim_test");
    pulse_capture();
    expect_lines("spot 5 after the wait after trim_test", 8'b0001_1100, 8'b0011_1000);

    // A fully lit array after the release
    light('1, 1e-6, 1e-6);
    #2000 pulse_capture();
    expect_lines("fully lit after the release", 8'hff, 8'hff);

    // Clear on rst_n, flags low until the first capture
    $display("logic: rst_n clears");
    rst_n = 1'b0;
    #100;
    expect_clear("rst_n low");
    #100 rst_n = 1'b1;
    #100;
    expect_clear("rst_n released, no capture yet");

    // Clear on por during operation, until the wait after it ends
    pulse_capture();
    expect_lines("fully lit", 8'hff, 8'hff);
    por = 1'b1;
    #100;
    expect_ready("ready low once por is raised", 1'b0);
    expect_clear("por raised during operation");
    por = 1'b0;
    #100;
    expect_clear("por released, no capture since");
    #(WAIT_NS);
    expect_ready("ready high after the wait", 1'b1);
    expect_clear("ready risen, no capture since");

    // Every pixel alone, so every line alone
    $display("logic: each pixel alone");
    for (int pixel = 0; pixel < 64; pixel++)
      integration_frame($sformatf("pixel %0d,%0d alone", pixel / 8, pixel % 8), 64'(1) << pixel);

    // The specification's spots
    $display("logic: spots 1 to 10");
    for (int row_index = 0; row_index < 3; row_index++)
      for (int col_index = 0; col_index < 3; col_index++)
        integration_frame($sformatf("3 by 3 spot at %0d,%0d", spot_rows[row_index], spot_cols[col_index]),
                          spot(spot_rows[row_index] - 1, spot_cols[col_index] - 1, 3));
    integration_frame("2 by 2 spot at rows 3-4, columns 4-5", spot(3, 4, 2));

    // Spots clipped at the edges and corners
    $display("logic: clipped spots");
    for (int row = -1; row <= 7; row += 8)
      for (int col = -1; col <= 7; col += 8)
        integration_frame($sformatf("corner spot from %0d,%0d", row, col), spot(row, col, 3));
    for (int position = 0; position < 6; position++) begin
      integration_frame($sformatf("top edge spot at column %0d", position), spot(-1, position, 3));
      integration_frame($sformatf("bottom edge spot at column %0d", position), spot(6, position, 3));
      integration_frame($sformatf("left edge spot at row %0d", position), spot(position, -1, 3));
      integration_frame($sformatf("right edge spot at row %0d", position), spot(position, 6, 3));
    end

    // No sun, and a fully lit array
    $display("logic: no sun, fully lit");
    integration_frame("no sun", '0);
    integration_frame("fully lit", '1);

    // Continuous mode
    $display("logic: continuous mode");
    continuous_frame("continuous spot 5", spot(2, 3, 3), LIT, DARK);
    continuous_frame("continuous 2 by 2", spot(3, 4, 2), LIT, DARK);
    continuous_frame("continuous no sun", '0, LIT, DARK);

    // Captures while lines assert, graded light so lines rise apart
    $display("logic: captures while lines change");
    pix_rst = 1'b1;
    light('0, LIT, DARK);
    for (int row = 2; row <= 4; row++)
      for (int col = 3; col <= 5; col++)
        photocurrent[8 * row + col] = 5e-9 * (1.0 + 0.5 * (row - 2) + 0.25 * (col - 3));
    #1003 pix_rst = 1'b0;
    #1000;
    repeat (60) begin
      #7 capture = 1'b1;
      #100 capture = 1'b0;
      #50;
      expect_lines("capture while lines assert", row_sampled, col_sampled);
      checks++;
      if ((row_sampled & ~8'b0001_1100) != 0 || (col_sampled & ~8'b0011_1000) != 0) begin
        failures++;
        $display("FAIL capture while lines assert: lines %b %b outside the spot", row_sampled, col_sampled);
      end
    end
    #6000 pulse_capture();
    expect_lines("after the lines settled", 8'b0001_1100, 8'b0011_1000);

    // Release rst_n while capture is high
    $display("logic: rst_n and ready released while capture is high");
    rst_n = 1'b0;
    #100 capture = 1'b1;
    #100 rst_n = 1'b1;
    #200 capture = 1'b0;
    #100;
    expect_clear("rst_n released while capture is high");
    pulse_capture();
    expect_lines("next capture after rst_n", row_sampled, col_sampled);
    // ready rises while capture is high, at the end of the wait after a por pulse
    por = 1'b1;
    #100 por = 1'b0;
    #(WAIT_NS - 100) capture = 1'b1;
    expect_ready("ready low 0.1 us before the wait ends", 1'b0);
    #200;
    expect_ready("ready high with capture high", 1'b1);
    #100 capture = 1'b0;
    #100;
    expect_clear("ready released while capture is high");
    pulse_capture();
    // The boost under por raised vth for 100 ns, and the wait covers its recovery
    expect_lines("next capture after ready", row_sampled, col_sampled);
    expect_lines("next capture after ready reads the spot", 8'b0001_1100, 8'b0011_1000);

    $display("logic: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
