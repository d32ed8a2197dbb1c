// =============================================================================================
// logic_ideal_model.sv  ideal channel model, test input of the logic bench
// =============================================================================================
`timescale 1ns / 1ps
// The channel's interface with out = vref + Q / Cf exactly, set the moment fb makes. The
// tests change the defaults below to plant a gain, range or slice error.

module kniva_channel_model #(
    parameter real GAIN_SCALE = 1.0,  // on every held step
    parameter bit  SWAP_RANGE = 1'b0, // high range's Cf for the low, and the low's for the high
    parameter int  LAG        = 0     // slices late that out presents
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rng,
    input  real        iin,
    output real        out,
    output logic [1:0] held,
    output logic       hrng,
    output logic       valid
);
  logic [3:0] smp, rst, grp, trk;
  logic az, fb;
  kniva_rotator u_rotator (
      .clk, .rst_n, .rng, .smp, .rst, .grp, .trk, .az, .fb, .held, .hrng, .valid);

  // charge gathered since the last input break, piecewise constant between changes of iin
  real q_frame = 0.0, i_now = 0.0, t_now = 0.0;
  real v_held[4];

  task automatic integrate();
    q_frame += i_now * ($realtime - t_now) * 1e-9;
    t_now = $realtime;
    i_now = iin;
  endtask

  always @(iin) integrate();

  for (genvar k = 0; k < 4; k++) begin : g_slice
    always @(negedge smp[k]) begin
      integrate();
      v_held[k] = 0.45 + GAIN_SCALE * q_frame / ((grp[k] ^ SWAP_RANGE) ? 8.0e-12 : 0.5e-12);
      q_frame   = 0.0;
    end
  end

  initial begin
    out = 0.45;
    for (int k = 0; k < 4; k++) v_held[k] = 0.45;
  end

  always @(posedge az) out = 0.45;
  always @(posedge fb) out = v_held[(held+4-LAG)%4];
  always @(negedge rst_n) q_frame = 0.0;
endmodule
