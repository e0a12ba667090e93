// =================================================================================================
// tb/boodle_ctrl_tb.sv: self-checking testbench of boodle_ctrl
// =================================================================================================
`timescale 1ns / 1ps

module boodle_ctrl_tb;
  logic        early = 0, pclk = 0, presetn = 1;
  logic        psel = 0, penable = 0, pwrite = 0;
  logic [3:0]  paddr = 0;
  logic [15:0] pwdata = 0;
  logic        retune_pin = 0;
  wire         clk_sar, restart;
  wire  [15:0] prdata;
  wire         pslverr;
  wire  [31:0] scode;
  wire  [1:0]  band;
  wire         track, oe, oe_clr, retune, lock, range_err;

  boodle_ctrl dut (.*);

  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  localparam logic [15:0] CTRL_RESET = 16'h3020;  // N 2, MAN_CODE 24
  localparam logic [3:0]  A_CTRL = 4'h0, A_STATUS = 4'h4, A_CODE = 4'h8, A_FREQ = 4'hC;

  // CTRL word
  function automatic logic [15:0] ctrl(input int mode, input int n = 2, input int mband = 0,
                                       input int mcode = 24, input bit rtn = 0, input bit rst = 0);
    return 16'((mcode << 9) | (mband << 7) | (n << 4) | (mode << 2) | (rtn << 1) | rst);
  endfunction

  // ------------------------------------------------------------------ input clock
  real period_ps = 1000.0;
  bit  ck_on = 1;
  logic ck = 0;
  always begin
    if (ck_on) begin
      #(period_ps / 2000.0) ck = ~ck;
    end else begin
      ck = 0;
      #0.1;
    end
  end
  int n_ck = 0;
  always @(posedge ck) n_ck++;

  // pclk: 100 MHz, asynchronous to ck
  initial begin
    #1.234;
    forever #5 pclk = ~pclk;
  end
  int n_pclk = 0;
  always @(posedge pclk) n_pclk++;

  // ------------------------------------------------------------------ TCTRL (behavioural block)
  bit   tc_hold = 0;   // holds TCTRL's sequencer in reset (the logic's reset is presetn)
  logic s1, s2, r1, r2, r3, h2, fl, started, p1, p2, p3, trk, q3n;
  wire  rstn_tc = presetn & ~tc_hold;
  wire  rise = r2 & ~r3;
  wire  go1 = s2 & ~rise & ~h2 & (p3 | (fl & ~r2) | ~started);
  always @(posedge ck or negedge rstn_tc) begin
    if (!rstn_tc) begin
      {s1, s2, r1, r2, r3, h2, fl, started, p1, p2, p3, trk} <= '0;
    end else begin
      s1 <= 1'b1;
      s2 <= s1;
      r1 <= retune;
      r2 <= r1;
      r3 <= r2;
      h2 <= rise;
      fl <= h2 | (fl & r2);
      started <= started | s2;
      p1 <= go1;
      p2 <= p1 & ~rise;
      p3 <= p2 & ~rise;
      trk <= go1 ? track : trk & ~rise;
    end
  end
  always @(negedge ck or negedge rstn_tc) begin
    if (!rstn_tc) q3n <= 1'b0;
    else q3n <= (p3 & ~rise) | fl;
  end
  assign #0.015 clk_sar = q3n;
  assign #0.015 restart = rise | h2 | fl;

  // ------------------------------------------------------------------ the line model
  real d_cell[4] = '{15.1, 27.4, 39.7, 52.1};  // ps per cell, band 0..3 (tt plan)
  real replica_ps = 125.0;
  real drift = 1.0;            // multiplies the line delay (temperature/supply drift)
  int  force_early = -1;       // -1: model; 0/1: forced decision (every step)
  int  force_verify_late = 0;  // 1: the verify steps read late

  function automatic int code_of(input logic [31:0] s);
    // scode[i] = 1 for i >= code
    for (int i = 0; i < 32; i++) if (s[i]) return i;
    return 32;
  endfunction

  function automatic bit is_therm(input logic [31:0] s);
    int c = code_of(s);
    return c < 32 && s == (32'hFFFF_FFFF << c);
  endfunction

  function automatic bit model_early(input int code, input int b);
    return (code + 1) * d_cell[b] * drift + replica_ps < period_ps;
  endfunction

  // decision edge
  int n_dec = 0;
  logic last_dec;
  always @(posedge ck) begin
    if (p1) begin
      n_dec++;
      if (force_early >= 0) early <= #0.03 force_early[0];
      else if (force_verify_late && dut.step_q == 4'd8) early <= #0.03 1'b0;
      else early <= #0.03 model_early(code_of(scode), band);
    end
  end

  // ------------------------------------------------------------------ event counters
  int n_cs = 0;          // clk_sar rising edges
  int n_rs_edges = 0;    // of them with restart high
  int n_restarts = 0;    // restart rises
  int n_oneshots = 0;    // one-shot restarts
  int since_restart = 0; // clk_sar edges since the last one with restart high
  int n_take_rs = 0;     // pclk requests that met a restart edge
  int lock_at = 0;
  always @(posedge clk_sar) begin
    n_cs++;
    if (restart) n_rs_edges++;
    if (restart && dut.take) n_take_rs++;
    since_restart <= restart ? 0 : since_restart + 1;
  end
  always @(posedge restart) n_restarts++;
  always @(posedge dut.oneshot_q) n_oneshots++;
  always @(posedge lock) #0.1 lock_at = since_restart;

  // ------------------------------------------------------------------ standing checks
  // oe with restart
  always @(posedge restart) #0.01 check(!oe, "oe falls with restart at once");
  // restart edge
  logic [31:0] scode_prev;
  logic        trk_prev = 0;
  always @(posedge clk_sar) begin
    bit rs;
    rs = restart;
    scode_prev <= scode;
    trk_prev   <= track;
    #0.05;
    check(is_therm(scode), $sformatf("scode %h is a thermometer code", scode));
    check(code_of(scode) == dut.code_q, "scode matches the binary code");
    if (trk_prev && track && !rs)
      check($countones(scode ^ scode_prev) <= 1, "at most one scode bit a step while tracking");
    if (rs)
      check(!lock && !track && !oe && band == 1 && code_of(scode) == 24,
            "restart edge: band search from band 1, code 24, lock, track and oe low");
  end
  // lock, range_err, oe_clr
  always @(lock or range_err) #0.001 check(!(lock && range_err),
                                          "lock and range_err exclude each other");
  always @(oe_clr or presetn or dut.nocl_q or dut.nc_ack_q or dut.nc_tgl_q)
    #0.001 check(oe_clr == (!presetn || (dut.nocl_q && dut.nc_ack_q != dut.nc_tgl_q &&
                                         !dut.ret_served)),
                 "oe_clr = reset or NO_CLOCK not served by a later restart");
  // quiet bus
  always @(posedge pclk) begin
    #0.05;
    if (!psel) check(prdata == 16'h0 && !pslverr, "prdata and pslverr low outside accesses");
  end

  // ------------------------------------------------------------------ APB
  task automatic apb_write(input logic [3:0] a, input logic [15:0] d, output bit err);
    @(posedge pclk);
    #0.1 psel = 1; pwrite = 1; paddr = a; pwdata = d; penable = 0;
    #1 check(!pslverr, "pslverr low in the setup phase");
    @(posedge pclk);
    #0.1 penable = 1;
    @(posedge pclk);
    err = pslverr;
    #0.1 psel = 0; penable = 0; pwrite = 0;
  endtask
  task automatic apb_read(input logic [3:0] a, output logic [15:0] d, output bit err);
    @(posedge pclk);
    #0.1 psel = 1; pwrite = 0; paddr = a; penable = 0;
    #1 check(!pslverr, "pslverr low in the setup phase");
    @(posedge pclk);
    #0.1 penable = 1;
    @(posedge pclk);
    d = prdata;
    err = pslverr;
    #0.1 psel = 0; penable = 0;
  endtask
  task automatic wr(input logic [3:0] a, input logic [15:0] d);
    bit e;
    apb_write(a, d, e);
    check(!e, $sformatf("write of %h to %h: no pslverr", d, a));
  endtask
  task automatic rd(input logic [3:0] a, output logic [15:0] d);
    bit e;
    apb_read(a, d, e);
    check(!e, $sformatf("read of %h: no pslverr", a));
  endtask

  // input cycles, -1 when t < 0
  function automatic real cycles(input real t, input real t0, input real f_ghz);
    return t > 0 ? (t - t0) * f_ghz : -1.0;
  endfunction

  // ------------------------------------------------------------------ bounded waits
  task automatic wait_ns(input real ns);
    #(ns);
  endtask
  task automatic wait_cs(input int k);  // k clk_sar edges, at most 40 ns each
    int target = n_cs + k;
    for (int i = 0; i < k * 400 && n_cs < target; i++) #0.1;
    #0.2;
  endtask
  // lock's rise, or -1
  task automatic wait_lock(input real max_ns, output real t);
    real t0 = $realtime;
    t = -1;
    while ($realtime - t0 < max_ns) begin
      if (lock) begin
        t = $realtime;
        break;
      end
      #0.05;
    end
  endtask

  // ------------------------------------------------------------------ scenarios
  task automatic reset_dut(input real f_ghz, input bit hold = 0);
    presetn = 0;
    tc_hold = hold;
    force_early = -1;
    force_verify_late = 0;
    drift = 1.0;
    retune_pin = 0;
    period_ps = 1000.0 / f_ghz;
    ck_on = 1;
    #0.7;
    check(oe_clr == 1, "oe_clr high under reset");
    check(band == 2'd1 && code_of(scode) == 24, "band 1, code 24 under reset");
    @(negedge ck);
    presetn = 1;
    #0.1 check(oe_clr == 0, "oe_clr low after reset");
  endtask

  // acquire
  task automatic acquire(output int n);
    n = 0;
    while (!lock && !range_err && n < 40) begin
      wait_cs(1);
      n++;
    end
  endtask

  // expected band and R (-1: none)
  task automatic expected(output int b, output int r);
    b = 0;
    while (b < 3 && model_early(24, b)) b++;
    r = -1;
    for (int k = 0; k < 32; k++) if (model_early(k, b)) r = k;
  endtask

  // 1. lock at f, the dither, STATUS and CODE
  task automatic expect_lock(input real f_ghz);
    int n, b, r;
    logic [15:0] st;
    logic decs[12];
    reset_dut(f_ghz);
    acquire(n);
    expected(b, r);
    if (r - 1 < 2 || r - 1 > 29) begin
      check(range_err && !lock, $sformatf("%.2f GHz: range_err expected", f_ghz));
      return;
    end
    check(lock, $sformatf("%.2f GHz: lock", f_ghz));
    check(n == 8, $sformatf("%.2f GHz: lock at the 8th clk_sar (got %0d)", f_ghz, n));
    check(band == b, $sformatf("%.2f GHz: band %0d (got %0d)", f_ghz, b, band));
    check(code_of(scode) == r, $sformatf("%.2f GHz: code R = %0d after the verify (got %0d)",
                                        f_ghz, r, code_of(scode)));
    check(track && oe, "track and oe high at lock");
    // dither R / R + 1
    for (int i = 0; i < 12; i++) begin
      wait_cs(1);
      decs[i] = dut.last_q;
      check(code_of(scode) == r || code_of(scode) == r + 1,
            $sformatf("%.2f GHz: dither within R, R + 1 (code %0d)", f_ghz, code_of(scode)));
      check(lock, "lock stays high while tracking");
    end
    for (int i = 1; i < 12; i++) check(decs[i] != decs[i-1], "tracking alternates");
    rd(A_STATUS, st);
    check(st == 16'h1000 || st == 16'h1001, $sformatf("STATUS %h: lock, track", st));
    check(st[0] == 1, "STATUS: LOCK");
    rd(A_CODE, st);
    check(st[6:5] == b, "CODE: band");
    check(st[4:0] == code_of(scode) || st[4:0] == code_of(scode) + 1 ||
          st[4:0] == code_of(scode) - 1, "CODE: code within one step");
    check(st[15:7] == 0, "CODE: reserved bits read 0");
  endtask

  // lock at f, or fail the check
  task automatic lock_at_f(input real f_ghz, input string what);
    int n;
    reset_dut(f_ghz);
    acquire(n);
    check(lock && n == 8, $sformatf("%s: lock at %.2f GHz at the 8th clk_sar (%0d)", what, f_ghz,
                                   n));
  endtask

  // relock after a restart
  task automatic expect_relock(input string what, input real max_ns = 200.0);
    real t;
    wait_lock(max_ns, t);
    #0.2 check(t > 0 && lock_at == 8,
               $sformatf("%s: relock at the 8th clk_sar after the restart edge (%0d)", what,
                         lock_at));
  endtask

  // level source held, input moved
  task automatic level_retune(input int src, input real hold_ns, input real f2, input string what);
    int cs0, rs0, ost0;
    real t0, t;
    bit e;
    cs0 = n_cs;
    rs0 = n_restarts;
    ost0 = n_oneshots;
    if (src == 0) retune_pin = 1;
    else apb_write(A_CTRL, ctrl(0, 2, 0, 24, 1), e);
    #0.1 check(retune, $sformatf("%s: retune rises with the level", what));
    wait_ns(hold_ns / 2);
    check(!lock && !oe && restart, $sformatf("%s: held flush: lock and oe low, restart high",
                                              what));
    check(dut.step_q == 4'd1 && since_restart == 0, $sformatf(
          "%s: the flush's clk_sar edge came, at which the logic restarted", what));
    cs0 = n_cs;
    period_ps = 1000.0 / f2;
    wait_ns(hold_ns / 2);
    check(n_cs == cs0, $sformatf("%s: no clk_sar edge while held (%0d)", what, n_cs - cs0));
    check(!dut.nocl_q, $sformatf("%s: no NO_CLOCK while retune is held", what));
    if (src == 0) retune_pin = 0;
    else apb_write(A_CTRL, ctrl(0), e);
    t0 = $realtime;
    #0.1 check(!retune, $sformatf("%s: retune falls with the level", what));
    wait_lock(200.0, t);
    #0.2;
    check(t > 0 && cycles(t, t0, 1000.0 / period_ps) <= 30.0,
          $sformatf("%s: relock %.2f cycles from the level's fall (at most 30)", what,
                    cycles(t, t0, 1000.0 / period_ps)));
    check(lock_at == 8, $sformatf("%s: relock at the 8th clk_sar after the restart edge (%0d)",
                                  what, lock_at));
    check(n_restarts == rs0 + 1 && n_oneshots == ost0,
          $sformatf("%s: one restart, no one-shot (%0d, %0d)", what, n_restarts - rs0,
                    n_oneshots - ost0));
    $display("# %s: relock %.2f cycles after the level's fall at %.2f GHz", what,
             cycles(t, t0, 1000.0 / period_ps), 1000.0 / period_ps);
  endtask

  // steps between code changes
  int gaps[64];
  int n_gaps;
  task automatic change_gaps(input int k);
    int c0, last;
    n_gaps = 0;
    c0 = code_of(scode);
    last = -1;
    for (int i = 0; i < k; i++) begin
      wait_cs(1);
      if (code_of(scode) != c0) begin
        check(code_of(scode) == c0 + 1 || code_of(scode) == c0 - 1, "a code update moves by one");
        if (last >= 0 && n_gaps < 64) begin
          gaps[n_gaps] = i - last;
          n_gaps++;
        end
        last = i;
        c0 = code_of(scode);
      end
    end
  endtask

  // mode held quiet
  task automatic hold_quiet(input real us, input string what);
    int rs0, ost0;
    logic [15:0] st;
    rs0 = n_restarts;
    ost0 = n_oneshots;
    for (int i = 0; i < int'(us * 10); i++) begin
      wait_ns(100.0);
      if (!lock) break;
    end
    check(lock && n_restarts == rs0 && n_oneshots == ost0,
          $sformatf("%s: held %.1f us, lock stays, no restart (%0d restarts)", what, us,
                    n_restarts - rs0));
    rd(A_STATUS, st);
    check(st[11:8] == 0, $sformatf("%s: LOL_COUNT 0 (%0d)", what, st[11:8]));
  endtask

  initial begin
    logic [15:0] v;
    bit e;
    int n, r0, b0, c0, cs0, rs0, ost0, k;
    real t, t0, f;
    logic [3:0] a;

    // ================================================================ 1. lock over the range
    for (real f = 1.0; f <= 2.0001; f += 0.05) expect_lock(f);

    // ================================================================ 2. range errors
    reset_dut(0.5);   // too slow: band 3 saturates, F = 30
    acquire(n);
    check(range_err && !lock && band == 3, "0.5 GHz: range_err in band 3");
    check(dut.bfail_q && !dut.vfail2_q, "0.5 GHz: BAND_FAIL");
    check(n == 7, $sformatf("range_err at the 7th clk_sar (got %0d)", n));
    wait_cs(6);
    check(range_err && !lock && !track && !oe, "halts in the error state");
    rd(A_STATUS, v);
    check(v[2] && v[5] && !v[3] && !v[0] && !v[1], $sformatf(
          "STATUS %h: range_err, BAND_FAIL, not acquiring", v));
    wait_ns(5400.0);  // the first window after reset is not judged; the second is
    rd(A_STATUS, v);
    check(v[2] && v[3] && v[5] && !v[4], $sformatf(
          "STATUS %h: too slow, band search failed (R4)", v));
    rd(A_FREQ, v);
    check(v >= 425 && v <= 428, $sformatf("FREQ at 0.5 GHz: %0d (426.7)", v));

    reset_dut(7.0);   // too fast: band 0, F below 2
    acquire(n);
    check(range_err && !lock && band == 0 && dut.bfail_q, "7 GHz: range_err, BAND_FAIL, band 0");
    wait_ns(5400.0);
    rd(A_STATUS, v);
    check(v[2] && v[4] && v[5] && !v[3], $sformatf("STATUS %h: too fast, band search failed", v));
    // back inside the window
    rs0 = n_restarts;
    period_ps = 1000.0 / 1.5;
    wait_lock(8000.0, t);
    check(t > 0 && n_restarts == rs0 + 1, "7 -> 1.5 GHz: a count back in the window restarts");
    #0.2 check(lock_at == 8, $sformatf("relock at the 8th clk_sar after it (%0d)", lock_at));
    rd(A_STATUS, v);
    check(v == 16'h1001, $sformatf("STATUS %h: lock, track, no error", v));

    // ================================================================ 3. verify
    reset_dut(1.0);
    force_verify_late = 1;
    acquire(n);
    check(range_err && dut.vfail2_q && !dut.bfail_q, "two failed verifies: VERIFY_FAIL");
    check(n == 16, $sformatf("second verify at the 16th clk_sar (got %0d)", n));
    rd(A_STATUS, v);
    check(v[2] && v[6] && !v[5], $sformatf("STATUS %h: range_err, VERIFY_FAIL", v));
    reset_dut(1.0);
    force_verify_late = 1;
    wait_cs(8);
    check(!lock && !range_err && band == 1 && code_of(scode) == 24,
          "a failed verify restarts band search");
    force_verify_late = 0;
    acquire(n);
    check(lock && n == 8, "locks after one failed verify");

    // 2.0 -> 1.0 GHz after band search
    reset_dut(2.0);
    for (k = 0; k < 6 && dut.step_q != 4'd3; k++) wait_cs(1);
    check(dut.step_q == 4'd3 && band == 0, $sformatf(
          "2.0 GHz: band search done in band 0 (step %0d, band %0d)", dut.step_q, band));
    period_ps = 1000.0;
    acquire(n);
    expected(b0, c0);
    check(lock && !range_err && !dut.bfail_q, $sformatf(
          "2.0 -> 1.0 GHz after band search: lock, no BAND_FAIL (lock %b, range_err %b)", lock,
          range_err));
    check(n == 13 && band == b0 && code_of(scode) == c0, $sformatf(
          "2.0 -> 1.0 GHz: lock at the 13th clk_sar after band search (%0d), band %0d code %0d %s",
          n, b0, c0, $sformatf("(%0d, %0d)", band, code_of(scode))));

    // ================================================================ 4. loss of lock
    lock_at_f(1.0, "loss of lock");
    rs0 = n_restarts;
    force_early = 1;
    n = 0;
    while (lock && n < 20) begin wait_cs(1); n++; end
    check(!lock && retune, "4 equal updates right after lock: lock falls and retune rises");
    check(n == 3, $sformatf({"MODE 0 right after lock: lock lost at the 3rd tracking decision ",
                             "after the verify, the 4th equal update (got %0d)"}, n));
    check(!oe, "oe falls with the loss of lock");
    force_early = -1;
    cs0 = n_cs;
    wait_cs(1);
    check(!retune && restart && n_cs == cs0 + 1,
          "the loss-of-lock one-shot ends at the next clk_sar, the flush's");
    expect_relock("loss of lock");
    rd(A_STATUS, v);
    check(v[11:8] == 1, $sformatf("LOL_COUNT 1 (%0d)", v[11:8]));
    wr(A_STATUS, 16'hFFFF);
    rd(A_STATUS, v);
    check(v[11:8] == 0 && v[0], $sformatf("a write to STATUS clears LOL_COUNT only (%h)", v));
    // eight equal updates later
    lock_at_f(1.0, "loss of lock, later");
    wait_cs(8);
    for (k = 0; k < 4 && dut.last_q; k++) wait_cs(1);  // the last update down: a new run
    force_early = 1;
    n = 0;
    while (lock && n < 20) begin wait_cs(1); n++; end
    check(!lock && n == 8, $sformatf(
          "after the first four updates: lock lost at the 8th equal update (got %0d)", n));
    force_early = -1;
    expect_relock("loss of lock, later");

    // code pushed past 31 and 0
    lock_at_f(1.02, "push past 31");
    r0 = code_of(scode);
    while (drift > 0.70) begin
      @(negedge clk_sar);
      drift = drift - 0.01;
      check(lock, "tracks a slow drift");
    end
    wait_cs(4);
    check(lock && code_of(scode) >= 28, $sformatf("drifted to code %0d", code_of(scode)));
    drift = 0.5;
    n = 0;
    while (lock && n < 40) begin wait_cs(1); n++; end
    check(!lock && retune && code_of(scode) == 31 && n <= 4, $sformatf(
          "code pushed past 31: loss of lock (from %0d, at %0d after %0d steps)", r0,
          code_of(scode), n));
    lock_at_f(1.95, "push past 0");
    r0 = code_of(scode);
    while (drift < 10.0) begin
      @(negedge clk_sar);
      drift = drift * 1.04;
      check(lock, "tracks a slow drift");
    end
    wait_cs(4);
    check(lock && code_of(scode) <= 1, $sformatf("drifted to code %0d", code_of(scode)));
    drift = 30.0;
    n = 0;
    while (lock && n < 40) begin wait_cs(1); n++; end
    check(!lock && retune && code_of(scode) == 0 && n <= 3, $sformatf(
          "code pushed past 0: loss of lock (from %0d, at %0d after %0d steps)", r0,
          code_of(scode), n));

    // ================================================================ 5. register restart sources
    // CTRL.RESTART
    lock_at_f(1.5, "CTRL.RESTART");
    ost0 = n_oneshots;
    rs0 = n_restarts;
    wr(A_CTRL, ctrl(0, 2, 0, 24, 0, 1));
    rd(A_CTRL, v);
    check(v == CTRL_RESET, $sformatf("CTRL %h: RESTART reads 0", v));
    wait_cs(4);
    check(n_oneshots == ost0 + 1, "CTRL.RESTART: one one-shot");
    expect_relock("CTRL.RESTART");
    check(n_restarts == rs0 + 1, "CTRL.RESTART: one restart");
    // CTRL.RETUNE
    level_retune(1, 1000.0, 1.8, "CTRL.RETUNE");

    // ================================================================ 6. registers
    // reset values
    reset_dut(1.0, 1);
    retune_pin = 1;
    rd(A_CTRL, v);
    check(v == CTRL_RESET, $sformatf("CTRL resets to %h (%h)", CTRL_RESET, v));
    rd(A_STATUS, v);
    check(v == 16'h0002, $sformatf("STATUS after reset: acquiring (%h)", v));
    rd(A_CODE, v);
    check(v == 16'h0038, $sformatf("CODE resets to band 1, code 24 (%h)", v));
    rd(A_FREQ, v);
    check(v == 16'h0000, $sformatf("FREQ resets to 0 (%h)", v));
    // CTRL fields
    wr(A_CTRL, 16'hFFFE);
    rd(A_CTRL, v);
    check(v == 16'h3FFE, $sformatf("CTRL: every field read back, reserved 0 (%h)", v));
    wr(A_CTRL, ctrl(1, 0, 2, 7));
    rd(A_CTRL, v);
    check(v == ctrl(1, 1, 2, 7), $sformatf("CTRL: N = 0 reads 1 (%h)", v));
    wr(A_CTRL, CTRL_RESET);
    // read-only and unmapped writes
    ost0 = n_oneshots;
    for (int i = 0; i < 16; i++) begin
      a = i[3:0];
      apb_read(a, v, e);
      if (a == A_CTRL || a == A_STATUS || a == A_CODE || a == A_FREQ) begin
        check(!e, $sformatf("read of %h: no pslverr", a));
      end else begin
        check(e && v == 0, $sformatf("read of unmapped %h: pslverr, reads 0 (%b, %h)", a, e, v));
      end
      if (a != A_CTRL && a != A_STATUS) begin
        apb_write(a, 16'hFFFF, e);
        check(e, $sformatf("write to %h (read-only or unmapped): pslverr", a));
      end
    end
    rd(A_CTRL, v);
    check(v == CTRL_RESET, $sformatf("CTRL unchanged by the bad writes (%h)", v));
    rd(A_CODE, v);
    check(v == 16'h0038, $sformatf("CODE unchanged (%h)", v));
    rd(A_FREQ, v);
    check(v == 16'h0000, $sformatf("FREQ unchanged (%h)", v));
    check(n_oneshots == ost0 && !dut.rq_q && !dut.pend_q, "no restart requested by bad writes");
    retune_pin = 0;
    tc_hold = 0;
    acquire(n);
    check(lock && n == 8, "locks after the register tests");

    // LOL_COUNT saturates at 15
    for (int i = 0; i < 17; i++) begin
      force_early = 1;
      k = 0;
      while (lock && k < 20) begin wait_cs(1); k++; end
      force_early = -1;
      wait_lock(200.0, t);
    end
    rd(A_STATUS, v);
    check(v[11:8] == 15, $sformatf("LOL_COUNT saturates at 15 (%0d)", v[11:8]));
    wr(A_STATUS, 16'h0000);
    rd(A_STATUS, v);
    check(v[11:8] == 0, "LOL_COUNT cleared by a write of 0");

    // ================================================================ 7. modes
    // MODE 1: an update every 2^N decisions
    lock_at_f(1.0, "MODE 1");
    wr(A_CTRL, ctrl(1, 2));
    wait_cs(8);
    change_gaps(60);
    check(n_gaps >= 10, $sformatf("MODE 1, N 2: %0d code updates in 60 steps", n_gaps));
    for (int i = 0; i < n_gaps; i++)
      check(gaps[i] == 4, $sformatf("MODE 1, N 2: a move every 4 decisions (%0d)", gaps[i]));
    wr(A_CTRL, ctrl(1, 0));
    wait_cs(8);
    change_gaps(30);
    check(n_gaps >= 10, "MODE 1, N 0 (as 1): code updates");
    for (int i = 0; i < n_gaps; i++)
      check(gaps[i] == 2, $sformatf("MODE 1, N 1: a move every 2 decisions (%0d)", gaps[i]));
    wr(A_CTRL, ctrl(1, 7));
    wait_cs(8);
    change_gaps(300);
    check(n_gaps >= 1, "MODE 1, N 7: code updates");
    for (int i = 0; i < n_gaps; i++)
      check(gaps[i] == 128, $sformatf("MODE 1, N 7: a move every 128 decisions (%0d)", gaps[i]));
    // MODE 1 loss of lock
    wr(A_CTRL, ctrl(1, 2));
    wait_cs(8);
    c0 = code_of(scode);
    force_early = 1;
    n = 0;
    while (lock && n < 60) begin wait_cs(1); n++; end
    force_early = -1;
    check(!lock && n >= 25 && n <= 36, $sformatf(
          "MODE 1, N 2: loss of lock after 8 equal updates (%0d decisions, code %0d -> %0d)", n,
          c0, code_of(scode)));
    $display("# MODE 1, N 2, all early: loss of lock after %0d decisions, code %0d -> %0d", n, c0,
             code_of(scode));
    expect_relock("MODE 1 loss of lock");
    wr(A_CTRL, CTRL_RESET);

    // MODE 2 with drift
    lock_at_f(1.0, "MODE 2");
    wr(A_CTRL, ctrl(2));
    wait_cs(4);
    c0 = code_of(scode);
    drift = 0.93;
    cs0 = n_cs;
    k = 0;
    for (int i = 0; i < 60; i++) begin
      wait_cs(1);
      if (code_of(scode) != c0) k++;
    end
    check(k == 0 && lock, $sformatf("MODE 2: the code stays at %0d over 60 steps (%0d moves)", c0,
                                    k));
    drift = 1.0;
    wr(A_CTRL, CTRL_RESET);
    wait_cs(8);
    check(lock && (code_of(scode) == c0 || code_of(scode) == c0 - 1 ||
                   code_of(scode) == c0 + 1), "MODE 0 again: tracking resumes");

    // MODE 3 push runs
    for (int dir = -1; dir <= 1; dir += 2) begin
      lock_at_f(1.0, "MODE 3 push");
      r0 = code_of(scode);
      b0 = band;
      c0 = r0 + 3 * dir;
      wr(A_CTRL, ctrl(3, 2, b0, c0));
      k = 0;
      for (int i = 0; i < 12 && code_of(scode) != c0; i++) begin
        wait_cs(1);
        k++;
      end
      check(code_of(scode) == c0 && lock && track && oe,
            $sformatf("MODE 3: the code walks to %0d (at %0d), lock, track, oe stay", c0,
                      code_of(scode)));
      wait_cs(20);
      check(code_of(scode) == c0 && band == b0 && lock, "MODE 3: the manual code holds");
      wr(A_CTRL, CTRL_RESET);
      wait_cs(10);
      k = code_of(scode);
      check(lock && (k == r0 || k == r0 + 1 || k == r0 - 1 || k == r0 + 2),
            $sformatf("push %0d: released, the loop returns to R = %0d (code %0d)", 3 * dir, r0,
                      k));
      change_gaps(12);
      for (int i = 0; i < n_gaps; i++) check(gaps[i] == 1, "push: then alternates");
      check(lock, "push: lock stays");
    end
    // MODE 3 band load while tracking
    lock_at_f(1.0, "MODE 3 band");
    c0 = code_of(scode);
    wr(A_CTRL, ctrl(3, 2, 3, c0));
    for (k = 0; k < 12 && oe; k++) wait_cs(1);
    r0 = code_of(scode);
    check(!oe && band != 3 && track && lock, "MODE 3 band: oe falls first, band held, lock stays");
    wait_cs(1);
    check(!oe && band == 3 && !track && lock && code_of(scode) == c0,
          "MODE 3 band: a step later band and MAN_CODE load with track low");
    wait_cs(1);
    check(!oe && band == 3 && track && lock && code_of(scode) == c0,
          "MODE 3 band: then track rises, oe still low");
    wait_cs(1);
    check(oe && band == 3 && track && lock && code_of(scode) == c0,
          "MODE 3 band: then oe rises, band and code held");
    wr(A_CTRL, CTRL_RESET);
    wait_ns(300.0);

    // bring-up: MODE 3 from a halt
    reset_dut(0.5);
    acquire(n);
    check(range_err && dut.bfail_q, "bring-up: BAND_FAIL at 0.5 GHz");
    wr(A_CTRL, ctrl(3, 2, 2, 10));
    wait_cs(6);
    check(code_of(scode) == 10 && band == 2 && track && oe && !lock,
          "bring-up from a halt: MAN_CODE and MAN_BAND loaded, track and oe high, lock low");
    wr(A_CTRL, ctrl(3, 2, 2, 13));
    wait_cs(10);
    check(code_of(scode) == 13, "bring-up: a new MAN_CODE is walked to, one step a clk_sar");
    rs0 = n_restarts;
    period_ps = 1000.0 / 1.2;
    wr(A_CTRL, CTRL_RESET);
    wait_lock(400.0, t);
    check(t > 0 && n_restarts == rs0 + 1, "bring-up: leaving MODE 3 unlocked restarts and locks");
    // bring-up: MODE 3 with RESTART in one write
    rs0 = n_restarts;
    wr(A_CTRL, ctrl(3, 2, 1, 20, 0, 1));
    wait_cs(12);
    check(n_restarts == rs0 + 1 && code_of(scode) == 20 && band == 1 && track && oe && !lock &&
          dut.step_q == 4'd12, "MODE 3 with RESTART: manual after the restart, lock low");
    wr(A_CTRL, CTRL_RESET);
    wait_lock(400.0, t);
    check(t > 0, "released from MODE 3: locks");

    // ================================================================ 8. monitors
    // FREQ: f / 3 * 256 * 10 ns, +-2 counts
    for (int i = 0; i < 3; i++) begin
      f = 1.0 + 0.5 * i;
      lock_at_f(f, "FREQ");
      wait_ns(5300.0);
      rd(A_FREQ, v);
      check(v >= $floor(f * 1e9 / 3 * 2.56e-6) - 2 && v <= $ceil(f * 1e9 / 3 * 2.56e-6) + 2,
            $sformatf("FREQ at %.1f GHz: %0d (%.1f)", f, v, f * 1e9 / 3 * 2.56e-6));
      check(lock, "no restart while the frequency stands still");
    end
    // locked out of the window
    lock_at_f(0.9, "0.9 GHz");
    check(lock, "0.9 GHz: the line locks (band 2)");
    wait_ns(5400.0);
    check(!lock && range_err && dut.lock_q, "0.9 GHz: lock low, range_err (monitor)");
    rd(A_STATUS, v);
    check(v[2] && v[3] && !v[0] && !v[5], $sformatf("STATUS %h: TOO_SLOW", v));
    rs0 = n_restarts;
    period_ps = 1000.0 / 1.2;
    wait_lock(8000.0, t);
    check(t > 0 && n_restarts == rs0 + 1 && !range_err, "0.9 -> 1.2 GHz: restart and lock");
    lock_at_f(2.1, "2.1 GHz");
    wait_ns(5400.0);
    check(!lock && range_err && dut.lock_q, "2.1 GHz: lock low, range_err (monitor)");
    rd(A_STATUS, v);
    check(v[2] && v[4] && !v[0], $sformatf("STATUS %h: TOO_FAST", v));

    // 3 % rule
    lock_at_f(1.5, "3 % rule");
    wr(A_STATUS, 16'h0);
    wait_ns(5400.0);    // the reference: the first clean window after lock
    rs0 = n_restarts;
    ost0 = n_oneshots;
    period_ps = 1000.0 / (1.5 * 1.04);
    wait_ns(8000.0);
    check(n_oneshots == ost0 + 1 && n_restarts == rs0 + 1 && lock,
          $sformatf("a 4 %% step restarts once and relocks (%0d restarts)", n_restarts - rs0));
    rd(A_STATUS, v);
    check(v[11:8] == 1, $sformatf("the 4 %% step counts as a loss of lock (%0d)", v[11:8]));
    wait_ns(8000.0);
    check(n_restarts == rs0 + 1, "no further restart at the new frequency");
    rs0 = n_restarts;
    period_ps = 1000.0 / (1.5 * 1.04 * 1.02);
    wait_ns(8000.0);
    check(n_restarts == rs0 && lock, "a 2 % step does not restart");
    period_ps = 1000.0 / (1.5 * 1.04 * 0.95);
    wait_ns(8000.0);
    check(n_restarts == rs0 + 1 && lock, "a 5 % step down restarts");

    // stopped clock
    lock_at_f(1.5, "stopped clock");
    wr(A_STATUS, 16'h0);
    wait_cs(3);
    #0.7 ck_on = 0;
    k = n_pclk;
    while (!dut.nocl_q && n_pclk - k < 100) @(posedge pclk);
    #0.1;
    check(n_pclk - k >= 16 && n_pclk - k <= 64, $sformatf(
          "NO_CLOCK %0d pclk cycles after the clock stopped (16 to 64)", n_pclk - k));
    $display("# NO_CLOCK %0d pclk cycles after the clock stopped", n_pclk - k);
    check(!lock && range_err && oe_clr, "NO_CLOCK: lock low, range_err and oe_clr high at once");
    rd(A_STATUS, v);
    check(v[7] && v[2] && !v[0] && v[11:8] == 0, $sformatf(
          "STATUS %h: NO_CLOCK, range_err; the loss of lock is counted at the return", v));
    wait_ns(2000.0);
    check(dut.nocl_q && !lock, "NO_CLOCK holds while the clock is stopped");
    rs0 = n_restarts;
    period_ps = 1000.0 / 1.8;
    ck_on = 1;
    t0 = $realtime;
    wait_lock(400.0, t);
    #0.2;
    check(t > 0 && n_restarts == rs0 + 1 && lock_at == 8,
          $sformatf("clock back at 1.8 GHz: one restart, relock at the 8th clk_sar (%0d)",
                    lock_at));
    $display("# clock back at 1.8 GHz: lock %.1f cycles after its first edge", cycles(t, t0, 1.8));
    rd(A_STATUS, v);
    check(v[11:8] == 1, $sformatf("STATUS %h: the return taken while locked is a loss of lock", v));
    wait_ns(200.0);
    check(!dut.nocl_q && !oe_clr && !range_err && lock, "NO_CLOCK clears after the restart");
    // bring-up with no clock
    reset_dut(1.0);
    ck_on = 0;
    wait_ns(400.0);
    check(dut.nocl_q && range_err && !lock, "bring-up with no clock: NO_CLOCK");
    ck_on = 1;
    wait_lock(600.0, t);
    check(t > 0 && !range_err, "bring-up: the clock starts, the loop locks");

    // ================================================================ 9. pin retune
    lock_at_f(2.0, "pin");
    wr(A_STATUS, 16'h0);
    level_retune(0, 200.0, 1.2, "retune_pin 2.0 -> 1.2 GHz");
    wait_ns(8000.0);
    rd(A_STATUS, v);
    check(v[11:8] == 0 && lock, $sformatf(
          "after an announced change: no monitor restart, LOL_COUNT 0 (%0d)", v[11:8]));
    lock_at_f(1.2, "pin");
    level_retune(0, 200.0, 2.0, "retune_pin 1.2 -> 2.0 GHz");

    // ================================================================ 10. sources held together
    // levels inside levels
    lock_at_f(1.5, "T3");
    rs0 = n_restarts;
    retune_pin = 1;
    wait_ns(100.0);
    wr(A_CTRL, ctrl(0, 2, 0, 24, 1));
    wait_ns(100.0);
    wr(A_CTRL, CTRL_RESET);
    wait_ns(100.0);
    check(retune && !lock, "T3: the pin still holds retune");
    retune_pin = 0;
    t0 = $realtime;
    #0.1 check(!retune, "T3: retune falls with the last level");
    wait_lock(200.0, t);
    check(t > 0 && cycles(t, t0, 1.5) <= 30.0 && n_restarts == rs0 + 1,
          $sformatf("T3: relock %.2f cycles after the pin's fall, one restart",
                    cycles(t, t0, 1.5)));
    rs0 = n_restarts;
    wr(A_CTRL, ctrl(0, 2, 0, 24, 1));
    wait_ns(100.0);
    retune_pin = 1;
    wait_ns(50.0);
    retune_pin = 0;
    wait_ns(100.0);
    check(retune && !lock, "T3: CTRL.RETUNE still holds retune");
    wr(A_CTRL, CTRL_RESET);
    wait_lock(200.0, t);
    check(t > 0 && n_restarts == rs0 + 1, "T3: relock after CTRL.RETUNE's fall, one restart");
    // one-shot at the flush edge
    lock_at_f(1.5, "T3 one-shot");
    rs0 = n_restarts;
    c0 = n_take_rs;
    wr(A_CTRL, ctrl(0, 2, 0, 24, 0, 1));
    // The pin rises just after the request's second synchroniser flop, so that the flush's
    // clk_sar edge takes the request with restart high.
    k = 0;
    while (!dut.rq_s2 && k < 1000) begin #0.05; k++; end
    #0.05 retune_pin = 1;
    wait_ns(200.0);
    check(n_take_rs == c0 + 1 && !lock, "T3: the request met the held flush's clk_sar edge");
    retune_pin = 0;
    t0 = $realtime;
    #0.1 check(!retune, "T3: retune falls with the pin (no one-shot left high)");
    wait_lock(300.0, t);
    check(t > 0 && cycles(t, t0, 1.5) <= 30.0, $sformatf(
          "T3: relock %.2f cycles after the pin's fall with a one-shot at the flush edge",
          cycles(t, t0, 1.5)));
    wait_ns(200.0);
    check(lock && n_restarts == rs0 + 1, $sformatf("T3: one restart served both (%0d)",
                                                   n_restarts - rs0));
    // long pin hold, no NO_CLOCK
    lock_at_f(1.5, "T3 long pin");
    level_retune(0, 2000.0, 1.5, "retune_pin held 2 us");

    // ================================================================ 11. modes held
    lock_at_f(1.0, "T4 MODE 1");
    wr(A_STATUS, 16'h0);
    wr(A_CTRL, ctrl(1, 2));
    hold_quiet(10.0, "T4 MODE 1, N 2");
    wr(A_CTRL, ctrl(1, 7));
    hold_quiet(10.0, "T4 MODE 1, N 7");
    wr(A_CTRL, ctrl(2));
    hold_quiet(10.0, "T4 MODE 2");
    r0 = code_of(scode);
    wr(A_CTRL, ctrl(3, 2, band, r0 + 3));
    hold_quiet(10.0, "T4 MODE 3, code + 3");
    wr(A_CTRL, ctrl(3, 2, band, r0 - 3));
    hold_quiet(10.0, "T4 MODE 3, code - 3");
    wr(A_CTRL, CTRL_RESET);
    wait_cs(20);
    check(lock, "T4: back to MODE 0, locked");

    // ============================================================ 12. short pulse, stopped clock
    // pin pulse between pclk edges
    lock_at_f(1.0, "U1");
    wait_ns(7800.0);
    wr(A_STATUS, 16'h0);
    rs0 = n_restarts;
    @(posedge pclk);
    #2 retune_pin = 1;
    #1.5 period_ps = 1000.0 / 1.5;
    #1.5 retune_pin = 0;
    for (k = 0; k < 100 && n_restarts == rs0; k++) #1;
    check(n_restarts == rs0 + 1, "U1: a 3 ns pin pulse restarts the loop");
    wait_lock(200.0, t);
    check(t > 0, "U1: relock at 1.5 GHz");
    rs0 = n_restarts;
    wait_ns(7800.0);
    rd(A_STATUS, v);
    check(lock && n_restarts == rs0 && v[11:8] == 0, $sformatf(
          "U1: no restart and LOL_COUNT 0 over three windows after the relock (%0d, %0d)",
          n_restarts - rs0, v[11:8]));
    // clock stopped near a window's end
    lock_at_f(1.0, "U2");
    wait_ns(7800.0);
    while (dut.wcnt_q != 8'd250) @(posedge pclk);
    ck_on = 0;
    wait_ns(1000.0);
    rd(A_STATUS, v);
    check(v[7] && !v[3], $sformatf("U2: NO_CLOCK and no TOO_SLOW while stopped (STATUS %h)", v));
    rs0 = n_restarts;
    ck_on = 1;
    for (k = 0; k < 200 && !lock; k++) #1;
    check(lock && n_restarts == rs0 + 1, "U2: the return's restart and a relock");
    rs0 = n_restarts;
    wait_ns(5200.0);
    rd(A_STATUS, v);
    check(lock && n_restarts == rs0 && v[2:0] == 3'b001, $sformatf(
          "U2: no second restart, locked, no range error over two windows (STATUS %h)", v));
    // presetn before the clock: TCTRL here makes no release flush, cocotb tests it

    $display("boodle_ctrl_tb: %0d passed, %0d failed", passed, failed);
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    if (failed != 0) $fatal(1, "boodle_ctrl_tb failed");
    $finish;
  end

  initial begin
    #2000000;
    $display("FAIL: time-out");
    $display("checks = %0d", passed + failed + 1);
    $display("failures = %0d", failed + 1);
    $fatal(1, "boodle_ctrl_tb: time-out");
  end
endmodule
