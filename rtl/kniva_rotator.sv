// =============================================================================================
// kniva_rotator.sv  phase generator of the KNIVA channel
// =============================================================================================
`timescale 1ns / 1ps
// Every output comes straight from flip-flops. Those that change on both clock edges are
// dual-edge flip-flops (kniva_rotator_dedge), whose XOR output cannot glitch.

module kniva_rotator (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rng,
    output logic [3:0] smp,
    output logic [3:0] rst,
    output logic [3:0] grp,
    output logic [3:0] trk,
    output logic       az,
    output logic       fb,
    output logic [1:0] held,
    output logic       hrng,
    output logic       valid
);

  // slice k in frame n is in state (n - k) mod 4
  localparam logic [1:0] S = 2'd0, H = 2'd1, D = 2'd2, W = 2'd3;

  // -------------------------------------------------------------------------------------------
  // Reset release
  // -------------------------------------------------------------------------------------------
  // Asynchronous assert, synchronous release. rel2 frees the rising-edge flops half a tick
  // before their first edge, and rel3 frees the falling-edge flops half a tick before
  // theirs. The synchroniser's second flop has half a tick to resolve.
  logic rel1, rel2, rel3;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rel1 <= 1'b0;
    else rel1 <= 1'b1;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rel2 <= 1'b0;
    else rel2 <= rel1;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rel3 <= 1'b0;
    else rel3 <= rel2;
  wire run_r = rel2;  // frees the rising-edge flops
  wire run_f = rel3;  // frees the falling-edge flops

  // -------------------------------------------------------------------------------------------
  // Frame timing, rising edge
  // -------------------------------------------------------------------------------------------
  // tick and frame hold "frame 3, tick 15" through reset, so the first free rising edge is
  // frame 0 tick 0. frame is the slice in S.
  logic [3:0] tick;
  logic [1:0] frame;
  wire  [3:0] tick_n = tick + 4'd1;
  wire  [1:0] frame_n = (tick == 4'd15) ? frame + 2'd1 : frame;
  always_ff @(posedge clk or negedge run_r)
    if (!run_r) begin
      tick  <= 4'd15;
      frame <= 2'd3;
    end else begin
      tick  <= tick_n;
      frame <= frame_n;
    end

  // state of each slice now (for the falling edge) and after the coming rising edge
  logic [1:0] st[4], st_n[4];
  always_comb
    for (int k = 0; k < 4; k++) begin
      st[k]   = frame - 2'(k);
      st_n[k] = frame_n - 2'(k);
    end

  // -------------------------------------------------------------------------------------------
  // Ranges
  // -------------------------------------------------------------------------------------------
  // lo[k] is taken from rng on the edge where slice k enters D, so rng acts two frames
  // later, in that slice's next S. In reset it is taken on every edge, so a range held
  // through reset acts from the first sample.
  logic [3:0] lo;
  always_ff @(posedge clk)
    for (int k = 0; k < 4; k++)
      if (!run_r || (st_n[k] == D && tick_n == 4'd0)) lo[k] <= rng;

  // -------------------------------------------------------------------------------------------
  // Held slice, its range, valid
  // -------------------------------------------------------------------------------------------
  // warm: set on the edge that starts frame 4. In frame 3 slice 2 is in H, and in reset held
  // is 0, so the edge that starts frame 0 does not set it.
  logic warm;
  wire  warm_n = warm | (tick_n == 4'd0 && frame_n == 2'd0 && held == 2'd2);
  always_ff @(posedge clk or negedge run_r)
    if (!run_r) begin
      held  <= 2'd0;
      hrng  <= 1'b0;
      warm  <= 1'b0;
      valid <= 1'b0;
    end else begin
      if (tick_n == 4'd0) begin
        held <= frame_n - 2'd1;
        hrng <= lo[frame_n-2'd1];
      end
      warm  <= warm_n;
      valid <= warm_n && tick_n >= 4'd10;
    end

  // -------------------------------------------------------------------------------------------
  // az, falling edges only
  // -------------------------------------------------------------------------------------------
  // breaks at 3.5, half a tick before trk breaks
  always_ff @(negedge clk or negedge run_f)
    if (!run_f) az <= 1'b1;
    else az <= (tick <= 4'd2);  // high over 0.5, 1.5, 2.5

  // -------------------------------------------------------------------------------------------
  // Phases on both edge kinds
  // -------------------------------------------------------------------------------------------
  // r_*: value after the coming rising edge (tick tick_n, state st_n);
  // f_*: value after the coming falling edge (tick + 0.5, state st).
  // smp and rst make at 0.5 of their state; at tick 0 one that is already high stays high.
  // That happens only at frame 0 tick 0, where slice 0 (S) and slice 2 (D) come out of reset
  // with their switches closed.
  logic [3:0] r_smp, f_smp, r_rst, f_rst, r_grp, f_grp, r_trk, f_trk;
  always_comb
    for (int k = 0; k < 4; k++) begin
      r_smp[k] = st_n[k] == S && (tick_n != 4'd0 || smp[k]);
      f_smp[k] = st[k] == S;
      r_rst[k] = st_n[k] == D && (tick_n != 4'd0 || rst[k]) && tick_n <= 4'd11;
      f_rst[k] = st[k] == D && tick <= 4'd11;
      r_grp[k] = lo[k] && !(st_n[k] == D && tick_n <= 4'd8);
      f_grp[k] = lo[k] && !(st[k] == D && tick <= 4'd7);
      r_trk[k] = st_n[k] == H && tick_n >= 4'd1 && tick_n <= 4'd3;
      f_trk[k] = st[k] == H && tick <= 4'd3;
    end

  for (genvar k = 0; k < 4; k++) begin : g_slice
    kniva_rotator_dedge #(.INIT(k == 0)) u_smp (
        .clk, .run_r, .run_f, .d_r(r_smp[k]), .d_f(f_smp[k]), .q(smp[k]));
    kniva_rotator_dedge #(.INIT(1'b1)) u_rst (
        .clk, .run_r, .run_f, .d_r(r_rst[k]), .d_f(f_rst[k]), .q(rst[k]));
    kniva_rotator_dedge #(.INIT(1'b0)) u_grp (
        .clk, .run_r, .run_f, .d_r(r_grp[k]), .d_f(f_grp[k]), .q(grp[k]));
    kniva_rotator_dedge #(.INIT(1'b0)) u_trk (
        .clk, .run_r, .run_f, .d_r(r_trk[k]), .d_f(f_trk[k]), .q(trk[k]));
  end

  // makes at 4.5, half a tick after trk breaks
  kniva_rotator_dedge #(.INIT(1'b1)) u_fb (
      .clk, .run_r, .run_f, .d_r(tick_n >= 4'd5), .d_f(tick >= 4'd4), .q(fb));

endmodule

// ---------------------------------------------------------------------------------------------
// Dual-edge flip-flop
// ---------------------------------------------------------------------------------------------
// The output q takes d_r at each rising edge and d_f at each falling edge.
// qr changes only at rising edges and qf only at falling ones, and q = qr ^ qf, so one XOR
// input moves per edge and q has no glitch. Each flop stores the wanted value XOR the other
// flop, so q is what was asked whatever it was before (no toggle count to lose). In reset,
// q = INIT (held in qr; qf is 0).
module kniva_rotator_dedge #(
    parameter bit INIT = 1'b0
) (
    input  logic clk,
    input  logic run_r,  // active-low reset of the rising-edge flop
    input  logic run_f,  // active-low reset of the falling-edge flop
    input  logic d_r,
    input  logic d_f,
    output logic q
);
  logic qr, qf;
  always_ff @(posedge clk or negedge run_r)
    if (!run_r) qr <= INIT;
    else qr <= d_r ^ qf;
  always_ff @(negedge clk or negedge run_f)
    if (!run_f) qf <= 1'b0;
    else qf <= d_f ^ qr;
  assign q = qr ^ qf;
endmodule
