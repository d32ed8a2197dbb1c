`timescale 1ns / 1ps
// kniva_rotator: phase generator of the KNIVA channel.
//
// clk is 80 MHz; a frame is 16 ticks of 12.5 ns (5 MHz). Integer ticks are rising clk
// edges, half ticks falling ones. Slice k in frame n is in state (n - k) mod 4:
// 0 sample (S), 1 hold (H), 2 discharge (D), 3 wait (W).
//
//   signal    | high, in ticks of the frame          | role
//   ----------+--------------------------------------+-----------------------------------------
//   smp[k]    | S: 0.5 to 16                         | input switch; breaks at the frame edge,
//             |                                      | makes 6.25 ns later
//   rst[k]    | D: 0.5 to 12                         | discharge of unit 0
//   lo[k]     | latched from rng at D tick 0         | range of slice k for its next sample
//   (inside)  |                                      | (1: low range, all 16 units)
//   grp[k]    | lo[k], but low in D from 0 to 8.5    | units 1-15 in feedback
//   trk[k]    | H: 0.5 to 4                          | slice output onto the buffer's C_s
//   az        | every frame: 0.5 to 3.5              | buffer in unity feedback; opens before trk
//   fb        | every frame: 4.5 to 16               | C_s flipped onto the buffer's output
//   held[1:0] | changes at tick 0                    | index of the slice in H this frame
//   hrng      | changes at tick 0                    | the range (lo) that slice sampled with
//   valid     | 10 to 16, from frame 4 on            | out settled
//
// A signal high "to 16" breaks at the frame edge unless the next frame keeps it high.
// Non-overlapping phases are at least half a tick apart: az breaks (3.5) before trk breaks
// (4), and fb makes (4.5) after trk breaks.
//
// Every output comes from flip-flops with no logic between an input and an output. An output
// that changes only on rising edges (held, hrng, valid) or only on falling edges (az) is one
// flop. smp, rst, grp, trk and fb change on both edge kinds: each is a dual-edge flip-flop
// (kniva_rotator_dedge below), a rising-edge flop and a falling-edge flop whose XOR is the
// output; each flop changes only at its own edge, so exactly one XOR input moves at any edge
// and the output cannot glitch. Synthesis (tools/synth_rotator.tcl) adds only a kit buf_2 on
// every output, and an inverter behind az's flop (a falling-edge flop that resets to 1 is a
// reset-to-0 one between inverters in the kit).
//
// Reset (rst_n low): asynchronous assert, synchronous release. In reset every slice is in
// discharge (rst = 1111), slice 0's input switch is closed (smp = 0001, the detector node
// stays at vref), az = fb = 1 (sn, bus and out defined), grp = trk = 0, valid = 0, held = 0,
// hrng = 0; while the clock runs, lo[k] follows rng, so a range held through reset acts from
// the first sample. After release slice 0 samples first: frame 0 is slice 0's S.
// Release: rst_n is caught by a rising-edge flop and passed through a falling-edge flop, which
// frees the rising-edge flops half a tick before their first edge; one more rising-edge flop
// frees the falling-edge flops half a tick before theirs. The first rising edge after that is
// frame 0 tick 0: with rst_n rising at 181.25 ns and clk rising at every multiple of 12.5 ns,
// frame 0 starts at 200 ns. The synchroniser's second flop has half a tick to resolve.
// At frame 0 tick 0, fb and the rst of slices 0, 1 and 3 break; smp[0], rst[2] and az stay
// high (each is high in that slice's state from 0.5, and already high from reset); grp[k] of
// the slices not in D takes lo[k]; held becomes 3 (slice 3 is in H and holds no sample).
//
// rng is a synchronous input: it is sampled on the rising edge that starts a frame, and acts
// on the slice that enters D at that edge (two frames later, in that slice's next S).
//
// Flops: 3 (release) + 4 (tick) + 2 (frame) + 4 (lo) + 1 (warm) + 1 (az) + 2 (held)
// + 1 (hrng) + 1 (valid) + 17 x 2 (smp, rst, grp, trk, fb) = 53.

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

  localparam logic [1:0] S = 2'd0, H = 2'd1, D = 2'd2, W = 2'd3;

  // ---- reset release --------------------------------------------------------------------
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

  // ---- frame timing (rising edge) ---------------------------------------------------------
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

  // ---- ranges ---------------------------------------------------------------------------
  // lo[k] is taken from rng on the edge where slice k enters D; in reset, on every edge.
  logic [3:0] lo;
  always_ff @(posedge clk)
    for (int k = 0; k < 4; k++)
      if (!run_r || (st_n[k] == D && tick_n == 4'd0)) lo[k] <= rng;

  // ---- held slice, its range, valid ---------------------------------------------------------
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

  // ---- az: falling edges only ----------------------------------------------------------------
  always_ff @(negedge clk or negedge run_f)
    if (!run_f) az <= 1'b1;
    else az <= (tick <= 4'd2);  // high over 0.5, 1.5, 2.5

  // ---- phases on both edge kinds: dual-edge flip-flops ---------------------------------------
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

  kniva_rotator_dedge #(.INIT(1'b1)) u_fb (
      .clk, .run_r, .run_f, .d_r(tick_n >= 4'd5), .d_f(tick >= 4'd4), .q(fb));

endmodule

// Dual-edge flip-flop: q takes d_r at each rising edge and d_f at each falling edge.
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
