// =============================================================================================
// kniva_reset_tb.sv  unknown outputs from reset on
// =============================================================================================
`timescale 1ns / 1ps
// Every flop starts unknown, as at power-up. From the instant rst_n falls, each output of the
// rotator and of the model is sampled just after and just before every clock edge.

module kniva_reset_tb;

  localparam real TICK = 12.5;
  localparam real HALF = TICK / 2;
  localparam real FRAME = 16 * TICK;

  logic clk = 1'b0, rst_n = 1'bx, rng = 1'b1;
  real iin = 0.0;
  real out;
  logic [1:0] held;
  logic hrng, valid;

  kniva_channel_model dut (.clk, .rst_n, .rng, .iin, .out, .held, .hrng, .valid);

  initial begin
    #(TICK);
    forever begin
      clk = 1'b1;
      #(HALF);
      clk = 1'b0;
      #(HALF);
    end
  end

  // -------------------------------------------------------------------------------------------
  // Unknowns
  // -------------------------------------------------------------------------------------------
  int unknowns = 0;
  int samples = 0;
  bit armed = 1'b0;

  task automatic count(input string name, input logic [3:0] value, input string where);
    if ((^value) === 1'bx) begin
      unknowns++;
      if (unknowns <= 20) $display("UNKNOWN %0t ps %s: %s = %b", $time, where, name, value);
    end
  endtask

  task automatic sample(input string where);
    samples++;
    count("smp", dut.u_rotator.smp, where);
    count("rst", dut.u_rotator.rst, where);
    count("grp", dut.u_rotator.grp, where);
    count("trk", dut.u_rotator.trk, where);
    count("az", {3'b0, dut.u_rotator.az}, where);
    count("fb", {3'b0, dut.u_rotator.fb}, where);
    count("rotator held", {2'b0, dut.u_rotator.held}, where);
    count("rotator hrng", {3'b0, dut.u_rotator.hrng}, where);
    count("rotator valid", {3'b0, dut.u_rotator.valid}, where);
    count("held", {2'b0, held}, where);
    count("hrng", {3'b0, hrng}, where);
    count("valid", {3'b0, valid}, where);
    // a real has no x: an unset or undefined output shows as NaN
    if (out != out || out > 1e3 || out < -1e3) begin
      unknowns++;
      if (unknowns <= 20) $display("UNKNOWN %0t ps %s: out = %f", $time, where, out);
    end
  endtask

  always @(negedge rst_n) begin
    #0.1;
    armed = 1'b1;
    sample("rst_n asserted");
  end

  always @(clk) begin
    #0.1;
    if (armed) sample("after an edge");
    #(HALF - 0.2);
    if (armed) sample("before an edge");
  end

  // -------------------------------------------------------------------------------------------
  // Schedule
  // -------------------------------------------------------------------------------------------
  // rst_n falls before the first clock edge, with the low range asked; it is released, asserted
  // again mid-frame with the high range asked, and released again. A pulse of charge lands in
  // frame 1 of each run.
  task automatic pulse(input real q);
    iin = q / 100e-9;
    #100;
    iin = 0.0;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #(181.25 - 1) rst_n = 1'b1;
    #(18.75 + FRAME + 50) pulse(0.2e-12);
    #(7 * FRAME - 150 + 97.3) rst_n = 1'b0;
    rng = 1'b0;
    #(2 * FRAME) rst_n = 1'b1;
    #(2 * FRAME) pulse(3.0e-12);
    #(7 * FRAME);
    $display("samples = %0d", samples);
    if (samples < 500) begin
      unknowns++;
      $display("UNKNOWN too few samples");
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
