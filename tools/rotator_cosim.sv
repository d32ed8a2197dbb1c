// =============================================================================================
// rotator_cosim.sv  kniva_rotator's top for ngspice's d_cosim
// =============================================================================================
`timescale 1ns / 1ps
// d_cosim takes the ports of the one top module in declaration order, vectors MSB first,
// so every output leaves in one vector q.
module kniva_rotator_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rng,
    output logic [21:0] q
);
  // The bits that are high in reset leave inverted, and the subcircuit turns them back.
  // d_cosim's outputs are 0 at the operating point, so there they stand for reset.
  localparam logic [21:0] RESET_HIGH = {4'b0001, 4'b1111, 4'b0000, 4'b0000, 2'b11, 4'b0000};

  // d_cosim writes 0 to every input before the RTL's processes wait on them, so an rst_n
  // low from time 0 would never fall. boot holds rst_n high until the inactive region of
  // time 0, so the flops still take their reset state at time 0.
  logic boot = 1'b1;
  initial #0 boot = 1'b0;

  logic [3:0] smp, rst, grp, trk;
  logic [1:0] held;
  logic az, fb, hrng, valid;
  kniva_rotator u_rotator (
      .clk, .rst_n(rst_n | boot), .rng, .smp, .rst, .grp, .trk, .az, .fb, .held, .hrng, .valid);

  assign q = {smp, rst, grp, trk, az, fb, held, hrng, valid} ^ RESET_HIGH;
endmodule
