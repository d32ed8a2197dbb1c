// =============================================================================================
// model_tb.sv  kniva_channel_model driven by a detector current file
// =============================================================================================
`timescale 1ns / 1ps
// +stim=FILE     detector current, one corner a line: time (s) and current (A), linear between
// +rng=FILE      rng pin, one change a line: time (s) and level; rng is 0 without it
// +out=FILE      out, held, hrng and valid a quarter tick after ticks 10-15 of every frame (off
//                every phase edge) and 0.25 ns before its end
// +tstop=NS      end of the run
// +kniva_model=FILE is the model's own parameter table.

module model_tb;

  // ruled by benches/channel_fixture.spice and benches/clock_ideal.spice
  localparam real T0     = 200.0;   // frame 0, tick 0
  localparam real TF     = 200.0;
  localparam real TICK   = 12.5;
  localparam real EDGE   = 0.05;    // clk crosses vdd/2 half way up its 100 ps edge
  localparam real RST_AT = 181.35;  // rst_n after its two inverters
  localparam real DT     = 0.1;     // current steps, midpoint of each

  logic clk = 1'b0, rst_n = 1'b0, rng = 1'b0;
  real  iin = 0.0, out;
  logic [1:0] held;
  logic hrng, valid;

  kniva_channel_model dut (.clk, .rst_n, .rng, .iin, .out, .held, .hrng, .valid);

  // -------------------------------------------------------------------------------------------
  // Clock and reset
  // -------------------------------------------------------------------------------------------
  initial begin
    #(EDGE);
    forever begin
      clk = 1'b1;
      #(TICK / 2) clk = 1'b0;
      #(TICK / 2);
    end
  end

  initial #(RST_AT) rst_n = 1'b1;

  // -------------------------------------------------------------------------------------------
  // Stimulus files
  // -------------------------------------------------------------------------------------------
  real ts[$], is[$], rt[$], rv[$];
  real a[$], b[$];  // read_pairs' result
  real tstop;
  string stim_path, rng_path, out_path;

  task automatic read_pairs(input string path);
    int fd, got, line_no;
    real x, y;
    string line, rest;
    a.delete();
    b.delete();
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open %s", path);
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_no++;
      rest = "";
      got = $sscanf(line, "%g %g %s", x, y, rest);
      if (got <= 0) continue;
      if (got != 2) $fatal(1, "model_tb: %s:%0d: want two numbers", path, line_no);
      if (a.size() > 0 && x * 1e9 < a[$]) $fatal(1, "model_tb: %s:%0d: time goes back", path,
                                                 line_no);
      a.push_back(x * 1e9);
      b.push_back(y);
    end
    $fclose(fd);
    if (a.size() == 0) $fatal(1, "model_tb: %s holds no line", path);
  endtask

  // times only increase, so the search starts where the last one ended
  int seg = 0;
  function automatic real current(input real t);
    if (t <= ts[0] || t >= ts[$]) return 0.0;
    while (ts[seg+1] < t) seg++;
    if (ts[seg+1] == ts[seg]) return is[seg+1];
    return is[seg] + (is[seg+1] - is[seg]) * (t - ts[seg]) / (ts[seg+1] - ts[seg]);
  endfunction

  initial begin
    if (!$value$plusargs("stim=%s", stim_path)) $fatal(1, "model_tb: no +stim=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=FILE");
    if (!$value$plusargs("tstop=%g", tstop)) $fatal(1, "model_tb: no +tstop=NS");
    read_pairs(stim_path);
    ts = a;
    is = b;
  end

  // current: the midpoint of each DT step, exact for corners on the DT grid
  initial begin
    real t;
    #0;
    t = 0.0;
    while (t < tstop) begin
      iin = current(t + DT / 2);
      #(DT);
      t += DT;
    end
  end

  // rng
  initial begin
    #0;
    if ($value$plusargs("rng=%s", rng_path)) begin
      read_pairs(rng_path);
      rt = a;
      rv = b;
      foreach (rt[j]) begin
        #(rt[j] - $realtime);
        rng = rv[j] > 0.5;
      end
    end
  end

  // -------------------------------------------------------------------------------------------
  // Samples of out
  // -------------------------------------------------------------------------------------------
  initial begin
    int fd;
    real t;
    #0;
    fd = $fopen(out_path, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", out_path);
    $fdisplay(fd, "time out held hrng valid");
    for (int m = 0; T0 + (m + 1) * TF <= tstop; m++) begin
      for (int k = 10; k <= 16; k++) begin
        t = T0 + m * TF + ((k == 16) ? TF - 0.25 : (k + 0.25) * TICK);
        #(t - $realtime);
        $fdisplay(fd, "%.12e %.9f %0d %0d %0d", t * 1e-9, out, held, hrng, valid);
      end
    end
    $fclose(fd);
    $finish;
  end

endmodule
