// =============================================================================================
// kniva_logic_tb.sv  rotator and model against the phase table
// =============================================================================================
`timescale 1ns / 1ps
// The expected levels are written here from the phase table, not from the RTL. Frame 0 tick 0
// is the second rising clock edge after rst_n rises (rst_n at 181.25 ns, frame 0 at 200 ns).

module kniva_logic_tb;

  // -------------------------------------------------------------------------------------------
  // Timing and scale
  // -------------------------------------------------------------------------------------------
  localparam real TICK = 12.5;          // ns
  localparam real HALF = TICK / 2;
  localparam real FRAME = 16 * TICK;
  localparam real SETTLE = 1.0;         // edge to check, ns
  localparam real VREF = 0.45;          // V
  localparam real CF_HIGH = 0.5e-12;    // F, high range
  localparam real CF_LOW = 8.0e-12;     // F, low range
  localparam real FS_HIGH = 0.4e-12;    // C
  localparam real FS_LOW = 6.4e-12;     // C
  localparam real STEP = 0.5;           // ns, detector current staircase
  localparam real PULSE_START = 50.0;   // ns into the frame
  localparam real PULSE_BASE = 100.0;   // ns, triangle base

  // Held output tolerance: 2 % of the ideal step (the gain row's limit at typical) plus 45 mV:
  // 27 mV of output offset in the model's typical fit (slice 23 mV, buffer 3 mV), 15 mV for
  // the offset spread among the four (half the 30 mV row) and 3 mV for the charge handed over
  // and the auto-zero's memory. A slice, a frame or a range mixed up moves out by 80 mV or
  // more with the schedule below, and so does a gain off by a factor of 2 at any charge
  // above a tenth of full scale.
  localparam real TOL_GAIN = 0.02;
  localparam real TOL_V = 0.045;

  // charges a frame, as a share of the sampling slice's full scale; any two of four frames
  // in a row differ by at least 0.1 (the list repeats)
  localparam int NQ = 16;
  real share[NQ] = '{0.90, 0.60, 0.20, 0.10, 0.85, 0.45, 0.25, 0.15,
                     0.00, 0.95, 0.65, 0.35, 0.55, 0.05, 0.75, 0.30};

  // -------------------------------------------------------------------------------------------
  // Device
  // -------------------------------------------------------------------------------------------
  logic clk = 1'b0, rst_n = 1'bx, rng = 1'b0;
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
  // Failures
  // -------------------------------------------------------------------------------------------
  int failures = 0;
  int checks = 0;
  int held_checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30) $display("FAIL %0t ps: %s", $time, what);
  endtask

  // -------------------------------------------------------------------------------------------
  // The phase table
  // -------------------------------------------------------------------------------------------
  // running: frames counted from 0; frame, half: frame and half tick (0-31) now
  bit running = 1'b0;
  int frame = 0, half = 0, since = 0;
  bit [3:0] lo = 4'b0;  // range latched by each slice (1 low)

  typedef struct packed {
    logic [3:0] smp, rst, grp, trk;
    logic az, fb;
    logic [1:0] held;
    logic hrng, valid;
  } levels_t;

  function automatic levels_t reset_levels();
    levels_t lv;
    lv.smp = 4'b0001;
    lv.rst = 4'b1111;
    lv.grp = 4'b0000;
    lv.trk = 4'b0000;
    lv.az = 1'b1;
    lv.fb = 1'b1;
    lv.held = 2'd0;
    lv.hrng = 1'b0;
    lv.valid = 1'b0;
    return lv;
  endfunction

  // smp, rst and az make at tick 0.5; in frame 0 those closed through reset stay closed
  function automatic levels_t table_levels(int n, int h, bit [3:0] range_lo);
    levels_t lv;
    logic [3:0] smp, rst, grp, trk;
    int state;
    for (int k = 0; k < 4; k++) begin
      state = ((n - k) % 4 + 4) % 4;
      smp[k] = state == 0 && (h >= 1 || n == 0);
      rst[k] = state == 2 && h < 24 && (h >= 1 || n == 0);
      grp[k] = range_lo[k] && !(state == 2 && h < 17);
      trk[k] = state == 1 && h >= 1 && h < 8;
    end
    lv.smp = smp;
    lv.rst = rst;
    lv.grp = grp;
    lv.trk = trk;
    lv.az = h < 7 && (h >= 1 || n == 0);
    lv.fb = h >= 9;
    lv.held = 2'((n + 3) % 4);
    lv.hrng = range_lo[(n+3)%4];
    lv.valid = n >= 4 && h >= 20;
    return lv;
  endfunction

  function automatic levels_t expected();
    return running ? table_levels(frame, half, lo) : reset_levels();
  endfunction

  // the table's clock: a rising edge in reset, or before frame 0, takes rng into every slice;
  // from frame 0 on, only the slice that enters D takes it
  always @(negedge rst_n) begin
    running <= 1'b0;
    since <= 0;
  end

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      lo <= {4{rng}};
      since <= 0;
    end else if (!running) begin
      if (since == 1) begin
        running <= 1'b1;
        frame <= 0;
        half <= 0;
        lo[2] <= rng;
      end else lo <= {4{rng}};
      since <= since + 1;
    end else if (half == 31) begin
      frame <= frame + 1;
      half <= 0;
      lo[(frame+1+2)%4] <= rng;
    end else half <= half + 1;
  end

  always @(negedge clk) if (running) half <= half + 1;

  // -------------------------------------------------------------------------------------------
  // Phases at every clock edge
  // -------------------------------------------------------------------------------------------
  function automatic levels_t rotator_levels();
    levels_t lv;
    lv.smp = dut.u_rotator.smp;
    lv.rst = dut.u_rotator.rst;
    lv.grp = dut.u_rotator.grp;
    lv.trk = dut.u_rotator.trk;
    lv.az = dut.u_rotator.az;
    lv.fb = dut.u_rotator.fb;
    lv.held = dut.u_rotator.held;
    lv.hrng = dut.u_rotator.hrng;
    lv.valid = dut.u_rotator.valid;
    return lv;
  endfunction

  task automatic check_phases(input string where);
    levels_t want = expected();
    levels_t got = rotator_levels();
    checks++;
    if (got !== want)
      fail($sformatf("%s frame %0d half %0d: smp %b rst %b grp %b trk %b az %b fb %b held %0d hrng %b valid %b; table smp %b rst %b grp %b trk %b az %b fb %b held %0d hrng %b valid %b",
                     where, frame, half, got.smp, got.rst, got.grp, got.trk, got.az, got.fb,
                     got.held, got.hrng, got.valid, want.smp, want.rst, want.grp, want.trk,
                     want.az, want.fb, want.held, want.hrng, want.valid));
    // the model's own outputs are the rotator's
    if ({held, hrng, valid} !== {want.held, want.hrng, want.valid})
      fail($sformatf("%s: model held %0d hrng %b valid %b; table %0d %b %b", where, held, hrng,
                     valid, want.held, want.hrng, want.valid));
  endtask

  always @(clk) begin
    #(SETTLE);
    check_phases(clk ? "rising edge" : "falling edge");
  end

  // reset asserts at once, between clock edges
  always @(negedge rst_n) begin
    #0.1;
    check_phases("rst_n asserted");
  end

  // -------------------------------------------------------------------------------------------
  // Rules of the table, from the phase lines' own edges
  // -------------------------------------------------------------------------------------------
  // Non-overlap: az breaks half a tick before trk breaks, fb makes half a tick after it, az
  // and fb never close together, and an input switch makes half a tick after the one before
  // it broke.
  realtime az_fall = -1e9, trk_fall = -1e9, fb_fall = -1e9, smp_fall = -1e9;

  always @(negedge dut.u_rotator.az) az_fall = $realtime;
  always @(negedge dut.u_rotator.fb) fb_fall = $realtime;
  always @(dut.u_rotator.trk) begin
    if (running && rst_n && dut.u_rotator.trk == 4'b0) begin
      trk_fall = $realtime;
      if (dut.u_rotator.az !== 1'b0) fail("trk broke with az closed");
      else if (trk_fall - az_fall < HALF - 0.01)
        fail($sformatf("trk broke %.3f ns after az", trk_fall - az_fall));
    end else if (running && rst_n) begin
      if (dut.u_rotator.fb !== 1'b0 || $realtime - fb_fall < HALF - 0.01)
        fail($sformatf("trk made %.3f ns after fb broke", $realtime - fb_fall));
      if ($countones(dut.u_rotator.trk) != 1) fail("more than one trk");
    end
  end
  always @(posedge dut.u_rotator.fb)
    if (running && rst_n) begin
      if (dut.u_rotator.trk !== 4'b0 || $realtime - trk_fall < HALF - 0.01)
        fail($sformatf("fb made %.3f ns after trk broke", $realtime - trk_fall));
      if (dut.u_rotator.az !== 1'b0 || $realtime - az_fall < HALF - 0.01)
        fail($sformatf("fb made %.3f ns after az broke", $realtime - az_fall));
    end
  always @(posedge dut.u_rotator.az)
    if (running && rst_n && (dut.u_rotator.fb !== 1'b0 || $realtime - fb_fall < HALF - 0.01))
      fail($sformatf("az made %.3f ns after fb broke", $realtime - fb_fall));
  always @(dut.u_rotator.smp) begin
    if (running && rst_n && dut.u_rotator.smp == 4'b0) smp_fall = $realtime;
    else if (running && rst_n && ($countones(dut.u_rotator.smp) != 1 || $realtime - smp_fall < HALF - 0.01))
      fail($sformatf("smp %b made %.3f ns after the last break", dut.u_rotator.smp,
                     $realtime - smp_fall));
  end

  // -------------------------------------------------------------------------------------------
  // Detector current and charge
  // -------------------------------------------------------------------------------------------
  // A triangle of 100 ns base, 50 ns into the frame, in 0.5 ns steps; the charge counted is
  // that of the steps, as injected. charge[n % 8] holds frame n's.
  real charge[8];
  int pulse = 0;

  task automatic inject(input int n, input real q);
    real peak = 2.0 * q / (PULSE_BASE * 1e-9);
    real sum = 0.0;
    #(PULSE_START);
    for (int j = 0; j < int'(PULSE_BASE / STEP); j++) begin
      real mid = (j + 0.5) * STEP;
      real level = peak * (1.0 - (mid > PULSE_BASE / 2 ? mid - PULSE_BASE / 2 : PULSE_BASE / 2 - mid) / (PULSE_BASE / 2));
      iin = level;
      sum += level * STEP * 1e-9;
      #(STEP);
    end
    iin = 0.0;
    charge[n%8] = sum;
  endtask

  // the slice that samples in frame n is n % 4, on the range that it latched in frame n - 2
  always @(posedge clk) begin
    #0.01;
    if (running && half == 0) begin
      fork
        inject(frame, share[pulse%NQ] * (lo[frame%4] ? FS_LOW : FS_HIGH));
      join_none
      pulse++;
    end
  end

  // -------------------------------------------------------------------------------------------
  // Held output while valid
  // -------------------------------------------------------------------------------------------
  // The slice held in frame n sampled frame n - 1 on the range that it still holds.
  levels_t now;
  int slice;
  real held_q, ideal, error;

  always @(clk) begin
    #(SETTLE);
    now = expected();
    if (running && now.valid) begin
      slice = (frame + 3) % 4;
      held_q = charge[(frame+7)%8];
      ideal = held_q / (lo[slice] ? CF_LOW : CF_HIGH);
      error = out - (VREF + ideal);
      held_checks++;
      if (out != out || error > TOL_GAIN * ideal + TOL_V || -error > TOL_GAIN * ideal + TOL_V)
        fail($sformatf("frame %0d half %0d: out %.4f V, slice %0d held %.4f pC on the %s range (%.4f V)",
                       frame, half, out, slice, held_q * 1e12, lo[slice] ? "low" : "high",
                       VREF + ideal));
    end
  end

  // -------------------------------------------------------------------------------------------
  // Schedule
  // -------------------------------------------------------------------------------------------
  // Run 1 starts on the high range, moves to the low range in frame 6 and back in frame 12,
  // and rst_n falls late in frame 16. Run 2 starts on the low range held through reset and
  // moves back to the high range in its frame 5. Changes of rng and rst_n fall between edges.
  localparam real T0 = 200.0;  // frame 0 of run 1

  initial begin
    #1 rst_n = 1'b0;
    #(181.25 - 1) rst_n = 1'b1;
    #(T0 - 181.25 + 6 * FRAME + 67.3) rng = 1'b1;
    #(6 * FRAME) rng = 1'b0;
    #(4 * FRAME - 67.3 + 172.1) rst_n = 1'b0;
    #(30.0) rng = 1'b1;
    #(3 * FRAME + 5.0) rst_n = 1'b1;
    #(2 * TICK + 5 * FRAME + 75.0) rng = 1'b0;
    #(6 * FRAME);
    $display("checks = %0d", checks);
    $display("held_checks = %0d", held_checks);
    if (checks < 800 || held_checks < 150) fail("too few checks ran");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
