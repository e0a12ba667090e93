// Self-checking testbench of boodle_ctrl at the step level (Icarus):
//   iverilog -g2012 -o build/rtl/boodle_ctrl_tb.vvp -s boodle_ctrl_tb rtl/boodle_ctrl.sv tb/boodle_ctrl_tb.sv
//   vvp -n build/rtl/boodle_ctrl_tb.vvp
// A line model answers each step: early = (code + 1) * d[band] + replica < T, with the plan's
// per-cell delays at tt (architecture, "Delay plan") and TCTRL's restart emulated (retune -> restart
// over one clk_sar edge). It checks the band search, the SAR, F = R - 1, the verify step, lock at the
// eighth clk_sar, the tracking dither, one scode bit a tracking step, loss of lock by 8 equal
// decisions and by the code pushed past 31 or 0, the range errors and their kinds, a failed verify
// (once: reacquire; twice: range_err), oe and oe_clr, and the APB registers.
// Ends with "N passed, M failed" and the figures "checks = N", "failures = M"; exits non-zero on
// any failure.
`timescale 1ns / 1ps

module boodle_ctrl_tb;
  logic        clk_sar = 0, restart = 0, early = 0, pclk = 0, presetn = 1;
  logic        psel = 0, penable = 0, pwrite = 0;
  logic [3:0]  paddr = 0;
  logic [15:0] pwdata = 0;
  logic        retune_pin = 0;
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

  // ------------------------------------------------------------------ the line model
  real d_cell[4] = '{15.1, 27.4, 39.7, 52.1};  // ps per cell, band 0..3 (tt plan)
  real replica_ps = 125.0;
  real period_ps = 1000.0;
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

  // early for the step that the current code and band launch: set while the logic's outputs are
  // steady (between clk_sar edges), taken by the logic at the next rising clk_sar.
  always @(negedge clk_sar) begin
    if (force_early >= 0) early <= force_early[0];
    else if (force_verify_late && dut.step_q == 4'd8) early <= 1'b0;
    else early <= model_early(code_of(scode), band);
  end

  // clk_sar: one rising edge a 3 ns step (1 GHz input)
  always #1.5 clk_sar = ~clk_sar;
  // pclk asynchronous to it
  always #5.137 pclk = ~pclk;

  // TCTRL's restart: a rising retune is synchronised (2 cycles), the counter is held (2 cycles),
  // then the flush cycle carries one clk_sar edge with restart high.
  int restarts = 0;
  always @(posedge retune) begin
    #4.2;
    restart = 1;
    #0.01 check(!oe, "oe falls with restart at once");
    @(posedge clk_sar);
    #0.2 check(!lock && !track && band == 1 && code_of(scode) == 24,
               "restart: band search from band 1, code 24");
    #0.8;
    restart = 0;
    restarts++;
  end

  // clk_sar edges since the last restart edge (the restart edge itself counts 0)
  int since_restart = 0;
  always @(posedge clk_sar) since_restart <= restart ? 0 : since_restart + 1;
  int lock_at = 0;
  always @(posedge lock) #0.1 lock_at = since_restart;

  // ------------------------------------------------------------------ per-step checks
  logic [31:0] scode_prev;
  int          code_prev;
  logic        was_tracking = 0;
  always @(posedge clk_sar) begin
    scode_prev   <= scode;
    was_tracking <= track && lock;
    #0.5;
    check(is_therm(scode), $sformatf("scode %h is a thermometer code", scode));
    check(code_of(scode) == dut.code_q, "scode matches the binary code");
    if (was_tracking && lock)
      check($countones(scode ^ scode_prev) == 1, "one scode bit a tracking step");
    check(!(lock && range_err), "lock and range_err exclude each other");
  end

  // ------------------------------------------------------------------ APB
  task automatic apb_write(input logic [3:0] a, input logic [15:0] d);
    @(posedge pclk); psel <= 1; pwrite <= 1; paddr <= a; pwdata <= d; penable <= 0;
    @(posedge pclk); penable <= 1;
    @(posedge pclk); psel <= 0; penable <= 0; pwrite <= 0;
  endtask
  task automatic apb_read(input logic [3:0] a, output logic [15:0] d);
    @(posedge pclk); psel <= 1; pwrite <= 0; paddr <= a; penable <= 0;
    @(posedge pclk); penable <= 1;
    #0.1 d = prdata;
    @(posedge pclk); psel <= 0; penable <= 0;
  endtask

  // ------------------------------------------------------------------ scenarios
  int edges;
  task automatic reset_dut();
    presetn = 0;
    force_early = -1;
    force_verify_late = 0;
    drift = 1.0;
    #0.7;
    check(oe_clr == 1, "oe_clr high under reset");
    check(band == 2'd1 && code_of(scode) == 24, "band 1, code 24 under reset");
    @(negedge clk_sar);
    presetn = 1;
    #0.1 check(oe_clr == 0, "oe_clr low after reset");
  endtask

  // run until lock or range_err; returns the clk_sar edges taken
  task automatic acquire(output int n);
    n = 0;
    while (!lock && !range_err && n < 40) begin
      @(posedge clk_sar);
      n++;
      #0.2;
    end
  endtask

  // the expected result of band search and SAR on the model
  task automatic expect_lock(input real f_ghz);
    int n, b, r, code0;
    logic [15:0] st;
    logic decs[12];
    period_ps = 1000.0 / f_ghz;
    reset_dut();
    acquire(n);
    b = 0;
    while (b < 3 && model_early(24, b)) b++;
    r = -1;
    for (int k = 0; k < 32; k++) if (model_early(k, b)) r = k;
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
    // tracking: the decisions alternate, the code dithers R / R + 1
    for (int i = 0; i < 12; i++) begin
      @(posedge clk_sar);
      decs[i] = early;
      #0.2;
      check(code_of(scode) == r || code_of(scode) == r + 1,
            $sformatf("%.2f GHz: dither within R, R + 1 (code %0d)", f_ghz, code_of(scode)));
      check(lock, "lock stays high while tracking");
    end
    for (int i = 1; i < 12; i++) check(decs[i] != decs[i-1], "tracking alternates");
    // status register
    repeat (3) @(posedge pclk);
    apb_read(4'h4, st);
    check(st[0] == 1 && st[2] == 0, "STATUS: lock 1, range_err 0");
    check(st[12] == 1, "STATUS: track");
    apb_read(4'h8, st);
    check(st[6:5] == b, "CODE: band");
    check(st[4:0] == code_of(scode) || st[4:0] == code_of(scode) + 1 ||
          st[4:0] == code_of(scode) - 1, "CODE: code within one step");
  endtask

  initial begin
    logic [15:0] rd;
    int n, r0;

    // 1. lock over the range, one in every 0.05 GHz
    for (real f = 1.0; f <= 2.0001; f += 0.05) expect_lock(f);

    // 2. range errors
    period_ps = 1000.0 / 0.5;   // too slow: band 3 saturates, F = 30
    reset_dut();
    acquire(n);
    check(range_err && !lock && band == 3, "0.5 GHz: range_err in band 3");
    check(dut.bfail_q, "0.5 GHz: kind band search failed");
    check(n == 7, $sformatf("range_err at the 7th clk_sar (got %0d)", n));
    apb_read(4'h4, rd);
    repeat (3) @(posedge pclk);
    apb_read(4'h4, rd);
    check(rd[2] == 1 && rd[5] == 1 && rd[0] == 0, "STATUS: range_err, kind band search failed");
    repeat (6) @(posedge clk_sar);
    check(range_err && !lock && !track && !oe, "halts in the error state");

    period_ps = 1000.0 / 7.0;   // too fast: band 0, F below 2
    reset_dut();
    acquire(n);
    check(range_err && !lock && band == 0 && dut.bfail_q, "7 GHz: range_err, too fast");

    // 3. verify fails once: acquisition restarts and locks; twice: range_err kind verify
    period_ps = 1000.0;
    reset_dut();
    force_verify_late = 1;
    acquire(n);
    check(range_err && dut.vfail2_q, "two failed verifies: range_err, VERIFY_FAIL");
    check(n == 16, $sformatf("second verify at the 16th clk_sar (got %0d)", n));
    reset_dut();
    force_verify_late = 1;
    repeat (8) @(posedge clk_sar);
    #0.2 check(!lock && !range_err && band == 1 && code_of(scode) == 24,
               "a failed verify restarts band search");
    force_verify_late = 0;
    acquire(n);
    check(lock && n == 8, "locks after one failed verify");

    // 4. loss of lock by 8 equal decisions, then relock through retune/restart
    period_ps = 1000.0;
    reset_dut();
    acquire(n);
    r0 = restarts;
    force_early = 1;
    n = 0;
    while (lock && n < 20) begin @(posedge clk_sar); n++; #0.2; end
    check(!lock && retune, "8 equal decisions: lock falls and retune rises");
    check(n == 7, $sformatf("lock lost at the 7th tracking decision after the verify (got %0d)", n));
    force_early = -1;
    wait (restarts == r0 + 1);
    #0.1 check(!retune, "retune falls once restart is seen");
    acquire(n);
    #0.2 check(lock && lock_at == 8, $sformatf(
               "relock at the 8th clk_sar after the restart edge (%0d)", lock_at));

    // 5. code pushed past 31 and past 0: the line drifts slowly (the loop follows, alternating
    //    mostly), then jumps outward so that the code at the end of the range is pushed further
    period_ps = 1000.0 / 1.02;
    reset_dut();
    acquire(n);
    r0 = code_of(scode);
    while (drift > 0.70) begin
      @(negedge clk_sar);
      drift = drift - 0.01;
      check(lock, "tracks a slow drift");
    end
    repeat (4) @(posedge clk_sar);
    #0.2 check(lock && code_of(scode) >= 28, $sformatf("drifted to code %0d", code_of(scode)));
    drift = 0.5;
    n = 0;
    while (lock && n < 40) begin @(posedge clk_sar); n++; #0.2; end
    check(!lock && retune && code_of(scode) == 31 && n <= 4, $sformatf(
          "code pushed past 31: loss of lock (from %0d, at %0d after %0d steps)", r0,
          code_of(scode), n));
    wait (!retune);
    period_ps = 1000.0 / 1.95;
    drift = 1.0;
    reset_dut();
    acquire(n);
    r0 = code_of(scode);
    while (drift < 10.0) begin
      @(negedge clk_sar);
      drift = drift * 1.04;
      check(lock, "tracks a slow drift");
    end
    repeat (4) @(posedge clk_sar);
    #0.2 check(lock && code_of(scode) <= 1, $sformatf("drifted to code %0d", code_of(scode)));
    drift = 30.0;
    n = 0;
    while (lock && n < 40) begin @(posedge clk_sar); n++; #0.2; end
    check(!lock && retune && code_of(scode) == 0 && n <= 3, $sformatf(
          "code pushed past 0: loss of lock (from %0d, at %0d after %0d steps)", r0,
          code_of(scode), n));
    wait (!retune);

    // 6. oe falls with restart at once; APB retune
    period_ps = 1000.0 / 1.5;
    drift = 1.0;
    reset_dut();
    acquire(n);
    check(lock && oe, "lock at 1.5 GHz");
    repeat (2) @(posedge pclk);
    r0 = restarts;
    apb_write(4'h0, 16'h3021);
    apb_read(4'h0, rd);
    check(rd == 16'h3020, "CTRL: RESTART reads 0");
    wait (restarts == r0 + 1);
    #0.1 check(!retune, "the restart one-shot has ended");
    acquire(n);
    #0.2 check(lock && lock_at == 8, $sformatf(
          "relock at the 8th clk_sar after a register retune's restart (%0d)", lock_at));

    $display("boodle_ctrl_tb: %0d passed, %0d failed", passed, failed);
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    if (failed != 0) $fatal(1, "boodle_ctrl_tb failed");
    $finish;
  end

  initial begin
    #200000;
    $fatal(1, "boodle_ctrl_tb: time-out");
  end
endmodule
