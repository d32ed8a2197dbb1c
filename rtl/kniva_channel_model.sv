// =============================================================================================
// kniva_channel_model.sv  real-number model of the KNIVA channel
// =============================================================================================
`timescale 1ns / 1ps
// Parameter table (+kniva_model=FILE): one parameter a line, "name value" in SI units (V, V/C,
// s, a plain fraction), '#' to the end of a line is a comment. A name with a suffix _s0 to _s3
// sets that slice alone; without it, all four. Names: vref, gain_hi, gain_lo, offset_hi,
// offset_lo, mu_hi, mu_lo, buf_offset, settle_tau, az_prev. benches/model/fit.py writes it.

module kniva_channel_model #(
    parameter real VREF       = 0.45,
    parameter real GAIN_HI    = 2.0e12,    // V/C, 1 / 0.5 pF
    parameter real GAIN_LO    = 0.125e12,  // V/C, 1 / 8 pF
    parameter real OFFSET_HI  = 0.0,       // V at the held output, zero charge
    parameter real OFFSET_LO  = 0.0,
    parameter real MU_HI      = 0.0,       // share of a frame's charge left on the detector
    parameter real MU_LO      = 0.0,
    parameter real BUF_OFFSET = 0.0,       // V, the flip's own step
    parameter real SETTLE_TAU = 3.0e-9,    // s, out into the 2 pF load
    parameter real AZ_PREV    = 0.0,       // share of the previous presentation left on sn
    parameter real STEP       = 0.25       // ns, out's update while it settles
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

  // -------------------------------------------------------------------------------------------
  // Phases
  // -------------------------------------------------------------------------------------------
  logic [3:0] smp, rst, grp, trk;
  logic az, fb;
  kniva_rotator u_rotator (
      .clk, .rst_n, .rng, .smp, .rst, .grp, .trk, .az, .fb, .held, .hrng, .valid);

  // -------------------------------------------------------------------------------------------
  // Parameters of each slice
  // -------------------------------------------------------------------------------------------
  real vref, buf_offset, settle_tau, az_prev;
  real gain[2][4], offset[2][4], mu[2][4];  // [range: 0 high, 1 low][slice]

  function automatic void set_param(input string name, input real value);
    string base;
    int    k, n;
    n    = name.len();
    base = name;
    k    = -1;
    if (n > 3 && name[n-3] == "_" && name[n-2] == "s" && name[n-1] >= "0" && name[n-1] <= "3")
    begin
      base = name.substr(0, n - 4);
      k    = name[n-1] - "0";
    end
    for (int s = 0; s < 4; s++)
      if (k < 0 || k == s) begin
        if (base == "gain_hi") gain[0][s] = value;
        else if (base == "gain_lo") gain[1][s] = value;
        else if (base == "offset_hi") offset[0][s] = value;
        else if (base == "offset_lo") offset[1][s] = value;
        else if (base == "mu_hi") mu[0][s] = value;
        else if (base == "mu_lo") mu[1][s] = value;
        else if (k >= 0) $fatal(1, "kniva_channel_model: %s has no value per slice", name);
      end
    if (k < 0) begin
      if (base == "vref") vref = value;
      else if (base == "buf_offset") buf_offset = value;
      else if (base == "settle_tau") settle_tau = value;
      else if (base == "az_prev") az_prev = value;
      else if (base != "gain_hi" && base != "gain_lo" && base != "offset_hi"
               && base != "offset_lo" && base != "mu_hi" && base != "mu_lo")
        $fatal(1, "kniva_channel_model: unknown parameter %s", name);
    end
  endfunction

  task automatic load(input string path);
    int    fd, got, line_no;
    string line, name, rest;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "kniva_channel_model: cannot open %s", path);
    line_no = 0;
    while (!$feof(fd)) begin
      line = "";
      got  = $fgets(line, fd);
      if (got == 0) break;
      line_no++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      name = "";
      got  = $sscanf(line, "%s %g %s", name, value, rest);
      if (got <= 0 || name == "") continue;
      if (got != 2) $fatal(1, "kniva_channel_model: %s:%0d: want 'name value'", path, line_no);
      set_param(name, value);
    end
    $fclose(fd);
  endtask

  string path;
  initial begin
    vref       = VREF;
    buf_offset = BUF_OFFSET;
    settle_tau = SETTLE_TAU;
    az_prev    = AZ_PREV;
    for (int s = 0; s < 4; s++) begin
      gain[0][s]   = GAIN_HI;
      gain[1][s]   = GAIN_LO;
      offset[0][s] = OFFSET_HI;
      offset[1][s] = OFFSET_LO;
      mu[0][s]     = MU_HI;
      mu[1][s]     = MU_LO;
    end
    if ($value$plusargs("kniva_model=%s", path)) load(path);
    if (!(settle_tau > 0)) $fatal(1, "kniva_channel_model: settle_tau must be positive");
  end

  // -------------------------------------------------------------------------------------------
  // Charge of each frame
  // -------------------------------------------------------------------------------------------
  // q_frame gathers iin from one input break to the next, so the gap's charge, which waits on
  // the detector, goes to the slice that samples next. A share mu of the frame is still on the
  // detector at the break and goes to the next slice as carry.
  real q_frame = 0.0, carry = 0.0, i_now = 0.0, t_now = 0.0;
  real v_held[4];  // held voltage of each slice, V
  int  sample_rng[4];

  task automatic integrate();
    q_frame += i_now * ($realtime - t_now) * 1e-9;
    t_now = $realtime;
    i_now = iin;
  endtask

  always @(iin) integrate();

  initial for (int s = 0; s < 4; s++) v_held[s] = VREF;

  for (genvar k = 0; k < 4; k++) begin : g_slice
    always @(negedge smp[k]) begin
      real q, share;
      int  r;
      integrate();
      r              = grp[k] ? 1 : 0;
      share          = mu[r][k];
      q              = (1.0 - share) * q_frame + carry;
      carry          = share * q_frame;
      q_frame        = 0.0;
      sample_rng[k]  = r;
      v_held[k]      = vref + offset[r][k] + gain[r][k] * q;
    end

    // charge taken while the slice is also in reset is emptied
    always @(negedge rst[k])
      if (smp[k]) begin
        integrate();
        q_frame = 0.0;
        carry   = 0.0;
      end
  end

  always @(negedge rst_n) begin
    integrate();
    q_frame = 0.0;
    carry   = 0.0;
  end

  // -------------------------------------------------------------------------------------------
  // Output buffer
  // -------------------------------------------------------------------------------------------
  // az takes out to vref; the flip at tick 4.5 takes it to the held slice's voltage, plus the
  // share az_prev of the previous presentation that the auto-zero left on sn.
  real out_from, out_to, t_start, last_shown = 0.0;
  initial begin
    out        = VREF;
    out_from   = VREF;
    out_to     = VREF;
    t_start    = 0.0;
  end

  always @(posedge az) begin
    out_from = out;
    out_to   = vref;
    t_start  = $realtime;
  end

  always @(posedge fb) begin
    real target;
    target     = v_held[held] + buf_offset + az_prev * (last_shown - vref);
    last_shown = target;
    out_from   = out;
    out_to     = target;
    t_start    = $realtime;
  end

  always @(negedge rst_n) last_shown = vref;

  always #(STEP) begin
    real x;
    x = ($realtime - t_start) * 1e-9 / settle_tau;
    out = (x > 40.0) ? out_to : out_to + (out_from - out_to) * $exp(-x);
  end

endmodule
