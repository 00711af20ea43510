// GASPIX macro model
`timescale 1ns/1ps

module gaspix_model #(
  // Defaults are the model bench's fit at tt, 27 C and 1.8 V, run by
  // signoff sim on a clean clone of b0a2d73: block runs with the extracted
  // array and the other blocks as schematics

  // trim DAC unit current, I = I_UNIT x (32 + trim)
  parameter real I_UNIT = 21.77e-12,
  // boost onto pd_ref while por or trim_test is high
  parameter real I_BOOST = 100e-9,
  // threshold buffer's vth minus pd_ref
  parameter real BUFFER_OFFSET = 0.2292e-3,
  // anode capacitance of a pixel beyond the diode's own
  parameter real C_PIXEL = 10.09e-15,
  // comparator: time to its switching point at full tail current, and the
  // overdrive over which the pair's output current is linear
  parameter real COMPARATOR_TIME = 693.8e-9,
  parameter real COMPARATOR_LINEAR = 46.38e-3,
  // output node swing beyond the switching point, in units of the switching point
  parameter real COMPARATOR_SWING = 2.0,
  // line and Schmitt receiver, comparator switching to hit, both edges
  parameter real LINE_ASSERT = 2.587e-9,
  parameter real LINE_RELEASE = 182.7e-9,
  // release: ready rises this long after por and trim_test are both low
  // (release bench in the CI run of 174de44: 21.2 us at tt, 17.05 us at
  // ff_hot, 24.9 us at ss_cold)
  parameter real RELEASE_WAIT = 21.2e-6,
  parameter real STEP = 10e-9
) (
  input  real        photocurrent [0:63],
  input  real        temperature,
  input  logic [4:0] trim,
  input  logic       trim_test,
  input  logic       pix_rst,
  input  logic       por,
  input  logic       capture,
  input  logic       rst_n,
  output logic [7:0] row_hit,
  output logic [7:0] col_hit,
  output logic [3:0] row_code,
  output logic [3:0] col_code,
  output logic       valid,
  output logic       no_sun,
  output logic       ready,
  output real        vth,
  output real        anode [0:63]
);

  // photodiode bench model
  localparam real IS = 2e-15;
  localparam real N = 1.05;
  localparam real EG = 1.12;
  localparam real XTI = 3.0;
  localparam real C_DIODE = 100e-15;
  localparam real TNOM = 300.15;

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;

  real kelvin, thermal_voltage, saturation, i_reference, v_reference;
  real comparator [0:63];
  real row_line [0:7];
  real col_line [0:7];
  logic [63:0] fired;
  logic [7:0] row_pulled, col_pulled;
  logic started;
  // settled from the start, as a part powered long ago; set before any
  // process runs, so a change of por at time 0 still restarts the wait
  logic settled = 1'b1;
  int unsigned releases = 0;

  // Open-circuit voltage for a photocurrent
  function automatic real open_circuit(input real current);
    return N * thermal_voltage * $ln(1.0 + current / saturation);
  endfunction

  // Take one linearised backward-Euler step of C dV/dt = I - Id(V)
  function real integrate(input real voltage, input real current, input real capacitance);
    real diode_exp;
    diode_exp = $exp(voltage / (N * thermal_voltage));
    return voltage + STEP * (current - saturation * (diode_exp - 1.0))
                     / (capacitance + STEP * saturation * diode_exp / (N * thermal_voltage));
  endfunction

  // Move a state towards its bound at one full swing in the given time
  function real slew(input real level, input real rate, input real top);
    real moved;
    moved = level + STEP * rate;
    if (moved < 0.0) moved = 0.0;
    if (moved > top) moved = top;
    return moved;
  endfunction

  // Start settled, as a part powered long ago
  initial begin
    started = 1'b0;
    fired = '0;
    row_pulled = '0;
    col_pulled = '0;
    row_hit = '0;
    col_hit = '0;
    for (int pixel = 0; pixel < 64; pixel++) begin
      anode[pixel] = 0.0;
      comparator[pixel] = 0.0;
    end
    for (int line = 0; line < 8; line++) begin
      row_line[line] = 0.0;
      col_line[line] = 0.0;
    end
  end

  // Step the replica, anodes, comparators and lines
  always #(STEP * 1e9) begin
    // diode law at the temperature
    kelvin = temperature + 273.15;
    thermal_voltage = BOLTZMANN * kelvin / CHARGE;
    saturation = IS * $pow(kelvin / TNOM, XTI / N)
                 * $exp(EG / (N * thermal_voltage) * (kelvin / TNOM - 1.0));
    i_reference = I_UNIT * (32 + trim);

    if (!started) begin
      v_reference = open_circuit(i_reference);
      started = 1'b1;
    end

    // replica and buffer
    if (por || trim_test)
      v_reference = integrate(v_reference, I_BOOST, C_DIODE);
    else
      v_reference = integrate(v_reference, i_reference, C_DIODE);
    vth = v_reference + BUFFER_OFFSET;

    // anodes, held at vss in reset
    for (int pixel = 0; pixel < 64; pixel++)
      if (pix_rst)
        anode[pixel] = 0.0;
      else
        anode[pixel] = integrate(anode[pixel], photocurrent[pixel], C_DIODE + C_PIXEL);

    // comparator output charged by the pair's tanh current
    for (int pixel = 0; pixel < 64; pixel++) begin
      comparator[pixel] = slew(comparator[pixel],
                               $tanh((anode[pixel] - vth) / COMPARATOR_LINEAR) / COMPARATOR_TIME,
                               COMPARATOR_SWING);
      fired[pixel] = comparator[pixel] >= 1.0;
    end

    // wired-OR lines
    for (int line = 0; line < 8; line++) begin
      row_pulled[line] = |fired[8 * line +: 8];
      col_pulled[line] = 1'b0;
      for (int row = 0; row < 8; row++)
        col_pulled[line] = col_pulled[line] | fired[8 * row + line];
    end

    // line swing and Schmitt receiver, which flips at either end of the swing
    for (int line = 0; line < 8; line++) begin
      row_line[line] = slew(row_line[line], row_pulled[line] ? 1.0 / LINE_ASSERT : -1.0 / LINE_RELEASE, 1.0);
      col_line[line] = slew(col_line[line], col_pulled[line] ? 1.0 / LINE_ASSERT : -1.0 / LINE_RELEASE, 1.0);
      if (row_line[line] >= 1.0) row_hit[line] = 1'b1;
      if (row_line[line] <= 0.0) row_hit[line] = 1'b0;
      if (col_line[line] >= 1.0) col_hit[line] = 1'b1;
      if (col_line[line] <= 0.0) col_hit[line] = 1'b0;
    end
  end

  // Release the logic RELEASE_WAIT after por and trim_test are both low
  // ready falls at once when either rises. Each change of either restarts
  // the wait, and a wait that a later change has overtaken sets nothing.
  task automatic release_after(input int unsigned release_index);
    #(RELEASE_WAIT * 1e9);
    if (release_index == releases && !por && !trim_test) settled = 1'b1;
  endtask

  always @(por or trim_test) begin
    releases++;
    settled = 1'b0;
    if (!por && !trim_test)
      fork
        release_after(releases);
      join_none
  end

  assign ready = settled && !por && !trim_test;

  centroid logic_core (
    .capture (capture),
    .rst_n   (rst_n),
    .ready   (ready),
    .row_hit (row_hit),
    .col_hit (col_hit),
    .row_code(row_code),
    .col_code(col_code),
    .valid   (valid),
    .no_sun  (no_sun)
  );

endmodule
