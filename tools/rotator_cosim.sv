`timescale 1ns / 1ps
// Top of the rotator's Icarus image for ngspice's d_cosim (benches/rotator_cosim.spice), built
// by rtl/rotator.mk into build/rotator/kniva_rotator.vvp. d_cosim takes the ports of the one
// top module in declaration order, vectors MSB first: here clk, rst_n, rng in, and one vector
// out (one vector each way keeps the order plain), with kniva_rotator's outputs in its order:
//   q[21:18] smp[3:0], q[17:14] rst[3:0], q[13:10] grp[3:0], q[9:6] trk[3:0],
//   q[5] az, q[4] fb, q[3:2] held[1:0], q[1] hrng, q[0] valid.
// The bits that are high in reset (RESET_HIGH) leave inverted, and the subcircuit turns them
// back: d_cosim's outputs are 0 in the operating point and until the logic first changes
// them, so there they already stand for the reset state.
//
// d_cosim writes 0 to every input before the RTL's processes wait on them, so an rst_n that
// is low from time 0 would never fall, and the flops would stay unknown until the first clock
// edge. boot holds the RTL's rst_n high until the inactive region of time 0, when the
// processes are waiting; it then falls, with rst_n low, and the flops take their reset state
// at time 0.
module kniva_rotator_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rng,
    output logic [21:0] q
);
  localparam logic [21:0] RESET_HIGH = {4'b0001, 4'b1111, 4'b0000, 4'b0000, 2'b11, 4'b0000};

  logic boot = 1'b1;
  initial #0 boot = 1'b0;

  logic [3:0] smp, rst, grp, trk;
  logic [1:0] held;
  logic az, fb, hrng, valid;
  kniva_rotator u_rotator (
      .clk, .rst_n(rst_n | boot), .rng, .smp, .rst, .grp, .trk, .az, .fb, .held, .hrng, .valid);

  assign q = {smp, rst, grp, trk, az, fb, held, hrng, valid} ^ RESET_HIGH;
endmodule
